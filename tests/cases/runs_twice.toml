include = "tests/cases/runs_limits.toml"

[[corner]]
name = "slow"
