cell = "pair"
device = "pfet_01v8"
width = 0.5
length = 0.25
units = 2
placement = "common_centroid"
[claim]
rows = ["dABBAd"]
drains = { A = "outp", B = "outn" }
