include = "signoff/tight_idd.limits.toml"
