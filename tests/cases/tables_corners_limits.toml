# Corners for the corner reader tests, read through tables_corners.toml
[[corner]]
name = "typical"
process = "tt"
vdd = 1.5
temp = 27
params = {vref = 0.6, ibias = 1.0e-6, fclk = 10e6, vclk = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.5
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vref = 0.6, ibias = 0.7e-6, fclk = 10e6, vclk = 1.08}
