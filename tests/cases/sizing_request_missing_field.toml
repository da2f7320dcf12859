[band]
low_ghz = 1.85
high_ghz = 2.48

[ports]
source_ohm = 50.0
load_ohm = 50.0

[supply]
vcc_v = 1.5
vcc_tolerance = 0.1
vbias_v = 1.2

[stage_one]
current_ma = 3.0
