# a file that includes itself
include = "tests/cases/runs_cycle.toml"
