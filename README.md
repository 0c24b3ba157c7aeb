# Rosca

Rosca draws SKY130 analog layout with klayout.db and builds small, fully characterised blocks
from it. Every primitive is placed and routed by our own code, and every generator writes a GDS
file and a SPICE netlist from the same parameters, so the layout and the schematic that LVS
compares never drift apart. Release 0.1 is the primitives, 0.2 a five-stage NAND ring oscillator
and 0.3 a bootstrapped sample-and-hold clocked by the ring.

## Use

```
make          # set up .venv, then build every layout and netlist into build/
make test     # rebuild, unit tests, cell-list check, then signoff run on every configuration
```

`make` needs Python 3.11 or later as `python3` and access to the package registry (PyPI). The
first time, it creates a virtual environment in `.venv` and runs `pip install -e '.[test]'` in
it, which fetches jinja2, klayout, pytest and the build backend. Nothing else is installed from
PyPI by hand. GDS files go to build/gds and netlists to build/spice. One case can be built alone:

```
.venv/bin/python -m rosca build tests/cases/primitives/nfet_w1_l015_u4.toml
```

`make test` rebuilds every case, runs the unit tests, and checks that the cell list of
signoff/primitives.toml matches the case files before it runs `signoff`. Every step runs even
after a failure, so one run shows all that failed. It ends by printing signoff/pending, the list
of what is not met or not built yet.

Note that `make test` exits 0 when signoff ends `SIGNOFF OPEN`, because every failure then stands
on signoff/pending. The exit code therefore does not tell whether a block is signed off, and the
last line of each `signoff run` must be read.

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
rail (vss for an nfet, the well supply vdd for a pfet) and both of its sides on the source strip.
Rows of the same pattern can be stacked, and every array sits inside the guard ring of its type:
a p+ substrate ring on vss for an nfet, or an n+ ring in the n-well on vdd for a pfet.

Gates are contacted on a poly bar above the row and brought up to a met1 bus, sources drop to a
met1 bus under the row, and drains join on met2 over the row. Stacked rows are joined by met2
straps: the drains over the rows, the gates on the right and the sources on the left. With
`gate_contacts = "both"` a second poly bar is drawn below the source bus, and its met1 bus is
strapped to the upper one on the right. Both ends of every finger are then driven, which cuts
the distributed gate resistance of a finger from R/3 to R/12 of its poly resistance R.

The ports are `d`, `g`, `s` and the bulk rail (`vss` or `vdd`). The netlist lists one transistor
line a finger, dummies included, with no `nf` and no `m`. This is how Magic extracts the layout,
and the kit's models misbind a single line with `nf` above 1 at some sizes. In ngspice 45 at tt
without the kit's `ngbehavior=hsa` setting, a diode-connected line of four 1 um fingers at
L = 1 um stops on the BSIM check of Dsub for an nfet and solves to a drain at about −6200 V for a
pfet. tests/test_spice.py simulates our netlists of that size. LVS keeps the dummies. Each has source and drain on the strip's net, and
after netgen merges parallel fingers, the extracted dummies match the dummy lines of the netlist.

### Case files

A case file in tests/cases/primitives/ describes one array. Its name without `.toml` becomes the
cell name in the GDS file, the netlist and the signoff configuration, so it must be lower case
letters, digits and `_`, starting with a letter. The sweep names its cases after their
parameters, for example `nfet_w1_l015_u2_x2` for two rows of two units of 1 um by 0.15 um.

| Key | Meaning |
|---|---|
| device | `nfet_01v8`, `pfet_01v8` or `pfet_01v8_lvt` (low threshold, under an lvtn implant) |
| width | finger width in um |
| length | gate length in um |
| pattern | one row, for example `dAAAAd` |
| rows | stacked rows, for example `["dAAd", "dAAd"]`, in place of pattern |
| gate_contacts | `top` (default) or `both` |

The builder refuses a case that it cannot draw cleanly, and writes no file for it:

- Width and length must lie on the 5 nm grid. The width is at least 0.42 um for every device and
  the length at least 0.15 um, or 0.35 um for `pfet_01v8_lvt` (poly.1b). The nfet_01v8 model bins fingers down to 0.36 um, but Magic's rule
  difftap.2 refuses a drawn transistor under 0.42 um.
