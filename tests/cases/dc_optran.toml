# ---------------------------------------------------------------------------
#  dc_optran.toml    dc bench on a forced transient operating point
# ---------------------------------------------------------------------------
# tests/dc_solution.test writes the deck from bench/dc.sp with ngspice's
# gmin and source stepping switched off and a 1 us transient in their place,
# which leaves the gate filters unsettled. A 2 us transient stopped on
# "timestep too small" in the starved state once spice/mudgm.spice took the
# drawn top's routing loads, and then left no output to void.

include = "signoff/mudgm.limits.toml"

[library]
cells     = ["mudgm_core", "mudgm_start", "mudgm_casbias", "mudgm_filter", "mudgm_bank"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "dc"
deck = "build/tests/dc_optran.sp"

# The integration method of signoff/mudgm.toml
[spice]
options = "method=gear"
