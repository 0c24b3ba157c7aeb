# A NAND cell's N1.
device = "nfet_01v8"
width = 0.5
length = 0.15
pattern = "dAd"
source = "vss"

[nets]
A = { drain = "n1", gate = "n5" }

[ports]
left = ["n5"]
right = ["vss", "n1"]
