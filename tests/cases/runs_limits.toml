# limits part with two corners, included by runs_config.toml
kind = "models"

[[corner]]
name    = "tt"
vdd     = 3.3
params  = {trim = 8, vddl = 1.2}

[[corner]]
name    = "slow"
vdd     = 2.97
