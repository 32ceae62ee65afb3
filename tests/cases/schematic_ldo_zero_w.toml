[schematic]
MP = { model = "sg13_hv_nmos", w = 0.0, l = 0.45, ng = 50, m = 20 }
