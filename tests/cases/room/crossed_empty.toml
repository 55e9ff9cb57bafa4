include = "signoff/lane.toml"
