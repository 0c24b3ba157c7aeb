# Primitives

Release 0.1 is a set of primitives that every later block is drawn from: transistor rows
with dummies and guard rings, rows of several devices wired by the grid router, current mirrors
and differential pairs in matched placement, and MiM capacitor arrays. Each comes from a case
file in tests/cases/primitives/, and `make` draws its GDS file and netlist into build/. The
README gives the keys of the case files.

## Cases

The sweep holds 57 cases, within the plan's limit of 60, and
`signoff run signoff/primitives.toml` holds every one to DRC, LVS and extraction. Three
long-channel rows of one device (nfet_w3_l1_u2_d2, pfet_w3_l1_u2 and nfet_w5_l2_u1), whose
shapes other cases repeat, gave way to the short-channel pairs and mirrors and the ring's rows.
When the ring became a row of columns, its seven stage and output-stage rows gave way to four
column cases.

| Family | Cases | What they cover |
|---|---|---|
| Rows of one device | the 19 cases named `nfet_w…` and `pfet_w…` | fingers of 0.42 um to 5 um by 0.15 um to 2 um, one to eight units, no dummy to two a side, one to five stacked rows, gates contacted on top or on both sides, and the two five-row stacks just inside the latch-up limit |
| Routed rows | nfet_route_pair, pfet_route_stack, nfet_route_bus | two devices in a row, two stacked rows with a shared gate, and eight devices with a strap for each of their seventeen nets |
| The ring's rows | ring_header | the header as a routed row in its own guard ring, at the size of rosca/ring/ring5_sizes.json |
| The ring's columns | ring_column_nand, ring_column_inverter, ring_columns_abut, ring_column_output | the stage columns and the output stage at the ring's sizes: P1 and a narrower one-finger P2 on one stepped diffusion over N1, the inverter with its output dropped under the substrate rail, the two side by side on shared rails with a channel wire between them, and the output stage's five columns with gate stubs, a gate rail, a column without nfets and two nets entering from under the rail |
| Mirrors | mirror_n_1to4, mirror_p_1to4, mirror_n_1to1_cc, mirror_p_1to1_cc2d, mirror_p_1to1_id, mirror_n_1to2_cc, mirror_p_1to2_id, mirror_n_1to4_id, mirror_n_1to2to4 | ratios 1:1, 1:2, 1:4 and 1:2:4 in all three placements, at L of 1 um and more |
| Short-channel mirrors | mirror_n_w05_l015_1to4_cc, mirror_p_w042_l015_1to2_id, mirror_n_w3_l025_1to1_cc2d, mirror_p_w1_l05_1to4_cc2d, mirror_n_w1_l035_1to2_id, mirror_p_w05_l018_1to2to4_cc | L of 0.15 um to 0.5 um and W of 0.42 um to 3 um, both devices, all three placements |
| Pairs | pair_n, pair_n_cc2d, pair_n_id, pair_p_cc | both devices and all three placements, at L of 1 um and more |
| Short-channel pairs | pair_n_w05_l015_id, pair_n_w23_l018_cc2d, pair_p_w05_l025_cc, pair_n_w278_l018_u4_cc, pair_p_w042_l015_id, pair_p_w3_l05_cc2d, pair_n_w042_l05_cc | L of 0.15 um to 0.5 um and W of 0.42 um to 3 um, both devices, all three placements; the first four were refused by the router before the rows drew their own straps |
| MiM arrays | mim_unit_1x1, mim_unit_2x2, mim_unit_4x4, mim_bank_124 | one capacitor of 1, 4 and 16 units, and the 1:2:4 bank, each in a ring of dummy units |

Four of them, drawn by KLayout from the built GDS files with `scripts/render_layouts.py`:

![pair_n](images/pair_n.png)

![mirror_p_1to4](images/mirror_p_1to4.png)

![ring_columns_abut](images/ring_columns_abut.png)

![mim_bank_124](images/mim_bank_124.png)

## Figures

Four cells carry figures of their own. They come from `signoff run signoff/primitives.toml` of
2026-12-25 at commit b17d2e5, in `.ci/run` on a clean clone, which ended SIGNOFF PASS, on the extracted netlists (with wire
resistance for the mirrors and the pair, capacitance only for the bank), with the spreads over
signoff's 30 fixed-seed samples at tt.

