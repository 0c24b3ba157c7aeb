cell = "mirror"
device = "nfet_01v8"
width = 0.5
length = 0.15
ratio = [1, 4]
units = 1
placement = "common_centroid"
[claim]
rows = ["dBBABBd"]
drains = { A = "in", B = "out" }
