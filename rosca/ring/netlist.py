"""The ring's netlist, one transistor line a finger, from the sizing data file."""

from types import SimpleNamespace

from rosca.netlist import environment
from rosca.ring.sizing import read


def ring5(source="rosca/ring/ring5_sizes.json", sizes=None):
    sizes = sizes or read()
    spaces = {name: SimpleNamespace(**size) for name, size in sizes.items()}
    return environment().get_template("ring5.spice.j2").render(sizes=spaces, source=source)