| Figure | tt 1.8 V 27 °C | ss 1.62 V 125 °C | ff 1.98 V −40 °C | ss 1.62 V −40 °C | ff 1.62 V 125 °C | Spread | Limit |
|---|---|---|---|---|---|---|---|
| mirror_n copy error (%) | 0.0830 | 0.0652 | 0.1023 | 0.0989 | 0.0676 | 0.641 | ±0.2, spread 1 |
| mirror_n headroom (V) | 0.883 | 0.675 | 1.085 | 0.682 | 0.722 | | ≥ 0.2 |
| mirror_p copy error (%) | 0.0512 | 0.0438 | 0.0589 | 0.0581 | 0.0444 | 0.612 | ±0.2, spread 1 |
| mirror_p headroom (V) | 0.501 | 0.427 | 0.617 | 0.233 | 0.453 | | ≥ 0.2 |
| pair_n offset (mV) | −0.0190 | −0.0190 | −0.0190 | −0.0190 | −0.0190 | 0.700 | ±0.1, spread 2 |
| pair_n tail voltage (V) | 0.288 | 0.317 | 0.270 | 0.241 | 0.345 | | ≥ 0.2 |
| mim_bank C2 / 2·C1 − 1 (%) | −0.259 | −0.227 | −0.298 | −0.298 | −0.227 | | ±0.5 |
| mim_bank C4 / 4·C1 − 1 (%) | −0.359 | −0.314 | −0.413 | −0.413 | −0.314 | | ±0.5, stretch ±0.1 |

Every binding row was met. The stretch row of the bank, C4 against four C1 within ±0.1 %, was
missed at every corner, at best −0.314 %. It gates nothing, and what was tried is under "The
MiM bank" below.

## Matched cells

| Cell | Device | Finger W / L | Units | Pattern | Ports |
|---|---|---|---|---|---|
| mirror_n_1to4 | nfet_01v8 | 2 um / 3 um | 1 : 4 | `dBBABBd` | in, out, vss |
| mirror_p_1to4 | pfet_01v8 | 6 um / 3 um | 2 : 8 | `dBBABBd` over `dBBABBd` | in, out, vdd |
| pair_n | nfet_01v8 | 4 um / 2 um | 4 : 4 | `dABBAABBAd` | inp, inn, outp, outn, tail, vss |

Length is the lever for the mismatch spread and width for the headroom. The pfet mirror is the
tight one. Its reference must leave 0.2 V at ss, 1.62 V and −40 °C, which wants wide fingers,
and a long gate keeps the copy spread down.

## The MiM bank

Each unit of mim_bank_124 is a 7.08 um square of capm on a met3 plate of its own. The top plate
reaches met4 through a via3 array in its middle, and the bottom plate reaches met2 through a
via2 under a tab of the plate. The three capacitors sit in a 3 by 3 core (`CBC`, `dAd`, `CBC`,
so C1 in the middle, C2 above and below it, C4 at the corners) inside a ring of dummy units
whose top and bottom plates are both on `bot`. The top plates are routed on met3 and met4 in the
gaps between units, each unit's footprint on met4 kept for its own capacitor and met3 kept
1.2 um from every plate, and the bottom plates on met1 and met2 under the plates, so that the
two meet only where they cross.

The ratio error comes from wiring that couples a top plate to the bottom plate, counted by the
bench as capacitance. Three layouts were tried, each through `signoff sim` on 2026-12-25.

| Attempt | C2 / 2·C1 − 1 | C4 / 4·C1 − 1 | Extracted coupling to bot, c1 / c2 / c4 |
|---|---|---|---|
| 4.56 um units, bottom plates joined by met4 beside the top plates' routes | +1.28 % | −0.10 % | 1.86 / 4.90 / 7.23 fF |
| 4.56 um units, bottom plates routed under the array on met1 and met2 | −0.52 % | −0.62 % | 1.57 / 2.67 / 5.17 fF |
| 7.08 um units, the same wiring | −0.26 % | −0.36 % | |

The figures are at tt. The coupling that is left is about 1.3 fF a unit for C2 and C4 and 1.6 fF
for the single unit of C1, which sits in the middle with the longest route a unit. Larger units
dilute it as the square of their side. By that scaling alone, the stretch row would want units
of about 14.7 um, four times the area, and the binding rows are met at 7.08 um.

## Source wiring

The copy error of a mirror on its extracted netlist comes almost wholly from resistance in the
source wiring, and the layout is drawn to keep it small. Each routed row puts its source strap
on the top track over the diffusion, and every track over the diffusion that no drain strap
takes carries another source strap. A source strip of the 2 um fingers of mirror_n_1to4 thus
reaches met1 at three points, and one of the 6 um fingers of mirror_p_1to4 at more, so little
of its li1 lies in the current's path. The rail is labelled where its strap meets the guard ring,
so that no source current runs along the ring and shifts one finger's bulk against another.

Earlier layouts taught the same lesson. The probes below replaced chosen resistors of an
extracted netlist by 0.1 mΩ and reran the bench in plain ngspice at tt.

