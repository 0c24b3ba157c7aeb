device = "nfet_01v8"
width = 0.36
length = 0.15
pattern = "dAd"
