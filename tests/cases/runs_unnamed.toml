# a bench entry without a name
[[corner]]
name = "tt"

[[bench]]
deck = "bench/dc.sp"

[[bench]]
name = "noise"
