include = "tests/cases/tables_corners_limits.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.5
temp = 125
