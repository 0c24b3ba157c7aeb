cell = "mim"
width = 4.56
rows = ["AB"]

[nets]
A = "top"

[ports]
left = ["top"]
right = ["bot"]
