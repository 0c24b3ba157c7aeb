device = "nfet_01v8"
width = 3.0
length = 2.0
pattern = "AAAA"
gate_contacts = "both"