1. With the sources joined only by routed met1 and met2 of 0.26 um, the pfet mirror printed
   +0.215 %, +0.055 % with the vdd resistors shorted and 0.0001 % with all of them shorted.
   The rows then got a met3 bus over their sources, joined to each strip by columns of via1
   and via2, which the straps have since replaced.
2. A bus fed from the middle source strip gave the two pair fingers on that strip a path to the
   tail port that skipped the bus, and an offset of −0.065 mV. Each source strap now reaches the
   tail port through the router from a pin of its own.
3. The rail's label sat on the bottom of the guard ring, so the mirror's source current ran
   along the ring to it.

What remains, about +0.1 % for mirror_n_1to4, comes from the source strips themselves. A strip
next to a dummy carries one finger's current, where an inner strip carries two, so the
outermost output fingers sit a little lower and conduct a little more. No common-centroid
pattern of 1:4 gives both devices the same share of such fingers, and the rows hold with about
half of their limit to spare, so this is left.

## Runs that check the benches

Each was run once on 2026-12-25, at commit 8b0cda4 for the transistor cells and at commit
9cc8598 for the MiM unit, except the first, which was run again on the strapped rows of commit
b17d2e5 in a scratch clone with the patch applied. The benches have not changed since, but the
mirrors and the pair were redrawn with straps after the other runs, so their figures belong to
the met3 bus layouts.

| Check | How | Result |
|---|---|---|
| copy and offset rows can fail | tests/faults/narrow_source_strap.patch in a scratch clone, which hangs each source strap under the diffusion and leaves out the spare source straps, then `signoff sim signoff/primitives.toml` for mirror_p, mirror_n and pair_n | mirror_p missed at all five corners, 0.208 % to 0.277 %; mirror_n missed at three, 0.168 % to 0.262 %; pair_n offset missed at all five, −0.102 mV to −0.103 mV. The patch's earlier form, which left out the met3 bus, gave mirror_p 0.209 % to 0.282 %, and mirror_p extracted with capacitance only printed 1.3e-10 % |
| offset against a second method | `scripts/crosscheck_primitives.py offset` on the pair's extracted netlist from signoff, tt with mismatch, seed 7 | −0.58316 mV from the bench and from a 1 uV sweep for the null, a ratio of 1.0000 |
| spread against single fingers | `scripts/crosscheck_primitives.py spread --compare 0.641107`: 200 independent 2 um by 3 um fingers at the mirror's gate voltage, seed 7 | 0.791 % a finger, so 0.625 % for two reference and eight output fingers, against 0.641 % from signoff, a ratio of 1.025 |
| sense and factor | tests/test_benches.py, the mirror bench on outputs of five and of three units | +25 % and −25 % |
| headroom and tail | tests/test_benches.py, the benches against a plain .op of the same netlist | agree to 1 uV |
| MiM unit capacitance | `scripts/crosscheck_primitives.py unit`: the bench's method on the extracted 1 by 1 array at tt, against 2 fF/um² over a 4.56 um unit grown by 0.15 um each way, the kit's coefficients | 45.691 fF against 44.368 fF, a ratio of 1.030 |
| MiM bank centroids | tests/test_mim.py, the centroid check on the bank against the centre unit worked by hand | (20.16, 25.2) um for every capacitor, exact |

## Sizing runs

The sizes were chosen on 2026-12-25 with ngspice 45 on the schematic netlists that the
generators write (one line a finger), with the kit's combined library, in decks written for the
purpose and not kept. The mirror deck fed iref = 20 uA into `in` and held `out` at v(in) with an
ideal source. The pair deck held both inputs at 1.0 V and both drains at vdd − 0.4 V on a 40 uA
tail, and took the offset from the drain current difference over the differential
transconductance of a second operating point at ±0.5 mV. Headroom ran at the five corners of the
specification, and the spread over fixed seeds 1 to 130 (`set rndseed`) at tt with the kit's
mismatch section.

| Cell | Worst headroom | At | Spread, seeds 1 to 30 | Spread, seeds 1 to 130 |
|---|---|---|---|---|
| mirror_n_1to4 | 0.679 V | ss, 1.62 V, 125 °C | 0.67 % | 0.66 % |
| mirror_p_1to4 | 0.238 V | ss, 1.62 V, −40 °C | 0.45 % | 0.57 % |
| pair_n | 0.242 V | ss, 1.62 V, −40 °C | 0.69 mV | 0.60 mV |

Two first sizes missed. A pfet mirror of 4 um by 2 um fingers with a reference of two units left
0.251 V but spread 1.20 % over seeds 1 to 30 and 0.91 % over 1 to 130, too close to the row. A
pair of 2 um by 2 um fingers left only 0.2015 V at ss, 1.62 V and −40 °C. Note that 30 samples
give a spread to about ±13 %, so the sizes keep a margin for the row's own 30 samples.
