import os
import re
import subprocess
from pathlib import Path

import pytest

from rosca.ring import sizing, startup
from rosca.ring.netlist import ring5

VDD = 1.8
NS = 1e-9
PS = 1e-12
WINDOW = 40 * NS
PERIOD = 500 * PS
EDGE = 50 * PS


def pulses(delay, tops, bottoms=None, period=PERIOD, end=WINDOW):
    """Samples (time, volts) of a waveform that sits at 0 V until delay, then runs one
    trapezoid a period for each entry of tops (its peak in volts), each falling back to the
    matching entry of bottoms, and rests at its last level until end."""
    bottoms = bottoms or [0.0] * len(tops)
    samples = [(0.0, 0.0), (delay, 0.0)]
    time, rest = delay, 0.0
    for top, bottom in zip(tops, bottoms):
        samples += [(time + EDGE, top), (time + period / 2, top),
                    (time + period / 2 + EDGE, bottom), (time + period, bottom)]
        time, rest = time + period, bottom
    samples.append((end, rest))
    return samples


def write(folder, waves, starts=None):
    starts = startup.STARTS if starts is None else starts
    lines = ["# start name begin_s window_s"]
    lines += [f"{index} {name} 0 {WINDOW}" for index, name in enumerate(starts)]
    (folder / "starts.txt").write_text("\n".join(lines) + "\n")
    for name, samples in waves.items():
        rows = [" time              v(out)"] + [f" {time:.10e} {volts:.10e}"
                                                   for time, volts in samples]
        (folder / f"startup_{name}.txt").write_text("\n".join(rows) + "\n")


