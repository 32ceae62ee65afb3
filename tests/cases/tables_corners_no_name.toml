[[corner]]
process = "ff"
temp = 125
vdd = 1.5
