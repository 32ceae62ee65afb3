include = "tests/cases/tables_corners_limits.toml"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.5
temp = 125
res = "bcs"
cap = "wcs"
hbt = "bcs"
params = {vref = 0.6, ibias = 1.3e-6, fclk = 10e6, vclk = 1.32}
