cell = "mirror"
device = "pfet_01v8"
width = 2.0
length = 1.0
ratio = [1, 1]
units = 2
placement = "common_centroid_2d"

[claim]
rows = ["dABd", "dBAd"]
drains = { A = "in", B = "out" }
