* matched pi attenuator with a power loss of exactly 4, behind a lossless shunt capacitor at rfin
vthrough package rfin dc 0
cinput rfin 0 0.2p
rfirst rfin 0 150
rseries rfin rfout 37.5
rsecond rfout 0 150
