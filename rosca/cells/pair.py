"""Differential pairs on a common source."""

from rosca import placement
from rosca.cells.routed import build_routed


def build_pair(name, device, width, length, units, style, dummies=1):
    """Device A takes inp and drives outp, device B takes inn and drives outn, and both
    sources meet on tail."""
    rows = placement.rows([1, 1], units, style, dummies)
    nets = {"A": {"drain": "outp", "gate": "inp"}, "B": {"drain": "outn", "gate": "inn"}}
    ports = {"left": ["inp", "outp"], "right": ["inn", "outn"], "bottom": ["tail"]}
    array = build_routed(name, device, width, length, rows, nets, ports, source="tail")
    array.ports = ["inp", "inn", "outp", "outn", "tail", array.ports[-1]]
    return array
