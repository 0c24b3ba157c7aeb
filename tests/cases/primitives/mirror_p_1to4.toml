cell = "mirror"
device = "pfet_01v8"
width = 6.0
length = 3.0
ratio = [1, 4]
units = 2
placement = "common_centroid_2d"

[claim]
rows = ["dBBABBd", "dBBABBd"]
drains = { A = "in", B = "out" }
