[[corner]]
name = "tt"
process = "xx"
vdd = 1.5
temp = 27
