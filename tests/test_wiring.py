import importlib.util

import klayout.db as db
import pytest

from rosca.ring import hand, wiring
from rosca.tech import LAYERS

AF = 1e-18


def close(farads):
    """pytest.approx in farads, whose default absolute margin of 1e-12 would pass anything."""
    return pytest.approx(farads, rel=1e-6, abs=1e-24)


def _write(path, shapes):
    """A one-cell layout of (layer, box in um, label) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for layer, box, label in shapes:
        box = db.DBox(*box)
        top.shapes(layout.layer(*LAYERS[layer])).insert(box)
        if label:
            text = db.DText(label, box.center().x, box.center().y)
            top.shapes(layout.layer(*LAYERS[f"{layer}.label"])).insert(text)
    layout.write(str(path))
    return path


def _crossing(path, upper="n1", lower="n2"):
    return _write(path, [
        ("met1", (0, 0, 20, 0.5), upper),
        ("li1", (2, -3, 2.5, 5), lower),
        ("li1", (12, -1, 13, 1), "vss"),
    ])


@pytest.fixture
def script(root):
    spec = importlib.util.spec_from_file_location("ring_wiring", root / "scripts/ring_wiring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# coefficients

def test_coefficients_are_the_kits_nominal_ones():
    kit = wiring.read_coefficients()
    assert kit.area == pytest.approx(
        {"poly": 106.13, "li1": 36.99, "met1": 25.78, "met2": 17.5, "met3": 12.37})
    assert kit.perimeter == pytest.approx(
        {"poly": 55.27, "li1": 40.70, "met1": 40.57, "met2": 37.76, "met3": 40.99})
    assert kit.overlap[("met1", "li1")] == pytest.approx(114.20)
    assert kit.overlap[("met2", "met1")] == pytest.approx(133.86)
    assert kit.overlap[("met2", "li1")] == pytest.approx(37.56)
    assert kit.overlap[("li1", "poly")] == pytest.approx(94.16)
    assert kit.overlap[("met1", "poly")] == pytest.approx(44.81)
    assert kit.sidewall["met1"] == pytest.approx((44, 0.25))
    assert kit.sidewall["poly"] == pytest.approx((16, 0))
    assert kit.halo == pytest.approx(8)


def _edited(tmp_path, old, new):
    text = wiring.tech_path().read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.tech"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    (" defaultareacap     allm1 metal1 25.78", "", "defaultareacap allm1"),
    (" defaultareacap     allm1 metal1 25.78", " defaultareacap     allm1 metal1 25.78x",
     "unparsed"),
    (" defaultoverlap     allm1 metal1 allli locali 114.20",
     " defaultoverlap     allm1 metal1 allli locali", "unparsed"),
    (" defaultsidewall    allm1 metal1 44\t0.25", " defaultsidewall    allm1 metal1 44 wide",
     "unparsed"),
    (" sidehalo 8", "", "sidehalo"),
    (" defaultperimeter   allm1 metal1 40.57", " defaultperimeter   allm1 metal1 0", "unparsed"),
])
def test_a_missing_or_garbled_coefficient_fails(tmp_path, old, new, words):
    with pytest.raises(wiring.WiringError, match=words):
        wiring.read_coefficients(_edited(tmp_path, old, new))


def test_only_the_nominal_variant_is_read(tmp_path):
    # A second, higher metal1 figure in the low-resistance variants must not count.
    path = _edited(tmp_path, "variants (lrhc),(lrlc)",
                   "variants (lrhc),(lrlc)\n defaultperimeter allm1 metal1 99.0")
    assert wiring.read_coefficients(path).perimeter["met1"] == pytest.approx(40.57)
    doubled = _edited(tmp_path, "variants (hrlc),(lrlc)",
                      " defaultperimeter allm1 metal1 99.0\nvariants (hrlc),(lrlc)")
    with pytest.raises(wiring.WiringError, match="defaultperimeter allm1"):
        wiring.read_coefficients(doubled)


def test_a_missing_tech_file_fails(tmp_path, monkeypatch):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.read_coefficients(tmp_path / "none.tech")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(wiring.WiringError, match="PDK_ROOT"):
        wiring.read_coefficients()


# estimate against hand figures

@pytest.mark.parametrize("upper, lower", [("n1", "n2"), ("n2", "n1")])
def test_a_crossing_gives_the_hand_figures(tmp_path, upper, lower):
    result = wiring.net_wiring(_crossing(tmp_path / "t.gds", upper, lower), [upper, lower, "vss"])

    # met1 20 x 0.5 um over li1 for 0.25 um² of the lower net and 0.5 um² of vss
    assert result[upper].ground == close(((10 - 0.75) * 25.78 + 41 * 40.57) * AF)
    assert result[upper].coupling == close({lower: 0.25 * 114.20 * AF, "vss": 0.5 * 114.20 * AF})
    # li1 0.5 x 8 um, and vss 9.5 um off, beyond the 8 um halo
    assert result[lower].ground == close((4 * 36.99 + 17 * 40.70) * AF)
    assert result[lower].coupling == close({upper: 0.25 * 114.20 * AF})
    assert result["vss"].ground == close((2 * 36.99 + 6 * 40.70) * AF)

    figures = wiring.design_wiring(result, ring_nodes=("n1", "n2"))
    assert figures[upper] == close(result[upper].ground + (57.1 + 2 * 28.55) * AF)
    assert figures[lower] == close(result[lower].ground + 2 * 28.55 * AF)
    assert wiring.spread(figures) == close(figures[upper] - figures[lower])


@pytest.mark.parametrize("blocker, coupled", [(None, 10), ((0, 5), 5), ((0, 10), 0)])
def test_side_by_side_wires_couple_over_the_open_gap(tmp_path, blocker, coupled):
    shapes = [("met1", (0, 0, 10, 0.5), "a"), ("met1", (0, 1, 10, 1.5), "b")]
    if blocker:
        shapes.append(("met1", (blocker[0], 0.65, blocker[1], 0.85), "c"))
    result = wiring.net_wiring(_write(tmp_path / "t.gds", shapes), ["a", "b"])

    assert result["a"].ground == close((5 * 25.78 + 21 * 40.57) * AF)
    assert result["a"].coupling.get("b", 0) == close(44 * coupled / 0.75 * AF)
    if blocker:
        length = blocker[1] - blocker[0]
        assert result["a"].coupling["c"] == close(44 * length / 0.4 * AF)


def test_gate_wiring_is_poly_off_the_diffusion(tmp_path):
    path = _write(tmp_path / "t.gds", [
        ("poly", (0, 0, 0.5, 3), None),
        ("diff", (-0.5, 1, 1, 2), None),
        ("licon", (0.165, 2.665, 0.335, 2.835), None),
        ("li1", (0, 2.5, 0.5, 3), "g"),
    ])
    result = wiring.net_wiring(path, ["g"])

    # two 0.5 x 1 um poly ends, and li1 over its own poly shielded from the substrate
    assert result["g"].ground == close((1.0 * 106.13 + 6 * 55.27 + 2 * 40.70) * AF)
    assert result["g"].coupling == {}


# design figure and spread

def test_ring_coupling_counts_twice_and_the_rest_once():
    node = wiring.NetWiring(1e-15, {"n2": 0.5e-15, "vss": 0.25e-15, "vring": 0.125e-15})
    assert wiring.split(node) == close((1.375e-15, 0.5e-15))
    assert wiring.design_figure(node) == close(2.375e-15)


@pytest.mark.parametrize("values, spread", [
    ([1e-15, 3e-15], 2e-15),
    ([3e-15, 1e-15], 2e-15),
    ([2e-15, 5e-15, 1e-15, 4e-15, 3e-15], 4e-15),
    ([3e-15, 1e-15, 5e-15, 2e-15, 4e-15], 4e-15),
])
def test_the_spread_is_largest_minus_least_in_any_order(values, spread):
    result = {node: wiring.NetWiring(value) for node, value in zip(wiring.RING_NODES, values)}
    figures = wiring.design_wiring(result, wiring.RING_NODES[:len(values)])
    assert wiring.spread(figures) == close(spread)
    assert wiring.spread(values) == close(spread)


def test_a_ring_node_without_wiring_fails():
    with pytest.raises(wiring.WiringError, match="n5"):
        wiring.design_wiring({node: wiring.NetWiring(1e-15) for node in ("n1", "n2", "n3", "n4")})
    with pytest.raises(wiring.WiringError):
        wiring.spread([])


# layouts that cannot give a figure

def test_a_net_not_in_the_layout_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="n7"):
        wiring.net_wiring(_crossing(tmp_path / "t.gds"), ["n1", "n7"])


def test_a_split_or_shorted_net_fails(tmp_path):
    split = _write(tmp_path / "split.gds", [
        ("met1", (0, 0, 5, 0.5), "n1"), ("met1", (0, 3, 5, 3.5), "n1")])
    with pytest.raises(wiring.WiringError, match="n1 is drawn in unconnected pieces"):
        wiring.net_wiring(split, ["n1"])
    shorted = _write(tmp_path / "shorted.gds", [
        ("li1", (0, 0, 1, 1), "n2"), ("mcon", (0.4, 0.4, 0.6, 0.6), None),
        ("met1", (0, 0, 1, 1), "n3")])
    with pytest.raises(wiring.WiringError, match="n2 is shorted"):
        wiring.net_wiring(shorted, ["n2"])


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="GDS file not found"):
        wiring.net_wiring(tmp_path / "none.gds", ["n1"])


@pytest.mark.parametrize("damage", [
    lambda data: b"this is no GDS stream\n" * 8,
    lambda data: data[:len(data) // 2],
])
def test_a_garbled_layout_fails(tmp_path, damage):
    path = _crossing(tmp_path / "t.gds")
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(wiring.WiringError, match="cannot be read as GDS"):
        wiring.net_wiring(path, ["n1"])


# the extracted-netlist side in scripts/ring_wiring.py

NETLIST = """\
.subckt ring5 vdd vss out
X1 n1 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 n1 0 1f
C2 n2__label8xn2 vss 2f
C3 n1__label7xn3 n2 0.5f
C4 n1 vss 0.25f
C5 n2__label8xn2 n2 3f
Rw0 n1 n1__label7xn3 13.2
.ends ring5
"""


def test_an_extracted_netlist_counts_ring_coupling_twice_in_the_design_figure(script):
    found = script.read_wiring(NETLIST, ("n1", "n2"))
    plain = hand.read_netlist(NETLIST)

    assert wiring.split(found["n1"]) == close((1.25e-15, 0.5e-15))
    assert found["n1"].total == close(plain[0])
    assert plain[0] == close(1.75e-15)
    assert wiring.design_figure(found["n1"]) == close(2.25e-15)

    # C5 joins two pieces of n2, so it loads nothing
    assert wiring.split(found["n2"]) == close((2e-15, 0.5e-15))
    assert found["n2"].total == close(plain[1])
    assert plain[1] == close(2.5e-15)
    assert wiring.design_figure(found["n2"]) == close(3e-15)


def test_the_script_reports_every_node_and_the_spread(script):
    extra = "".join(f"C{index} {node} vss {index}f\n"
                    for index, node in enumerate(("n3", "n4", "n5", "vring"), 10))
    lines = wiring.report(script.read_wiring(NETLIST.replace(".ends", extra + ".ends")))
    rows = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in lines[1:-1]}

    assert rows["n1"] == pytest.approx([1.25, 0.5, 1.75, 2.25])
    assert rows["n5"] == pytest.approx([12, 0, 12, 12])
    assert rows["vring"] == pytest.approx([13, 0, 13, 13])
    assert lines[-1].endswith(f"{12 - 2.25:.3f} fF")


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("C1 n1 0 1f", "C1 n1 0 lots"), "unparsed"),
    (lambda text: text.replace(".ends", "L1 n1 n2 1n\n.ends"), "unparsed"),
])
def test_a_netlist_that_cannot_be_read_fails(script, edit, words):
    with pytest.raises(hand.HandError, match=words):
        script.read_wiring(edit(NETLIST), ("n1", "n2"))


def test_a_node_without_a_capacitor_fails(script):
    with pytest.raises(hand.HandError, match="no capacitor on n3"):
        script.read_wiring(NETLIST, ("n1", "n2", "n3"))
