device = "pfet_01v8"
width = 1.0
length = 0.5
rows = ["dABd", "dABd"]

[nets]
A = { drain = "da", gate = "g" }
B = { drain = "db", gate = "g" }

[ports]
left = ["da"]
right = ["db"]
top = ["g"]
bottom = ["s"]
