# The ring's output stage as a row of columns at the sizes of the ring: each side of the pair
# under its mirror device, the keeper on the gate rail, and the two inverters, the last
# dropping out over the well rail. n5 and n4 enter on met2 from under the substrate rail, as
# they come down from the stage row.
cell = "column"
rail = "vring"
entries = { n5 = -0.4, n4 = 4.0 }

[[stage]]
name = "pair_in"

[stage.p]
device = "pfet_01v8"
length = 0.15
pattern = "A"
widths = { A = 0.42 }
source = "vddo"
nets = { A = { drain = "da", gate = "da" } }

[stage.n]
device = "nfet_01v8"
length = 0.15
pattern = "A'"
widths = { A = 1.0 }
source = "vss"
nets = { A = { drain = "da", gate = "n5" } }

[[stage]]
name = "pair_out"

[stage.p]
device = "pfet_01v8"
length = 0.15
pattern = "AAA'"
widths = { A = 0.42 }
source = "vddo"
nets = { A = { drain = "lb", gate = "da" } }

[stage.n]
device = "nfet_01v8"
length = 0.15
pattern = "A'"
widths = { A = 1.0 }
source = "vss"
nets = { A = { drain = "lb", gate = "n4" } }

[[stage]]
name = "keeper"

[stage.p]
device = "pfet_01v8"
length = 1.0
pattern = "A'"
widths = { A = 0.42 }
source = "vddo"
nets = { A = { drain = "lb", gate = "vring" } }

[[stage]]
name = "chain1"

[stage.p]
device = "pfet_01v8"
length = 0.15
pattern = "A"
widths = { A = 0.42 }
source = "vddo"
nets = { A = { drain = "o1", gate = "lb" } }

[stage.n]
device = "nfet_01v8"
length = 0.15
pattern = "A'"
widths = { A = 0.42 }
source = "vss"
nets = { A = { drain = "o1", gate = "lb" } }

[[stage]]
name = "chain2"
drop = "up"

[stage.p]
device = "pfet_01v8"
length = 0.15
pattern = "AA'"
widths = { A = 1.0 }
source = "vddo"
nets = { A = { drain = "out", gate = "o1" } }

[stage.n]
device = "nfet_01v8"
length = 0.15
pattern = "A"
widths = { A = 1.0 }
source = "vss"
nets = { A = { drain = "out", gate = "o1" } }
