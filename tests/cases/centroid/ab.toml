placement = "common_centroid"

[claim]
rows = ["AB"]
drains = { A = "a", B = "b" }
