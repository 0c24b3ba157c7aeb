cell = "mirror"
device = "nfet_01v8"
width = 3.0
length = 0.25
ratio = [1, 1]
units = 2
placement = "common_centroid_2d"
[claim]
rows = ["dABd", "dBAd"]
drains = { A = "in", B = "out" }
