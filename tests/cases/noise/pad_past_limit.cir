* matched pi attenuator of 3.01 dB, just past the noise figure limit of 3.0 dB
rfirst package 0 291.4498241
rseries package rfout 17.67583811
rsecond rfout 0 291.4498241
