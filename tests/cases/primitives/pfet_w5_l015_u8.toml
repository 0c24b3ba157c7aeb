device = "pfet_01v8"
width = 5.0
length = 0.15
pattern = "dAAAAAAAAd"
