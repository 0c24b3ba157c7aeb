device = "nfet_01v8"
width = 0.42
length = 1.0
rows = ["ddAdd", "ddAdd"]
gate_contacts = "both"
