[[corner]]
name = "slow_hot"
process = "ss"
hbt = "worst"
vdd = 1.35
temp = 125
