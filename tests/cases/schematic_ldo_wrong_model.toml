[schematic]
NB0 = { model = "sg13_hv_pmos", w = 40.0, l = 16.0, ng = 1, m = 1 }
