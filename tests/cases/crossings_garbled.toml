include = "crossings_limits.toml"

[[corner]]
name = "slow_cold"
process ss
