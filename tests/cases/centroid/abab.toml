placement = "interdigitated"

[claim]
rows = ["ABAB"]
drains = { A = "a", B = "b" }
