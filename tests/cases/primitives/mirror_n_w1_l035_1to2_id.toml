cell = "mirror"
device = "nfet_01v8"
width = 1.0
length = 0.35
ratio = [1, 2]
units = 1
placement = "interdigitated"
[claim]
rows = ["dBABd"]
drains = { A = "in", B = "out" }
