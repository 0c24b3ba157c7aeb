cell = "pair"
device = "pfet_01v8"
width = 3.0
length = 0.5
units = 2
placement = "common_centroid_2d"
[claim]
rows = ["dABd", "dBAd"]
drains = { A = "outp", B = "outn" }
