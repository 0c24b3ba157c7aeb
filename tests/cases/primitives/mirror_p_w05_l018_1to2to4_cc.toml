cell = "mirror"
device = "pfet_01v8"
width = 0.5
length = 0.18
ratio = [1, 2, 4]
units = 1
placement = "common_centroid"
[claim]
rows = ["dCBCACBCd"]
drains = { A = "in", B = "out1", C = "out2" }
