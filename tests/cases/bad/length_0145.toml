device = "pfet_01v8"
width = 1.0
length = 0.145
pattern = "dAAd"
