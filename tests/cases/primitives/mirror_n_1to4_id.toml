cell = "mirror"
device = "nfet_01v8"
width = 0.42
length = 0.5
ratio = [1, 4]
units = 2
placement = "interdigitated"
dummies = 0

[claim]
rows = ["BBABBBBABB"]
drains = { A = "in", B = "out" }
