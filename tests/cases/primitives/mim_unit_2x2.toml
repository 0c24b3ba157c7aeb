cell = "mim"
width = 4.56
rows = ["AA", "AA"]

[nets]
A = "top"

[ports]
left = ["top"]
right = ["bot"]
