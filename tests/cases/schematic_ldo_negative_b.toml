[schematic]
R1 = { model = "rppd", w = 0.5, l = 1181.0, b = -1 }
