# The output stage's nfet pair on n5 and n4, one finger a side, each drain on a row end.
device = "nfet_01v8"
width = 1.0
length = 0.15
pattern = "A'B'"
source = "vss"

[nets]
A = { drain = "da", gate = "n5" }
B = { drain = "lb", gate = "n4" }

[ports]
left = ["n5", "da"]
right = ["vss", "lb"]
top = ["n4"]
