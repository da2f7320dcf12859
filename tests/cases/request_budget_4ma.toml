# design request of the reconfigurable LNA

[band]
low_ghz = 1.85
high_ghz = 2.48

# the tanks' tuning range, which every profile band must lie within; [band] is the band of the input match
[tuning]
low_ghz = 1.85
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
rf_rail_budget_ma = 4.0

[stage_one]
current_ma = 3.0

# profile index follows the order of the tables below
[[profile]]
name = "pcs1900"
low_ghz = 1.85
high_ghz = 1.99

[[profile]]
name = "wcdma"
low_ghz = 1.92
high_ghz = 2.17

[[profile]]
name = "bluetooth"
low_ghz = 2.4
high_ghz = 2.4835

[[profile]]
name = "wlan"
low_ghz = 2.4
high_ghz = 2.4835
