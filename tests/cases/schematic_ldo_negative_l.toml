[schematic]
RFB = { model = "rhigh", w = 0.5, l = -309.0, b = 0 }
