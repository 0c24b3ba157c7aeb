placement = "sideways"

[claim]
rows = ["ABBA"]
drains = { A = "a", B = "b" }