- A row holds one device (one capital letter) unless the case gives `nets` and `ports` (see
  Routed rows), and has the same number of dummies at both ends.
- Stacked rows must have the same length and the same dummies.
- No diffusion may lie 15 um or more from the centre line of the guard ring's tap contacts, which
  is where Magic measures LU.2 (nfet) and LU.3 (pfet). This bounds how many rows can be stacked.
  For example, five rows of `dAAAAAAAAd` at L = 2 um lie 14.9975 um from the contacts with
  4.39 um fingers and 15.010 um with 4.395 um fingers, by the builder's measure. The first is a
  sweep case. Magic's full rules passed it and flagged the second in a signoff drc run of
  2026-12-25 with the builder's refusal lifted in a scratch copy, so the second is refused.

`scripts/sweep_cells.py` writes the cell list of signoff/primitives.toml from the case files, and
`make test` fails when that list is stale.

doc/primitives.md is the guide to the primitives, with a table of the cases and their signed-off
figures. Its pictures in doc/images/ are generated: `scripts/render_layouts.py` draws them with
KLayout from the GDS files that `make` builds.

### Routed rows

A row can hold several devices, for example `dABd`, when the case names each device's nets and
places every port on a side of the array. Neighbouring units share their source strip, so all
devices have a common source. The row wires itself up to met1 and hands the router one pin a
strap, so the router never has to reach a strip. Every strip carries li1 over its contacts,
and every run of fingers of one device a contacted poly bar with li1 on it. Each net of the
row then gets one met1 strap across the row, joined by an mcon to each strip or bar of that net.
The source strap lies over the diffusion and the drain straps under it, where each drain strip's
li1 is carried down to its strap, and the gate straps lie over the bars, where each bar's li1
is carried up. Tracks over a wide diffusion that no drain needs carry more source straps, so
that each source strip reaches metal at several points and its li1 adds little resistance.
Straps sit on the router's track grid and are as tall as a routed pad. Each strap gets a pin on
a track of its own, pins of one net share a track where they can and pins of two nets never do,
and the router joins the pins and the ports on met1 and met2. Because every strap is met1 and
nothing else of the row is, met2 crosses the whole row freely. A drain and a gate may share a
net, as in a diode.

| Key | Meaning |
|---|---|
| nets | a table giving each device letter its `drain` and `gate` net |
| ports | a table giving each side (`left`, `right`, `bottom`, `top`) a list of nets |
| source | the common source net, `s` unless given; the rail's name ties it to the guard ring |
| widths | a finger width for some devices, for example `{ B = 0.5 }`; the others take `width` |

Every net, the source included, has exactly one port. No drain or gate net may be named after
the ring's rail. A source on the rail needs its port on the left or the right, where it is
strapped into the ring. Ports on the left and right stand on met1 at the outermost track,
counted upward from the second track. Ports on the bottom and top stand on met2 at the
outermost track, counted from the second track on the left. Nets are routed in the order of the
ports table: left, bottom, right, top. Gates are contacted on the top only.

A routed row may start or end on a single finger, written with a prime, whose drain is the
outer strip. `dAB'd` is a unit of A and one finger of B with B's drain at the right end, which
is how the ring's NAND cell holds its one-finger P2 beside P1, and `dA'B'd` is a pair of one
finger a side on a common source. A dummy beside such an end shares the drain strip, so both of
its sides sit on the drain net. Where two neighbouring devices have different widths, the
shared source strip is split into two end strips with a diffusion gap (difftap.3), so each
device stands on a diffusion island of its own width. Where two single-finger bars meet, the
strip between them is widened until their poly keeps poly.2.

The sweep holds a pair (`nfet_route_pair`), two stacked rows with a shared gate
(`pfet_route_stack`), a row of eight devices with sixteen nets (`nfet_route_bus`), and the
ring's header (`ring_header`, see "The ring oscillator").

### Matched cells

Current mirrors and differential pairs are routed rows whose pattern comes from a device ratio
and a placement style (rosca/placement.py). Ratios become counts of two-finger units, for
example `ratio = [1, 4]` with `units = 2` gives the reference 2 units and the output 8.

