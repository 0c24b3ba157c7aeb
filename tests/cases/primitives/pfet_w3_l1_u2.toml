device = "pfet_01v8"
width = 3.0
length = 1.0
pattern = "dAAd"
