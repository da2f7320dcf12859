[band]
low_ghz = 5.15
high_ghz = 5.35

[tuning]
low_ghz = 5.15
high_ghz = 5.35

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
name = "wlan5"
low_ghz = 5.15
high_ghz = 5.35
