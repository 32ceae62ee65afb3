include = "tests/cases/tables_corners_nowhere.toml"

[[corner]]
name = "fast_hot"
process = "ff"
temp = 125
