cell = "pair"
device = "pfet_01v8"
width = 0.42
length = 0.15
units = 2
placement = "interdigitated"
[claim]
rows = ["dABABd"]
drains = { A = "outp", B = "outn" }
