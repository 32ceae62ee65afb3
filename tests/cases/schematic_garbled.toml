[mn_casc]
model = "sg13_hv_nmos"
l = 0.45
finger_w = 10.0      # one finger
fingers = 50         # fingers of one device row
rows = 24            # rows in parallel, 12 mm in all

[rf
model = "rhigh"
w = 0.5
l = 70.0             # about 227 kOhm at 27 C

[cf]
model = "cap_cmim"
w = 68.0
l = 68.0
units = 10           # 6.95 pF each, 69.5 pF in all
