sp: S-parameters of lna in one profile with 50 ohm ports, the package Lg and the pad, after the tank calibration

.include $ROOT/benches/lna.inc
.include $ROOT/benches/package.inc

vport1 package 0 dc 0 ac 1 portnum 1 z0 {rsource}
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {rload}

.include $ROOT/benches/calibrate.inc

.control
set num_threads=1
* 1 MHz steps from 1.5 to 3 GHz, so that both band edges are points of the sweep
sp lin 1501 1.5g 3g
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s22 = db(s_2_2)
let s12 = db(s_1_2)
meas sp s11_db max s11 from=$&flow to=$&fhigh
meas sp s21_db min s21 from=$&flow to=$&fhigh
meas sp s22_db max s22 from=$&flow to=$&fhigh
meas sp s12_db max s12 from=$&flow to=$&fhigh
meas sp peak_hz max_at s21 from=1.5g to=3g
let peak_ghz = peak_hz / 1e9
echo "peak_ghz = $&peak_ghz"
.endc
.end
