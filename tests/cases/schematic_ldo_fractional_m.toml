[schematic]
PU1 = { model = "sg13_hv_pmos", w = 10.0, l = 1.0, ng = 1, m = 1.5 }
