# ---------------------------------------------------------------------------
#  mismatch_trap.toml    mismatch bench on a trapezoidal fallback point
# ---------------------------------------------------------------------------
# tests/dc_solution.test writes the deck from bench/mismatch.sp with a forced
# 200 us transient operating point. Without method=gear its last steps ring
# in the consumers' wire capacitors while every node has settled.

include = "signoff/mudgm.limits.toml"

[library]
cells     = ["mudgm_core", "mudgm_start", "mudgm_casbias", "mudgm_filter", "mudgm_bank"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "mismatch"
deck = "build/tests/mismatch_trap.sp"
