device = "pfet_01v8"
width = 3.0
length = 0.15
pattern = "dAAAAd"
gate_contacts = "both"
