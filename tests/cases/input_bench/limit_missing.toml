[[spec]]
name = "input_rezin"
figure = "input.rezin_ohm"
min = 30
max = 75
