* matched pi attenuator with a power loss of 1.0499, so mu is 1.0499
vthrough package rfin dc 0
rfirst rfin 0 4107.407376
rseries rfin rfout 1.217493318
rsecond rfout 0 4107.407376
