import re
from dataclasses import dataclass, replace

import pytest

from rosca.ring.measure import CROSSINGS, main

VDD = 1.8
NS = 1e-9
PS = 1e-12
FIGURES = ["fmax_mhz", "stalled_points", "ratio", "min_step_mhz", "min_step_fine_hi_mhz",
           "iring_fmax_ua", "iddo_fmax_ua", "duty_min_pct", "duty_max_pct", "fit_error_pct"]


def steady_current(time):
    return -150e-6


def steady_vddo(time, volts):
    return -300e-6


@dataclass
class Point:
    sweep: str
    vctrl: float
    vfine: float
    meas_hz: float
    t_first: float
    t_last: float
    samples: list
    current: object = steady_current
    vddo: object = steady_vddo


def trapezoids(cycles):
    """Samples (time, volts) at the corners of a train of trapezoids from 0 V, each cycle
    (period, duty, rise, fall, top) rising at its start and falling from duty * period."""
    time, samples = 0.0, [(0.0, 0.0)]
    for period, duty, rise, fall, top in cycles:
        samples += [(time + rise, top), (time + duty * period, top),
                    (time + duty * period + fall, 0.0), (time + period, 0.0)]
        time += period
    return samples


def steady(sweep, vctrl, vfine, period, duty=0.5, rise=100 * PS, fall=100 * PS):
    """25 cycles, with the .meas window over CROSSINGS rising crossings from the second."""
    t_first = 2 * period + rise / 2
    return Point(sweep, vctrl, vfine, 1 / period, t_first, t_first + (CROSSINGS - 1) * period,
                 trapezoids([(period, duty, rise, fall, VDD)] * 25))


def sweep(name, periods, duties=None, **shape):
    points = []
    for step, (period, duty) in enumerate(zip(periods, duties or [0.5] * len(periods))):
        rising = round(0.6 + 0.2 * step, 3)
        vctrl, vfine = {"coarse": (rising, 0.0), "fine_hi": (rising, 0.3),
                        "fine": (0.6, round(0.1 * step, 3))}[name]
        points.append(steady(name, vctrl, vfine, period * NS, duty, **shape))
    return points


def bench():
    """400, 500 and 625 MHz coarse, 500 and 625 MHz fine_hi, 400 and 500 MHz fine."""
    return (sweep("coarse", [2.5, 2, 1.6]) + sweep("fine_hi", [2, 1.6])
            + sweep("fine", [2.5, 2]))


def stall(point):
    """Three cycles, then the output stuck at 1.2 V and no .meas result."""
    samples = trapezoids([(2 * NS, 0.5, 100 * PS, 100 * PS, VDD)] * 3)
    end = samples[-1][0]
    samples += [(end + NS, 1.2), (end + 50 * NS, 1.2)]
    return replace(point, meas_hz=0.0, t_first=0.0, t_last=0.0, samples=samples)


def write(folder, points):
    lines = ["# index sweep vctrl vfine meas_hz t_first t_last"]
    for index, point in enumerate(points):
        lines.append(f"{index} {point.sweep} {point.vctrl} {point.vfine} {point.meas_hz} "
                     f"{point.t_first} {point.t_last}")
        rows = [f"{time} {volts} {time} {point.current(time)}"
                + ("" if point.vddo is None else f" {time} {point.vddo(time, volts)}")
                for time, volts in point.samples]
        (folder / f"point_{index}.txt").write_text("\n".join(rows) + "\n")
    (folder / "points.txt").write_text("\n".join(lines) + "\n")


def measure(folder, capsys, points):
    write(folder, points)
    status = main(["--dir", str(folder), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    assert status == 0
    assert all(re.fullmatch(r"[a-z_]+ = \S+", line) for line in out.splitlines()), out
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in out.splitlines())}
    assert list(values) == FIGURES
    return values


