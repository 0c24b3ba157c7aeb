device = "pfet_01v8"
width = 1.0
length = 0.15
pattern = "dAd"
source = "vdd"
