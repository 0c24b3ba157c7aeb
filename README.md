# Rosca

Rosca draws SKY130 analog layout with klayout.db and builds small, fully characterised blocks
from it. Every primitive is placed and routed by our own code, and every generator writes a GDS
file and a SPICE netlist from the same parameters, so the layout and the schematic that LVS
compares never drift apart. Release 0.1 is the primitives, 0.2 a five-stage NAND ring oscillator
and 0.3 a bootstrapped sample-and-hold clocked by the ring.

## Use

```
make          # set up .venv, then build every layout and netlist into build/
make test     # the unit tests, then signoff run on every configuration in signoff/
```

`make` creates a virtual environment in `.venv` and installs the package into it with
`pip install -e '.[test]'` the first time, so nothing else needs to be installed by hand from
PyPI. GDS files go to build/gds and netlists to build/spice. One case can be built alone:

```
.venv/bin/python -m rosca build tests/cases/primitives/nfet_w1_l015_u4.toml
```

`make test` ends by printing signoff/pending, the list of what is not met or not built yet.

## Sign-off

The project needs the `signoff` command of the machine. It runs DRC (the kit's KLayout deck and
Magic's full rules), LVS (Magic extraction and Netgen), extraction, and our benches on the
extracted netlists. A block is signed off only by a run whose last line is `SIGNOFF PASS`. A run
that ends `SIGNOFF OPEN` has failures that all stand on signoff/pending, and is not signed off.

Behind it stand ngspice 45, Magic 8.3, Netgen and KLayout, with the sky130A kit under
`$PDK_ROOT`. These are tools of the machine, not of this repository. No registry serves
`signoff` or the kit. Debian serves ngspice only as version 44 and has no Magic package, and its
`netgen` package is an unrelated mesh generator (`netgen-lvs` is the LVS tool, in an older
version). KLayout is served by Debian, and its Python module `klayout` by PyPI, which is the one
that `make` installs. `.ci/run` stops with a clear message when any of these tools is missing.

## Primitives

A transistor row is a strip of diffusion crossed by gate fingers. Fingers come in units of two
(source, drain, source), so neighbouring units share a source strip. A pattern such as `dAAAAd`
gives the units of device `A` with one dummy finger at each end. A dummy's gate sits on the off
rail (vss for an nfet, the well supply vdd for a pfet) and both of its sides on the source strip,
so LVS drops it as a shorted device. Rows of the same pattern can be stacked, and every array sits
inside the guard ring of its type: a p+ substrate ring on vss for an nfet, or an n+ ring in the
n-well on vdd for a pfet.

A case file in tests/cases/primitives/ describes one array:

| Key | Meaning |
|---|---|
| device | `nfet_01v8` or `pfet_01v8` |
| width | finger width in um, at least 0.42 (the drawn transistor width of difftap.2) |
| length | gate length in um, at least 0.15 |
| pattern | one row, for example `dAAAAd` |
| rows | stacked rows, for example `["dAAd", "dAAd"]`, in place of pattern |
| gate_contacts | `top` (default) or `both` |

The ports are `d`, `g`, `s` and the bulk rail (`vss` or `vdd`). Gates are contacted on a poly
bar above the row and brought up to a met1 bus, sources drop to a met1 bus under the row, and
drains join on met2 over the row. `scripts/sweep_cells.py` writes the cell list of
signoff/primitives.toml from the case files, and `make test` fails when that list is stale.

The nfet_01v8 model bins fingers down to 0.36 um, but Magic's rule difftap.2 refuses a drawn
transistor under 0.42 um, so the builder refuses such a finger with that rule's name.
