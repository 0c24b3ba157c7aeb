device = "nfet_01v8"
width = inf
length = 0.15
pattern = "dAAd"
