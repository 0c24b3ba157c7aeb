device = "nfet_01v8"
width = 5.0
length = 2.0
rows = ["dAAAAAAAAd", "dAAAAAAAAd", "dAAAAAAAAd", "dAAAAAAAAd", "dAAAAAAAAd", "dAAAAAAAAd"]
