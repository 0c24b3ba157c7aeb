placement = "common_centroid"

[claim]
rows = ["BAAB"]
drains = { B = "a", A = "b" }
