device = "pfet_01v8"
width = 0.42
length = 0.15
pattern = "A"
