cell = "mirror"
device = "nfet_01v8"
width = 1.0
length = 1.0
ratio = [1, 1]
units = 2
placement = "common_centroid"

[claim]
rows = ["dABBAd"]
drains = { A = "in", B = "out" }
