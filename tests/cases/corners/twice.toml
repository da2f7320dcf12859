[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {vbias = 1.2}

[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 27
params = {vbias = 1.2}
