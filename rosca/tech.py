"""SKY130 layers and the drawing rules that the generators use."""

# database unit and manufacturing grid, in nm
DBU_UM = 0.001
GRID = 5

# (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "lvtn": (125, 44),
}

# drawing rules in nm, named as in the kit's periphery rule tables
RULES = {
    # diffusion and tap
    "difftap.1": 150,    # diff or tap width
    "difftap.2": 420,    # transistor width, drawn (Magic checks it for every device)
    "difftap.3": 270,    # diff or tap spacing
    "difftap.8": 180,    # n-well enclosure of p+ diffusion
    "difftap.9": 340,    # n+ diffusion to n-well spacing
    "difftap.10": 180,   # n-well enclosure of n+ tap
    "difftap.11": 130,   # p+ tap to n-well spacing
    # n-well
    "nwell.1": 840,
    "nwell.2a": 1270,
    # implants
    "nsd.1": 380,        # implant width
    "nsd.2": 380,        # implant spacing
    "nsd.5a": 125,       # implant enclosure of diffusion or tap
    "psd.1": 380,
    "psd.2": 380,
    "psd.5a": 125,
    # low-threshold implant
    "lvtn.1a": 380,      # lvtn width
    "lvtn.4b": 180,      # lvtn enclosure of gate
    # poly
    "poly.1a": 150,      # poly width, which is also the shortest gate
    "poly.1b": 350,      # shortest gate under lvtn
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # poly to diffusion spacing
    "poly.5": 55,        # poly to tap spacing
    "poly.7": 250,       # diffusion extension past the gate
    "poly.8": 130,       # poly extension past diffusion (end cap)
    # local interconnect contact
    "licon.1": 170,      # contact size
    "licon.2": 170,      # contact spacing
    "licon.5a": 40,      # diffusion enclosure of contact
    "licon.5c": 60,      # diffusion enclosure of contact, one direction
    "licon.7": 120,      # tap enclosure of contact, one direction
    "licon.8": 50,       # poly enclosure of contact
    "licon.8a": 80,      # poly enclosure of contact, one direction
    "licon.9": 110,      # poly contact to psdm
    "licon.11": 55,      # diffusion contact to gate
    "licon.13": 90,      # diffusion contact to npc
    "licon.14": 190,     # poly contact to diffusion
    "licon.15": 100,     # npc enclosure of poly contact
    "npc.1": 270,
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,          # li enclosure of contact, one direction
    "li.6": 56100,       # minimum area, nm2
    # li to met1 contact
    "ct.1": 170,
    "ct.2": 190,
    "ct.4": 0,           # li enclosure of mcon
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,          # met1 enclosure of mcon
    "m1.5": 60,          # met1 enclosure of mcon, one direction
    "m1.6": 83000,       # minimum area, nm2
    # via1 and met2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,        # met1 enclosure of via
    "via.5a": 85,        # met1 enclosure of via, one direction
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,          # met2 enclosure of via
    "m2.5": 85,          # met2 enclosure of via, one direction
    "m2.6": 67600,
    # via2 and met3
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,        # met2 enclosure of via2
    "via2.5": 85,        # met2 enclosure of via2, one direction
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,          # met3 enclosure of via2
    "m3.6": 240000,
    # via3 and met4
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,        # met3 enclosure of via3
    "via3.5": 90,        # met3 enclosure of via3, one direction
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,          # met4 enclosure of via3
    "m4.4a": 240000,
    # MiM capacitor
    "capm.1": 1000,      # capm width
    "capm.2a": 840,      # capm spacing
    "capm.2b": 1200,     # bottom plate to bottom plate and to other met3
    "capm.3": 140,       # met3 enclosure of capm
    "capm.4": 140,       # capm enclosure of via3
    "capm.5": 140,       # capm spacing to via3
    # latch-up, measured by Magic to the centre of the nearest tap licon
    "LU.2": 15000,       # n+ diffusion to p+ tap, under
    "LU.3": 15000,       # p+ diffusion to n+ tap, under
}

# devices: model, smallest binned finger and gate, implants, well, latch-up rule, bulk rail
DEVICES = {
    "nfet_01v8": {
        "model": "sky130_fd_pr__nfet_01v8",
        "min_width": 360,
        "min_length": 150,
        "implant": "nsdm",
        "implant_enclosure": "nsd.5a",
        "well": None,
        "tap_implant": "psdm",
        "tap_implant_enclosure": "psd.5a",
        "latchup": "LU.2",
        "bulk": "vss",
    },
    "pfet_01v8": {
        "model": "sky130_fd_pr__pfet_01v8",
        "min_width": 420,
        "min_length": 150,
        "implant": "psdm",
        "implant_enclosure": "psd.5a",
        "well": "nwell",
        "tap_implant": "nsdm",
        "tap_implant_enclosure": "nsd.5a",
        "latchup": "LU.3",
        "bulk": "vdd",
    },
}
# The low-threshold pfet is the plain one under an lvtn implant that encloses its gates.
DEVICES["pfet_01v8_lvt"] = dict(DEVICES["pfet_01v8"], model="sky130_fd_pr__pfet_01v8_lvt",
                                min_length=RULES["poly.1b"], threshold_implant="lvtn",
                                threshold_enclosure="lvtn.4b")


def rule(name):
    return RULES[name]
