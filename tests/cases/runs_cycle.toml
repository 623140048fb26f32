include = "tests/cases/runs_cycle.toml"
