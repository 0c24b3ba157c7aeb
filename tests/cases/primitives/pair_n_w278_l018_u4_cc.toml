cell = "pair"
device = "nfet_01v8"
width = 2.78
length = 0.18
units = 4
placement = "common_centroid"
[claim]
rows = ["dABBAABBAd"]
drains = { A = "outp", B = "outn" }
