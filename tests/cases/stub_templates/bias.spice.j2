* stand-in bias for the netlist tests: two rppd feeds from vcc
.subckt bias iref vbias vcc gnd nf_code[3] nf_code[2] nf_code[1] nf_code[0] gain_code[3] gain_code[2] gain_code[1] gain_code[0] ibias1 ibias2
XRone vcc ibias1 gnd rppd w=0.5u l={{ block.l_um }}u b=0 ps=0.18u
XRtwo vcc ibias2 gnd rppd w=0.5u l={{ block.l_um }}u b=0 ps=0.18u
.ends bias
