# A NAND cell's pfets in one row: P1 on the ring input, P2 on vctrl as one finger at the
# row end, narrower than P1. The rail stands for vring.
device = "pfet_01v8"
width = 2.0
length = 0.15
pattern = "AB'"
source = "vdd"
widths = { B = 1.2 }

[nets]
A = { drain = "n1", gate = "n5" }
B = { drain = "n1", gate = "vctrl" }

[ports]
left = ["n5"]
right = ["vdd", "n1"]
top = ["vctrl"]
