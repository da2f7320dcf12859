* matched pi attenuator with a power loss of exactly 4 (6.02 dB)
rfirst package 0 150
rseries package rfout 37.5
rsecond rfout 0 150
