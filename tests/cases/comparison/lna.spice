* lna stand-in netlist for the comparison tests
.end
