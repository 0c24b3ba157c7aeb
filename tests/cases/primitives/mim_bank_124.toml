cell = "mim"
width = 7.08
rows = ["CBC", "dAd", "CBC"]
placement = "common_centroid"

[nets]
A = "c1"
B = "c2"
C = "c4"

[ports]
left = ["c1", "c2", "c4"]
right = ["bot"]

[claim]
rows = ["CBC", "dAd", "CBC"]
drains = { A = "c1", B = "c2", C = "c4" }
