import json
from pathlib import Path

import klayout.db as db
import pytest

from rosca import mos
from rosca.build import build_case, read_toml
from rosca.checks.layout import CONDUCTORS, STACK
from rosca.tech import LAYERS


def extract(path, cut_gates=False):
    """The netlist extractor of a written GDS file, and its layers by name."""
    layout = db.Layout()
    layout.read(str(path))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
              for name in CONDUCTORS + ["diff"]}

    # devices
    gate = layers["poly"] & layers["diff"]
    source_drain = layers["diff"] - layers["poly"]
    l2n.register(source_drain, "source_drain")
    if cut_gates:
        # poly cut at every gate, so the two ends of a finger join only through metal
        layers["poly"] = layers["poly"] - layers["diff"]
        l2n.register(layers["poly"], "poly_cut")
    else:
        l2n.register(gate, "gate")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                            {"SD": source_drain, "G": gate, "tG": layers["poly"]})

    # connections and labels
    # Diff itself stays out of the conductors, or it extracts as a floating net of its own.
    for layer in [source_drain] + [layers[name] for name in CONDUCTORS]:
        l2n.connect(layer)
    l2n.connect(source_drain, layers["licon"])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    for metal in ("li1", "met1", "met2"):
        text = l2n.make_text_layer(layout.layer(*LAYERS[f"{metal}.label"]), f"{metal}.label")
        l2n.connect(layers[metal], text)

    # Return the extractor, since its netlist is destroyed along with it.
    l2n.extract_netlist()
    return l2n, layers


def _extract(path, cut_gates=False):
    return extract(path, cut_gates)[0]


@pytest.mark.parametrize("device, length, rows, gate_sides, ring, devices, dummies", [
    ("nfet_01v8", 150, ["ddAAAAdd"], "top", "vss", 12, 4),
    ("nfet_01v8", 150, ["dAAd", "dAAd"], "top", "vss", 12, 4),
    ("pfet_01v8", 500, ["dAAd"] * 3, "both", "vdd", 18, 6),
    ("nfet_01v8", 150, ["AAAA"], "top", "vss", 8, 0),
])
def test_written_layout_extracts_to_the_array_nets(tmp_path, device, length, rows, gate_sides,
                                                    ring, devices, dummies):
    path = tmp_path / "t.gds"
    mos.build_array("t", device, 1000, length, rows, gate_sides).canvas.write(path)
    l2n = _extract(path)
    circuit = l2n.netlist().circuit_by_name("t")

    nets = sorted(net.expanded_name() for net in circuit.each_net())
    assert nets == sorted(["d", "g", "s", ring])

    # The extractor names source and drain in drawing order, so a finger's pair is
    # compared sorted.
    terminals = [
        (item.net_for_terminal("G").expanded_name(),
         *sorted(item.net_for_terminal(name).expanded_name() for name in ("S", "D")))
        for item in circuit.each_device()
    ]
    assert len(terminals) == devices
    assert terminals.count((ring, "s", "s")) == dummies
    assert terminals.count(("g", "d", "s")) == devices - dummies


@pytest.mark.parametrize("device, rows, ring, end_caps", [
    ("nfet_01v8", ["AAAA"], "vss", 0),
    ("nfet_01v8", ["ddAdd"], "vss", 4),
    ("pfet_01v8", ["dAAd"] * 3, "vdd", 6),
])
def test_both_gate_bars_are_strapped_to_the_gate_net(tmp_path, device, rows, ring, end_caps):
    path = tmp_path / "t.gds"
    mos.build_array("t", device, 1000, 500, rows, "both").canvas.write(path)
    l2n = _extract(path, cut_gates=True)
    circuit = l2n.netlist().circuit_by_name("t")

    # Only the poly end caps of the dummies, under the diffusion, float.
    names = [net.name for net in circuit.each_net()]
    assert sorted(name for name in names if name) == sorted(["d", "g", "s", ring])
    assert len([name for name in names if not name]) == end_caps


def _pairs(count):
    return [(f"g{i}", f"d{i}", "s") for i in range(count) for _ in range(2)]


