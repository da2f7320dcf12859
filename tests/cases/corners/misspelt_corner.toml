[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {vbias = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 1.35
temp = -40
params = {vbias = 1.08}

[[corner]]
name = "slow_hott"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 1.35
temp = 125
params = {vbias = 1.08}

[[corner]]
name = "fast_hot"
process = "ff"
hbt = "bcs"
res = "bcs"
cap = "bcs"
vdd = 1.65
temp = 125
params = {vbias = 1.32}
