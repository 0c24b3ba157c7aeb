device = "nfet_01v8"
length = 0.15
pattern = "dAAd"
