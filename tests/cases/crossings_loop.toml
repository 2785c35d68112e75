include = "crossings_loop.toml"
