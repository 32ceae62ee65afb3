[schematic]
MX = { model = "sg13_hv_nmos", w = 10.0, l = 1.0, ng = 1, m = 1 }
