import json
import re

import pytest

from rosca.ring import pnoise, rows, sizing
from rosca.ring.netlist import ring5


@pytest.mark.parametrize("name, change, words", [
    ("n1", ("nfet_01v8", 410, 150, 1), "difftap.2"),
    ("p1", ("pfet_01v8", 410, 150, 2), "0.42 um minimum of pfet_01v8"),
    ("inverter_p", ("pfet_01v8", 420, 150, 6), "not a multiple of four"),
    # P2 shares P1's row, so it cannot take a length of its own
    ("p2", ("pfet_01v8", 500, 180, 1), "row nand_p: p1 and p2 share one row, so they need one "
                                       "length, not 0.15 um and 0.18 um"),
    # a finger off the manufacturing grid cannot be drawn
    ("header", ("pfet_01v8", 1502, 300, 2), r"row header: .*off the 5 nm grid"),
])
def test_sizing_refuses_what_cannot_be_drawn(name, change, words):
    with pytest.raises(sizing.SizingError, match=words):
        sizing.check_design({**sizing.SIZES, name: change})


@pytest.mark.parametrize("fingers, text", [
    ([2], "dAd"),
    ([7], "dAAAA'd"),
    ([1], "dA'd"),
    ([2, 1], "dAB'd"),
    ([1, 2], "dA'Bd"),
    ([3, 2], "dA'ABd"),
    ([1, 1], "dA'B'd"),
    ([2, 7], "dABBBB'd"),
    ([3, 7], "dA'ABBBB'd"),
])
def test_ring_row_patterns_put_odd_devices_at_the_ends(fingers, text):
    assert rows.pattern(fingers) == text


def test_the_sizes_draw_with_both_odd_mirror_sides():
    sizing.check_design({**sizing.SIZES, "mirror_in_p": ("pfet_01v8", 420, 150, 3)})


def test_three_odd_devices_in_one_row_are_refused():
    with pytest.raises(rows.RowError, match="3 devices have odd finger counts"):
        rows.pattern([1, 3, 5])


def test_a_data_file_with_the_inverter_pfet_quartered_still_reads(tmp_path):
    data = {name: {"device": d, "width": w, "length": l, "fingers": f}
            for name, (d, w, l, f) in sizing.SIZES.items()}
    data["inverter_p"]["fingers"] = 1
    (tmp_path / "sizes.json").write_text(json.dumps({"sizes": data}))
    assert sizing.read(tmp_path / "sizes.json")["inverter_p"]["fingers"] == 1


def test_the_data_file_is_current():
    assert sizing.main(["--check"]) == 0


def _lines():
    return [line.split() for line in ring5().splitlines() if line.startswith("X")]


def test_netlist_has_a_line_a_finger_and_no_multiplier():
    text = ring5()
    assert ".subckt ring5 vdd vddo vss vctrl vfine out" in text
    assert not re.search(r"\b(m|nf)=", text, re.IGNORECASE)
    assert len(_lines()) == sum(fingers for *_, fingers in sizing.SIZES.values()) + \
        3 * sum(sizing.SIZES[name][3] for name in ("p1", "p2", "n1")) + \
        sizing.SIZES["pair_n"][3]


def test_ring_pfets_sit_in_wells_on_vring():
    for name, drain, gate, source, bulk, model, *_ in _lines():
        if "pfet" not in model:
            continue
        if name.startswith("XH"):
            assert (source, bulk) == ("vdd", "vdd")
        elif source == "vring":
            assert bulk == "vring", name
        else:
            assert (source, bulk) == ("vddo", "vddo"), name


def _fmax_point(root, folder, process="tt", temp=27, vdd=1.8):
    """The fmax bench's deck on the schematic netlist in plain ngspice, measured."""
    import os
    import subprocess
    from pathlib import Path

    from rosca.ring import measure

    folder.mkdir()
    (folder / "ring5.spice").write_text(ring5())
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    body = (root / "benches/ring5/fmax.sp").read_text().split("\n", 1)[1]
    (folder / "deck.sp").write_text(
        f"* fmax\n.lib {library} {process}\n.include ring5.spice\n.temp {temp}\n"
        f".param vdd={vdd} vctrl_lo=0 vctrl_hi=0.6 vfine_hi=0.4 cload=20f\n{body}")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                   env={**os.environ, "HOME": str(folder)})
    point, = measure.read_points(folder)
    measure.measure(point, measure.read_wave(folder / "point_0.txt"), vdd)
    assert not point.stalled
    return point


