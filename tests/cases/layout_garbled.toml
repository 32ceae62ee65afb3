[mn_casc
model = "sg13_hv_nmos"
l = 0.45 finger_w = 10.0
