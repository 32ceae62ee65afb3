[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.5