| Placement | Rows | Example for 2:2 units |
|---|---|---|
| `interdigitated` | one row, each device spread evenly | `ABAB` |
| `common_centroid` | one row that reads the same from both ends | `ABBA` |
| `common_centroid_2d` | two rows, the second the first read backwards | `AB` over `BA` |

A one-row common centroid needs at most one device with an odd unit count, which takes the
middle unit, and two rows need every count even. Other ratios are refused with the reason.

| Key | Meaning |
|---|---|
| cell | `mirror` or `pair` |
| device, width, length | as for any array |
| ratio | mirror only: reference first, then each output, for example `[1, 2, 4]` |
| units | units of the smallest ratio step |
| placement | one of the styles above |
| dummies | dummy fingers at each end of each row (default 1) |
| claim | the rows that the centroid check holds the layout to, and each device's drain net |

A mirror has its reference `A` on `in` (diode-connected) and outputs `B`, `C` on `out`, or on
`out1`, `out2` where there are several, with sources and dummies on the rail. Its subcircuit
ports are `in`, the outputs and the rail, in that order. The rail's port is strapped into the
guard ring and labelled there, so that no source current flows along the ring. A pair has `A`
on `inp` and `outp`, `B` on `inn` and `outn`, and sources on `tail`, with ports `inp`, `inn`,
`outp`, `outn`, `tail` and `vss`.

The cells that the specification names are judged by the benches in benches/primitives/ on
their netlists extracted with wire resistance. Each deck takes iref, itail, vcm and vload from
the corner's parameters.

| Bench | Cell | Prints |
|---|---|---|
| mirror_n, mirror_p | mirror_n_1to4, mirror_p_1to4 | `copy_error_pct`, Iout/(4·iref) − 1 with the output held at v(in), and `headroom_v`, the voltage left across the reference source |
| pair_n | pair_n | `offset_mv`, the differential input that nulls the drain current difference, and `tail_v` |

Pairs and mirrors are drawn at any length from 0.15 um and any finger width from 0.42 um.
tests/test_routed.py builds every pair and 1:4 mirror of both types and all three placements at
L of 0.15, 0.18, 0.25, 0.35 and 0.5 um and W of 0.42, 0.5, 1, 2.3 and 3 um (300 cells), and
holds each to our own check of poly, li1, met1, met2 and diffusion spacing. The sweep's `pair_`
and `mirror_` cases named with their sizes (for example `pair_n_w05_l015_id`) take 13 of those
shapes through DRC, LVS and extraction.

`signoff sim signoff/primitives.toml mirror_n` prints one bench's figures while designing. The
sizes, the signed-off figures and the runs that check the benches are in doc/primitives.md.

### The centroid check

Extraction cannot see a finger swap, so `python -m rosca.checks.centroid CASE GDS` (or
`rosca-centroid`) reads the GDS file and the case file's claim, never the generator's data. It
finds every finger as poly over diffusion, names the nets on both its sides from a klayout.db
connectivity pass, drops fingers with both sides on one net as dummies, and gives each other
finger to the device whose claimed drain it touches. It prints the array centre (the middle of
all fingers) and each device's finger centroid. It fails when a common-centroid device lies more
than 5 nm from the centre, when interdigitated devices lie more than one unit pitch apart along
the row, or when a device has more or fewer fingers than claimed. It exits 1 on a failure and 2
when it cannot judge, for example for a missing or garbled GDS file, a cell with no finger, a
claimed device that the layout lacks, or a claim that names fewer than two devices. `make test` runs it on every case with a claim (`--all`),
and the planted fault tests/faults/swap_units.patch, which draws `BABA` where a case claims
`ABBA`, must make it fail.

### MiM arrays

A MiM array (`cell = "mim"`) is drawn from square units of cap_mim_m3_1, each capm on a met3
plate of its own, on a fixed pitch inside a ring of dummy units whose two plates sit on `bot`.
Units are assigned to capacitors by rows of letters and `d`, one character a unit, and the
netlist lists one line a unit with its top plate first. Top plates are routed on met3 and met4
between the units, and bottom plates on met1 and met2 under them.

