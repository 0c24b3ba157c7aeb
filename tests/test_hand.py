import pytest

from rosca.ring import hand, sizing
from rosca.ring.measure import CROSSINGS
from rosca.ring.netlist import ring5


def test_sizes_come_from_the_sizing_data():
    assert hand.sizes_of() == {name: tuple(size) for name, size in sizing.SIZES.items()}
    assert hand.read_netlist(ring5()) == [0.0] * 5


def test_extracted_capacitors_land_on_their_stage():
    text = ring5().replace(".ends ring5", "C1 n3 vss 1.5f\nC2 n3__4 0 0.5f\nC3 n1 n2 2e-15\n"
                                          "C4 vring 0 9f\nC5 n4 n4__2 3f\n.ends ring5")
    wiring = hand.read_netlist(text)
    # a capacitor between two pieces of n4 loads nothing
    assert wiring == pytest.approx([2e-15, 2e-15, 2e-15, 0, 0])


EXTRACTED = """\
* ring5, extracted by Magic
.subckt ring5 vdd vddo vss vctrl vfine out
X0 vring__label6xt7 n4__label10xt9 n5__label11xt5 vring__label6xt6 sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 n1__label7xt2 n5 vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.2 l=0.15
Rw0 n1 n1__label7xn3 13.2
Rw1 n5__label11xt5 n5 40.1
Cw0 n1__label7xn3 n2__label8xn2 2.5e-16
Cw1 n1 vss 1.25e-15
Cw2 n5__label11xn1 vdd 4e-16
Cw3 n5__label11xt5 n5 7e-16
Cw4 n4__label10xt9 n5 1e-16
Cw5 vring out 9e-15
.ends ring5
"""


def test_an_extracted_netlist_gives_each_stage_its_wiring():
    # n1: 0.25 + 1.25 fF; n2: 0.25 fF; n4: 0.1 fF; n5: 0.4 + 0.1 fF (Cw3 joins two of its pieces)
    assert hand.read_netlist(EXTRACTED) == pytest.approx([1.5e-15, 0.25e-15, 0, 0.1e-15, 0.5e-15])


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace(".ends ring5", "L1 n1 n2 1n\n.ends ring5"), "unparsed"),
    (lambda t: t.replace(".ends ring5", "Cw9 n1 n2 lots\n.ends ring5"), "unparsed"),
    (lambda t: t.replace(".ends ring5", "Rw9 n1 n2\n.ends ring5"), "unparsed"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("X")), "no transistor"),
    (lambda t: t.replace(".ends ring5", ""), "no complete"),
])
def test_a_netlist_that_cannot_be_read_fails(edit, words):
    with pytest.raises(hand.HandError, match=words):
        hand.read_netlist(edit(EXTRACTED))


def test_wiring_adds_to_the_stage_load():
    point = {"vring": 1.5}
    for group in ("p1", "p2", "n1", "inverter_p", "inverter_n", "pair_n"):
        for state in ("on", "off", "low"):
            for quantity, value in (("id", 1e-4), ("cgg", 1e-15), ("cdd", 5e-16), ("cgd", 2e-16)):
                point[(group, state, quantity)] = value
    point[("p2", "on", "id")] = 2e-5
    bare = sizing.stage_delays(point, sizing.SIZES)
    loaded = sizing.stage_delays(point, sizing.SIZES, wiring=[0, 0, 10e-15, 0, 0])
    assert loaded[0] == bare[0]
    # t = C·V/(2·I), so the added 10 fF shows up in full on both edges of stage three
    rise, fall, load = bare[2]
    assert loaded[2][2] == pytest.approx(load + 10e-15)
    assert loaded[2][0] == pytest.approx(rise * (load + 10e-15) / load)
    assert loaded[2][1] == pytest.approx(fall * (load + 10e-15) / load)


PERIOD = 1e-9


def _fmax_output(folder, meas_hz=1 / PERIOD, cycles=46, flat=False):
    """points.txt and point_0.txt as the fmax deck writes them, for a square wave on out."""
    settle = 4 * PERIOD
    last = settle + (CROSSINGS - 1 + 0.005) * PERIOD
    (folder / "points.txt").write_text(
        "# index sweep vctrl vfine meas_hz t_first t_last\n"
        f"0 coarse 0.6 0 {meas_hz} {settle + 0.005 * PERIOD} {last}\n")
    rows = []
    for cycle in range(cycles):
        start = cycle * PERIOD
        for time, volt in ((start, 0.0), (start + 0.01 * PERIOD, 1.8),
                           (start + 0.5 * PERIOD, 1.8), (start + 0.51 * PERIOD, 0.0)):
            rows.append(f"{time:.6e} {0.0 if flat else volt} {time:.6e} -1e-4")
    (folder / "point_0.txt").write_text("\n".join(rows) + "\n")


def test_frequency_from_the_fmax_deck_output(tmp_path):
    _fmax_output(tmp_path)
    assert hand.measured(tmp_path, 1.8) == pytest.approx(1e9)


def test_a_stalled_ring_fails(tmp_path):
    _fmax_output(tmp_path, meas_hz=0, flat=True)
    with pytest.raises(hand.HandError, match="stalls"):
        hand.measured(tmp_path, 1.8)


@pytest.mark.parametrize("damage", ["points.txt", "point_0.txt"])
def test_missing_or_garbled_fmax_output_fails(tmp_path, damage):
    _fmax_output(tmp_path)
    (tmp_path / damage).unlink()
    with pytest.raises(hand.HandError, match="cannot be measured"):
        hand.measured(tmp_path, 1.8)
    (tmp_path / damage).write_text("0 coarse nan-ish\n")
    with pytest.raises(hand.HandError, match="cannot be measured"):
        hand.measured(tmp_path, 1.8)


def test_a_failed_run_fails(tmp_path):
    _fmax_output(tmp_path)
    with pytest.raises(hand.HandError, match="exited"):
        hand.measured(tmp_path, 1.8, returncode=1)


def _environment(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(ring5())
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("PROCESS", "tt"),
                        ("TEMP", "27"), ("VDD", "1.8"), ("VCTRL_HI", "0.6")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


@pytest.mark.parametrize("estimate, simulated, ratio", [(2e9, 1e9, 2.0), (1e9, 2e9, 0.5)])
def test_the_ratio_is_estimate_over_simulation(monkeypatch, tmp_path, capsys, estimate,
                                               simulated, ratio):
    _environment(monkeypatch, tmp_path)
    monkeypatch.setattr(sizing, "estimate", lambda *a, **k: {"frequency": estimate, "vring": 1.5})
    monkeypatch.setattr(hand, "simulate", lambda *a: simulated)
    assert hand.main([]) == 0
    assert f"estimate_ratio = {ratio:.4f}" in capsys.readouterr().out


def test_a_missing_environment_or_no_estimate_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert hand.main([]) == 1
    _environment(monkeypatch, tmp_path)
    monkeypatch.setattr(sizing, "estimate", lambda *a, **k: {"frequency": 0.0, "vring": 0.0})
    assert hand.main([]) == 1
    assert "estimate_ratio" not in capsys.readouterr().out
