# Crossings of the small configuration
include = "crossings_limits.toml"

[library]
cells = ["weaktel_bias", "weaktel_cbias"]   # a comment after a value

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "fast_rc_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
