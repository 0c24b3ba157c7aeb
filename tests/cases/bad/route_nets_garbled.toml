device = "nfet_01v8"
width = 1.0
length = 0.15
pattern = "dABd"

[nets]
A = "da"
B = { drain = "db", gate = "gb" }

[ports]
left = ["da"]
right = ["gb", "db"]
bottom = ["s"]
