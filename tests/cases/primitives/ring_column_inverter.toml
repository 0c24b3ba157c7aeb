# The ring's inverter column, at the sizes of the ring, with its output dropped below the
# substrate rail as the ring's n4 and n5 are.
cell = "column"

[[stage]]
name = "inverter"
drop = "down"

[stage.p]
device = "pfet_01v8"
length = 0.15
pattern = "AA"
widths = { A = 0.84 }
source = "vring"
nets = { A = { drain = "y", gate = "a" } }

[stage.n]
device = "nfet_01v8"
length = 0.15
pattern = "A"
widths = { A = 0.84 }
source = "vss"
nets = { A = { drain = "y", gate = "a" } }