@pytest.mark.parametrize("case, ring, nets, terminals", [
    ("nfet_route_pair", "vss", ["da", "db", "ga", "gb", "s"],
     [("ga", "da", "s")] * 2 + [("gb", "db", "s")] * 2 + [("vss", "s", "s")] * 2),
    ("pfet_route_stack", "vdd", ["da", "db", "g", "s"],
     [("g", "da", "s")] * 4 + [("g", "db", "s")] * 4 + [("vdd", "s", "s")] * 4),
    ("nfet_route_bus", "vss", [f"{kind}{i}" for kind in "dg" for i in range(8)] + ["s"],
     _pairs(8) + [("vss", "s", "s")] * 2),
])
def test_routed_cases_extract_to_their_nets(root, tmp_path, case, ring, nets, terminals):
    path = build_case(root / f"tests/cases/primitives/{case}.toml", tmp_path)["gds"]
    l2n = _extract(path)
    circuit = l2n.netlist().circuit_by_name(case)

    assert sorted(net.expanded_name() for net in circuit.each_net()) == sorted(nets + [ring])
    found = sorted(
        (item.net_for_terminal("G").expanded_name(),
         *sorted(item.net_for_terminal(name).expanded_name() for name in ("S", "D")))
        for item in circuit.each_device()
    )
    assert found == sorted((gate, *sorted(pair)) for gate, *pair in terminals)


@pytest.mark.parametrize("case, nets, terminals", [
    ("mirror_n_1to4", ["in", "out", "vss"],
     [("in", "in", "vss")] * 2 + [("in", "out", "vss")] * 8 + [("vss", "vss", "vss")] * 2),
    ("mirror_p_1to4", ["in", "out", "vdd"],
     [("in", "in", "vdd")] * 4 + [("in", "out", "vdd")] * 16 + [("vdd", "vdd", "vdd")] * 4),
    ("pair_n", ["inp", "inn", "outp", "outn", "tail", "vss"],
     [("inp", "outp", "tail")] * 8 + [("inn", "outn", "tail")] * 8 + [("vss", "tail", "tail")] * 2),
])
def test_matched_cells_extract_to_their_ports(root, tmp_path, case, nets, terminals):
    path = build_case(root / f"tests/cases/primitives/{case}.toml", tmp_path)["gds"]
    l2n = _extract(path)
    circuit = l2n.netlist().circuit_by_name(case)

    assert sorted(net.expanded_name() for net in circuit.each_net()) == sorted(nets)
    found = sorted(
        (item.net_for_terminal("G").expanded_name(),
         *sorted(item.net_for_terminal(name).expanded_name() for name in ("S", "D")))
        for item in circuit.each_device()
    )
    assert found == sorted((gate, *sorted(pair)) for gate, *pair in terminals)


def _routed_cases(root):
    cases = []
    for path in sorted((root / "tests/cases/primitives").glob("*.toml")):
        data = read_toml(path)
        if data.get("cell") in ("pair", "mirror") or ("cell" not in data and "nets" in data):
            cases.append(path.stem)
    return cases


@pytest.mark.parametrize("case", _routed_cases(Path(__file__).resolve().parent.parent))
def test_every_routed_case_extracts_to_its_netlist(root, tmp_path, case):
    """Each finger found in the layout, with its gate and its two diffusion nets, against the
    lines of the netlist that the same build wrote, and every net of it labelled."""
    targets = build_case(root / f"tests/cases/primitives/{case}.toml", tmp_path)
    report = json.loads(targets["devices"].read_text())
    l2n = _extract(targets["gds"])
    circuit = l2n.netlist().circuit_by_name(case)

    wanted = sorted((d["g"], *sorted((d["d"], d["s"]))) for d in report["devices"]
                    for _ in range(d["nf"]))
    found = sorted(
        (item.net_for_terminal("G").expanded_name(),
         *sorted(item.net_for_terminal(name).expanded_name() for name in ("S", "D")))
        for item in circuit.each_device()
    )
    assert found == wanted
    assert sorted(net.expanded_name() for net in circuit.each_net()) == sorted(report["ports"])
