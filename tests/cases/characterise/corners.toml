include = "tests/cases/characterise/corner_limits.toml"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.98
temp = -40
