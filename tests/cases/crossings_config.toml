# Two crossings, against the four of the crossings table
include = "signoff/weaktel.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]   # high passives
name = "fast_rc_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
