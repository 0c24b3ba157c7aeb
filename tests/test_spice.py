import os
import re
import shutil
import subprocess

import pytest

from rosca.build import build_case

PDK = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A")
LIBRARY = os.path.join(PDK, "libs.tech/combined/sky130.lib.spice")
KIT_INIT = os.path.join(PDK, "libs.tech/combined/spinit")
IREF = 20e-6

DECK = """\
* diode-connected row at tt
.lib {library} tt
.include {netlist}
.subckt finger d g s b
X1 d g s b {model} W=1 L=1
.ends
Vdd vdd 0 1.8
{bias}
X1 d d s b {cell}
X2 one one s b finger
.control
set num_threads=1
op
print v(d) v(one)
.endc
.end
"""

BIAS = {
    "nfet_01v8": "Vs s 0 0\nVb b 0 0\nI1 vdd d {iref}\nI2 vdd one {quarter}",
    "pfet_01v8": "Vs s 0 1.8\nVb b 0 1.8\nI1 d 0 {iref}\nI2 one 0 {quarter}",
}


def _simulate(tmp_path, device, netlist, cell, kit_init):
    folder = tmp_path / ("kit_init" if kit_init else "plain")
    folder.mkdir()
    if kit_init:
        shutil.copy(KIT_INIT, folder / ".spiceinit")
    deck = DECK.format(library=LIBRARY, netlist=netlist, model=f"sky130_fd_pr__{device}",
                       cell=cell, bias=BIAS[device].format(iref=IREF, quarter=IREF / 4))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "HOME": str(folder)})
    log = result.stdout + result.stderr
    values = dict(re.findall(r"^v\((d|one)\)\s*=\s*(\S+)", log, re.MULTILINE))
    assert result.returncode == 0 and set(values) == {"d", "one"}, log[-2000:]
    return {name: float(value) for name, value in values.items()}


# Four 1 um fingers at L = 1 um misbind when written as one line with nf = 4: the nfet
# stops on the BSIM check of Dsub and the pfet drain solves to about -6198 V.
@pytest.mark.parametrize("kit_init", [False, True], ids=["plain", "kit_init"])
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_written_row_gives_a_sane_diode_voltage(root, tmp_path, device, kit_init):
    name = device.split("_")[0] + "_w1_l1_u2"
    netlist = build_case(root / f"tests/cases/kit_trap/{name}.toml", tmp_path / "out")["spice"]
    volts = _simulate(tmp_path, device, netlist, name, kit_init)

    gate_drive = volts["d"] if device == "nfet_01v8" else 1.8 - volts["d"]
    assert 0.4 < gate_drive < 1.5

    # four fingers at iref sit where one finger sits at a quarter of it
    assert volts["d"] == pytest.approx(volts["one"], abs=1e-3)
