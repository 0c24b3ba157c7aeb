device = "nfet_01v8"
width = 1.0
length = 0.15
pattern = "dABd"

[nets]
A = { drain = "da", gate = "ga" }

[ports]
left = ["ga", "da"]
bottom = ["s"]
