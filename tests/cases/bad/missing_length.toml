device = "pfet_01v8"
width = 1.0
pattern = "dAAd"
