"""Case files: read, check and build into GDS and SPICE."""

import json
import math
import os
import re
import tempfile
import tomllib
from pathlib import Path

from rosca import mim, mos, netlist, placement
from rosca.cells import column, routed
from rosca.cells.mirror import build_mirror
from rosca.cells.pair import build_pair
from rosca.router import RouteError
from rosca.geometry import GeometryError, to_nm
from rosca.tech import DEVICES

ARRAY_KEYS = {"device", "width", "length", "pattern", "rows", "gate_contacts", "nets", "ports",
              "source", "widths"}
MATCHED_KEYS = {
    "mirror": {"cell", "device", "width", "length", "ratio", "units", "placement", "dummies",
               "claim"},
    "pair": {"cell", "device", "width", "length", "units", "placement", "dummies", "claim"},
    "mim": {"cell", "width", "rows", "nets", "ports", "claim", "placement"},
    "column": {"cell", "stage", "rail", "entries"},
}
SIDE_KEYS = {"device", "length", "pattern", "widths", "nets", "source"}


class CaseError(ValueError):
    pass


def read_toml(path):
    """The table of a case file, or a CaseError that says why it cannot be read."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CaseError(f"{path}: case file not found") from None
    except OSError as error:
        raise CaseError(f"{path}: case file cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CaseError(f"{path}: not a valid TOML case file (not UTF-8 text)") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not a valid TOML case file ({error})") from None


def load_case(path):
    """Read a case file and return its checked parameters, widths and lengths in nm."""
    path = Path(path)
    data = read_toml(path)

    def fail(parameter, message):
        raise CaseError(f"{path}: {parameter}: {message}")

    # the file name is the cell name in GDS, SPICE and the signoff configuration
    if not re.fullmatch(r"[a-z][a-z0-9_]*", path.stem):
        fail("name", f"{path.stem!r} is not a cell name (lower case letters, digits and _)")

    kind = data.get("cell", "array")
    if kind != "array" and kind not in MATCHED_KEYS:
        fail("cell", f"{kind!r} is not one of {', '.join(MATCHED_KEYS)}")
    keys = MATCHED_KEYS.get(kind, ARRAY_KEYS)
    unknown = sorted(set(data) - keys)
    if unknown:
        fail(unknown[0], "unknown parameter")
    if kind == "mim":
        return _mim_case(path, data, fail)
    if kind == "column":
        return _column_case(path, data, fail)
    for key in ("device", "width", "length"):
        if key not in data:
            fail(key, "missing")

    device = data["device"]
    if not isinstance(device, str) or device not in DEVICES:
        fail("device", f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")

    sizes = {}
    for key in ("width", "length"):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(key, f"{value!r} is not a number of microns")
        try:
            sizes[key] = to_nm(value)
        except GeometryError as error:
            fail(key, str(error))
    try:
        mos.check_size(device, sizes["width"], sizes["length"])
    except mos.SizeError as error:
        fail(error.parameter, str(error))

    case = {
        "name": path.stem,
        "source": path.as_posix(),
        "kind": kind,
        "device": device,
        "width": sizes["width"],
        "length": sizes["length"],
    }
    if kind == "array":
        case.update(_array_keys(data, fail))
    else:
        case.update(_matched_keys(data, kind, fail))
    return case


def _mim_case(path, data, fail):
    for key in ("width", "rows", "nets", "ports"):
        if key not in data:
            fail(key, "missing")
    value = data["width"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail("width", f"{value!r} is not a number of microns")
    try:
        side = to_nm(value)
        mim.check_side(side)
    except (GeometryError, mim.MimError) as error:
        fail("width", str(error))
    if not isinstance(data["nets"], dict) or not isinstance(data["ports"], dict):
        fail("nets", "expected tables of nets and of ports")
    return {"name": path.stem, "source": path.as_posix(), "kind": "mim", "width": side,
            "rows": data["rows"], "nets": data["nets"], "ports": data["ports"],
            "pattern_key": "rows"}


def _microns(value, fail, parameter):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(parameter, f"{value!r} is not a number of microns")
    try:
        return to_nm(value)
    except GeometryError as error:
        fail(parameter, str(error))


def _column_case(path, data, fail):
    stages = data.get("stage")
    if not isinstance(stages, list) or not stages or not all(isinstance(s, dict) for s in stages):
        fail("stage", "expected one or more [[stage]] tables")
    built = []
    for index, stage in enumerate(stages):
        label = f"stage {index + 1}"
        unknown = sorted(set(stage) - {"name", "p", "n", "drop"})
        if unknown:
            fail(label, f"{unknown[0]}: unknown parameter")
        name = stage.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            fail(label, f"name {name!r} is not a stage name")
        sides = {}
        for kind in ("p", "n"):
            side = stage.get(kind)
            where = f"{label}: {kind}"
            if side is None:
                sides[kind] = None
                continue
            if not isinstance(side, dict):
                fail(where, "expected a table")
            unknown = sorted(set(side) - SIDE_KEYS)
            missing = sorted(SIDE_KEYS - set(side))
            if unknown or missing:
                fail(where, f"{(unknown or missing)[0]}: {'unknown' if unknown else 'missing'}")
            if not isinstance(side["widths"], dict) or not isinstance(side["nets"], dict):
                fail(where, "widths and nets must be tables by device letter")
            if not all(isinstance(v, dict) and set(v) == {"drain", "gate"}
                       for v in side["nets"].values()):
                fail(where, "every device needs exactly a drain and a gate net")
            if not isinstance(side["pattern"], str) or not isinstance(side["source"], str):
                fail(where, "pattern and source must be strings")
            widths = {letter: _microns(value, fail, f"{where}: widths")
                      for letter, value in side["widths"].items()}
            sides[kind] = column.Side(side["device"], _microns(side["length"], fail,
                                                               f"{where}: length"),
                                      side["pattern"], widths, side["nets"], side["source"])
        if not sides["p"] and not sides["n"]:
            fail(label, "p and n: missing, a column needs one or both")
        drop = stage.get("drop")
        if drop not in column.DROPS:
            fail(label, f"drop {drop!r} is neither 'down' nor 'up'")
        built.append(column.Stage(name, sides["p"], sides["n"], drop))
    rail = data.get("rail")
    if rail is not None and not isinstance(rail, str):
        fail("rail", f"{rail!r} is not a net name")
    entries = data.get("entries", {})
    if not isinstance(entries, dict):
        fail("entries", "expected a table of nets, each with its x in um")
    entries = {net: _microns(x, fail, "entries") for net, x in entries.items()}
    return {"name": path.stem, "source": path.as_posix(), "kind": "column", "stages": built,
            "rail": rail, "entries": entries, "pattern_key": "stage"}


def _array_keys(data, fail):
    if ("pattern" in data) == ("rows" in data):
        fail("pattern", "give either pattern or rows")
    rows = data.get("rows", [data.get("pattern")])
    if not isinstance(rows, list) or not rows:
        fail("rows", "expected a list of pattern strings")
    label = "rows" if "rows" in data else "pattern"
    for row in rows:
        try:
            mos.parse_pattern(row, lone_ends="nets" in data)
        except mos.PatternError as error:
            fail(label, str(error))

    gate_sides = data.get("gate_contacts", "top")
    if gate_sides not in ("top", "both"):
        fail("gate_contacts", f"{gate_sides!r} is neither 'top' nor 'both'")

    # routed rows: a drain and gate net for every device, and the side of every port
    if ("nets" in data) != ("ports" in data):
        fail("nets", "give both nets and ports, or neither")
    nets, ports = data.get("nets"), data.get("ports")
    if nets is not None:
        if not isinstance(nets, dict) or not all(
                isinstance(v, dict) and set(v) == {"drain", "gate"} for v in nets.values()):
            fail("nets", "expected a table of devices, each with a drain and a gate net")
        if not isinstance(ports, dict) or not all(
                isinstance(v, list) and all(isinstance(n, str) for n in v) for v in ports.values()):
            fail("ports", "expected a table of sides, each a list of net names")
        if gate_sides != "top":
            fail("gate_contacts", "routed rows are contacted on the top only")
    for key in ("source", "widths"):
        if key in data and nets is None:
            fail(key, "only routed rows, with nets and ports, take it")
    source = data.get("source", "s")
    if not isinstance(source, str):
        fail("source", f"{source!r} is not a net name")
    widths = {}
    if not isinstance(data.get("widths", {}), dict):
        fail("widths", "expected a table of devices, each with its finger width in um")
    for letter, value in data.get("widths", {}).items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail("widths", f"device {letter}: {value!r} is not a number of microns")
        try:
            widths[letter] = to_nm(value)
        except GeometryError as error:
            fail("widths", f"device {letter}: {error}")
    return {"rows": rows, "pattern_key": label, "gate_sides": gate_sides, "nets": nets,
            "ports": ports, "source_net": source, "widths": widths}


def _matched_keys(data, kind, fail):
    required = ["units", "placement", "claim"] + (["ratio"] if kind == "mirror" else [])
    for key in required:
        if key not in data:
            fail(key, "missing")
    ratio = data.get("ratio", [1, 1])
    try:
        rows = placement.rows(ratio, data["units"], data["placement"], data.get("dummies", 1))
    except placement.PlacementError as error:
        fail("placement", str(error))
    claim = data["claim"]
    if not isinstance(claim, dict) or set(claim) != {"rows", "drains"}:
        fail("claim", "expected a table with the claimed rows and each device's drain net")
    return {"ratio": ratio, "units": data["units"], "placement": data["placement"],
            "dummies": data.get("dummies", 1), "rows": rows, "pattern_key": "placement"}


def _write_atomic(path, write):
    """Write through a temporary file in the same folder, so that a failure leaves no
    partial file behind."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-", suffix=path.suffix)
    os.close(handle)
    try:
        write(Path(temporary))
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def _targets(out, name):
    out = Path(out)
    return {
        "gds": out / "gds" / f"{name}.gds",
        "spice": out / "spice" / f"{name}.spice",
        "devices": out / "devices" / f"{name}.json",
    }


