"""SPICE subcircuits written through jinja2 from the same data as the layout."""

from importlib import resources

import jinja2


def _um(nm):
    """nm to um, printed without trailing zeros (1000 -> 1, 150 -> 0.15)."""
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def _template(name):
    return resources.files("rosca").joinpath("templates", name).read_text(encoding="utf-8")


def environment():
    env = jinja2.Environment(
        loader=jinja2.FunctionLoader(_template),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.filters["um"] = _um
    return env


def instances(devices):
    """One instance a finger, as Magic extracts them. The kit's models misbind nf above 1
    at some sizes, so no line carries nf or m."""
    lines = []
    for device in devices:
        for _ in range(device.fingers):
            prefix = "XD" if device.dummy else ("XC" if device.kind == "cap" else "XM")
            lines.append((f"{prefix}{len(lines) + 1}", device))
    return lines


def subckt(name, ports, devices, source):
    template = environment().get_template("subckt.spice.j2")
    return template.render(name=name, ports=ports, instances=instances(devices), source=source)
