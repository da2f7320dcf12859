* resistor and inductor in series across the line, so the noise figure falls with frequency
vthrough package rfout dc 0
rshunt package middle 50
lshunt middle 0 5n
