[schematic]
CA = { model = "cap_cmim", w = 57.7, l = 57.7, m = 0 }
