cell = "mim"
width = 4.56
rows = ["A", "AA"]

[nets]
A = "top"

[ports]
left = ["top"]
right = ["bot"]
