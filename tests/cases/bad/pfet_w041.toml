device = "pfet_01v8"
width = 0.41
length = 0.15
pattern = "dAAd"
