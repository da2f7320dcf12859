* the profile's band and codes, and the lna with its rails and code lines
* A bench that includes this file places the package between the nodes package and rfin, drives package through
* rsource from a source with ac 1 and terminates rfout in rload, so that the tank calibration can run on it.

.include $ROOT/build/sizing/profiles.inc

.func pick(p, a, b, c, d) {p == 0 ? a : p == 1 ? b : p == 2 ? c : d}
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

* band and table codes of the profile
.param flow = {pick(profile, flow_0, flow_1, flow_2, flow_3)}
.param fhigh = {pick(profile, fhigh_0, fhigh_1, fhigh_2, fhigh_3)}
.param fcentre = {pick(profile, fcentre_0, fcentre_1, fcentre_2, fcentre_3)}
.param nf_code = {pick(profile, nf_code_0, nf_code_1, nf_code_2, nf_code_3)}
.param gain_code = {pick(profile, gain_code_0, gain_code_1, gain_code_2, gain_code_3)}
.param tank1_code = {pick(profile, tank1_code_0, tank1_code_1, tank1_code_2, tank1_code_3)}
.param tank2_code = {pick(profile, tank2_code_0, tank2_code_1, tank2_code_2, tank2_code_3)}
.param cex_code = {pick(profile, cex_code_0, cex_code_1, cex_code_2, cex_code_3)}
.param stage_one_ma = {pick(profile, stage_one_ma_0, stage_one_ma_1, stage_one_ma_2, stage_one_ma_3)}
.param stage_two_ma = {pick(profile, stage_two_ma_0, stage_two_ma_1, stage_two_ma_2, stage_two_ma_3)}
* highest code of the five-bit tank banks
.param tank_code_top = 31

xdut rfin rfout vcc vbias 0 iref
+ nf3 nf2 nf1 nf0 gain3 gain2 gain1 gain0
+ tankone4 tankone3 tankone2 tankone1 tankone0 tanktwo4 tanktwo3 tanktwo2 tanktwo1 tanktwo0
+ cex1 cex0 lna

vsupply vcc 0 {vdd}
vbiasrail vbias 0 {vbias}
iiref iref 0 dc {iref}

* code bits at vbias logic levels; the tank calibration alters the tank lines
vnf3 nf3 0 {vbias * bit(nf_code, 8)}
vnf2 nf2 0 {vbias * bit(nf_code, 4)}
vnf1 nf1 0 {vbias * bit(nf_code, 2)}
vnf0 nf0 0 {vbias * bit(nf_code, 1)}
vgain3 gain3 0 {vbias * bit(gain_code, 8)}
vgain2 gain2 0 {vbias * bit(gain_code, 4)}
vgain1 gain1 0 {vbias * bit(gain_code, 2)}
vgain0 gain0 0 {vbias * bit(gain_code, 1)}
vtankone4 tankone4 0 {vbias * bit(tank1_code, 16)}
vtankone3 tankone3 0 {vbias * bit(tank1_code, 8)}
vtankone2 tankone2 0 {vbias * bit(tank1_code, 4)}
vtankone1 tankone1 0 {vbias * bit(tank1_code, 2)}
vtankone0 tankone0 0 {vbias * bit(tank1_code, 1)}
vtanktwo4 tanktwo4 0 {vbias * bit(tank2_code, 16)}
vtanktwo3 tanktwo3 0 {vbias * bit(tank2_code, 8)}
vtanktwo2 tanktwo2 0 {vbias * bit(tank2_code, 4)}
vtanktwo1 tanktwo1 0 {vbias * bit(tank2_code, 2)}
vtanktwo0 tanktwo0 0 {vbias * bit(tank2_code, 1)}
vcex1 cex1 0 {vbias * bit(cex_code, 2)}
vcex0 cex0 0 {vbias * bit(cex_code, 1)}

* tank one's node, where the calibration searches its code
.control
set calibration_node_one = xdut.t1
.endc

.csparam flow={flow}
.csparam fhigh={fhigh}
.csparam fcentre={fcentre}
.csparam vbias_level={vbias}
.csparam table_tank1_code={tank1_code}
.csparam table_tank2_code={tank2_code}
.csparam tank_code_top={tank_code_top}
