placement = "common_centroid"

[claim]
rows = ["ABBA"]
drains = { A = "a" }
