# slow once more after the included limits part
include = "tests/cases/runs_limits.toml"

[[corner]]
name = "slow"
