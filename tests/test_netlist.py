from rosca.build import build_case


def _body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_subckt_matches_the_hand_written_one(root, tmp_path):
    targets = build_case(root / "tests/cases/primitives/nfet_w1_l015_u4.toml", tmp_path)
    expected = (root / "tests/cases/expected/nfet_w1_l015_u4.spice").read_text()
    assert _body(targets["spice"].read_text()) == _body(expected)


def test_no_multiplier_on_any_line(root, tmp_path):
    for case in sorted((root / "tests/cases/primitives").glob("*.toml")):
        spice = build_case(case, tmp_path)["spice"].read_text()
        for line in _body(spice):
            assert " m=" not in line.lower(), (case.name, line)


def test_header_names_its_source(root, tmp_path):
    case = root / "tests/cases/primitives/pfet_w1_l015_u4.toml"
    first = build_case(case, tmp_path)["spice"].read_text().splitlines()[0]
    assert first.startswith("* pfet_w1_l015_u4: written by rosca.netlist from ")
