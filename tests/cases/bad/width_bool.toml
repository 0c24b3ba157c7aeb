device = "nfet_01v8"
width = true
length = 0.15
pattern = "dAAd"
