# A NAND cell's N1, one finger with its drain on the row end.
device = "nfet_01v8"
width = 2.4
length = 0.15
pattern = "A'"
source = "vss"

[nets]
A = { drain = "n1", gate = "n5" }

[ports]
left = ["n5"]
right = ["vss", "n1"]
