device = "nfet_01v8"
width = 1.0
length = 0.15
pattern = "dABd"

[nets]
A = { drain = "vss", gate = "ga" }
B = { drain = "db", gate = "gb" }

[ports]
left = ["ga", "vss"]
right = ["gb", "db"]
bottom = ["s"]
