device = "nfet_01v8"
width = 0.42
length = 0.5
pattern = "dAAd"
