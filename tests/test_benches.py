import os
import re
import subprocess

import pytest

from rosca import netlist
from rosca.cells.mirror import build_mirror
from rosca.cells.pair import build_pair

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                       "sky130A/libs.tech/combined/sky130.lib.spice")
PARAMS = ".param vdd=1.8 iref=20u itail=40u vcm=1.0 vload=0.4"


def _run(folder, bench, array, cell, extra=""):
    """The bench deck on a schematic netlist at tt, with the corner's parameters."""
    folder.mkdir()
    spice = netlist.subckt(cell, array.ports, array.devices, "test")
    (folder / "cell.spice").write_text(spice)
    title, body = (bench.parent / bench.name).read_text().split("\n", 1)
    deck = f"{title}\n.lib {LIBRARY} tt\n.include cell.spice\n{PARAMS}\n{extra}{body}"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "HOME": str(folder)})
    log = result.stdout + result.stderr
    values = {name: float(value) for name, value in
              re.findall(r"^(\S+) = (\S+)", log, re.MULTILINE)}
    assert result.returncode == 0 and values, log[-2000:]
    return values


@pytest.mark.parametrize("outputs, expected", [(5, 25.0), (3, -25.0)])
def test_mirror_bench_sees_a_unit_more_or_less(root, tmp_path, outputs, expected):
    # an output five or three times the reference, where the bench expects four
    array = build_mirror("mirror_n_1to4", "nfet_01v8", 2000, 3000, [1, outputs], 2,
                         "common_centroid")
    values = _run(tmp_path / "run", root / "benches/primitives/mirror_n.sp", array,
                  "mirror_n_1to4")
    assert values["copy_error_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("bench, build, cell, figure, node", [
    ("mirror_n.sp", lambda: build_mirror("c", "nfet_01v8", 2000, 3000, [1, 4], 1,
                                         "common_centroid"), "mirror_n_1to4", "headroom_v", "in"),
    ("mirror_p.sp", lambda: build_mirror("c", "pfet_01v8", 6000, 3000, [1, 4], 2,
                                         "common_centroid_2d"), "mirror_p_1to4", "headroom_v", "in"),
    ("pair_n.sp", lambda: build_pair("c", "nfet_01v8", 4000, 2000, 4, "common_centroid"),
     "pair_n", "tail_v", "tail"),
])
def test_headroom_and_tail_agree_with_a_plain_operating_point(root, tmp_path, bench, build,
                                                             cell, figure, node):
    bench = root / "benches/primitives" / bench
    values = _run(tmp_path / "bench", bench, build(), cell)

    # the same circuit with its control block replaced by a plain .op
    plain = tmp_path / "plain"
    plain.mkdir()
    text = bench.read_text()
    text = text[:text.index(".control")] + f".control\nop\nprint v({node})\n.endc\n.end\n"
    (plain / "deck.sp").write_text(text)
    volts = _run(tmp_path / "op", plain / "deck.sp", build(), cell)
    measured = volts[f"v({node})"] if f"v({node})" in volts else None
    assert measured is not None
    expected = 1.8 - measured if cell.startswith("mirror_n") else measured
    assert values[figure] == pytest.approx(expected, abs=1e-6)
