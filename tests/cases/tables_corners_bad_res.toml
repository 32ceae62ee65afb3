[[corner]]
name = "fast_hot"
process = "ff"
temp = 125
res = "low"
vdd = 1.5
