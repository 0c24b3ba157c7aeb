cell = "mirror"
device = "pfet_01v8"
width = 1.0
length = 0.5
ratio = [1, 4]
units = 2
placement = "common_centroid_2d"
[claim]
rows = ["dBBABBd", "dBBABBd"]
drains = { A = "in", B = "out" }
