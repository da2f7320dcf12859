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

.csparam flow={flow}
.csparam fhigh={fhigh}
.csparam fcentre={fcentre}
.csparam rsource={rsource}

.control
set num_threads=1
* 1 MHz steps, so that the band centre is a point of the sweep
let points = floor((fhigh - flow) / 1e6 + 0.5) + 1
ac lin $&points $&flow $&fhigh
let current = (v(source) - v(package)) / rsource
let zin = v(package) / current
let gamma = (zin - rsource) / (zin + rsource)
let reflection = db(gamma)
let resistance = real(zin)
meas ac s11_db max reflection from=$&flow to=$&fhigh
meas ac rezin_ohm find resistance at=$&fcentre
print s11_db rezin_ohm
.endc
.end
