device = "nfet_01v8"
width = 1.0001
length = 0.15
pattern = "dAAd"
