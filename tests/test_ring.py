import re

import pytest

from rosca.ring import sizing
from rosca.ring.netlist import ring5


@pytest.mark.parametrize("name, change, words", [
    ("n1", ("nfet_01v8", 410, 150, 1), "difftap.2"),
    ("p1", ("pfet_01v8", 410, 150, 2), "0.42 um minimum of pfet_01v8"),
    ("inverter_p", ("pfet_01v8", 420, 150, 6), "not a multiple of four"),
])
def test_sizing_refuses_what_cannot_be_drawn(name, change, words):
    with pytest.raises(sizing.SizingError, match=words):
        sizing.check({**sizing.SIZES, name: change})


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
        sizing.SIZES["shifter_n"][3] + sizing.SIZES["shifter_p"][3]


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
