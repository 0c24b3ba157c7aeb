# The ring's header: vfine starves the local supply vring. The rail stands for vdd.
device = "pfet_01v8"
width = 1.5
length = 0.45
pattern = "A"
source = "vdd"

[nets]
A = { drain = "vring", gate = "vfine" }

[ports]
left = ["vfine"]
right = ["vdd", "vring"]
