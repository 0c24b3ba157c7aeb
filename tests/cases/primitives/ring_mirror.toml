# The output stage's pfet mirror load, two fingers on the diode side and five on the
# output, whose last finger ends the row on its drain. The rail stands for vddo.
device = "pfet_01v8"
width = 0.42
length = 0.15
pattern = "ABBB'"
source = "vdd"

[nets]
A = { drain = "da", gate = "da" }
B = { drain = "lb", gate = "da" }

[ports]
left = ["da"]
right = ["vdd", "lb"]
