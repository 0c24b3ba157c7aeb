cell = "mim"
width = 4.5
rows = ["A"]

[nets]
A = "top"

[ports]
left = ["top"]
right = ["bot"]
