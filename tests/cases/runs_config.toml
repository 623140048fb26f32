# Configuration of known entries, as a crossings file gives them
include = "tests/cases/runs_limits.toml"

[library]
cells = ["mudgm_hv_core", "mudgm_hv_bank"]   # [[bench]] in a comment

[[corner]]
name    = "slow_hot"   # a crossing
process = "ss"
params  = {trim = 8, vddl = 1.08}

[[bench]]
name = "dc"
deck = "bench/dc.sp"

[[bench]]
command = "tclsh bench/trim.tcl"
name    = "trim"

[[spec]]
name   = "function"
figure = "dc.iout_ua"

[[bench]]
name = "vddl_late"
deck = "bench/vddl_late.sp"