def test_hand_estimate_within_a_factor_of_two_at_tt(root, tmp_path):
    point = _fmax_point(root, tmp_path / "sim")
    estimated = sizing.estimate("tt", 27, 1.8, 0.6, 0)["frequency"]
    assert 0.5 <= estimated / point.meas_hz <= 2.0


# Listed miss: at the fmax point P2 still conducts (vctrl 0.6 V against about 1.58 V of
# vring), so it draws a fight current through N1 for the whole low half of every NAND
# stage's cycle. At tt the ring drew 115 uA against 50.5 uA of C·V·f on 2026-12-25.
@pytest.mark.xfail(strict=True, reason="C·V·f leaves out P2's fight current through N1")
def test_ring_current_against_cv_f(root, tmp_path):
    # every stage node swings once a period, so the ring draws about C·V·f from its supply
    point = _fmax_point(root, tmp_path / "sim")
    hand = sizing.estimate("tt", 27, 1.8, 0.6, 0)
    expected = sum(hand["loads"]) * hand["vring"] * point.meas_hz
    assert point.iring_ua * 1e-6 == pytest.approx(expected, rel=0.3)


@pytest.mark.parametrize("process, temp, vdd", [("tt", 27, 1.8), ("ss", -40, 1.62),
                                                ("fs", 125, 1.98)])
