cell = "mim"
width = 4.56
rows = ["A"]

[nets]
A = "top"

[ports]
left = ["top"]
right = ["bot"]
