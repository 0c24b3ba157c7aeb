import pytest

from rosca import build
from rosca.__main__ import main
from rosca.router import RouteError, Router

BAD = {
    "unknown_device.toml": ("device", "unknown device"),
    "pfet_w041.toml": ("width", "0.41 um is under the 0.42 um minimum of pfet_01v8"),
    "nfet_w035.toml": ("width", "0.35 um is under the 0.36 um minimum of nfet_01v8"),
    "nfet_w036_drawn.toml": ("width", "difftap.2"),
    "nfet_w0415.toml": ("width", "0.415 um is under the 0.42 um drawn transistor width"),
    "length_014.toml": ("length", "0.14 um is under the 0.15 um minimum"),
    "length_0145.toml": ("length", "0.145 um is under the 0.15 um minimum of pfet_01v8"),
    "width_off_grid.toml": ("width", "off the 5 nm grid"),
    "pattern_odd.toml": ("pattern", "odd"),
    "pattern_malformed.toml": ("pattern", "malformed"),
    "pattern_two_devices.toml": ("pattern", "holds one"),
    "rows_unequal.toml": ("rows", "stacked rows must match"),
    "unknown_key.toml": ("fingers", "unknown parameter"),
    "gate_side.toml": ("gate_contacts", "neither"),
    "latchup_rows.toml": ("rows", "LU.2 allows less than 15 um"),
    "garbled.toml": (None, "not a valid TOML case file"),
    "not_utf8.toml": (None, "not UTF-8 text"),
    "device_list.toml": ("device", "unknown device"),
    "width_inf.toml": ("width", "is not a number of microns"),
    "length_nan.toml": ("length", "is not a number of microns"),
    "pattern_number.toml": ("pattern", "is not a string"),
    "Bad-name.toml": ("name", "is not a cell name"),
    "missing_width.toml": ("width", "missing"),
    "pattern_and_rows.toml": ("pattern", "give either pattern or rows"),
    "rows_unequal_dummies.toml": ("rows", "stacked rows must match"),
    "rows_string.toml": ("rows", "expected a list of pattern strings"),
    "rows_empty.toml": ("rows", "expected a list of pattern strings"),
    "width_bool.toml": ("width", "True is not a number of microns"),
    "missing_device.toml": ("device", "missing"),
    "missing_length.toml": ("length", "missing"),
    "latchup_nfet_w4395.toml": ("rows", "15.010 um from the guard ring's contacts, and LU.2"),
    "latchup_pfet_w4395.toml": ("rows", "15.010 um from the guard ring's contacts, and LU.3"),
    "route_nets_without_ports.toml": ("nets", "give both nets and ports"),
    "route_port_missing.toml": ("ports", "each net needs exactly one port"),
    "route_port_side.toml": ("ports", "unknown side 'under'"),
    "route_device_without_nets.toml": ("nets", "device B has no drain and gate nets"),
    "route_net_on_bulk.toml": ("nets", "drain net 'vss' is not a net name other than vss"),
    "route_gate_both.toml": ("gate_contacts", "routed rows are contacted on the top only"),
    "route_nets_garbled.toml": ("nets", "expected a table of devices"),
    "route_ports_garbled.toml": ("ports", "expected a table of sides"),
    "route_lone_end_plain.toml": ("pattern", "single-finger end unit, which only routed rows"),
    "route_lone_inside.toml": ("pattern", "a single finger (A') only at either end"),
    "route_source_plain.toml": ("source", "only routed rows"),
    "route_widths_unknown.toml": ("widths", "device C is in no row"),
    "route_widths_narrow.toml": ("widths", "0.41 um is under the 0.42 um minimum of pfet_01v8"),
    "route_widths_garbled.toml": ("widths", "expected a table of devices"),
    "route_widths_off_grid.toml": ("widths", "device B: 0.5001 um is off the 5 nm grid"),
    "mim_side_off_track.toml": ("width", "unit side 4.5 um does not put the bottom plate's via3"),
    "mim_nets_missing.toml": ("nets", "nets name ['A'], and the rows hold ['A', 'B']"),
    "mim_net_on_bottom.toml": ("nets", "'bot' is not a net name other than bot"),
    "mim_rows_unequal.toml": ("rows", "differ in length"),
    "mim_port_missing.toml": ("ports", "each net needs exactly one port"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_case_stops_the_build_and_writes_nothing(root, tmp_path, name):
    parameter, words = BAD[name]
    path = root / "tests/cases/bad" / name
    with pytest.raises(build.CaseError) as caught:
        build.build_case(path, tmp_path)
    message = str(caught.value)
    assert str(path) in message
    if parameter:
        assert f": {parameter}: " in message
    assert words in message
    assert not [p for p in tmp_path.rglob("*") if p.is_file()]


def test_missing_case_file(tmp_path):
    path = tmp_path / "nowhere.toml"
    with pytest.raises(build.CaseError, match="case file not found"):
        build.build_case(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_failed_write_leaves_no_partial_file(root, tmp_path):
    # the spice folder is a file, so the netlist cannot be written after the GDS
    (tmp_path / "spice").write_text("")
    with pytest.raises(OSError):
        build.build_case(root / "tests/cases/primitives/nfet_w1_l015_u4.toml", tmp_path)
    assert not list((tmp_path / "gds").glob("*"))


def test_failed_case_removes_its_older_files(root, tmp_path):
    case = tmp_path / "x.toml"
    case.write_text((root / "tests/cases/primitives/nfet_w1_l015_u4.toml").read_text())
    targets = build.build_case(case, tmp_path / "out")
    assert all(target.exists() for target in targets.values())
    case.write_text((root / "tests/cases/bad/pfet_w041.toml").read_text())
    with pytest.raises(build.CaseError):
        build.build_case(case, tmp_path / "out")
    assert not any(target.exists() for target in targets.values())


def test_command_line_exit_codes(root, tmp_path, capsys):
    good = root / "tests/cases/primitives/nfet_w1_l015_u4.toml"
    bad = root / "tests/cases/bad/pfet_w041.toml"
    assert main(["build", str(good), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gds/nfet_w1_l015_u4.gds").exists()
    assert main(["build", str(bad), str(good), "--out", str(tmp_path)]) == 1
    assert "pfet_w041.toml: width:" in capsys.readouterr().err
    assert not (tmp_path / "gds/pfet_w041.gds").exists()


def test_failed_route_writes_nothing(root, tmp_path, monkeypatch):
    def refuse(self, nets):
        raise RouteError(f"net {nets[0].name}: pin met2 (0, 0) cannot be reached, after 8 rip-ups")

    monkeypatch.setattr(Router, "route", refuse)
    case = root / "tests/cases/primitives/nfet_route_pair.toml"
    with pytest.raises(build.CaseError, match=r"nfet_route_pair.toml: route: net ga: pin"):
        build.build_case(case, tmp_path)
    assert not [p for p in tmp_path.rglob("*") if p.is_file()]
