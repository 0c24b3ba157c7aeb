"""Current mirrors: a diode-connected reference and outputs at given ratios."""

from rosca import placement
from rosca.cells.routed import build_routed
from rosca.tech import DEVICES


def outputs(ratio):
    return ["out"] if len(ratio) == 2 else [f"out{index}" for index in range(1, len(ratio))]


def build_mirror(name, device, width, length, ratio, units, style, dummies=1):
    """Reference A on `in`, outputs B, C and so on, sources and dummies on the rail. The
    reference's port is on the left, the rail's and the outputs' on the right."""
    rows = placement.rows(ratio, units, style, dummies)
    nets = {"A": {"drain": "in", "gate": "in"}}
    for index, out in enumerate(outputs(ratio)):
        nets[chr(ord("B") + index)] = {"drain": out, "gate": "in"}
    rail = DEVICES[device]["bulk"] if device in DEVICES else None
    ports = {"left": ["in"], "right": [rail] + outputs(ratio)}
    array = build_routed(name, device, width, length, rows, nets, ports, source=rail)
    array.ports = ["in"] + outputs(ratio) + [rail]
    return array
