[schematic]
CZ = { model = "cap_cmim", w = 44.7, l = 44.7 }
