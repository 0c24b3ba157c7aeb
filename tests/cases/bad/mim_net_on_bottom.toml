cell = "mim"
width = 4.56
rows = ["A"]

[nets]
A = "bot"

[ports]
right = ["bot"]
