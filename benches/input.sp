input stage lna_input: input impedance at the band centre and worst reflection over the band

.include $ROOT/build/sizing/input_bench.inc

xdut rfin out ibias vcc 0 lna_input
vsupply vcc 0 {vdd}
iref 0 ibias dc {ibias}

* tank one stand-in, with a choke for its DC path
rtank vcc out {rtank}
lchoke vcc out 1u

* source, off-chip Lg with its loss, pad
vsource source 0 dc 0 ac 1
rsource source package {rsource}
lg package lgloss {lg}
rlg lgloss rfin {lg_r}
cpad rfin 0 {cpad}

.control
set num_threads=1
op
ac lin 631 1.85g 2.48g
let current = (v(source) - v(package)) / 50
let zin = v(package) / current
let gamma = (zin - 50) / (zin + 50)
let reflection = db(gamma)
let resistance = real(zin)
meas ac s11_db max reflection from=1.85g to=2.48g
meas ac rezin_ohm find resistance at=2.165g
print s11_db rezin_ohm
.endc
.end
