cell = "mirror"
device = "pfet_01v8"
width = 1.0
length = 1.0
ratio = [1, 2]
units = 2
placement = "interdigitated"

[claim]
rows = ["dBABBABd"]
drains = { A = "in", B = "out" }
