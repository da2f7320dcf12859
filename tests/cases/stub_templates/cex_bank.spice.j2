.subckt cex_bank b1 e1 gnd cex_code[1] cex_code[0]
XC1 b1 p1 cap_cmim w=10u l=10u
XS1 p1 cex_code[1] e1 gnd sg13_lv_nmos w=10u l=0.13u ng=2
XC0 b1 p0 cap_cmim w=7u l=7u
XS0 p0 cex_code[0] e1 gnd sg13_lv_nmos w=5u l=0.13u ng=1
.ends cex_bank
