cell = "pair"
device = "nfet_01v8"
width = 2.0
length = 1.0
units = 2
placement = "interdigitated"

[claim]
rows = ["dABABd"]
drains = { A = "outp", B = "outn" }
