stability: Edwards-Sinsky mu of lna in one profile from 0.1 to 20 GHz with 50 ohm ports, the wideband package Lg and the pad

.include $ROOT/benches/lna.inc
.include $ROOT/benches/package_wideband.inc

vport1 package 0 dc 0 ac 1 portnum 1 z0 {rsource}
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {rload}

.include $ROOT/benches/calibrate.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* mu in 10 MHz steps, with s22 - conj(s11) det S written out in real and imaginary parts
sp lin 1991 0.1g 20g
let det = s_1_1 * s_2_2 - s_1_2 * s_2_1
let difference_real = real(s_2_2) - real(s_1_1) * real(det) - imag(s_1_1) * imag(det)
let difference_imag = imag(s_2_2) - real(s_1_1) * imag(det) + imag(s_1_1) * real(det)
let mu = (1 - mag(s_1_1)^2) / (sqrt(difference_real^2 + difference_imag^2) + mag(s_1_2 * s_2_1))
wrdata stability_mu.txt mu
destroy all

* impedance at rfin seen from the Lg branch, pad included
ac lin 1001 10g 20g
let zin = v(rfin) / (-i(vport1))
let rezin = real(zin)
wrdata stability_rezin.txt rezin
.endc
.end
