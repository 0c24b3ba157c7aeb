"""SPICE subcircuits written through jinja2 from the same data as the layout."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def _um(nm):
    """nm to um, printed without trailing zeros (1000 -> 1, 150 -> 0.15)."""
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.filters["um"] = _um
    return env


def subckt(name, ports, devices, source):
    template = environment().get_template("subckt.spice.j2")
    return template.render(name=name, ports=ports, devices=devices, source=source)
