* Written for the tests of cestune extract, in the form of the flat netlist of the kit's KLayout LVS deck.

.SUBCKT lna_input rfin ibias LB|gnd out LA|e1
Q$1 out \$2 LA|e1 \$1 npn13G2 we=70n le=900n Nx=4 m=1
Q$2 out \$2 LA|e1 \$1 npn13G2 we=70n le=900n Nx=4
+ m=1
R$3 ibias \$2 \$1 rppd w=0.5u l=5.57u ps=0u b=0 m=1
C$4 rfin \$2 cap_cmim w=53.495u l=53.495u A=2861.715p P=213.98u m=1
4$5 LA|e1 LB|gnd \$1 inductor w=6u s=2.097u d=61.9u nr_r=2
R$6 LB|gnd \$1 ptap1 A=1p P=4u
.ENDS lna_input
