device = "pfet_01v8"
width = 0.42
length = 2.0
pattern = "ddAAAAAAAAdd"
gate_contacts = "both"
