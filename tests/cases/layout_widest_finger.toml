[mn_casc]
model = "sg13_hv_nmos"
l = 0.45
finger_w = 56.8
fingers = 12
rows = 5

[rf]
model = "rhigh"
w = 0.5
l = 20.0

[cf]
model = "cap_cmim"
w = 20.0
l = 20.0
units = 7
