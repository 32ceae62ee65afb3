[[corner]]
name = "fast_hot"
process = "ff"
temp = 125
cap = "high"
vdd = 1.5
