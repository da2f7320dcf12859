[band]
low_ghz = 0.88
high_ghz = 0.96

[tuning]
low_ghz = 0.88
high_ghz = 0.96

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
name = "gsm900"
low_ghz = 0.88
high_ghz = 0.96
