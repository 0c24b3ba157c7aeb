device = "nfet_01v8"
width = 0.35
length = 0.15
pattern = "dAAd"
