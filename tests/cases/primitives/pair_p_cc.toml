cell = "pair"
device = "pfet_01v8"
width = 2.0
length = 1.0
units = 2
placement = "common_centroid"

[claim]
rows = ["dABBAd"]
drains = { A = "outp", B = "outn" }
