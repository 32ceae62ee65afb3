[[corner]]
name = "fast_hot"
process = "ff"
temp = 125
hbt = "nokit"
vdd = 1.5
