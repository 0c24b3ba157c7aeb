device = "pfet_01v8"
width = 1.0
length = 0.15
pattern = "dABd"
widths = { C = 0.5 }

[nets]
A = { drain = "da", gate = "ga" }
B = { drain = "db", gate = "gb" }

[ports]
left = ["ga", "da"]
right = ["gb", "db"]
bottom = ["s"]
