[[corner]]
name = "fast_hot"
temp = 125
vdd = 1.5
