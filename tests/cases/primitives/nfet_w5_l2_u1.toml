device = "nfet_01v8"
width = 5.0
length = 2.0
pattern = "dAd"