@pytest.mark.parametrize("duty, rise, fall, expected", [
    # high time at vdd/2 is duty * 2 ns + fall / 2 - rise / 2
    (0.4, 100 * PS, 300 * PS, 45.0),
    (0.6, 100 * PS, 300 * PS, 65.0),
    (0.4, 300 * PS, 100 * PS, 35.0),
    (0.6, 300 * PS, 100 * PS, 55.0),
])
def test_duty_at_half_supply_with_unequal_edges(tmp_path, capsys, duty, rise, fall, expected):
    samples = trapezoids([(2 * NS, duty, rise, fall, VDD)] * 25)
    points = [replace(point, samples=samples, meas_hz=500e6, t_first=4 * NS + rise / 2,
                      t_last=4 * NS + (CROSSINGS - 1) * 2 * NS + rise / 2) for point in bench()]
    values = measure(tmp_path, capsys, points)
    assert values["fmax_mhz"] == pytest.approx(500)
    assert values["fit_error_pct"] < 1e-6
    assert values["duty_min_pct"] == pytest.approx(expected, abs=1e-6)
    assert values["duty_max_pct"] == pytest.approx(expected, abs=1e-6)
    assert values["iring_fmax_ua"] == pytest.approx(150)
    assert values["iddo_fmax_ua"] == pytest.approx(300)
    assert values["ratio"] == pytest.approx(1)
    assert values["min_step_mhz"] == pytest.approx(0, abs=1e-6)


def test_slow_start_is_left_out_of_the_fit(tmp_path, capsys):
    # two swings under vdd/2, three irregular cycles, then 24 at 2 ns
    edge = 100 * PS
    startup = [(NS, 0.5, edge, edge, 0.5), (NS, 0.5, edge, edge, 0.8),
               (1.3 * NS, 0.5, edge, edge, VDD), (2.9 * NS, 0.3, edge, edge, VDD),
               (1.7 * NS, 0.6, edge, edge, VDD)]
    t_first = 7.9 * NS + 2 * 2 * NS + edge / 2
    points = bench()
    points[2] = replace(points[2], meas_hz=500e6, t_first=t_first, t_last=t_first + (CROSSINGS - 1) * 2 * NS,
                        samples=trapezoids(startup + [(2 * NS, 0.5, edge, edge, VDD)] * 24),
                        current=lambda time: -1e-3 if time < t_first - NS else -200e-6)
    values = measure(tmp_path, capsys, points)
    assert values["fmax_mhz"] == pytest.approx(500)
    assert values["fit_error_pct"] < 1e-6
    assert values["iring_fmax_ua"] == pytest.approx(200)
    assert values["stalled_points"] == 0


@pytest.mark.parametrize("stalled, expected", [
    ({5}, {"fmax_mhz": 625, "stalled_points": 1, "ratio": 0, "min_step_mhz": 100,
           "min_step_fine_hi_mhz": 125, "iring_fmax_ua": 150, "iddo_fmax_ua": 300,
           "duty_min_pct": 50}),
    ({2}, {"fmax_mhz": 0, "stalled_points": 1, "ratio": 0, "min_step_mhz": -1000,
           "min_step_fine_hi_mhz": 125, "iring_fmax_ua": 0, "iddo_fmax_ua": 0,
           "duty_min_pct": 50}),
    (set(range(7)), {"fmax_mhz": 0, "stalled_points": 7, "ratio": 0, "min_step_mhz": -1000,
                     "min_step_fine_hi_mhz": -1000, "iring_fmax_ua": 0, "duty_min_pct": 0,
                     "duty_max_pct": 100, "fit_error_pct": 0}),
])
def test_stalled_points(tmp_path, capsys, stalled, expected):
    points = [stall(point) if index in stalled else point for index, point in enumerate(bench())]
    values = measure(tmp_path, capsys, points)
    assert {name: values[name] for name in expected} == pytest.approx(expected)


def test_too_few_crossings_in_the_window_is_a_stall(tmp_path, capsys):
    # .meas claims the fmax point, and the waveform stops after three cycles
    points = bench()
    points[2] = replace(stall(points[2]), meas_hz=points[2].meas_hz, t_first=points[2].t_first,
                        t_last=points[2].t_last)
    values = measure(tmp_path, capsys, points)
    assert values["stalled_points"] == 1
    assert values["fmax_mhz"] == 0
    assert values["min_step_mhz"] == -1000


@pytest.mark.parametrize("order", ["sweeps in order", "sweeps reversed"])
def test_worst_of_does_not_depend_on_order(tmp_path, capsys, order):
    # coarse 400, 625, 500, 800 MHz and fine_hi 500, 800, 1000 MHz
    sweeps = [sweep("coarse", [2.5, 1.6, 2, 1.25], [0.5, 0.45, 0.55, 0.5]),
              sweep("fine_hi", [2, 1.25, 1], [0.5, 0.42, 0.5]),
              sweep("fine", [1.6, 1.25], [0.58, 0.5])]
    if order == "sweeps reversed":
        sweeps.reverse()
    values = measure(tmp_path, capsys, [point for points in sweeps for point in points])
    assert values["fmax_mhz"] == pytest.approx(800)
    assert values["ratio"] == pytest.approx(2)
    assert values["min_step_mhz"] == pytest.approx(-125)
    assert values["min_step_fine_hi_mhz"] == pytest.approx(200)
    assert values["duty_min_pct"] == pytest.approx(42)
    assert values["duty_max_pct"] == pytest.approx(58)


