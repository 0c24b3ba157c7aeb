import importlib.util
import json
import math

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("characterise_ring",
                                              ROOT / "scripts/characterise_ring.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)

Error = characterise.CharacteriseError
Point = characterise.SweepPoint


@pytest.fixture(scope="module")
def config():
    corners, rows = characterise.load_config(ROOT / characterise.CONFIG)
    return corners, characterise.Limits.from_rows(rows)


def sweeps(coarse=None, fine_hi=None, fine=None, duty=50.0):
    """Points of the three sweeps from their frequencies in MHz (0 for a stall), 0.02 V apart."""
    coarse = coarse or [1000, 1010, 1020]
    fine_hi = fine_hi or [600, 610, 620]
    fine = fine or [1000, 800, 600]
    points = []
    for name, freqs in (("coarse", coarse), ("fine_hi", fine_hi), ("fine", fine)):
        for step, freq in enumerate(freqs):
            swept = round(0.02 * step, 2)
            vctrl, vfine = {"coarse": (swept, 0.0), "fine_hi": (swept, 0.4),
                            "fine": (0.0, swept)}[name]
            points.append(Point(len(points), name, vctrl, vfine, freq == 0, float(freq),
                                0.0 if freq == 0 else duty, 100.0))
    return points


def rows_of(misses):
    return sorted(miss.row for miss in misses)


# miss selection on the sweeps

def test_a_clean_sweep_misses_nothing(config):
    corners, limits = config
    assert characterise.sweep_misses("tt_1v80_27c", sweeps(), limits) == []


@pytest.mark.parametrize("duty, rows", [(39.99, ["duty_low"]), (40.01, []),
                                        (59.99, []), (60.01, ["duty_high"])])
def test_duty_just_past_each_limit(config, duty, rows):
    corners, limits = config
    points = sweeps()
    points[4].duty_pct = duty
    misses = characterise.sweep_misses("tt_1v80_27c", points, limits)
    assert rows_of(misses) == rows
    assert all(miss.where == "vctrl 0.02 V, vfine 0.40 V" for miss in misses)


@pytest.mark.parametrize("rise, rows", [(0.99, ["rising"]), (1.01, [])])
def test_rising_just_past_its_limit(config, rise, rows):
    corners, limits = config
    points = sweeps(coarse=[1000, 1020, 1020 + rise])
    assert rows_of(characterise.sweep_misses("tt_1v80_27c", points, limits)) == rows


@pytest.mark.parametrize("rise, rows", [(0.99, ["rising_fine_hi (stretch)"]), (1.01, [])])
def test_rising_at_vfine_hi_just_past_its_limit(config, rise, rows):
    corners, limits = config
    points = sweeps(fine_hi=[600, 600 + rise, 650])
    assert rows_of(characterise.sweep_misses("tt_1v80_27c", points, limits)) == rows


def test_a_falling_coarse_step_misses(config):
    corners, limits = config
    points = sweeps(coarse=[1000, 995, 1020])
    misses = characterise.sweep_misses("tt_1v80_27c", points, limits)
    assert rows_of(misses) == ["rising"] and misses[0].figure == "-5.00 MHz"
    assert misses[0].where == "vctrl 0.00 to 0.02 V, vfine 0.00 V"


def test_the_vfine_sweep_is_judged_by_no_step_row(config):
    corners, limits = config
    points = sweeps(fine=[1000, 999.5, 999.2])
    assert characterise.sweep_misses("tt_1v80_27c", points, limits) == []


def test_a_stalled_point_is_a_miss_and_its_steps_are_not_judged(config):
    corners, limits = config
    points = sweeps(coarse=[1000, 0, 1020])
    misses = characterise.sweep_misses("tt_1v80_27c", points, limits)
    assert rows_of(misses) == ["no_stall"]
    assert misses[0].figure == "stalls" and misses[0].where == "vctrl 0.02 V, vfine 0.00 V"
    assert misses[0].sweep == "vctrl at vfine 0"


@pytest.mark.parametrize("top, rows", [(1499, ["tuning_ratio"]), (1501, [])])
def test_ratio_just_past_its_limit(config, top, rows):
    corners, limits = config
    points = sweeps(coarse=[1100, 1300, top], fine_hi=[1000, 1100, 1200], fine=[1100, 1050, 1000])
    assert rows_of(characterise.sweep_misses("tt_1v80_27c", points, limits)) == rows


@pytest.mark.parametrize("top, rows", [(499.9, ["fmax_slow"]), (500.1, [])])
def test_fmax_just_past_its_limit_at_its_corner(config, top, rows):
    corners, limits = config
    points = sweeps(coarse=[400, 450, top], fine_hi=[300, 320, 330], fine=[400, 350, 300])
    corner = "ss_1v62_125c"
    row = characterise.under_fmax_row(corner, corners, limits)
    assert row
    assert rows_of(characterise.sweep_misses(corner, points, limits, row)) == rows


def test_fmax_row_holds_only_at_its_conditions(config):
    corners, limits = config
    assert characterise.under_fmax_row("ss_1v62_125c_rclow", corners, limits)
    assert not characterise.under_fmax_row("ss_1v62_100c", corners, limits)
    assert not characterise.under_fmax_row("ss_1v98_125c", corners, limits)


# miss selection on the crossing runs

@pytest.mark.parametrize("duty, rows", [(39.99, ["duty_low"]), (40.01, []),
                                        (59.99, []), (60.01, ["duty_high"])])
def test_crossing_duty_just_past_each_limit(config, duty, rows):
    corners, limits = config
    assert rows_of(characterise.crossing_misses("ff_1v62_20c", 2000.0, duty, limits)) == rows


@pytest.mark.parametrize("fmax, corner, rows", [
    (499.9, "ss_1v62_125c_rclow", ["fmax_slow"]), (500.1, "ss_1v62_125c_rclow", []),
    (499.9, "ss_1v62_100c", [])])
def test_crossing_fmax_just_past_its_limit(config, fmax, corner, rows):
    corners, limits = config
    row = characterise.under_fmax_row(corner, corners, limits)
    assert rows_of(characterise.crossing_misses(corner, fmax, 50.0, limits, row)) == rows


def test_a_stalled_crossing_is_one_miss(config):
    corners, limits = config
    misses = characterise.crossing_misses("ss_1v62_125c", 0.0, 0.0, limits, True)
    assert rows_of(misses) == ["no_stall"]


# worst of a sweep, in both orders

@pytest.mark.parametrize("duties", [[41.0, 50.0, 58.0], [58.0, 50.0, 41.0]])
def test_summary_duty_extremes_in_both_orders(duties):
    members = [point for point in sweeps() if point.sweep == "coarse"]
    for point, duty in zip(members, duties):
        point.duty_pct = duty
    summary = characterise.summarise(members)
    assert (summary.duty_min_pct, summary.duty_max_pct) == (41.0, 58.0)


@pytest.mark.parametrize("freqs, least, at", [([1000, 1002, 1030], 2.0, 0.02),
                                              ([1000, 1028, 1030], 2.0, 0.04)])
def test_summary_least_step_in_both_orders(freqs, least, at):
    members = [point for point in sweeps(coarse=freqs) if point.sweep == "coarse"]
    summary = characterise.summarise(members)
    assert summary.step_min_mhz == pytest.approx(least) and summary.step_at_v == at


def test_summary_of_the_vfine_sweep_takes_the_fall():
    members = [point for point in sweeps(fine=[1000, 990, 900]) if point.sweep == "fine"]
    assert characterise.summarise(members).step_min_mhz == pytest.approx(10.0)


def test_summary_of_a_stalled_sweep():
    members = [point for point in sweeps(coarse=[0, 0, 0]) if point.sweep == "coarse"]
    summary = characterise.summarise(members)
    assert summary.stalled == 3 and math.isnan(summary.step_min_mhz)


# missing and garbled results

def write_points(path, points):
    path.parent.mkdir(parents=True, exist_ok=True)
    characterise.write_points(path, points)
    return path


def test_points_read_back(tmp_path):
    points = sweeps(coarse=[1000, 0, 1020])
    assert characterise.read_points(write_points(tmp_path / "points.csv", points)) == points


def test_missing_points_fail(tmp_path):
    with pytest.raises(Error, match="missing"):
        characterise.read_points(tmp_path / "points.csv")


@pytest.mark.parametrize("old, new, message", [
    ("0,coarse,0,0,0,1000", "0,coarse,0,0,0,abc", "not a finite number"),
    ("0,coarse,0,0,0,1000", "0,coarse,0,0,0,nan", "not a finite number"),
    ("0,coarse,0,0,0,1000", "0,coarse,0,0,2,1000", "not 0 or 1"),
    ("0,coarse,0,0,0,1000", "0,coarse,0,0,0,-1000", "running point"),
    ("0,coarse,0,0,0,1000", "0,slow,0,0,0,1000", "unknown sweep"),
    ("0,coarse,0,0,0,1000", "0,coarse,0,0,1000", "columns"),
    ("1,coarse,0.02,0,0", "2,coarse,0.02,0,0", "index"),
    ("index,sweep", "number,sweep", "header"),
    ("1,coarse,0.02,0,0", "1,coarse,0,0,0", "does not rise"),
])
def test_garbled_points_fail(tmp_path, old, new, message):
    path = write_points(tmp_path / "points.csv", sweeps())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(Error, match=message):
        characterise.read_points(path)


def test_points_without_a_sweep_fail(tmp_path):
    points = [point for point in sweeps() if point.sweep != "fine"]
    with pytest.raises(Error, match="no points in sweep fine"):
        characterise.read_points(write_points(tmp_path / "points.csv", points))


@pytest.mark.parametrize("log, message", [
    (None, "missing"),
    ("fmax_mhz = 1712.75\n", "no duty_pct"),
    ("fmax_mhz = 1712.75\nduty_pct = x\n", "not a finite number"),
    ("fmax_mhz = 1712.75\nduty_pct = 43.7\nduty_pct = 43.7\n", "twice"),
    ("fmax_mhz = -5\nduty_pct = 43.7\n", "no measurement"),
])
def test_missing_or_garbled_crossing_fails(tmp_path, log, message):
    if log is not None:
        (tmp_path / "post.log").write_text(log)
    with pytest.raises(Error, match=message):
        characterise.read_crossing(tmp_path)


def test_crossing_reads_back(tmp_path):
    (tmp_path / "post.log").write_text("fmax_mhz = 1712.75\nduty_pct = 43.7415\n")
    assert characterise.read_crossing(tmp_path) == (1712.75, 43.7415)


@pytest.mark.parametrize("log, code, message", [
    ("pn_1mhz_dbc_spectral = -90.1\n", 1, "exit 1"),
    ("No module named rosca.ring.pnoise\n", 1, "No module named"),
    ("pn_1mhz_dbc = -90.1\n", 0, "no pn_1mhz_dbc_spectral"),
    ("pn_1mhz_dbc_spectral = inf\n", 0, "not a finite number"),
    (None, 0, "missing"),
])
def test_failed_or_garbled_phase_noise_fails(tmp_path, log, code, message):
    if log is not None:
        (tmp_path / "pnoise.log").write_text(log)
    with pytest.raises(Error, match=message):
        characterise.read_pnoise(tmp_path / "pnoise.log", code)


def test_phase_noise_reads_back(tmp_path):
    (tmp_path / "pnoise.log").write_text("starting\npn_1mhz_dbc_spectral = -92.5\n")
    assert characterise.read_pnoise(tmp_path / "pnoise.log", 0) == -92.5


# the whole report on a made-up run

def fake_run(out, pnoise_code=0, pnoise_log="pn_1mhz_dbc_spectral = -90.0\n", step=None):
    parts = {part: {"command": part, "returncode": 0, "wall_s": 1}
             for part in ("tune_fine", "crossing")}
    parts["pnoise"] = {"command": "pnoise", "returncode": pnoise_code, "wall_s": 1}
    out.mkdir(parents=True, exist_ok=True)
    record = {"started": "today", "describe": "abc1234", "jobs": 3, "wall_s": 3, "parts": parts}
    if step is not None:
        record["step"] = step
    (out / "run.json").write_text(json.dumps(record))
    (out / "pnoise.log").write_text(pnoise_log)
    for corner in characterise.SWEEP_CORNERS:
        folder = corner if step is None else f"{corner}_sweep_step_{step:g}"
        write_points(out / "tune_fine/spec/tune_fine" / folder / "points.csv",
                     sweeps(coarse=[1000, 1100, 1600]))
    for corner in characterise.crossing_corners():
        folder = out / "crossing/spec/fmax" / corner
        folder.mkdir(parents=True)
        duty = 38.5 if corner == "ss_1v62_60c" else 50.0
        (folder / "post.log").write_text(f"fmax_mhz = 1600\nduty_pct = {duty}\n")


def test_report_lists_the_misses(tmp_path):
    fake_run(tmp_path / "run")
    report = tmp_path / "report.md"
    assert characterise.report(tmp_path / "run", report, "make characterise") == 0
    text = report.read_text()
    assert text.startswith("<!-- Generated by scripts/characterise_ring.py from "
                           "`make characterise`, run of today at abc1234")
    assert ("| duty_low | ss_1v62_60c | fmax point | vctrl_hi, vfine 0 | 38.50 % | "
            "at least 40 % |") in text
    assert "-90.00 dBc/Hz" in text and "Parts that failed" not in text
    assert "All 10 pairs that ran gave identical figures" in text


def test_report_of_a_failed_phase_noise_run_fails(tmp_path):
    fake_run(tmp_path / "run", pnoise_code=1,
             pnoise_log="No module named rosca.ring.pnoise\n")
    report = tmp_path / "report.md"
    assert characterise.report(tmp_path / "run", report, "make characterise") == 1
    text = report.read_text()
    assert "The spectral run failed" in text and "No module named rosca.ring.pnoise" in text
    assert "| duty_low | ss_1v62_60c |" in text


def test_report_of_a_missing_corner_fails(tmp_path):
    fake_run(tmp_path / "run")
    (tmp_path / "run/crossing/spec/fmax/ff_1v62_100c/post.log").unlink()
    report = tmp_path / "report.md"
    assert characterise.report(tmp_path / "run", report, "make characterise") == 1
    assert "| fmax ff_1v62_100c |" in report.read_text()


def test_report_without_a_run_record_fails(tmp_path):
    assert characterise.main(["report", "--out", str(tmp_path),
                              "--report", str(tmp_path / "report.md")]) == 2
    assert not (tmp_path / "report.md").exists()


def test_post_step_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert characterise.main(["sweeps"]) == 2


def test_report_names_a_pair_that_moves_with_the_parasitic_corner(tmp_path):
    fake_run(tmp_path / "run")
    (tmp_path / "run/crossing/spec/fmax/ss_1v62_125c_rclow/post.log").write_text(
        "fmax_mhz = 1650\nduty_pct = 50.0\n")
    report = tmp_path / "report.md"
    assert characterise.report(tmp_path / "run", report, "make characterise") == 0
    assert "move with the parasitic corner at ss_1v62_125c_rclow," in report.read_text()


@pytest.mark.parametrize("step, words", [(0.02, "at 0.02 V steps"), (0.05, "at 0.05 V steps")])
def test_report_reads_the_sweeps_of_a_set_pitch(tmp_path, step, words):
    fake_run(tmp_path / "run", step=step)
    report = tmp_path / "report.md"
    assert characterise.report(tmp_path / "run", report, "make characterise") == 0
    text = report.read_text()
    assert words in text and "Parts that failed" not in text


def test_report_of_a_set_pitch_fails_without_its_sweeps(tmp_path):
    fake_run(tmp_path / "run", step=0.02)
    record = json.loads((tmp_path / "run/run.json").read_text())
    record["step"] = 0.05
    (tmp_path / "run/run.json").write_text(json.dumps(record))
    assert characterise.report(tmp_path / "run", tmp_path / "report.md", "make characterise") == 1
    assert "Parts that failed" in (tmp_path / "report.md").read_text()
