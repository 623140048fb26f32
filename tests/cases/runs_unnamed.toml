[[corner]]
name = "tt"

[[bench]]
deck = "bench/dc.sp"

[[bench]]
name = "noise"