@pytest.mark.parametrize("high, low, duty, expected", [
    # the fmax point's vddo current follows out from `low` to `high`, so its mean over whole
    # periods is low + (high - low) * duty with equal edges
    (-600e-6, -100e-6, 0.5, 350.0),
    (-100e-6, -600e-6, 0.5, 350.0),
    (-600e-6, -100e-6, 0.25, 225.0),
    # current back into vddo while out is low counts against the draw
    (-600e-6, 100e-6, 0.5, 250.0),
])
def test_vddo_current_is_averaged_over_whole_periods(tmp_path, capsys, high, low, duty, expected):
    points = bench()
    fmax = steady("coarse", points[2].vctrl, points[2].vfine, 1.6 * NS, duty)
    points[2] = replace(fmax, vddo=lambda time, volts: low + (high - low) * volts / VDD)
    values = measure(tmp_path, capsys, points)
    assert values["iddo_fmax_ua"] == pytest.approx(expected)
    assert values["iring_fmax_ua"] == pytest.approx(150)


@pytest.mark.parametrize("damage, words", [
    ("no column", "has no i(vddo) column"),
    ("garbled", "is not a finite number"),
    ("short line", "expected 4 columns"),
])
def test_vddo_current_missing_or_garbled_fails(tmp_path, capsys, damage, words):
    points = bench()
    if damage == "no column":
        points[2] = replace(points[2], vddo=None)
    write(tmp_path, points)
    path = tmp_path / "point_2.txt"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[10] = " ".join(lines[10].split()[:5] + ["nan"])
    elif damage == "short line":
        lines[10] = " ".join(lines[10].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    assert main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert words in err


def test_fit_error_of_a_meas_too_high(tmp_path, capsys):
    points = bench()
    points[2] = replace(points[2], meas_hz=points[2].meas_hz * 1.002)
    values = measure(tmp_path, capsys, points)
    # 100 * (1 - 1 / 1.002)
    assert values["fit_error_pct"] == pytest.approx(0.19960, abs=1e-5)
    assert values["fmax_mhz"] == pytest.approx(626.25)


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "points.txt").unlink(),
    lambda folder: (folder / "point_3.txt").unlink(),
    lambda folder: (folder / "point_3.txt").write_text("Error: no such vector out\n"),
    lambda folder: (folder / "point_3.txt").write_text("0 0 0\n1e-9 1.8 1e-9\n"),
    lambda folder: (folder / "point_3.txt").write_text("0 0 0 -1e-4\n"),
    lambda folder: (folder / "points.txt").write_text("0 coarse 0.6 0 4e8 5e-9\n"),
], ids=["no points.txt", "no point file", "text", "three columns", "one row", "short line"])
def test_bad_input_fails_without_figures(tmp_path, capsys, damage):
    write(tmp_path, bench())
    damage(tmp_path)
    assert main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    out, err = capsys.readouterr()
    assert "=" not in out
    assert "ERROR" in err


def test_more_crossings_than_meas_counted_fails(tmp_path, capsys):
    points = bench()
    points[0] = replace(points[0], t_last=points[0].t_last + 2.5 * NS)
    write(tmp_path, points)
    assert main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert f"{CROSSINGS + 1} rising crossings" in err


@pytest.mark.parametrize("points, expected", [
    # 2 ns at 40 % with a 100 ps rise and a 300 ps fall: 45 % at vdd/2
    ([steady("coarse", 0.6, 0.0, 2 * NS, 0.4, 100 * PS, 300 * PS)], (500.0, 45.0)),
    ([stall(steady("coarse", 0.6, 0.0, 2 * NS))], (0.0, 0.0)),
])
def test_single_point(tmp_path, capsys, points, expected):
    write(tmp_path, points)
    assert main(["--dir", str(tmp_path), "--vdd", str(VDD), "--single"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(values) == ["fmax_mhz", "duty_pct"]
    assert (float(values["fmax_mhz"]), float(values["duty_pct"])) == pytest.approx(expected)


def test_single_point_refuses_two(tmp_path, capsys):
    write(tmp_path, sweep("coarse", [2.5, 2]))
    assert main(["--dir", str(tmp_path), "--vdd", str(VDD), "--single"]) == 2
    assert capsys.readouterr().out == ""
