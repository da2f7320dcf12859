[[spec]]
name = "input_s11"
figure = "input.s11_db"
max = "-8"
