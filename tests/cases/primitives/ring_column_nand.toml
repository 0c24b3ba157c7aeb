# One NAND column of the ring: P1 and a narrower one-finger P2 on one stepped diffusion over
# N1, at the sizes of the ring. The well rail stands for vring.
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
nets = { A = { drain = "y", gate = "a" }, B = { drain = "y", gate = "vctrl" } }

[stage.n]
device = "nfet_01v8"
length = 0.15
pattern = "A'"
widths = { A = 2.4 }
source = "vss"
nets = { A = { drain = "y", gate = "a" } }
