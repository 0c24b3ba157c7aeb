# The ring's fifth stage, pfet. The rail stands for vring.
device = "pfet_01v8"
width = 0.84
length = 0.15
pattern = "AA"
source = "vdd"

[nets]
A = { drain = "n5", gate = "n4" }

[ports]
left = ["n4"]
right = ["vdd", "n5"]
