width = 1.0
length = 0.15
pattern = "dAAd"
