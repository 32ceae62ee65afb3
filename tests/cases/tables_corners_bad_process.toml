[[corner]]
name = "fast_hot"
process = "fast"
temp = 125
vdd = 1.5
