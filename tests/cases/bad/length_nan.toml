device = "nfet_01v8"
width = 1.0
length = nan
pattern = "dAAd"
