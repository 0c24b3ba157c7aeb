cell = "pair"
device = "nfet_01v8"
width = 4.0
length = 2.0
units = 4
placement = "common_centroid"

[claim]
rows = ["dABBAABBAd"]
drains = { A = "outp", B = "outn" }
