device = "nfet_01v8"
width = 0.42
length = 0.15
pattern = "dABCDEFGHd"

[nets]
A = { drain = "d0", gate = "g0" }
B = { drain = "d1", gate = "g1" }
C = { drain = "d2", gate = "g2" }
D = { drain = "d3", gate = "g3" }
E = { drain = "d4", gate = "g4" }
F = { drain = "d5", gate = "g5" }
G = { drain = "d6", gate = "g6" }
H = { drain = "d7", gate = "g7" }

# drains fan out to the left, and the gates cross them to the bottom
[ports]
left = ["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
bottom = ["g7", "g6", "g5", "g4", "g3", "g2", "g1", "g0"]
right = ["s"]
