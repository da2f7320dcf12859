* series resistor between the ports, whose mu is exactly 1
vthrough package rfin dc 0
rseries rfin rfout 30