def build_case(path, out="build"):
    """Build one case into out/gds/NAME.gds, out/spice/NAME.spice and out/devices/NAME.json.
    Everything is drawn before anything is written, and a case that fails leaves none of
    its files, old or new."""
    try:
        return _build(path, out)
    except BaseException:
        for target in _targets(out, Path(path).stem).values():
            target.unlink(missing_ok=True)
        raise


def _build(path, out):
    case = load_case(path)
    try:
        if case["kind"] == "column":
            array = column.build_row(case["name"], case["stages"], case["rail"],
                                     case["entries"])
        elif case["kind"] == "mim":
            array = mim.build_mim(case["name"], case["width"], case["rows"], case["nets"],
                                  case["ports"])
        elif case["kind"] == "mirror":
            array = build_mirror(case["name"], case["device"], case["width"], case["length"],
                                 case["ratio"], case["units"], case["placement"], case["dummies"])
        elif case["kind"] == "pair":
            array = build_pair(case["name"], case["device"], case["width"], case["length"],
                               case["units"], case["placement"], case["dummies"])
        elif case["nets"] is None:
            array = mos.build_array(case["name"], case["device"], case["width"], case["length"],
                                    case["rows"], case["gate_sides"])
        else:
            array = routed.build_routed(case["name"], case["device"], case["width"],
                                        case["length"], case["rows"], case["nets"], case["ports"],
                                        case["source_net"], case["widths"])
    except (mos.PatternError, placement.PlacementError, mim.MimError, column.ColumnError) as error:
        raise CaseError(f"{case['source']}: {case['pattern_key']}: {error}") from None
    except mos.SizeError as error:
        raise CaseError(f"{case['source']}: widths: {error}") from None
    except routed.NetError as error:
        raise CaseError(f"{case['source']}: {error.parameter}: {error}") from None
    except RouteError as error:
        raise CaseError(f"{case['source']}: route: {error}") from None
    except GeometryError as error:
        raise CaseError(f"{case['source']}: layout: {error}") from None
    spice = netlist.subckt(case["name"], array.ports, array.devices, case["source"])
    report = {
        "cell": case["name"],
        "ports": array.ports,
        "devices": [d.as_dict() for d in array.devices],
        "routes": array.routes,
    }

    targets = _targets(out, case["name"])
    _write_atomic(targets["gds"], array.canvas.write)
    _write_atomic(targets["spice"], lambda p: p.write_text(spice))
    _write_atomic(targets["devices"], lambda p: p.write_text(json.dumps(report, indent=2) + "\n"))
    return targets
