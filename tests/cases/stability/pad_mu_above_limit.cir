* matched pi attenuator with a power loss of 1.0501, so mu is 1.0501
vthrough package rfin dc 0
rfirst rfin 0 4091.404931
rseries rfin rfout 1.222256640
rsecond rfout 0 4091.404931
