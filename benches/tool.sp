tool: the sizing's predicted Re(Zin) and S21 peak against an sp run of lna in one profile

.include $ROOT/build/sizing/profiles.inc

.func pick(p, a, b, c, d) {p == 0 ? a : p == 1 ? b : p == 2 ? c : d}
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

* band, codes and predictions of the profile
.param flow = {pick(profile, flow_0, flow_1, flow_2, flow_3)}
.param fhigh = {pick(profile, fhigh_0, fhigh_1, fhigh_2, fhigh_3)}
.param fcentre = {pick(profile, fcentre_0, fcentre_1, fcentre_2, fcentre_3)}
.param nf_code = {pick(profile, nf_code_0, nf_code_1, nf_code_2, nf_code_3)}
.param gain_code = {pick(profile, gain_code_0, gain_code_1, gain_code_2, gain_code_3)}
.param tank1_code = {pick(profile, tank1_code_0, tank1_code_1, tank1_code_2, tank1_code_3)}
.param tank2_code = {pick(profile, tank2_code_0, tank2_code_1, tank2_code_2, tank2_code_3)}
.param cex_code = {pick(profile, cex_code_0, cex_code_1, cex_code_2, cex_code_3)}
.param rezin_predicted = {pick(profile, rezin_0, rezin_1, rezin_2, rezin_3)}
.param f0_predicted = {pick(profile, f0_0, f0_1, f0_2, f0_3)}
* loss of the off-chip Lg at its Q and the profile's centre
.param lg_r = {6.283185307179586 * fcentre * lg / lg_q}

xdut rfin rfout vcc vbias 0 iref
+ nf3 nf2 nf1 nf0 gain3 gain2 gain1 gain0
+ tankone4 tankone3 tankone2 tankone1 tankone0 tanktwo4 tanktwo3 tanktwo2 tanktwo1 tanktwo0
+ cex1 cex0 lna

vsupply vcc 0 {vdd}
vbiasrail vbias 0 {vbias}
iiref iref 0 dc {iref}

* code bits at vbias logic levels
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

* ports: the source drives the package side of the off-chip Lg and the pad, the load sits on rfout
vport1 package 0 dc 0 ac 1 portnum 1 z0 {rsource}
lg package lgloss {lg}
rlg lgloss rfin {lg_r}
cpad rfin 0 {cpad}
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {rload}

.csparam flow={flow}
.csparam fhigh={fhigh}
.csparam fcentre={fcentre}
.csparam rsource={rsource}
.csparam rload={rload}
.csparam rezin_predicted={rezin_predicted}
.csparam f0_predicted={f0_predicted}
.csparam fsweep_low={fsweep_low}
.csparam fsweep_high={fsweep_high}

.control
set num_threads=1
* 1 MHz steps over the sweep of the profile include, so that every band centre is a point of the sweep
let points = floor((fsweep_high - fsweep_low) / 1e6 + 0.5) + 1
sp lin $&points $&fsweep_low $&fsweep_high
let zin = rsource * (1 + s_1_1) / (1 - s_1_1)
let resistance = real(zin)
let gain = db(s_2_1)
meas sp rezin_sim find resistance at=$&fcentre
meas sp f0_sim max_at gain from=$&fsweep_low to=$&fsweep_high
let rezin_sim_ohm = rezin_sim
let f0_sim_ghz = f0_sim / 1e9
let rezin_predicted_ohm = rezin_predicted
let f0_predicted_ghz = f0_predicted / 1e9
echo "rezin_sim_ohm = $&rezin_sim_ohm"
echo "rezin_predicted_ohm = $&rezin_predicted_ohm"
echo "f0_sim_ghz = $&f0_sim_ghz"
echo "f0_predicted_ghz = $&f0_predicted_ghz"
.endc
.end
