import importlib.util
from dataclasses import dataclass

import pytest

from rosca.ring.measure import CROSSINGS
from rosca.ring.push import main
from rosca.ring.push import run as push_figures

VDD = 1.8
PS = 1e-12
EDGE = 60 * PS


@dataclass
class Run:
    supply: float
    period: float
    vctrl: float = 0.6
    vfine: float = 0.0
    cycles: list = None
    meas_hz: float = None


def trapezoids(cycles, top):
    """Samples (time, volts) of a train of cycles from 0 V, each (period, high) with equal
    edges, rising at its start and falling at half its period when high is set."""
    time, samples = 0.0, [(0.0, 0.0)]
    for period, high in cycles:
        level = top if high else 0.0
        samples += [(time + EDGE, level), (time + period / 2, level),
                    (time + period / 2 + EDGE, 0.0), (time + period, 0.0)]
        time += period
    return samples


def write(folder, runs, points=None):
    """25 cycles a run, with the .meas window over CROSSINGS rising crossings from the second."""
    lines = ["# index vdd vctrl vfine meas_hz t_first t_last"]
    for index, run in enumerate(runs):
        cycles = run.cycles or [(run.period, True)] * 25
        t_first = 2 * run.period + EDGE / 2
        meas_hz = 1 / run.period if run.meas_hz is None else run.meas_hz
        window = (t_first, t_first + (CROSSINGS - 1) * run.period) if meas_hz else (0, 0)
        lines.append(f"{index} {run.supply} {run.vctrl} {run.vfine} {meas_hz} "
                     f"{window[0]} {window[1]}")
        rows = [f"{time:.12e} {volts} {time:.12e} -1.5e-4"
                for time, volts in trapezoids(cycles, run.supply)]
        (folder / f"point_{index}.txt").write_text("\n".join(rows) + "\n")
    (folder / "points.txt").write_text("\n".join(points or lines) + "\n")


