cell = "pair"
device = "nfet_01v8"
width = 0.42
length = 0.5
units = 2
placement = "common_centroid"
[claim]
rows = ["dABBAd"]
drains = { A = "outp", B = "outn" }
