cell = "pair"
device = "nfet_01v8"
width = 2.3
length = 0.18
units = 2
placement = "common_centroid_2d"
dummies = 1
[claim]
rows = ["dABd", "dBAd"]
drains = { A = "outp", B = "outn" }
