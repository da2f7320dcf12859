* stand-in for lna: two npn13G2 units in each stage at a fixed base voltage, metered collectors, a resistor on vcc

.subckt stage_one c b
XQ1_1 c b 0 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQ1_2 c b 0 0 npn13G2 Nx=4 le=0.9u we=0.07u
.ends stage_one

.subckt stage_two c b
XQ3_1 c b 0 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQ3_2 c b 0 0 npn13G2 Nx=4 le=0.9u we=0.07u
.ends stage_two

.subckt lna rfin rfout vcc vbias gnd iref nf_code[3] nf_code[2] nf_code[1] nf_code[0] gain_code[3] gain_code[2]
+ gain_code[1] gain_code[0] tank1_code[4] tank1_code[3] tank1_code[2] tank1_code[1] tank1_code[0] tank2_code[4]
+ tank2_code[3] tank2_code[2] tank2_code[1] tank2_code[0] cex_code[1] cex_code[0]

* the base currents come from these sources, never from vcc
vbaseone bone gnd 0.82
vbasetwo btwo gnd 0.83

vmeterone vcc cone 0
vmetertwo vcc ctwo 0
XStageOne cone bone stage_one
XStageTwo ctwo btwo stage_two

rrail vcc gnd {rrail}
riref iref vbias 10k

.ends lna