| Key | Meaning |
|---|---|
| width | capm side in um; the bottom plate's via must land on a 0.63 um track, so 3.3, 4.56, 5.82 or 7.08 um and so on |
| rows | the core, for example `["CBC", "dAd", "CBC"]`; the ring of dummies is added around it |
| nets | each letter's top plate net (the bottom plate is always `bot`) |
| ports | sides, as for routed rows |
| claim, placement | optional, for the centroid check |

The bench benches/primitives/mim_bank.sp drives each top plate of mim_bank_124 in turn with the
others at AC ground and prints `ratio2_error_pct` and `ratio4_error_pct` from the current into
`bot`.

### The guard-ring check

Extraction cannot see a gap in a guard ring either, so `python -m rosca.checks.guard_ring GDS`
(or `rosca-guard-ring`) finds every closed loop of tap in the layout and checks that its li1 and
met1 cover are closed loops too, that no stretch of it goes more than 2 um without a licon or
an mcon, and that every transistor of its type lies inside a ring. A ring of tap, licon and li1
with no met1 over it at all, as other generators draw one, fails once with the reason that it
has no met1 strap, and its missing mcons are not reported as a gap. It exits 1 on a failure,
including a cell with no ring, and 2 when it cannot read the layout. `make test` runs it on
every transistor case (`--all`), and the planted fault tests/faults/cut_guard_ring.patch, which
leaves out one segment of one ring, must make it fail.

## The ring oscillator

Release 0.2 is a five-stage NAND ring oscillator with a coarse control on vctrl and a fine one
on the gate of its low-threshold header, vfine. Its sizes live in rosca/ring/sizing.py, which writes them to
rosca/ring/ring5_sizes.json (`python -m rosca.ring.sizing`) and estimates the frequency and the
stall and ratio budgets at every corner (`--report signoff/ring5.limits.toml`). `make` writes
its netlist to build/spice/ring5.spice, one transistor line a finger.

The ring's rows are listed with their devices and nets in rosca/ring/rows.py: the header, each
NAND cell's P1 and P2 in one row and its N1, the fifth stage's pfet and nfet, and one row for
each device of the output stage, whose columns rows.OUTPUT names. A device with an odd finger
count ends its row on a single finger (`rows.pattern`). Sizing draws and routes the whole ring
from the sizes before it writes them, and refuses a size that the rows or the router cannot
draw, for example P2 with a length other than P1's, since the two share a row. The netlist
gives every finger the drain and source areas and perimeters of its row (`mos.junctions`),
shared between the fingers beside each strip as Magic extracts them.

`make` also draws the ring's layout into build/gds/ring5.gds (rosca/ring/layout.py), the way a
standard-cell row is drawn. The stages are columns of pfets over nfets (rosca/cells/column.py),
side by side in the order 1, 5, 2, 4, 3 so that no ring wire spans more than two columns, with
all stage pfets in one n-well on vring and all stage nfets over one p+ tap strip on vss. A
channel between the two rows' gate bars holds the vctrl rail and the met1 tracks of the stage
nodes. The output stage is a second row of columns on vddo, turned over under the first so
that both share the vss strip, with the pair under the middle column. The header is a routed
row in its own guard ring on vdd beside them. The grid router joins the header, the rows' rail
pins and the ports around the rows, and one p+ ring on vss encloses the whole cell and is its
edge. The ports and the inner nets n1 to n5, vring, da, lb and o1 are labelled in the top cell.

