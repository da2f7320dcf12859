[[spec]
name = "input_s11"
max = -8
