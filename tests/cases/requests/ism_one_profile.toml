[band]
low_ghz = 2.4
high_ghz = 2.4835

[tuning]
low_ghz = 2.4
high_ghz = 2.4835

[ports]
source_ohm = 50.0
load_ohm = 50.0

[supply]
vcc_v = 1.5
vcc_tolerance = 0.1
vbias_v = 1.2
vbias_tolerance = 0.1
iref_ua = 10.0
rf_rail_budget_ma = 8.0

[[profile]]
name = "ism"
low_ghz = 2.4
high_ghz = 2.4835
