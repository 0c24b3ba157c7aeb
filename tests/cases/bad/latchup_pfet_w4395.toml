device = "pfet_01v8"
width = 4.395
length = 2.0
rows = ["dAAAAAAAAd", "dAAAAAAAAd", "dAAAAAAAAd", "dAAAAAAAAd", "dAAAAAAAAd"]
