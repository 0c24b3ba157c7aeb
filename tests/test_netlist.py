from rosca.build import build_case


def _body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_subckt_matches_the_hand_written_one(root, tmp_path):
    targets = build_case(root / "tests/cases/primitives/nfet_w1_l015_u4.toml", tmp_path)
    expected = (root / "tests/cases/expected/nfet_w1_l015_u4.spice").read_text()
    assert _body(targets["spice"].read_text()) == _body(expected)


def test_one_line_a_finger_and_no_multiplier(root, tmp_path):
    for case in sorted((root / "tests/cases/primitives").glob("*.toml")):
        spice = build_case(case, tmp_path)["spice"].read_text()
        for line in _body(spice):
            assert " m=" not in line.lower() and " nf=" not in line.lower(), (case.name, line)


def test_stacked_rows_list_every_finger(root, tmp_path):
    # three rows of two units and one dummy a side
    spice = build_case(root / "tests/cases/primitives/pfet_w1_l1_u2_x3.toml", tmp_path)["spice"]
    lines = [line for line in _body(spice.read_text()) if line.startswith("X")]
    assert len(lines) == 18
    assert sum(line.startswith("XD") for line in lines) == 6


def test_header_names_its_source(root, tmp_path):
    case = root / "tests/cases/primitives/pfet_w1_l015_u4.toml"
    first = build_case(case, tmp_path)["spice"].read_text().splitlines()[0]
    assert first.startswith("* pfet_w1_l015_u4: written by rosca.netlist from ")
