cell = "pair"
device = "nfet_01v8"
width = 2.0
length = 1.0
units = 4
placement = "common_centroid_2d"

[claim]
rows = ["dABABd", "dBABAd"]
drains = { A = "outp", B = "outn" }
