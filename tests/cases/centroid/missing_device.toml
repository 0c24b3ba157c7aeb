placement = "common_centroid"

[claim]
rows = ["ABCBA"]
drains = { A = "a", B = "b", C = "c" }
