cell = "mirror"
device = "nfet_01v8"
width = 1.0
length = 1.0
ratio = [1, 2]
units = 1
placement = "common_centroid"

[claim]
rows = ["dBABd"]
drains = { A = "in", B = "out" }
