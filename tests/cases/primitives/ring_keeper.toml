# The output stage's keeper, one long finger gated by vring. The rail stands for vddo.
device = "pfet_01v8"
width = 0.42
length = 1.0
pattern = "A'"
source = "vdd"

[nets]
A = { drain = "lb", gate = "vring" }

[ports]
left = ["vring"]
right = ["vdd", "lb"]
