cell = "mirror"
device = "nfet_01v8"
width = 2.0
length = 3.0
ratio = [1, 4]
units = 1
placement = "common_centroid"

[claim]
rows = ["dBBABBd"]
drains = { A = "in", B = "out" }
