[[corner]]
name = "fast_hot"
process = "ff"
temp = "hot"
vdd = 1.5
