* resistor and capacitor in series across the line, so the noise figure rises with frequency
vthrough package rfout dc 0
rshunt package middle 50
cshunt middle 0 1p
