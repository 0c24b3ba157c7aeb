cell = "mirror"
device = "pfet_01v8"
width = 1.0
length = 0.5
ratio = [1, 1]
units = 2
placement = "interdigitated"
dummies = 2

[claim]
rows = ["ddABABdd"]
drains = { A = "in", B = "out" }