def push(folder, capsys, *args):
    status = main(["--dir", str(folder), "--vdd", str(VDD), *args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(folder, capsys):
    status, out, err = push(folder, capsys)
    assert status == 0, err
    values = dict(line.split(" = ") for line in out.splitlines())
    assert list(values) == ["kvdd_pct_per_v", "kvdd_signed_pct_per_v", "f_vdd_mhz",
                            "f_vdd_minus_100mv_mhz"]
    return {name: float(value) for name, value in values.items()}


def fails(folder, capsys, message, *args):
    status, out, err = push(folder, capsys, *args)
    assert status != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize("low_period_ps, signed", [
    # the lower supply slower: 2.5 GHz against 2.2727 GHz
    (440, 100 * (1 - 400 / 440) / 0.1),
    # the lower supply faster: 2.5 GHz against 2.6316 GHz
    (380, 100 * (1 - 400 / 380) / 0.1),
])
def test_known_periods_in_both_orders(tmp_path, capsys, low_period_ps, signed):
    write(tmp_path, [Run(VDD, 400 * PS), Run(VDD - 0.1, low_period_ps * PS)])
    values = figures(tmp_path, capsys)
    assert values["f_vdd_mhz"] == pytest.approx(2500, rel=1e-5)
    assert values["f_vdd_minus_100mv_mhz"] == pytest.approx(1e6 / low_period_ps, rel=1e-5)
    assert values["kvdd_signed_pct_per_v"] == pytest.approx(signed, rel=1e-4)
    assert values["kvdd_pct_per_v"] == pytest.approx(abs(signed), rel=1e-4)
    assert (values["kvdd_signed_pct_per_v"] > 0) == (low_period_ps > 400)


@pytest.mark.parametrize("share, expected", [(0.0098, 9.8), (0.0096, 9.6)])
def test_either_side_of_the_stretch_row(tmp_path, capsys, share, expected):
    # 1 GHz at vdd, and 1 % less or a little under at vdd - 0.1 V
    write(tmp_path, [Run(VDD, 1e-9), Run(VDD - 0.1, 1e-9 / (1 - share))])
    assert figures(tmp_path, capsys)["kvdd_pct_per_v"] == pytest.approx(expected, rel=1e-4)


def test_equal_frequencies_give_zero(tmp_path, capsys):
    write(tmp_path, [Run(VDD, 500 * PS), Run(VDD - 0.1, 500 * PS)])
    values = figures(tmp_path, capsys)
    assert values["kvdd_pct_per_v"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("stalled", [0, 1])
def test_stalled_run_fails(tmp_path, capsys, stalled):
    runs = [Run(VDD, 400 * PS), Run(VDD - 0.1, 440 * PS)]
    runs[stalled].meas_hz = 0.0
    runs[stalled].cycles = [(runs[stalled].period, True)] * 3 + [(100e-9, False)]
    write(tmp_path, runs)
    fails(tmp_path, capsys, f"run {stalled} at")


def test_missing_cycle_in_the_window_is_a_stall(tmp_path, capsys):
    # .meas claims its crossings, and the wave skips the tenth cycle's rise
    run = Run(VDD - 0.1, 440 * PS)
    run.cycles = [(run.period, True)] * 10 + [(run.period, False)] + [(run.period, True)] * 14
    write(tmp_path, [Run(VDD, 400 * PS), run])
    fails(tmp_path, capsys, "run 1 at 1.7 V stalled")


@pytest.mark.parametrize("supplies, message", [
    ((VDD + 2e-5, VDD - 0.1 + 2e-5), "corner's supply"),
    ((VDD, VDD - 0.1 - 2e-5), "not 0.1 V apart"),
    ((VDD, VDD - 0.2), "not 0.1 V apart"),
    ((VDD - 0.1, VDD), "corner's supply"),
])
def test_supplies_just_off(tmp_path, capsys, supplies, message):
    write(tmp_path, [Run(supplies[0], 400 * PS), Run(supplies[1], 440 * PS)])
    fails(tmp_path, capsys, message)


def test_supplies_within_the_echoed_digits(tmp_path, capsys):
    write(tmp_path, [Run(VDD + 8e-6, 400 * PS), Run(VDD - 0.1 + 4e-6, 440 * PS)])
    assert figures(tmp_path, capsys)["kvdd_pct_per_v"] > 0


@pytest.mark.parametrize("first, second", [(dict(vfine=0.1), {}), ({}, dict(vctrl=0.5))])
def test_other_control_point_fails(tmp_path, capsys, first, second):
    write(tmp_path, [Run(VDD, 400 * PS, **first), Run(VDD - 0.1, 440 * PS, **second)])
    fails(tmp_path, capsys, "fmax point")


@pytest.mark.parametrize("missing", ["points.txt", "point_0.txt", "point_1.txt"])
def test_missing_file_fails(tmp_path, capsys, missing):
    write(tmp_path, [Run(VDD, 400 * PS), Run(VDD - 0.1, 440 * PS)])
    (tmp_path / missing).unlink()
    fails(tmp_path, capsys, f"{missing} is missing")


GOOD = ["0 1.8 0.6 0 2.5e9 8.3e-10 8.43e-9", "1 1.7 0.6 0 2.27e9 9.1e-10 9.27e-9"]


@pytest.mark.parametrize("points, message", [
    ([GOOD[0], "1 1.7 0.6 0 2.27e9 9.1e-10"], "expected 7 columns"),
    ([GOOD[0], "1 1.7 0.6 0 fast 9.1e-10 9.27e-9"], "not a finite number"),
    ([GOOD[0], "1 1.7 0.6 0 nan 9.1e-10 9.27e-9"], "not a finite number"),
    ([GOOD[0], "2 1.7 0.6 0 2.27e9 9.1e-10 9.27e-9"], "expected 1"),
    ([GOOD[0], "1 1.7 0.6 0 2.27e9 9.27e-9 9.1e-10"], "is no .meas"),
    ([GOOD[0], "1 -1.7 0.6 0 2.27e9 9.1e-10 9.27e-9"], "not a positive voltage"),
    ([GOOD[0]], "holds 1 runs"),
    ([], "holds 0 runs"),
    (GOOD + ["2 1.6 0.6 0 2.0e9 9.1e-10 9.27e-9"], "holds 3 runs"),
])
def test_garbled_points_fail(tmp_path, capsys, points, message):
    write(tmp_path, [Run(VDD, 400 * PS), Run(VDD - 0.1, 440 * PS)], points=points or ["#"])
    fails(tmp_path, capsys, message)


@pytest.mark.parametrize("damage, message", [
    (lambda rows: rows[:40] + ["1.0e-9 0.9"] + rows[40:], "expected 4 columns"),
    (lambda rows: rows[:40] + ["1.0e-9 volts 1.0e-9 0"] + rows[40:], "not a finite number"),
    (lambda rows: rows[:40] + ["0 0 0 0"] + rows[40:], "time goes back"),
    (lambda rows: rows[:1], "1 rows"),
])
def test_garbled_wave_fails(tmp_path, capsys, damage, message):
    write(tmp_path, [Run(VDD, 400 * PS), Run(VDD - 0.1, 440 * PS)])
    path = tmp_path / "point_1.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    fails(tmp_path, capsys, message)


def test_unreadable_points_fail(tmp_path, capsys):
    write(tmp_path, [Run(VDD, 400 * PS), Run(VDD - 0.1, 440 * PS)])
    (tmp_path / "points.txt").write_bytes(b"\xff\xfe garbage\n")
    fails(tmp_path, capsys, "cannot be read")


def test_no_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write(tmp_path, [Run(VDD, 400 * PS), Run(VDD - 0.1, 440 * PS)])
    assert main(["--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_VDD" in captured.err


def test_reads_the_signoff_environment(tmp_path, capsys, monkeypatch):
    write(tmp_path, [Run(VDD, 400 * PS), Run(VDD - 0.1, 440 * PS)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([]) == 0
    assert capsys.readouterr().out.startswith("kvdd_pct_per_v = 90.909")


def crosscheck_module(root):
    spec = importlib.util.spec_from_file_location("crosscheck_push",
                                                  root / "scripts/crosscheck_push.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_signoff(fmax_periods, push_periods):
    """Stands in for `signoff sim`: synthetic run folders with their post step logs."""
    def simulate(bench, corner, out, *extra):
        folder = out / "spec" / bench / corner
        folder.mkdir(parents=True)
        if bench == "push":
            write(folder, [Run(VDD, push_periods[0]), Run(VDD - 0.1, push_periods[1])])
            values = push_figures(folder, str(VDD))
        else:
            supply = float(extra[-1].removeprefix("vdd="))
            period = fmax_periods[round(supply, 3)]
            write(folder, [Run(supply, period)])
            lines = (folder / "points.txt").read_text().splitlines()
            index, _, *rest = lines[1].split()
            (folder / "points.txt").write_text(f"{lines[0]}\n{index} coarse {' '.join(rest)}\n")
            values = {"fmax_mhz": 1e-6 / period}
        (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n"
                                                 for name, value in values.items()))
        return folder
    return simulate


@pytest.mark.parametrize("factor, status", [(1.0009, 0), (1.0011, 1), (1 / 1.0011, 1)])
def test_crosscheck_tolerance(root, tmp_path, capsys, monkeypatch, factor, status):
    # the fmax runs give 90.909 %/V, and the push bench that times factor
    crosscheck = crosscheck_module(root)
    share = (1 - 400 / 440) * factor
    monkeypatch.setattr(crosscheck, "simulate", fake_signoff(
        {1.8: 400 * PS, 1.7: 440 * PS}, (400 * PS, 400 * PS / (1 - share))))
    assert crosscheck.main(["--keep", str(tmp_path)]) == status
    out = capsys.readouterr().out
    assert ("DIFFER" in out) == bool(status)


def test_crosscheck_garbled_post_log_fails(root, tmp_path, capsys, monkeypatch):
    crosscheck = crosscheck_module(root)
    simulate = fake_signoff({1.8: 400 * PS, 1.7: 440 * PS}, (400 * PS, 440 * PS))

    def garbled(bench, corner, out, *extra):
        folder = simulate(bench, corner, out, *extra)
        if bench == "push":
            (folder / "post.log").write_text("push: ERROR\n")
        return folder
    monkeypatch.setattr(crosscheck, "simulate", garbled)
    assert crosscheck.main(["--keep", str(tmp_path)]) == 2
    assert "post.log prints f_vdd_mhz 0 times" in capsys.readouterr().err


def test_crosscheck_unknown_corner_fails(root, capsys):
    assert crosscheck_module(root).main(["--corner", "nokit_1v80_27c"]) == 2
    assert "no corner nokit_1v80_27c" in capsys.readouterr().err
