[band]
low_ghz = 1.85
high_ghz = = 2.48
[ports
source_ohm = 50.0