def test_power_down_rests_out_high(tmp_path, process, temp, vdd):
    # vfine at vdd stops the ring; the pair then lets go of lb, and only the keeper holds it
    import os
    import subprocess
    from pathlib import Path

    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / "ring5.spice").write_text(ring5())
    (tmp_path / "deck.sp").write_text(
        f"* power-down\n.lib {library} {process}\n.include ring5.spice\n.temp {temp}\n"
        f"Vdd vdd 0 {vdd}\nVddo vddo 0 {vdd}\nVss vss 0 0\nVctrl vctrl 0 0\nVfine vfine 0 {vdd}\n"
        "X1 vdd vddo vss vctrl vfine out ring5\nCload out 0 20f\n"
        ".control\nset num_threads=1\nop\n"
        "echo \"$&v(out) $&v(x1.lb) $&i(vddo)\" > op.txt\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                   env={**os.environ, "HOME": str(tmp_path)})
    out, lb, supply = (float(word) for word in (tmp_path / "op.txt").read_text().split())
    assert out >= 0.9 * vdd and lb >= 0.9 * vdd
    assert abs(supply) < 1e-6


@pytest.mark.parametrize("vring, headroom", [(1.09, 0.01), (1.10, 0.0), (1.11, -0.01)])
def test_header_saturation_headroom_just_either_side(vring, headroom):
    # a pfet threshold is negative, and its size is what counts
    assert sizing.header_saturated(vring, 0.4, -0.70) == pytest.approx(headroom, abs=1e-12)
    assert sizing.header_saturated(vring, 0.4, 0.70) == pytest.approx(headroom, abs=1e-12)


def test_buffer_crosscheck_fails_on_a_netlist_it_cannot_simulate(root, tmp_path):
    import importlib.util

    spec = importlib.util.spec_from_file_location("crosscheck_buffer",
                                                  root / "scripts/crosscheck_buffer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    (tmp_path / "ring5.spice").write_text("* no subcircuit here\n")
    with pytest.raises(SystemExit, match="no subckt ring5"):
        module.main(["--netlist", str(tmp_path / "ring5.spice")])


def test_buffer_crosscheck_finds_its_branches_by_their_nets(root, tmp_path):
    module = _script(root, "crosscheck_buffer")
    path = tmp_path / "ring5.spice"
    path.write_text(ring5())
    schematic = module.branches_of(pnoise.read_subckt(path))
    assert [instance for instance, _ in schematic["nda"]] == ["xnda_0"]
    assert len(schematic["pmb"]) == sizing.SIZES["mirror_out_p"][3]
    # extraction renumbers the devices and splits the nets into pieces
    extracted = ["X7 lb__a n4__b vss__c vss__d sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                 "X9 da__a n5__b vss__c vss__d sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    with pytest.raises(SystemExit, match="no device of branch pma, pmb, pk, po1, po2"):
        module.branches_of(extracted)
    found = module.branches_of(extracted + [
        "X1 da__e da__f vddo__g vddo__h sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X2 vddo__g da__f lb__e vddo__h sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X3 lb__e vring__a vddo__g vddo__h sky130_fd_pr__pfet_01v8 w=0.42 l=1",
        "X4 o1__a lb__b vddo__g vddo__h sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X5 out__a o1__b vddo__g vddo__h sky130_fd_pr__pfet_01v8 w=1 l=0.15"])
    assert {name: [instance for instance, _ in members] for name, members in found.items()} == {
        "nda": ["x9"], "ndb": ["x7"], "pma": ["x1"], "pmb": ["x2"], "pk": ["x3"], "po1": ["x4"],
        "po2": ["x5"]}


CASE_OF_ROW = {"header": "ring_header"}
# the other rows are drawn in columns, p-row over n-row
COLUMN_CASES = {"ring_column_nand": {"nand": ("nand_p", "nand_n")},
                "ring_column_inverter": {"inverter": ("inverter_p", "inverter_n")},
                "ring_column_output": {name: (p, n) for name, p, n in rows.OUTPUT}}


@pytest.mark.parametrize("row, case", sorted(CASE_OF_ROW.items()))
def test_the_ring_row_cases_hold_the_committed_sizes(root, row, case):
    from rosca.build import load_case

    sizes = sizing.as_tuples(sizing.read())
    wanted = rows.describe(row, sizes)
    drawn = load_case(root / f"tests/cases/primitives/{case}.toml")
    widths = {letter: drawn["widths"].get(letter, drawn["width"]) for letter in wanted["widths"]}
    assert (drawn["device"], drawn["length"], drawn["rows"], widths) == \
        (wanted["device"], wanted["length"], wanted["rows"], wanted["widths"])


@pytest.mark.parametrize("case", sorted(COLUMN_CASES))
def test_the_ring_column_cases_hold_the_committed_sizes(root, case):
    from rosca.build import load_case

    sizes = sizing.as_tuples(sizing.read())
    stages = load_case(root / f"tests/cases/primitives/{case}.toml")["stages"]
    assert [stage.name for stage in stages] == list(COLUMN_CASES[case])
    for stage in stages:
        for row, side in zip(COLUMN_CASES[case][stage.name], (stage.p, stage.n)):
            if row is None:
                assert side is None
                continue
            wanted = rows.describe(row, sizes)
            assert (side.device, side.length, [side.pattern], side.widths) == \
                (wanted["device"], wanted["length"], wanted["rows"], wanted["widths"])


def _script(root, name):
    import importlib.util

    spec = importlib.util.spec_from_file_location(name, root / f"scripts/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_wiring_script_shorts_every_resistor_and_only_those(root):
    module = _script(root, "ring_wiring")
    text = "Rw0 n1 n1__a 13.2\nRw1 n5__b n5 40.1\nCw0 n1 vss 1e-15\nX1 a b c d sky130_fd_pr__x\n"
    assert module.shorted(text).splitlines() == [
        "Rw0 n1 n1__a 1e-3", "Rw1 n5__b n5 1e-3", "Cw0 n1 vss 1e-15",
        "X1 a b c d sky130_fd_pr__x"]
    with pytest.raises(SystemExit, match="no wire resistor"):
        module.shorted("Cw0 n1 vss 1e-15\n")


def test_ring_current_crosscheck_reads_the_tune_figures(root, tmp_path):
    module = _script(root, "crosscheck_ring_current")
    post = tmp_path / "post.log"
    post.write_text("fmax_mhz = 791.595\nstalled_points = 0\niring_fmax_ua = 136.964\n")
    assert module.read_figures(post) == {"fmax_mhz": 791.595, "iring_fmax_ua": 136.964}
    # 84 fF swinging 1.4 V at 800 MHz
    assert module.cv_f([20e-15, 30e-15, 34e-15], 1.4, 800e6) == pytest.approx(94.08e-6)


@pytest.mark.parametrize("text, words", [
    ("fmax_mhz = 791.595\n", "no iring_fmax_ua"),
    ("fmax_mhz = 791.595\niring_fmax_ua = nan\n", "not a finite number"),
    ("fmax_mhz = 0\niring_fmax_ua = 136.9\n", "no positive figure"),
    ("fmax_mhz = 791.595\niring_fmax_ua = 136.9\niring_fmax_ua = 137\n", "printed twice"),
    (None, "is missing"),
])
def test_ring_current_crosscheck_refuses_a_missing_or_garbled_figure(root, tmp_path, text, words):
    module = _script(root, "crosscheck_ring_current")
    post = tmp_path / "post.log"
    if text is not None:
        post.write_text(text)
    with pytest.raises(SystemExit, match=words):
        module.read_figures(post)
