# The ring's fifth stage, nfet.
device = "nfet_01v8"
width = 0.84
length = 0.15
pattern = "A"
source = "vss"

[nets]
A = { drain = "n5", gate = "n4" }

[ports]
left = ["n4"]
right = ["vss", "n5"]
