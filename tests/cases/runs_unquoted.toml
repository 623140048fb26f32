# a corner name without quotes
[[corner]]
name = tt
