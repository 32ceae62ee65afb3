[schematic]
MP = { model = "sg13_hv_nmos", w = 500.0, l = 0.45, ng = 50, m = 20, nf = 2 }
