cell = "mirror"
device = "pfet_01v8"
width = 0.42
length = 0.15
ratio = [1, 2]
units = 2
placement = "interdigitated"
[claim]
rows = ["dBABBABd"]
drains = { A = "in", B = "out" }
