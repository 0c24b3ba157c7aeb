cell = "mim"
width = 4.56
rows = ["AAAA", "AAAA", "AAAA", "AAAA"]

[nets]
A = "top"

[ports]
left = ["top"]
right = ["bot"]
