[schematic]
SN = 20.0
