[band]
low_ghz = 2.48
high_ghz = 1.85

[ports]
source_ohm = 50.0
load_ohm = 50.0

[supply]
vcc_v = 1.5
vcc_tolerance = 0.1
vbias_v = 1.2
rf_rail_budget_ma = 8.0

[stage_one]
current_ma = 3.0
