device = "nfet_01v8"
width = 0.415
length = 0.15
pattern = "dAAd"
