"""The ring's netlist, one transistor line a finger, from the sizing data file."""

from types import SimpleNamespace

from rosca import mos
from rosca.netlist import environment
from rosca.ring import rows
from rosca.ring.sizing import as_tuples, read

# The header is a routed row, whose strips split where the finger width changes. Every other
# row stands in a column, where two widths share a stepped strip.
ROUTED = {"header"}
# the row and device letter of each netlist device
ROW_OF = {"H": ("header", "A"), "P1": ("nand_p", "A"), "P2": ("nand_p", "B"),
          "N1": ("nand_n", "A"), "PI": ("inverter_p", "A"), "NI": ("inverter_n", "A"),
          "NDA": ("pair_in", "A"), "NDB": ("pair_out", "A"), "PMA": ("mirror_in", "A"),
          "PMB": ("mirror_out", "A"), "PK": ("keeper", "A"), "PO1": ("chain1_p", "A"),
          "NO1": ("chain1_n", "A"), "PO2": ("chain2_p", "A"), "NO2": ("chain2_n", "A")}


def junctions(sizes):
    """AD, AS, PD and PS of every finger of each netlist device, in um² and um, from the row
    that draws it."""
    tuples = as_tuples(sizes)
    found = {}
    for device, (row, letter) in ROW_OF.items():
        described = rows.describe(row, tuples)
        pattern = mos.parse_pattern(described["rows"][0], lone_ends=True)
        fingers = mos.junctions(pattern, described["widths"], described["length"],
                                step=row not in ROUTED)
        found[device] = [tuple(value / 1e6 if index < 2 else value / 1e3
                               for index, value in enumerate(finger))
                         for finger, name in zip(fingers, pattern.fingers) if name == letter]
    return found


def ring5(source="rosca/ring/ring5_sizes.json", sizes=None):
    sizes = sizes or read()
    spaces = {name: SimpleNamespace(**size) for name, size in sizes.items()}
    return environment().get_template("ring5.spice.j2").render(sizes=spaces, source=source,
                                                               junctions=junctions(sizes))
