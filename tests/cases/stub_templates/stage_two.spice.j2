.subckt stage_two t1 t2 b2 ibias2 vcc gnd
XCc t1 b3 cap_cmim w=30u l=30u
XQ3_1 c3 b3 e3 gnd npn13G2 Nx=4
XRe e3 gnd gnd rppd w=2u l=2u b=0 ps=0.18u
XQ4_1 t2 b2 c3 gnd npn13G2 Nx=4
XQref2_1 ibias2 bref2 gnd gnd npn13G2 Nx=1
XRb3 ibias2 b3 gnd rppd w=0.5u l=5u b=0 ps=0.18u
XRbref2 ibias2 bref2 gnd rppd w=0.5u l=20u b=0 ps=0.18u
.ends stage_two
