# Two corners and the servo row, for the sweep comparison tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.5
temp = -40
res = "wcs"
cap = "wcs"

[[spec]]
name = "filter_servo"
figure = "filter.vds_v"
min = 0.095
max = 0.105
unit = "V"
