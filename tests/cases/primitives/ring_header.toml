# The ring's header: vfine starves the local supply vring. The rail stands for vdd.
device = "pfet_01v8_lvt"
width = 2.0
length = 1.0
pattern = "A"
source = "vdd"

[nets]
A = { drain = "vring", gate = "vfine" }

[ports]
left = ["vfine"]
right = ["vdd", "vring"]
