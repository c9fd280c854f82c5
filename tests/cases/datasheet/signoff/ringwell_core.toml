include = "signoff/ringwell_core.limits.toml"
