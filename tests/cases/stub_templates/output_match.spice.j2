.subckt output_match t2 rfout gnd
XCtop t2 tap cap_cmim w=10u l=10u
XCbottom tap gnd cap_cmim w=20u l=20u
XCseries tap rfout cap_cmim w=30u l=30u
.ends output_match
