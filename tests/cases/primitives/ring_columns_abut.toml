# A NAND column and an inverter column side by side on shared rails, the NAND's output wired
# to the inverter's gates on a channel track.
cell = "column"
rail = "vctrl"

[[stage]]
name = "nand"

[stage.p]
device = "pfet_01v8"
length = 0.15
pattern = "AB'"
widths = { A = 2.0, B = 1.2 }
source = "vring"
nets = { A = { drain = "b", gate = "a" }, B = { drain = "b", gate = "vctrl" } }

[stage.n]
device = "nfet_01v8"
length = 0.15
pattern = "A'"
widths = { A = 2.4 }
source = "vss"
nets = { A = { drain = "b", gate = "a" } }

[[stage]]
name = "inverter"

[stage.p]
device = "pfet_01v8"
length = 0.15
pattern = "AA"
widths = { A = 0.84 }
source = "vring"
nets = { A = { drain = "y", gate = "b" } }

[stage.n]
device = "nfet_01v8"
length = 0.15
pattern = "A"
widths = { A = 0.84 }
source = "vss"
nets = { A = { drain = "y", gate = "b" } }
