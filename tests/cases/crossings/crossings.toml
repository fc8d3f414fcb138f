# made-up study for the crossing study's tests: two locked corners and two crossings
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "slow_hot_low"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 1.08
temp = 125

[[corner]]
name = "fast_hot_low"
process = "ff"
res = "bcs"
cap = "bcs"
vdd = 1.08
temp = 125