A column case (`cell = "column"`) gives one or more `[[stage]]` tables, each a `name`, a `p`
and an `n` table (either may be left out) and an optional `drop` of `"down"` or `"up"`, which
takes the stage's output past the substrate rail or the well rail to a pin. A side has
`device`, `length`, `pattern`, `widths` and `nets` by device letter, as for routed rows, and
its `source`, which is the rail of its row. Every device of a stage drains onto one output. A
gate net shared by the pfets and the nfets gets a li1 strap between their bars, a net on one
side alone a stub from its bar, and the net named by the case's `rail` a met1 rail at the pfet
bars. `entries` brings nets in on met2 from under the substrate rail at the x given in um. The
sweep holds the ring's NAND column (`ring_column_nand`), its inverter column with its output
dropped (`ring_column_inverter`), the two side by side on shared rails (`ring_columns_abut`)
and the output stage (`ring_column_output`), at the ring's sizes, each through DRC, LVS and
extraction, and the header as the routed row `ring_header`. A column drawn alone calls its
rails by the case's source nets. The guard-ring check names the column cases as not
applicable, since their latch-up distance is DRC's.
`signoff run signoff/ring5.toml` judges every row on the netlist extracted with wire
resistance. The benches are in benches/ring5/ (tune, fmax, startup and push, with their post
steps in rosca/ring/), and the hand and pnoise benches are the commands
`python3 -m rosca.ring.hand` and `python3 -m rosca.ring.pnoise`. The tune bench also prints
iddo_fmax_ua, the output stage's current from vddo at the fmax point, which no row limits. The
pnoise bench's noise sources repeat under their seed, so a seed gives one figure, and it prints
the figure of merit at the typical corner with the ring's power (fom_ring_dbc) and with the
output stage's added (fom_dbc).
doc/ring5-design.md gives the sizing and each resizing tried, the hand estimate beside
simulation, the budgets at every corner and the rows' margins.
`python -m rosca.ring.wiring build/gds/ring5.gds` estimates the wiring capacitance of each stage
node from the layout with the kit's Magic coefficients, and `scripts/ring_wiring.py` reads it
from an extracted netlist and runs the fastest point with and without the wire resistors. Both
print the design's figure, in which coupling to another stage node counts twice.

`make characterise` runs what stays out of CI on the extracted netlist: the spectral
phase-noise run of 10 us at tt, the tune bench's sweeps at 0.02 V steps (`STEP=0.05` sets
another pitch) at six corners, and the fmax point between the corners and against the other
parasitic corner. It rewrites doc/ring5-characterisation.md, which names its run and its time.
`scripts/crosscheck_ring_current.py` and `scripts/crosscheck_buffer.py` compare the ring's and
the output stage's currents with a second method (doc/ring5-design.md, "Checks of the
measurements").

## The grid router

rosca/router.py keeps its own table of widths, spacings, minimum areas, via sizes and
enclosures for li1 to met4, named as the kit's rules. Layers alternate direction: li1, met2 and
met4 run vertically, met1 and met3 horizontally. Each layer has one landing pad, the widest via
pad that lands on it with the larger enclosure along the track, lengthened to the layer's
minimum area. The track pitch of a layer is that pad's width across the track plus the spacing.

| Layers in use | li1 | met1 | met2 | met3 | met4 |
|---|---|---|---|---|---|
| met1, met2 | | 0.40 um | 0.40 um | | |
| li1 to met4 | 0.34 um | 0.40 um | 0.42 um | 0.63 um | 0.63 um |

Tracks are given as lists of x and y positions, at least a pitch apart, or as a uniform grid. A
net is a list of pins, each a layer and a point on the grid. Every shape already drawn in the
cell is grown by its layer's spacing, and existing cuts by their via spacing, before nodes and
wires are marked blocked. A shape that holds a pin of a net blocks every net but that one. Two
nets never use nodes of one track closer than a pad plus a spacing. Each net is routed as a tree
by an A* search in pin order, at a cost of one nanometre a nanometre of wire and 1 um a via. A
net that fails moves to the front and all nets are routed again, up to eight times. Nothing is
drawn unless every net routed, and each route reports its wire length, via count and layers.

The MiM arrays route their top plates on met3 and met4 (0.63 um pitch), where each unit's
footprint on met4 is reserved for its own net and met3 is reserved for no net within 1.2 um of a
bottom plate (capm.2b).

`scripts/bench_router.py` routes 50 two-pin nets on an empty 200 by 200 grid of met1 and met2
and prints the route time and peak memory. It was rerun on 2026-12-25 after the routed rows
gained their own straps, which left rosca/router.py unchanged, on the 8-core development machine
with nothing else running: seed 1 gave 2748.8 um of wire and 91 vias, a route time of 3.41 s
and 83 MiB, and five timed runs of the whole command took 3.50 s to 4.05 s (median 3.60 s). The
figure recorded before, 2.95 s and 83 MiB, came from a run made before the router gained the
MiM arrays' reservations in commit 98d5ed6, so the two are not a comparison of this change.