def figures(folder, capsys):
    code = startup.main(["--dir", str(folder), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    assert code == 0, err
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", out, re.M)}


def failure(folder, capsys, vdd=str(VDD)):
    code = startup.main(["--dir", str(folder), "--vdd", vdd])
    out, err = capsys.readouterr()
    assert code != 0
    assert "=" not in out
    return err


def on_time(delay):
    """Ten full pulses from delay. The first cycle is the low half of the first pulse and the
    high half of the second, so it is timed at delay + PERIOD + 0.9 * EDGE."""
    return pulses(delay, [VDD] * 10)


def test_full_cycles_are_timed_at_their_rise_through_90_pct(tmp_path, capsys):
    write(tmp_path, {name: on_time(NS) for name in startup.STARTS})
    values = figures(tmp_path, capsys)

    # the first falling phase is the second half of the first pulse
    expected = (NS + PERIOD + 0.9 * EDGE) / NS
    assert values["startup_ns"] == pytest.approx(expected, abs=1e-4)
    assert set(values) == {"startup_ns"} | {f"startup_{name}_ns" for name in startup.STARTS}


@pytest.mark.parametrize("late", ["ramp_lo", "release"])
def test_worst_start_is_printed(tmp_path, capsys, late):
    waves = {name: on_time(NS) for name in startup.STARTS}
    waves[late] = on_time(7 * NS)
    write(tmp_path, waves)
    values = figures(tmp_path, capsys)
    assert values["startup_ns"] == pytest.approx(7 + (PERIOD + 0.9 * EDGE) / NS, abs=1e-4)
    assert values[f"startup_{late}_ns"] == values["startup_ns"]
    assert max(value for name, value in values.items() if name != f"startup_{late}_ns"
               and name != "startup_ns") < 2


@pytest.mark.parametrize("tops, expected", [
    # four full cycles, then swings to 80 %: never five in a row
    ([VDD] * 5 + [0.8 * VDD] * 20, WINDOW / NS),
    # one short swing after four full cycles, then five full ones
    ([VDD] * 5 + [0.8 * VDD] + [VDD] * 6, (NS + 6 * PERIOD + 0.9 * EDGE) / NS),
])
def test_a_missing_fifth_cycle_counts_as_no_start(tmp_path, capsys, tops, expected):
    waves = {name: on_time(NS) for name in startup.STARTS}
    waves["ramp_hi"] = pulses(NS, tops)
    write(tmp_path, waves)
    values = figures(tmp_path, capsys)
    assert values["startup_ramp_hi_ns"] == pytest.approx(expected, abs=1e-4)
    assert values["startup_ns"] == pytest.approx(expected, abs=1e-4)


def test_a_fifth_cycle_left_high_is_not_closed(tmp_path, capsys):
    # five rises through 90 %, the last of which stays high to the end of the window
    waves = {name: on_time(NS) for name in startup.STARTS}
    waves["ramp_hi"] = pulses(NS, [VDD] * 5)[:-1] + [(NS + 5 * PERIOD + EDGE, VDD),
                                                    (WINDOW, VDD)]
    write(tmp_path, waves)
    assert figures(tmp_path, capsys)["startup_ramp_hi_ns"] == pytest.approx(WINDOW / NS)


@pytest.mark.parametrize("level, counted", [(0.89, False), (0.91, True)])
def test_first_cycle_just_short_of_or_past_90_pct(tmp_path, capsys, level, counted):
    # the first pulse never counts (no fall before it), so the second one is the first cycle
    waves = {name: on_time(NS) for name in startup.STARTS}
    waves["ramp_fine"] = pulses(NS, [VDD, level * VDD] + [VDD] * 10)
    write(tmp_path, waves)
    values = figures(tmp_path, capsys)
    first = NS + PERIOD + 0.9 / level * EDGE
    later = NS + 2 * PERIOD + 0.9 * EDGE
    expected = first if counted else later
    assert values["startup_ramp_fine_ns"] == pytest.approx(expected / NS, abs=1e-4)


@pytest.mark.parametrize("level, counted", [(0.11, False), (0.09, True)])
def test_first_cycle_just_short_of_or_past_10_pct(tmp_path, capsys, level, counted):
    waves = {name: on_time(NS) for name in startup.STARTS}
    waves["release"] = pulses(NS, [VDD] * 12, [level * VDD] + [0.0] * 11)
    write(tmp_path, waves)
    values = figures(tmp_path, capsys)
    # the second pulse rises from the first one's low level
    rise = (0.9 - level) / (1 - level) * EDGE
    expected = NS + PERIOD + rise if counted else NS + 2 * PERIOD + 0.9 * EDGE
    assert values["startup_release_ns"] == pytest.approx(expected / NS, abs=1e-4)


def _garble(folder, damage):
    write(folder, {name: on_time(NS) for name in startup.STARTS})
    wave = folder / "startup_ramp_hi.txt"
    lines = wave.read_text().splitlines()
    if damage == "missing wave":
        wave.unlink()
    elif damage == "missing starts":
        (folder / "starts.txt").unlink()
    elif damage == "start missing":
        write(folder, {}, starts=startup.STARTS[:3])
    elif damage == "start twice":
        write(folder, {}, starts=startup.STARTS[:2] + ("ramp_hi", "release"))
    elif damage == "unknown start":
        write(folder, {}, starts=startup.STARTS[:3] + ("warm",))
    elif damage == "unparsed start line":
        with (folder / "starts.txt").open("a") as starts:
            starts.write("4 release 0\n")
    elif damage == "no header":
        wave.write_text("\n".join(lines[1:]) + "\n")
    elif damage == "garbled number":
        lines[20] = lines[20].replace("e", "x", 1)
        wave.write_text("\n".join(lines) + "\n")
    elif damage == "nan":
        lines[20] = f"{lines[20].split()[0]} nan"
        wave.write_text("\n".join(lines) + "\n")
    elif damage == "extra column":
        lines[20] += " 0.0"
        wave.write_text("\n".join(lines) + "\n")
    elif damage == "time goes back":
        lines[20], lines[21] = lines[21], lines[20]
        wave.write_text("\n".join(lines) + "\n")
    elif damage == "cut short":
        wave.write_text("\n".join(lines[:-1]) + "\n")
    elif damage == "empty":
        wave.write_text("")
    elif damage == "binary":
        wave.write_bytes(b"\xff\xfe\x00time")


@pytest.mark.parametrize("damage", [
    "missing wave", "missing starts", "start missing", "start twice", "unknown start",
    "unparsed start line", "no header", "garbled number", "nan", "extra column",
    "time goes back", "cut short", "empty", "binary",
])
def test_damaged_inputs_fail(tmp_path, capsys, damage):
    _garble(tmp_path, damage)
    assert "ERROR" in failure(tmp_path, capsys)


@pytest.mark.parametrize("vdd", ["", "x", "0", "nan"])
def test_a_bad_supply_fails(tmp_path, capsys, vdd):
    write(tmp_path, {name: on_time(NS) for name in startup.STARTS})
    assert "ERROR" in failure(tmp_path, capsys, vdd)


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = startup.main(["--vdd", "1.8"])
    assert code != 0 and "=" not in capsys.readouterr().out


def _deck(root, folder, netlist):
    """The startup deck at tt, 1.8 V and 27 C in plain ngspice on the given netlist."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
        "sky130A/libs.tech/combined/sky130.lib.spice"
    folder.mkdir()
    (folder / "ring5.spice").write_text(netlist)
    body = (root / "benches/ring5/startup.sp").read_text().split("\n", 1)[1]
    (folder / "deck.sp").write_text(
        f"* startup\n.lib {library} tt\n.include ring5.spice\n.temp 27\n.option seed=1\n"
        f".param vdd={VDD} vctrl_lo=0 vctrl_hi=0.6 vfine_hi=0.4 cload=20f\n{body}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "HOME": str(folder)})
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    return startup.run(folder, str(VDD))


def test_ring_with_its_feedback_cut_never_starts(root, tmp_path):
    # stage one's gates move from n5 to a node of their own, tied to nothing else
    text = ring5()
    stage_one = re.compile(r"^(X[PN]1S1_\d+ n1) n5 ", re.M)
    cut, count = stage_one.subn(r"\1 cut ", text)
    assert count == sizing.SIZES["p1"][3] + sizing.SIZES["n1"][3]
    values = _deck(root, tmp_path / "cut", cut)
    # every start prints the deck's window for it, and the slowest point's is the longest
    windows = {name: (50 if name == "ramp_fine" else 30) * NS for name in startup.STARTS}
    assert values["startup_ns"] == pytest.approx(50)
    for name in startup.STARTS:
        assert values[f"startup_{name}_ns"] == pytest.approx(windows[name] / NS)
