cell = "pair"
device = "nfet_01v8"
width = 0.5
length = 0.15
units = 2
placement = "interdigitated"
[claim]
rows = ["dABABd"]
drains = { A = "outp", B = "outn" }
