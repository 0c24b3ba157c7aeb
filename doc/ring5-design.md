# Ring oscillator design

The ring is five stages after "VCO Design using NAND Gate for Low Power Application". Stages
one to four are three-transistor NAND cells: P1 and N1 take the ring signal, and P2, in
parallel with P1, takes the coarse control vctrl and fights N1 on every falling edge, so the
frequency rises with vctrl. Stage five is an inverter. A low-threshold pfet header from vdd to
the ring's supply vring takes the fine control vfine on its gate, and the pfet wells of the ring
sit on vring. An nfet pair on vddo, with its gates on n5 and n4 and a pfet mirror as its load, hands
the clock to two inverters on vddo, which drive the output. The pair switches where n5 and n4
cross, so the output's duty cycle does not hang on a threshold that moves with vring.

| Pin | Function |
|---|---|
| vdd | ring supply, through the header |
| vddo | output buffer supply, at the voltage of vdd |
| vss | ground |
| vctrl | coarse control, 0 V to 0.6 V |
| vfine | fine control on the header gate, 0 V to 0.4 V |
| out | buffered clock on vddo |

Every figure is taken with vdd and vddo at one voltage. With vdd at the top of the supply range
and vddo at the bottom, the duty cycle falls below 40 % at fs, −40 °C (see "Output stage").

The sizes come first in this note, then the layout, a row of stage columns as a standard-cell
row is drawn, and the rows as its extracted netlist meets them, and last the history of the
sizing on the schematic. `signoff run signoff/ring5.toml` judges every row on the netlist
extracted with wire resistance. One binding row, rising, misses there, and it stands on
signoff/pending with its figure until the resizing on a standard header.

## Sizes

The sizes are written by rosca/ring/sizing.py to rosca/ring/ring5_sizes.json, which the
netlist reads. Every finger is at least 0.42 um wide, and the inverter pfet has four fingers,
so that a quarter of it can still be drawn. Sizing also draws and routes the whole ring from
these sizes (rosca/ring/rows.py and rosca/ring/layout.py) and refuses a size that the layout
cannot hold. The header
became a low-threshold device, the stage devices were doubled and the mirror's output side cut
from seven fingers to five after the first layout's extraction (see "Resizing after
extraction"). The output pair, the keeper and the vddo inverters are those of the output
stage's study.

| Group | Device | Finger W / L (um) | Fingers |
|---|---|---|---|
| header | pfet_01v8_lvt | 2.0 / 1.0 | 2 |
| P1 | pfet_01v8 | 2.0 / 0.15 | 2 |
| P2 | pfet_01v8 | 1.2 / 0.15 | 1 |
| N1 | nfet_01v8 | 2.4 / 0.15 | 1 |
| inverter | pfet_01v8 / nfet_01v8 | 0.84 / 0.15 | 4 / 2 |
| output pair | nfet_01v8 | 1.0 / 0.15 | 1 a side |
| mirror load | pfet_01v8 | 0.42 / 0.15 | 2 (diode, on the n5 side) / 5 (output, on the n4 side) |
| keeper | pfet_01v8 | 0.42 / 1.0 | 1 |
| vddo inverters | pfet_01v8 / nfet_01v8 | 0.42 / 0.15 then 1.0 / 0.15 | 2 / 1 then 3 / 2 |

The header's row carries an lvtn implant over its diffusion, grown by 0.18 um (lvtn.4b), and
the device's shortest gate is 0.35 um (poly.1b). The header keeps its own well and guard ring,
so no standard-threshold gate comes within the implant's spacing rules.

## Hand estimate

rosca/ring/sizing.py estimates the frequency as the reference paper does (section II), with
t_d = C·V/(2·I) for each edge and f = 1/(2·N·t_d). It simulates single devices at their
operating points in ngspice against a sweep of vring. Each edge is driven by the effective
current (I_H + I_L)/2 of its switching device, because that device's own input is mid-edge, less
P2's current on a falling NAND edge. The load of a stage is the gate capacitance of the next
stage averaged over on and off, its own drain capacitance, each gate-drain capacitance once
more for the Miller effect, and on n4 and n5 the gates of the output pair. vring is where the
header carries the ring's average current, which is C·V·f plus the current that P2 of each NAND
cell feeds into N1 while the cell's output is low.

Each edge is then slowed by its input ramp, after Sakurai and Newton ("Alpha-power law MOSFET
model and its applications to CMOS inverter delay and other formulas", section IV): the delay
grows by (1/2 − (1 − V_T/V)/(1 + α))·t_in, with α = 1.3, V_T the switching device's threshold
at its operating point and t_in the previous stage's opposite edge over the full swing.

Two terms of the estimate were added after a simulation, not before it: this input-ramp term,
and P2's current into N1 in the header's load. Both came in when the estimate of the new output
stage ran up to 2.15 times the simulated frequency, nine corners past the factor of 2 of the
hand_estimate row. The rest of the estimate, and every term used to choose the previous sizes,
predates the simulations that it is compared with. With both terms the estimate ran 1.28 to
1.63 times the simulated frequency at the previous sizes on the schematic. The row is met, but it no longer
checks an estimate made wholly before the simulation.

The same module holds two budgets at every corner (`python -m rosca.ring.sizing --report
signoff/ring5.limits.toml`): the estimated ratio of the fmax point to the lower of (vctrl_lo,
vfine 0) and (vctrl_lo, vfine_hi), against 1.5 with 10 % margin, and the stall margin at
(vctrl_lo, vfine_hi), the share by which N1's effective current exceeds P2's, against 0.2. It
also prints the estimated vring at (vctrl_lo, vfine_hi), the header's threshold there, and the
header's saturation headroom vfine_hi + |V_T| − vring. The header acts as a current source at
vfine_hi only while the headroom is positive.

The table gives the sizing report (`python -m rosca.ring.sizing --report
signoff/ring5.limits.toml`, 2026-12-26, on the present sizes, without wiring) and the hand
bench's estimate over the simulated frequency on the extracted netlist, with the wiring of each
stage node, from the rerun of `signoff run signoff/ring5.toml` named in "Status after
extraction". On the extracted netlist the estimate lands within 1.359 to 1.650 of the
simulation. The stall margin is met everywhere, least at fs, 1.62 V, 125 °C (0.20, the budget
itself). The estimated ratio falls short of its 1.65 budget only at ff, 1.98 V, −40 °C (1.63),
and the simulated ratio is lowest at the 1.98 V corners too. The low-threshold header is in
triode at vfine_hi at every corner but sf, 1.62 V, −40 °C, where the headroom is +0.002 V, so
it is no current source there. Its overdrive at vfine_hi sets the lowest point by itself,
which is what keeps that point at 269 MHz at sf, 1.62 V, −40 °C and 309 MHz at ss, 1.62 V,
−40 °C on the extracted netlist. The report exits 1 for the ratio at ff, 1.98 V, −40 °C.

| Corner | Schematic estimate (MHz) | Estimated ratio | Stall margin | vring at vfine_hi (V) | Header V_T (V) | Saturation headroom (V) | Estimate over simulated, extracted |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 3020 | 1.92 | 0.76 | 1.10 | 0.426 | −0.274 | 1.486 |
| tt_1v62_m40c | 2255 | 2.19 | 0.87 | 1.10 | 0.562 | −0.138 | 1.400 |
| tt_1v62_125c | 2697 | 2.87 | 0.50 | 0.91 | 0.225 | −0.285 | 1.607 |
| tt_1v98_m40c | 3519 | 1.68 | 0.82 | 1.27 | 0.564 | −0.306 | 1.440 |
| tt_1v98_125c | 3663 | 1.95 | 0.60 | 1.07 | 0.226 | −0.444 | 1.608 |
| ss_1v62_m40c | 1897 | 2.38 | 0.90 | 1.12 | 0.658 | −0.062 | 1.418 |
| ss_1v62_125c | 2374 | 2.65 | 0.57 | 0.94 | 0.321 | −0.219 | 1.616 |
| ss_1v98_m40c | 3054 | 1.77 | 0.84 | 1.28 | 0.659 | −0.221 | 1.454 |
| ss_1v98_125c | 3249 | 1.97 | 0.62 | 1.09 | 0.322 | −0.368 | 1.606 |
| ff_1v62_m40c | 2605 | 2.12 | 0.85 | 1.07 | 0.467 | −0.203 | 1.372 |
| ff_1v62_125c | 3035 | 2.98 | 0.45 | 0.89 | 0.129 | −0.361 | 1.613 |
| ff_1v98_m40c | 3907 | 1.63 | 0.81 | 1.25 | 0.469 | −0.381 | 1.409 |
| ff_1v98_125c | 4072 | 1.90 | 0.59 | 1.05 | 0.131 | −0.519 | 1.613 |
| sf_1v62_m40c | 1795 | 2.65 | 0.95 | 1.12 | 0.722 | +0.002 | 1.359 |
| sf_1v62_125c | 2427 | 2.35 | 0.75 | 0.90 | 0.384 | −0.116 | 1.559 |
| sf_1v98_m40c | 2935 | 1.81 | 0.90 | 1.27 | 0.723 | −0.147 | 1.390 |
| sf_1v98_125c | 3367 | 1.80 | 0.74 | 1.06 | 0.386 | −0.274 | 1.573 |
| fs_1v62_m40c | 2630 | 2.32 | 0.73 | 1.08 | 0.396 | −0.284 | 1.454 |
| fs_1v62_125c | 2824 | 5.24 | 0.20 | 0.95 | 0.059 | −0.491 | 1.646 |
| fs_1v98_m40c | 3978 | 1.72 | 0.72 | 1.27 | 0.398 | −0.472 | 1.492 |
| fs_1v98_125c | 3864 | 2.30 | 0.43 | 1.10 | 0.060 | −0.640 | 1.650 |

The estimates of the previous sizes with the standard header, on the schematic, ran 1.28 to
1.63 times the simulated frequency, with the header at the edge of saturation at the 1.98 V,
125 °C corners (−0.092 V to +0.045 V of headroom) and +0.13 V to +0.54 V at 1.62 V and
−40 °C.

## Tuning plane

From the tune bench of the rerun of `signoff run signoff/ring5.toml` named in "Status after
extraction", on the extracted netlist, at the typical corner, at the corner of the lowest ratio,
at the corner of the lowest point and at the fastest one. Every sweep rises at every corner, but
at sf, 1.62 V, −40 °C the coarse curve gains only 0.706 MHz in its last step, which misses the
rising row.

At tt, 1.8 V and 27 °C (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 929 | 993 | 1050 | 1100 | 1142 | 1175 | 1196 |
| vfine 0.4 V | 646 | 722 | 789 | 845 | 888 | 914 | 926 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 929 | 877 | 813 | 736 | 646 |

At fs, 1.98 V and −40 °C, where the ratio is lowest (1.5836), in MHz:
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 1268 | 1335 | 1396 | 1452 | 1501 | 1542 | 1576 |
| vfine 0.4 V | 995 | 1078 | 1153 | 1219 | 1275 | 1320 | 1353 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 1268 | 1223 | 1163 | 1088 | 995 |

At sf, 1.62 V and −40 °C, the corner of the lowest point (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 596 | 662 | 717 | 756 | 776 | 782 | 782 |
| vfine 0.4 V | 269 | 337 | 385 | 406 | 411 | 412 | 412 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 596 | 533 | 456 | 365 | 269 |

At ff, 1.98 V and −40 °C, the fastest corner (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 1372 | 1438 | 1499 | 1554 | 1603 | 1645 | 1679 |
| vfine 0.4 V | 1060 | 1144 | 1220 | 1287 | 1344 | 1390 | 1420 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 1372 | 1321 | 1253 | 1167 | 1060 |

With the low-threshold header the two controls together span 1.58 to 2.91 to one over the
corners, where the standard header of the schematic's sizes spanned 1.7 to fourteen. The
lowest point at sf, 1.62 V, −40 °C is 269 MHz, and the curve at vfine_hi there is nearly flat
above 0.3 V, where P2 no longer conducts.

## Output stage

The first output path followed the plan: an inverter on vring, a cross-coupled level shifter
with nfets driven from n5 and that inverter, and the vddo inverters. On the schematic
(`signoff run signoff/ring5.toml` of 2026-12-25 at commit 3d16e51) it stalled two points at fs,
1.62 V, −40 °C, and its duty cycle spread from 29.98 % (fs, 1.62 V, 125 °C) to 70.15 % (sf,
1.62 V, −40 °C). The stalls were not the ring's. At vfine 0.4 V every stage still swung on a
vring of 1.06 V, but the shifter's nfet could not pull its node below 0.82 V against the pfet
on vddo, so the latch never flipped. The duty cycle spread because the vring inverter's
switching point moves with the corner near threshold: at sf, 1.62 V, −40 °C its output had 33 %
to 36 % duty where n5 had 43 % to 44 %.

Seven sizings of that shifter were tried at eight key corners, each through the tune deck in
plain ngspice in a scratch copy, and none was better at every corner.

| Attempt | Change from the first sizes | Result |
|---|---|---|
| s1 | shifter nfets doubled, shifter pfets 0.5 um long | most points stall at the output |
| s2 | shifter nfets doubled | fs cold runs, sf cold stalls at 8 points; duty 33 % to 99 % |
| s3 | as s2, with ring devices 0.3 um long | fmax 746 MHz at ss and 125 °C; fs stalls; duty 18 % to 74 % |
| s4 | a pfet on each input in series with each cross-coupled pfet | the pull-up starves; duty 6 % to 45 % |
| s5 | as s4, with ring devices 0.3 um long | duty 13 % to 77 % |
| s6 | as s4, with the shifter's pfets and nfets doubled | sf cold stalls at 11 points |
| s7 | as s6, with ring devices 0.3 um long and a doubled first stage | at all 21 corners: 5 stalls at fs and 125 °C, ratio 1.37 to 1.47 at four 1.98 V, 125 °C corners, duty 26 % to 89 % |

We then tried other output stages in a scratch copy of the netlist template, through the same
tune deck (five key corners, then all 21 for the best). A pair compared with the vring inverter
(d1, d2, d4m, d4x) kept 75 % to 79 % duty at sf, 1.62 V, −40 °C, for the reason above. An nfet
pair driven straight from n5 and n4, which are complementary, with a pfet mirror load on vddo
(d3) has no threshold of its own to drift, and the mirror ratio sets where its output
crosses. With the mirror's output side 1, 1.5, 2, 3 and 4 times its diode side, the lowest duty at tt
was 31.8 %, 37.0 %, 40.6 %, 46.6 % and 52.6 %. At 3.5 times (d3r7) all 21 corners had no stall and 44.5 %
to 54.7 % duty, apart from 32.2 % at fs, 1.62 V, −40 °C, vctrl 0 V and vfine 0.4 V. There n4
fell only to 0.22 V because P2 was fully on, so the ring's own waveform set the duty. Doubling
N1 lowers that level, and the same scratch run with N1 doubled (n2all) gave 43.5 % to 56.0 %
at all 21 corners and no stall. That is the stage now drawn.

The pair draws current from vddo while n5 is high. In the n2all run the vddo current at the
fmax point was 143 uA at ss, 1.62 V, −40 °C to 404 uA at ff, 1.98 V, −40 °C, against 108 uA to
254 uA for the old path at five corners. No row limits it, and ring_current counts only the
current into vdd, which now feeds the ring alone. With vfine at vdd the ring stops, and once
vring has decayed a long pfet keeper gated by vring holds the mirror's output at vddo, so out
comes to rest high. At −40 °C vring decays slowly, so out can stay low for far longer than a
period after the ring stops and then rise once. In a scratch transient on the extracted netlist
of the rerun named in "Status after extraction", with vctrl at 0.6 V and vfine stepped to vdd
through 10 kΩ, out rose for good 1.9 ns after the step at tt, 1.8 V, 27 °C, and stayed low for
0.5 us at ss, 1.62 V, −40 °C. tests/test_ring.py checks the rest state as an operating point at
three corners. Without the keeper the node sat at 1.34 V of 1.62 V at ss, −40 °C.

The mirror's output side was later cut from seven fingers to five (2.5 times the diode side),
when the doubled stages of the extracted ring let vring fall to about 0.9 V at the lowest point
at the hot corners (see "Resizing after extraction").

The tune bench prints the vddo current as iddo_fmax_ua, the average current into vddo at the
fmax point over the whole periods that its frequency is measured on. On the extracted netlist
(the rerun of `signoff run signoff/ring5.toml` named in "Status after extraction") it runs from
88.3 uA at sf, 1.62 V, −40 °C to 247.0 uA at ff, 1.98 V, −40 °C, a little more than the ring
itself draws.

| Corner | fmax (MHz) | Ring current (uA) | vddo current (uA) |
|---|---|---|---|
| tt_1v80_27c | 1196.3 | 136.3 | 158.1 |
| ss_1v62_125c | 842.1 | 87.4 | 97.8 |
| sf_1v62_m40c | 782.4 | 81.0 | 88.3 |
| ss_1v98_125c | 1163.4 | 145.1 | 166.5 |
| ff_1v98_m40c | 1678.9 | 212.4 | 247.0 |

`scripts/crosscheck_buffer.py` splits the vddo current at tt into its branches from one
transient of a netlist, schematic or extracted. It finds each branch by its device type and
nets, since extraction renumbers the devices. On the extracted netlist of that run the pfet
currents from vddo add up to 161.1 uA against the 158.0 uA of the same transient (+1.93 %), and
the tune bench printed 158.14 uA (0.06 % apart). The diode side of the mirror carries the pair's
current on the n5 side, 44.2 uA, and the output side 37.7 uA, because the output side carries
2.5 times the diode's current only while both pair devices conduct, on the edges. The two vddo
inverters and the 20 fF load take the remaining 76.1 uA. The plan's check, the mirror ratio
times the pair's average current, gives 101.7 uA, 35.7 % under the vddo current and outside its
10 %, because it leaves out the inverters and the load and assumes the full ratio all period.
That check stays a listed miss, and the branch sum is the comparison that holds. On the
schematic, with each device's AD, AS, PD and PS, the same script gives 181.0 uA of vddo current
at 1814 MHz, a branch sum 1.60 % over it, and 99.3 uA from the mirror ratio (−45.2 %).

The pair's crossing and the mirror's pull-up move with vddo, while the ring swings on vring
below vdd, so the output edges shift when the two supplies part. The tune deck of fs, 1.98 V,
−40 °C from the rerun named in "Status after extraction", run again with vddo alone at 1.62 V,
gave a lowest duty cycle of 38.8 %, and the deck of fs, 1.62 V, 125 °C with vddo alone at
1.98 V a highest of 60.02 %. vdd and vddo must therefore be one supply.

## Layout

rosca/ring/layout.py draws the cell from the same sizes as the netlist, the way a standard-cell
row is drawn, from Rosca's own primitives: stage columns (rosca/cells/column.py), the row
generator, one routed row in its guard ring for the header, the grid router and a p+ ring on
vss around the whole cell.

![ring5](images/ring5.png)

### Stage row

The five stages stand as columns side by side in the order 1, 5, 2, 4, 3, so that no ring wire
spans more than two columns. Each column is its pfets over its nfets, with no dummy fingers.
P1 and P2 of a NAND cell share one diffusion, stepped where the 2.0 um fingers meet P2's
1.2 um one: the wide part runs 0.265 um past P1's gate (poly.7 and the contact) and stops
0.1 um short of P2's poly. All stage pfets sit in one n-well on vring, with an n+ tap strip
along the top of the row, and all stage nfets over one p+ tap strip on vss along the bottom.
Every source strip runs to its tap strip on li1.

The pfet row is turned over, so that the gate bars of both rows face a channel between them.
The channel holds the vctrl rail, at the level of the NAND cells' pfet bars with an mcon on
each P2 bar, and three met1 tracks for the five stage nodes. A column's input bars are joined
by a li1 strap from the nfet bar to the pfet bar, and its drains by a met1 strap over each
row's drain strips and a met2 strap across the channel. A node's wire on its track lands by a
via on its driver's met2 strap and by an mcon on its receiver's li1 strap.

| Track | Nets |
|---|---|
| 1 (top) | n5 (stage five to stage one), n2 (stage two to stage three) |
| 2 | n1 (stage one to stage two), n3 (stage three to stage four) |
| 3 | n4 (stage four to stage five) |

### Output stage and header

The output stage is a second row of columns in its own n-well on vddo, turned over under the
stage row so that the two rows share the vss tap strip and their nfets face each other across
it. From the left its columns are NDA under the mirror's diode side PMA, NDB under the mirror's
output side PMB, the keeper, and the two inverters on vddo. The pair's two columns stand under
the middle stage column. n5 and n4 come down to the pair on the met2 straps of stages five and
four, the columns either side of the middle one, and cross the shared rail to a track of the
output row's channel. The keeper's gate takes vring from a rail in that channel, and out
leaves the last inverter on its met2 strap under the row.

The header is a routed row in its own guard ring and n-well on vdd, left of the output row and
under the stage row. The grid router joins the header, the rows' rail pins, which stand a
track left of each row, and the ports. It is kept off both rows, so no supply or control wire
crosses a column. vring runs from the header around the left end of the stage row to its tap
strip, and to the keeper's rail. The plan has vring leave the header on a wide rail, and here it
is a minimum-width route of about 12 um, whose resistance costs 4.2 % of fmax at tt (see below).

The ports and the inner nets n1 to n5, vring, da, lb and o1 are labelled in the top cell, the
stage nodes on their channel wires.

### Wiring, area and speed

The cell is 21.15 um by 16.915 um, 357.75 um² against the specification's 1600 um² and the
design's goal of 200 um², in `signoff run signoff/ring5.toml` of 2026-12-26 on the work tree of
commit bf0c2c0 (eight cores). The earlier layout took 1400.2 um². The rows take about 160 um²
and the header's guard ring 32 um². The rest is the router's channels around them, the ports
and the outer ring.

The same run's extraction holds the wiring below. The figure for the goal counts coupling to
another stage node twice, since neighbouring nodes swing in opposite senses. `scripts/ring_wiring.py`
reads it from the extracted netlist, and rosca/ring/wiring.py estimates it from the GDS file
with the kit's Magic coefficients, as a small extraction of our own.

| Node | To other nets (fF) | To other stage nodes (fF) | Goal's figure, Magic (fF) | Goal's figure, our estimate (fF) |
|---|---|---|---|---|
| n1 | 2.182 | 1.221 | 4.625 | 4.816 |
| n2 | 2.250 | 1.209 | 4.667 | 4.801 |
| n3 | 1.948 | 0.946 | 3.840 | 3.910 |
| n4 | 3.741 | 1.571 | 6.884 | 7.242 |
| n5 | 2.793 | 1.095 | 4.982 | 5.249 |
| vring | 10.295 | 4.615 | | |

The goal of 2 fF a node within 1 fF of each other is missed: the nodes carry 3.84 fF to
6.88 fF, 3.04 fF apart. The earlier layout's nodes carried 8.25 fF to 14.49 fF counted once.
Each node is its driver's drain straps, a met2 strap across the channel of about 4.8 um, a
channel wire of one or two columns and its receiver's li1 strap and gate bars. n4 and n5 also
come down to the pair, about 1.5 fF more, and n4's channel wire spans two columns where n5's
spans one.

The fastest point at tt (vctrl 0.6 V, vfine 0) on the same layout, from the fmax bench of
`signoff sim signoff/ring5.toml fmax --corner tt_1v80_27c --samples 0`, with and without
`--schematic`, and from `scripts/ring_wiring.py` for the resistors shorted:

| Netlist | fmax at tt (MHz) | Share of the schematic's |
|---|---|---|
| schematic, with each device's AD, AS, PD and PS | 1813.3 | |
| extracted, with wire resistance | 1196.3 | 66.0 % |
| extracted, wire resistors shorted | 1345.0 | 74.2 % |
| earlier layout, extracted with wire resistance | 791.5 | |

The goal of 75 % is missed. The wire resistance costs 11.1 % of fmax, and scratch runs with
one net's resistors shorted at a time put 4.2 points of that on vring, 2.6 on vss, 2.4 on vdd
and 2.2 on the five stage nodes. A variant with met1 over every source strip, mcons along it
and the drains joined on met2 took 1.7 points of the resistance back and lost them in coupling
to the drains (1193.6 MHz against 1196.3 MHz), so it was not kept.

The schematic netlist gives every finger the drain and source areas and perimeters of its
row (rosca/ring/netlist.py from `mos.junctions`). Each diffusion region between two gates is
shared equally by the fingers beside it and its perimeter counts its gate edges, as Magic
extracts them. For the column cases the figures match Magic's extracted ad, as, pd and ps to
the last digit, and tests/test_column.py holds them to a hand calculation from the strip and
finger widths.

### The first attempt at the output stage

The stage row was first drawn with the output stage still as routed rows in their own guard
rings under it. That cell took 445.0 um², and its spec check met every binding row the
earlier layout met except the duty rows: duty_high read 72.79 % at fs, 1.62 V, 125 °C and
duty_low_mc 38.65 % in one sample at tt. The faster ring had outrun the output stage. At
(vctrl_lo, vfine_hi) at that corner vring sat at 0.90 V, the pair's gates swung only to about
0.9 V, and lb, with 8.4 fF of routed wiring, fell only to 0.67 V. Scratch runs of that point
on the extracted netlist with lb's wiring scaled gave 72.7 % as drawn, 55.5 % at 0.6 times,
52.3 % at 0.4 times, 50.7 % at 0.25 times and 49.5 % with none, and the schematic 49.8 %. The
output stage was therefore drawn as a row of columns, which leaves lb 3.3 fF, da 3.1 fF and o1
2.2 fF.

### Open-feedback fault

tests/faults/open_feedback.patch cuts n5 from stage one's gates at their gate contact: the
channel wire of n5 is drawn at its driver in stage five's column alone, so stage one's gates
float with their own li1 strap and bars, and no n5 metal runs over them. In the netlist that
signoff extracted from the faulted layout (the fault run of 2026-12-26 on the work tree of
commit bf0c2c0), the floating net couples 0.003 fF to n5, 0.355 fF to vss, 0.145 fF to vring,
0.142 fF to n1 and 0.106 fF to vctrl. LVS finds n5 split (open_feedback_lvs), and every start
prints its 50 ns window at all 21 corners (open_feedback_startup). Both are caught.

## Status after extraction

`signoff run signoff/ring5.toml` of 2026-12-26 on the work tree of commit bf0c2c0, on eight
cores (every bench at all 21 corners on the netlist extracted with wire resistance, the fmax
bench over 30 samples at tt, pnoise at tt, and the three faults), ended SIGNOFF OPEN in 5 min
29 s of wall time. Its spec check took 235 s and the faults 93 s. A rerun on the work tree of
commit 0e322fd, whose layout and sizes are the same, printed every figure of the table below to
the digits shown and ended SIGNOFF OPEN on rising alone, in 6 min 24 s on eight cores. The
tables of "Hand estimate", "Tuning plane" and "Output stage" come from that rerun. The figures
were these, beside those of the earlier layout with the same sizes:

| Row | Extracted | Where | Limit | Earlier layout |
|---|---|---|---|---|
| fmax_slow | 842.09 MHz | ss, 1.62 V, 125 °C | at least 500 MHz | 561.38 MHz |
| no_stall | 0 points | every corner | 0 | 0 |
| tuning_ratio | 1.5836 | fs, 1.98 V, −40 °C | at least 1.5 | 1.5967 |
| rising | 0.706 MHz, missed | sf, 1.62 V, −40 °C | at least 1 MHz | 0.505 MHz |
| ring_current | 212.41 uA | ff, 1.98 V, −40 °C | at most 400 uA | 213.88 uA |
| duty_low | 42.44 % | fs, 1.62 V, −40 °C | at least 40 % | 42.50 % |
| duty_high | 53.98 % | ff, 1.62 V, 125 °C | at most 60 % | 57.67 % |
| area | 357.75 um² | | at most 1600 um² | 1400.2 um² |
| startup | 6.84 ns | sf, 1.62 V, −40 °C | at most 20 ns | 10.98 ns |
| freq_agreement | 0.0071 % | sf, 1.62 V, −40 °C | at most 0.1 % | 0.0064 % |
| hand_estimate | 1.359 to 1.650 | fs, 1.98 V, 125 °C at the top | within a factor of 2 | 1.150 to 1.318 |
| duty_low_mc, duty_high_mc | 42.14 % and 50.13 % | tt, over 30 samples | 40 % to 60 % | 42.32 % and 49.75 % |

Every binding row that the earlier layout met is still met, and rising, which it missed, rose
from 0.505 MHz to 0.706 MHz and still misses. Its step and the top of the tuning curve at sf,
1.62 V, −40 °C are the subject of the resizing on a standard header (see "Rising row"). A
variant of this layout with the header beside the stage row and three routing tracks around the
blocks instead of one read 0.861 MHz there, so the step also moves by a tenth of a megahertz
with the wiring. The tuning ratio's lowest value moved from ff,
1.98 V, 125 °C to fs, 1.98 V, −40 °C. The stretch rows gave mc_spread 0.52 % (met),
phase_noise −92.67 dBc/Hz (met), supply_pushing 66.2 %/V to 184.3 %/V (missed) and
rising_fine_hi 0.065 MHz at ss, 1.62 V, −40 °C (missed).

The three faults were caught: open_feedback_lvs (n5 split), open_feedback_startup (every start
prints its 50 ns window at all 21 corners) and quarter_inverter_pfet, whose duty_low_mc fell to
32.79 % at tt (sample 6, with 26 of the 30 samples under 40 %).

### Figure of merit

The pnoise bench prints the figure of merit PN − 20·log10(f0/Δf) + 10·log10(P/1 mW) at the
typical corner, at Δf = 1 MHz, with P the power into vdd (fom_ring_dbc) and with the output
stage's power into vddo added (fom_dbc). Both powers are the supply times the average current
over the last four periods of its probe transient. In the run above the ring ran at 1196.9 MHz
with −92.67 dBc/Hz at 1 MHz:

| Power counted | Power (uW) | Figure of merit (dBc/Hz) |
|---|---|---|
| ring, from vdd | 245.4 | −160.3 |
| ring and output stage, vdd and vddo | 530.0 | −157.0 |

The design's goal of −165 dBc/Hz with the output stage is missed by 8.0 dB, as on the earlier
layout (−157.0 dBc/Hz at 792.0 MHz and −96.08 dBc/Hz). The faster ring gains 3.6 dB from its
frequency and loses it in phase noise at the same power. The output stage takes more than half
the power. The phase noise itself leaves out flicker noise (see "How the benches measure"), so
the figure is optimistic by what flicker adds at 1 MHz. tests/test_pnoise.py holds the formula
to a hand calculation (−96 dBc/Hz at 800 MHz and 0.25 mW gives −160.08 dBc/Hz).

### Cross-checks on the extracted netlist

`scripts/crosscheck_ring_current.py` compares the ring current at the fmax point at tt with
C·V·f, C being the five stage nodes' device capacitance from the sizing model plus their wiring
from the extracted netlist, V the vring that the hand estimate settles to and f the tune
bench's frequency. On the netlist and tune output of the run above, the stage loads come to
45.94 fF, 18.96 fF of it wiring, at a vring of 1.390 V and 1196.3 MHz. C·V·f is 76.4 uA against
the 136.3 uA that the tune bench measured, 44.0 % under, and with the current that P2 feeds into
N1 (8.7 uA by the sizing model) 37.6 % under. The script holds C·V·f to 30 %, so it fails, and
the check is a listed miss, further off than on the earlier layout (32.2 % and 25.8 % under).
Neither the short-circuit current of each stage while its input edge passes nor the junction
capacitance of the drains, which the sizing model's single devices leave out and which now
weighs more beside the smaller wiring, is in the sum.

The vddo current's cross-check on the same netlist is given in "Output stage".

### Earlier layouts and sizes

The layout before this one drew each of twelve rows in a guard ring of its own, placed them in
four tiers and joined them with the grid router. With the present sizes it took 1400.2 um²,
its stage nodes carried 8.25 fF to 14.49 fF of wiring and 149.1 fF in all, and the fastest
point at tt ran at 791.5 MHz (883.8 MHz with the wire resistors shorted). Its rows are in the
right-hand column of the table above, from `signoff run signoff/ring5.toml` on the work tree of
a1e4a8d, held to two cores.

The first layout, with a standard header and the previous sizes, took 31 min 34 s on six cores
in `signoff run signoff/ring5.toml` on the work tree of commit 9fb9bc0, and 70.5 minutes on two
in `.ci/run` on a clean clone of commit 2e26130. It met no_stall, the ratio (1.681), the ring
current (147 uA), the duty rows (42.34 % to 58.80 %), the area (1310 um²), freq_agreement and
hand_estimate, and missed fmax_slow (489.9 MHz), rising (0.678 MHz) and startup, as described
under "Resizing after extraction".

## Resizing after extraction

The first layout's extracted netlist (the previous sizes, a standard pfet header of two
1.5 um fingers at 0.45 um) missed three rows: fmax_slow with 489.9 MHz at ss, 1.62 V, 125 °C,
rising with 0.678 MHz at sf, 1.62 V, −40 °C, and startup, whose start at (vctrl_lo, vfine_hi)
never completed at the five 1.62 V, −40 °C corners because the ring ran at 27 MHz there. The
start-up miss is the header's. At 1.62 V and −40 °C its threshold is about 1.0 V, so at vfine_hi
it keeps about 0.2 V of overdrive. Alone, with its drain 0.6 V under vdd, it carries 14.7 times
less current at vfine_hi than at vfine 0 at sf, 1.62 V, −40 °C, and 1.68 times less at ss,
1.98 V, 125 °C. Those are the extracted ring's tuning ratios at the two corners, so with this
header a ratio of 1.5 at the hot corners brings a lowest point near 30 MHz at the cold ones.

The candidates were first run as scratch studies outside the repository: plain ngspice on the
first layout's extracted netlist with the device lines edited (model, width and length; the
wiring stays the first layout's), at a few points a corner. The low-threshold pfet's threshold
is about 0.6 V to 0.7 V at −40 °C, so it keeps about 0.5 V of overdrive at vfine_hi at 1.62 V.

| Study | Header (two fingers), stage devices | fmax at ss, 1.62 V, 125 °C (MHz) | Ratio at ss, 1.98 V, 125 °C | Lowest point at sf, 1.62 V, −40 °C (MHz) |
|---|---|---|---|---|
| first layout | pfet_01v8 1.5 / 0.45 um, as drawn | 490.4 | 1.68 | 27.3 |
| x1 | pfet_01v8 1.5 / 0.15 um | 646.1 | 1.16 | 225.5 |
| x2 | pfet_01v8 1.0 / 0.25 um | 508.7 | 1.51 | 65.9 |
| x3 | pfet_01v8_lvt 1.5 / 0.45 um | 571.0 | 1.25 | 337.2 |
| x4 | pfet_01v8_lvt 0.8 / 0.45 um | 464.9 | 1.46 | 207.4 |
| x5 | pfet_01v8_lvt 1.0 / 1.0 um | 369.7 | 1.74 | 117.7 |
| x6 | pfet_01v8_lvt 2.0 / 1.0 um, P1, P2, N1 and inverter doubled | 563.9 | 1.64 (1.549 at fs, 1.98 V, −40 °C over 21 corners) | 175.5 |
| x7 | pfet_01v8_lvt 2.2 / 1.0 um, stage devices 2.5 times | 582.1 | 1.68, but the output stuck at the lowest point at fs, 1.62 V and 1.98 V, 125 °C | 174.3 |

A shorter standard header raises the lowest point only by giving up the ratio, and so does a
low-threshold header of the same shape. A long low-threshold header holds the ratio and the
lowest point but starves fmax, which the doubled stage devices then buy back against the
wiring. x6 was run at six points at all 21 corners and became the first attempt. With the
low-threshold header the lowest ratio moves from the hot corners to the 1.98 V corners at both
temperatures.

Each attempt then ran through `signoff run signoff/ring5.toml` on the work tree, with the
layout redrawn from its sizes (2026-12-26, eight cores):

| Attempt | Change | Worst figures |
|---|---|---|
| a1 | x6 as drawn | fmax_slow 556.08 MHz, ratio 1.6007 at ff, 1.98 V, 125 °C, rising 0.498 MHz at sf, 1.62 V, −40 °C, duty_high 89.998 % at fs, 1.62 V, 125 °C (over 60 % at eight hot corners), startup window at fs, 1.62 V, 125 °C, area 1424.1 um²; pnoise refused the low-threshold model |
| a2 | mirror output side five fingers instead of seven | fmax_slow 561.37 MHz, ratio 1.5967, rising 0.513 MHz, duty 42.50 % to 57.67 %, startup 10.98 ns at sf, 1.62 V, −40 °C, area 1400.2 um²; every other row met |
| a3 | a2 with the shorter transients of "How the benches measure" | the same rows to within 0.05 MHz and 0.01 point; rising 0.505 MHz; all three faults caught |

In a1 the output stage lost its swing at the lowest point at the hot corners. vring fell to
0.89 V there, the pair's gates swung only to about 0.9 V, and lb no longer fell below 0.72 V, so
the chain's first inverter barely switched. A longer keeper (2, 4 and 8 um instead of 1 um, in
scratch runs on a1's netlist) moved the duty cycle there by under 1.5 points. The mirror's
pull-up, 3.5 times the pair's current on the diode side, was what outran the pair. With 2.5
times (five fingers) the duty cycle lay between 43.0 % and 57.8 % at seven points at all 21
corners of a scratch run on a1's netlist, and 3 times and 2 times gave 46.0 % to 64.6 % and
41.0 % to 52.2 % at four points at six corners.

## Rising row

On the standard-cell row the rising row misses at sf, 1.62 V, −40 °C with 0.706 MHz against
1 MHz (0.861 MHz in a variant of the same row with wider routing margins). On the earlier
layout it missed there with 0.505 MHz from vctrl 0.5 V to 0.6 V at vfine 0, and the analysis
and the three attempts below were made on that layout. P2's threshold there is about 0.9 V (L = 0.15 um), and the header drops about
0.3 V at vfine 0, so vring sits near 1.3 V and P2 is below threshold at both points. The step is
all that is left of P2's subthreshold current. The ratio row pulls the other way: it needs a
header that starves the ring at the 1.98 V corners, and a header that starves at 1.98 V drops
voltage at 1.62 V. Three attempts were run after a3, as scratch runs on a3's extracted netlist
with the device lines edited, at seven points at all 21 corners:

| Attempt | Change from a3 | Rising at sf, 1.62 V, −40 °C (MHz) | What broke |
|---|---|---|---|
| r1 | P2 1.5, 1.75 and 2 times wider | 0.6, 0.7, 0.8 | duty_high 62.9 %, 74.9 %, 91.3 % at fs, 1.98 V, 125 °C |
| r2 | header 1.5 and 2 times wider | 1.40, 2.50 | ratio 1.421 at ff, 1.98 V, 125 °C and 1.315 at ff, 1.98 V, −40 °C |
| r3 | P2 a low-threshold device of 0.5 um to 1.0 um, in rows of its own | 2.0 to 8.4 in scratch runs on a1's netlist, over sizes whose lowest ratio ran from 1.43 to 1.64 and whose duty cycle reached 36.9 % and 61.1 % at the extremes | the cell as drawn: 2257 um² with each P2 row beside its P1 row, 1778 um² with the P2 rows in a tier of their own, against 1600 um² |

A low-threshold P2 cannot share P1's row: the row generator draws one device type and one
length a row, P1 needs 0.15 um and the low-threshold device at least 0.35 um, and lvtn must keep
0.415 um from P1's gate. Each stage's P2 then needs a guard ring and well of its own, and the
area row cannot hold them with the rows drawn as they are. A low-threshold P2 is also outside
the specification's device set. The attempts were made on another layout and header, so they no
longer show the row out of reach. It stands on signoff/pending as missed, with 0.706 MHz, until
the resizing on a standard header, which must keep vring near 1.45 V or more at the fmax point
at sf, 1.62 V, −40 °C so that P2 conducts at vctrl_hi.

## Status on the schematic, before the layout

This and the next section are the history of the previous sizes, with the standard header, on
the schematic. `signoff run signoff/ring5.toml` of 2026-12-25 on the work tree that became commit 5a61aa8
(every bench at all 21 corners, the fmax bench over 30 samples at tt, pnoise at tt and the
quartered-pfet fault) met every binding row on the schematic:

| Row | Worst | Where | Limit |
|---|---|---|---|
| fmax_slow | 1688 MHz | ss, 1.62 V, 125 °C | at least 500 MHz |
| no_stall | 0 points | every corner | 0 |
| tuning_ratio | 1.684 | ss, 1.98 V, 125 °C | at least 1.5 |
| rising | 1.58 MHz | sf, 1.62 V, −40 °C | at least 1 MHz |
| ring_current | 165 uA | ff, 1.98 V, −40 °C | at most 400 uA |
| duty_low | 42.34 % | sf, 1.62 V, −40 °C | at least 40 % |
| duty_high | 57.19 % | ff, 1.62 V, 125 °C | at most 60 % |
| startup | 14.94 ns | sf, 1.62 V, −40 °C | at most 20 ns |
| freq_agreement | 0.013 % | sf, 1.62 V, −40 °C | at most 0.1 % |
| hand_estimate | 1.634 | ff, 1.62 V, 125 °C | within a factor of 2 |
| duty_low_mc, duty_high_mc | 42.32 % and 53.06 % | tt, over 30 samples | 40 % to 60 % |

The stretch rows gave mc_spread 0.89 % (met), phase_noise −86.46 dBc/Hz (met, against
−84.77 dBc/Hz or better), supply_pushing 75.5 %/V to 253.3 %/V against 9.7 %/V (missed), and
rising_fine_hi 0.039 MHz at sf, 1.62 V, −40 °C (missed). Every row also waits for the layout,
so each stands on signoff/pending. The quartered-pfet fault was caught: duty_low fell to
33.1 % at ss, 1.62 V, −40 °C.

The margins that the layout will eat first are those at the cold, low-supply corners: duty_low
at sf, 1.62 V, −40 °C with 2.3 points, rising there with 0.58 MHz, and the start at the lowest
point there, 14.9 ns against 20 ns. The start at (vctrl_lo, vfine_hi) there is slow because the
ring itself runs at 104 MHz at that point, so its first full cycle alone takes about 10 ns.

## Tuning ratio

The first sizes gave 1.371 at ss, 1.98 V, 125 °C and 1.37 to 1.40 at the five 1.98 V, 125 °C
corners. There the header's threshold is lowest (0.76 V to 0.84 V at 0.45 um), so at vfine_hi
it keeps most of its overdrive, and P2 at vctrl_hi still conducts, so neither control can cut
the frequency by a third. A longer header takes more overdrive away at vfine_hi, but it also
starves vring at the cold, low-supply corners, where the NAND cell's N1 then has to beat P2
from a lower vring. The duty rows at fs and sf, 1.62 V, −40 °C and the rising row at sf are
the ones that pull against the ratio.

An earlier round tried eleven sizings on the old header and NAND cell, through the tune deck in
a scratch copy at seven key corners (three 1.98 V, 125 °C corners, fs and sf at 1.62 V and
−40 °C, ss at 1.62 V at both temperatures). None met the ratio without breaking another row.
N1 was then two fingers of 0.5 um.

| Attempt | Change from the first sizes | Ratio at 1.98 V, 125 °C | What broke |
|---|---|---|---|
| h5 | header 0.5 um long, N1 single | 1.67 to 1.71 | 2 stalls at fs, 1.62 V, −40 °C |
| h4 | header 0.4 um long, N1 single | 1.52 to 1.55 | 2 stalls at fs, 1.62 V, −40 °C |
| h5w | header 0.5 um long, three fingers, N1 single | 1.43 to 1.46 | ratio, and 2 stalls |
| h4n2 | header 0.4 um long | 1.55 to 1.57 | duty 35.6 % at fs, 1.62 V, −40 °C; rising 0.97 MHz at sf, 1.62 V, −40 °C |
| h35n2 | header 0.35 um long | 1.47 | ratio |
| h4n3 | header 0.4 um long, N1 three fingers, P2 two | 1.88 to 1.96 | 2 stalls at fs, 1.62 V, −40 °C; duty 38.6 % at sf, 1.62 V, −40 °C |
| h4n4p2 | header 0.4 um long, N1 four fingers, P2 two | 1.87 to 1.97 | 2 stalls; duty 30.1 % |
| h4n3p1 | header 0.4 um long, N1 three fingers | 1.57 to 1.58 | rising 0.90 MHz at sf, 1.62 V, −40 °C |
| h4n3p6 | as h4n3p1, P2 0.6 um wide | 1.63 to 1.65 | duty 38.2 % at fs and 39.4 % at sf, 1.62 V, −40 °C |
| h4n3p7 | as h4n3p1, P2 0.7 um wide | 1.69 to 1.73 | duty 28.1 % at fs, 1.62 V, −40 °C |
| h4n3p6m8 | as h4n3p6, mirror 4:1 | 1.63 to 1.65 | duty 39.1 % at fs, 1.62 V, −40 °C, and 61.4 % at ff, 1.98 V, 125 °C |

This round made N1 one finger, wider than before, and closed the five 1.98 V, 125 °C corners
first. Each sizing ran through the tune bench (`signoff sim signoff/ring5.toml tune
--schematic`) in its own scratch clone at eleven key corners: the five 1.98 V, 125 °C corners,
the five 1.62 V, −40 °C corners, and ss at 1.62 V, 125 °C. The table gives the lowest ratio with its corner and the weakest of the
other tune rows over those corners. The header keeps two fingers of 1.5 um unless the table
says otherwise.

| Attempt | Header L, N1, P2 | Lowest ratio | Lowest duty | Rising | Result |
|---|---|---|---|---|---|
| a1 | 0.35 um, 1 × 1.0 um, 0.6 um | 1.523, ss_1v98_125c | 43.6 % | 2.94 MHz | ratio short of the 1.6 goal |
| a2 | 0.35 um, 1 × 1.2 um, 0.7 um | 1.588, ss_1v98_125c | 41.3 % | 4.91 MHz | ratio short of the goal |
| a3 | 0.4 um, 1 × 1.2 um, 0.6 um | 1.606, ss_1v98_125c | 42.5 % | 1.94 MHz | every row met, ratio at the goal |
| a4 | 0.35 um, 1 × 1.5 um, 0.8 um | 1.641, fs_1v98_125c | 39.2 % | 5.22 MHz | duty 39.2 % at sf, 1.62 V, −40 °C |
| b1 | 0.45 um, 1 × 1.2 um, 0.6 um | 1.684, ss_1v98_125c | 42.3 % | 1.58 MHz | every row met; chosen |
| b2 | 0.4 um, 1 × 1.4 um, 0.65 um | 1.645, ss_1v98_125c | 41.1 % | 2.43 MHz | every row met, less duty margin |
| b3 | 0.5 um, 2 um wide, 1 × 1.2 um, 0.6 um | 1.595, ss_1v98_125c | 42.4 % | 2.23 MHz | a wider, longer header gains nothing |
| b4 | 0.4 um, 1 × 1.4 um, 0.6 um | 1.608, ss_1v98_125c | 41.7 % | 1.90 MHz | a wider N1 lowers the duty at cold |
| c1 | 0.45 um, 1 × 1.4 um, 0.6 um | 1.684, ss_1v98_125c | 41.7 % | 1.47 MHz | as b1 with less margin |
| c2 | 0.5 um, 1 × 1.2 um, 0.6 um | 1.758, ss_1v98_125c | 42.3 % | 1.39 MHz | slowest point 91 MHz at sf, 1.62 V, −40 °C |
| c3 | 0.45 um, 1 × 1.2 um, 0.55 um | 1.638, ss_1v98_125c | 42.9 % | 1.18 MHz | rising margin too small |

b1 was run at all 21 corners in `signoff run signoff/ring5.toml`. It met every row of the tune
bench, but its start at (vctrl_lo, vfine_hi) at sf, 1.62 V, −40 °C printed the 40 ns window:
the ring runs at 104 MHz there, and the bench could not see five cycles in its window. Every
attempt that reaches the 1.6 goal puts that point under 130 MHz (a3 123 MHz, c2 91 MHz),
because the header's lever at vfine_hi is always larger at a cold, low supply than at a hot,
high one. That start now runs for 80 ns (see "How the benches measure"), and b1 starts there in
14.9 ns. The row's limit of 20 ns is unchanged.

A second header, always on with its gate on vss, was tried once beside b1's header at six key
corners (k1 to k3). A 0.42 um by 1 um one kept the ratio at 1.59 to 1.62 at 1.98 V, 125 °C and
raised the slowest point at sf, 1.62 V, −40 °C from 104 MHz to 219 MHz. It was not taken,
because it holds vring up when vfine is at vdd, so the ring would no longer stop, and that is
its power-down.

## How the benches measure

The tune bench runs the three sweeps, 19 points, in one ngspice process a corner. A deck cannot
know its process corner, so each point first runs a probe for its own period T: ten periods of
the last point at a 40th of one, or, for the first point and for one that this probe misses, a
transient of 30 ns at a 20 ps step (200 ns at 50 ps for a slow point). The measured transient
then covers 4 settling periods and 12 rising crossings with 4 T to spare (19 T) at a step of
2 T / 150. The deck's .meas takes the first and the 12th rising crossing of vddo/2 after
settling, and writes the waveform, the crossings and its frequency. rosca/ring/measure.py reads
them, fits a line to exactly those 12 crossings, takes
the duty cycle from the falling crossings between them and the ring current over the same whole
periods, counts a point with too few crossings as stalled, and prints a ratio of 0 when any
point stalled. It also takes the vddo current at the fmax point over the same periods, with its
sign, since the output stage hands a little charge back to vddo on some edges. The sweeps step
by the deck's parameter sweep_step, 0.1 V unless set, and `make characterise` sets 0.02 V. The
fmax bench runs the fmax point alone for the mismatch samples.

The measured transients ran 30 T with 20 crossings after 6 T until the extracted ring's whole
configuration had to fit in 30 minutes on two cores. On the waveforms of a2's tune runs at all
21 corners, 12 crossings after 4 T gave the frequency of the 20 crossings after 6 T to within
4.9 ppm at the median and 123 ppm at most, against the 0.1 % of the freq_agreement row. The fmax
and push benches take the same 19 T and 12 crossings.

The startup bench starts the ring four times in one ngspice process. Three starts ramp vdd and
vddo from 0 V to the corner's supply in 1 ns, at (vctrl_lo, vfine 0), (vctrl_hi, vfine 0) and
(vctrl_lo, vfine_hi). The fourth holds both supplies and vfine at vdd through the operating
point, where every ring node sits at a vring of a few hundred millivolts at most, and then
drops vfine to 0 in 100 ps. The ring gets no initial condition here, so it has to leave its balanced point by itself.
Each start runs 30 ns at a 12 ps step, but the start at (vctrl_lo, vfine_hi) runs 50 ns, because
the earlier layout's extracted ring ran near 170 MHz at that point at sf, 1.62 V, −40 °C and
five cycles after an 11 ns start would not fit in 30 ns. The present one runs at 269 MHz there.
Every window is longer than the row's 20 ns, so a start that never completes fails the row.
rosca/ring/startup.py cuts out into phases at vddo/2 and counts a cycle when a low phase reaches
10 % of vddo and the following high phase 90 %. Each start is timed to the rise through 90 % of
the first cycle that four more follow, and a start that never gets there counts as its whole
window, so a dead ring fails the row instead of voiding the run.

The push bench runs the fmax point twice in one process, with vdd and vddo together at the
corner's supply and 0.1 V lower, each with its own probe and the fmax bench's transient. The post
step prints 100·|f(vdd) − f(vdd − 0.1 V)|/(f(vdd)·0.1 V) as kvdd_pct_per_v, with the signed
figure and both frequencies beside it.

The hand bench is a command, rosca/ring/hand.py. It takes the device sizes from the sizing data
and the wiring of each stage node from the capacitors of the netlist that signoff hands it,
since extraction renames the devices. It runs the sizing estimate at the fmax point under
signoff's own model header with that wiring, and runs the fmax bench's deck on the same
netlist, measured by rosca/ring/measure.py. It prints the estimate over the simulated
frequency. A netlist line that is neither a device, a wire resistor nor a capacitor, a ring
with no transistor, a stalled ring or output that cannot be measured fails the run.

The pnoise bench is a command, rosca/ring/pnoise.py, run at the fmax point. Each transistor of
a copy of the ring subcircuit gets a white Gaussian current source from drain to source. Its
density is what .noise gives for that device alone, biased as it is at the two moments its drain
crosses mid-swing (eight moments over a period for the header), with the 1/f part fitted
through 1 GHz and 10 GHz taken off. The transient runs 10 settling and 200 measured cycles at a
step of a 75th of the period. The slope c of the variance of the k-cycle time for k = 1 to 5
gives L(1 MHz) = 10·log10(f0²·c/(1 MHz)²). Flicker noise is left out, although the nfets' 1/f
corner at their driving bias is about 0.5 GHz, so the figure can be optimistic.

The sources are trrandom ones, which hold a Gaussian sample for each interval, at the same
density and interval that the bench's trnoise sources had. In ngspice 45 trnoise draws differ
from run to run whatever seed is set (`.option seed`, `rndseed` in .spiceinit and spinit and
`setseed` were tried), while trrandom draws repeat under `.option seed`. ngspice takes the first
seed option that it reads and ignores later ones, so the noisy deck sets the run's seed above
the model header, which carries signoff's own. With trnoise, sixteen runs at tt on the sizes of
commit c01640d gave −86.4 to −90.6 dBc/Hz, a mean of −87.96 and a sigma of 1.06 dB. With
trrandom, `python -m rosca.ring.pnoise --corner tt_1v80_27c` on the previous sizes, on the
schematic (2026-12-25), gave these figures, seed 1 twice:

| Seed | 1 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | −86.463 | −86.463 | −86.293 | −86.690 | −85.989 | −85.642 |
| period jitter (fs) | 612.8 | 612.8 | 534.0 | 588.5 | 570.6 | 580.0 |

The row judges seed 1, which signoff sets at the typical corner, and the signoff run printed
the same −86.463 dBc/Hz. Over the five seeds the figure spreads from −86.69 to −85.64 dBc/Hz,
a mean of −86.22 and a sigma of 0.41 dB.

`make characterise` runs what stays out of CI on the extracted netlist, at most three ngspice
processes at once unless JOBS says otherwise: one short run that extracts the layout, the
spectral phase-noise run (`python3 -m rosca.ring.pnoise --spectral`, 10 us at tt, on that
netlist), the three sweeps of the tune bench at 0.02 V steps (STEP) at six corners, and the fmax
point at 1.62 V from −40 °C to 125 °C in 20 °C steps at ss and ff and with each locked corner's
res and cap setting swapped. It writes doc/ring5-characterisation.md, which names its run and
lists every point that misses a row. Its rising check applies the 1 MHz step at the finer
0.02 V pitch, five times stricter in slope than the row itself.

Its run of 2026-12-26 04:36 UTC on the earlier layout, on the work tree that became commit
a1e4a8d (`scripts/characterise_ring.py run --jobs 5 --step 0.02`, the same command without
make), took 52.3 minutes of wall time, 52.2 of them in the spectral run. It has not been run
on the present layout, so doc/ring5-characterisation.md still holds the earlier layout's
figures. It found no stall and no duty cycle
outside 42.5 % to 57.7 % at any point of the 0.02 V sweeps at its six corners. fmax at ss and
1.62 V rises from 506.1 MHz at −40 °C to 561.4 MHz at 125 °C, so the fmax_slow row holds at
every temperature between, and ff at 1.62 V stays between 747.3 MHz and 754.0 MHz. The spectral
phase noise at tt is −95.37 dBc/Hz at 1 MHz, 0.7 dB above the −96.06 dBc/Hz of the pnoise
bench's jitter figure. At the finer pitch the coarse curve at sf, 1.62 V, −40 °C rises by less
than 1 MHz a step above 0.42 V, as the rising row's miss leads one to expect.

Each locked corner and the same corner with the other res and cap setting gave identical
figures on the extracted netlist, to the last digit printed, at all ten pairs. signoff's res and
cap settings choose the kit's model files for resistor and capacitor devices, and the ring has
none, while the extracted wire resistors and capacitors are plain elements with the values that
Magic extracted. So the rows see the wiring at one, typical value at every corner, and the
wiring's own process spread is in no figure of this note.

The earlier run of `make characterise JOBS=4` of 2026-12-25 22:13 UTC at commit acf7481 ran on
the schematic of the previous sizes and took 29.5 minutes. It found no stall and no duty cycle
outside 40 % to 60 %, its spectral phase noise at tt was −86.76 dBc/Hz, 0.3 dB from the
jitter figure with seed 1, and the res and cap corners changed nothing there either.

## Checks of the measurements

These were run on 2026-12-26 on the present sizes. The first three used the extracted netlist
and the tune and pnoise output of the rerun named in "Status after extraction", and the last
the earlier layout's a2 tune runs.

| Check | How | Result |
|---|---|---|
| ring current | `scripts/crosscheck_ring_current.py`: the tune bench's current at the fmax point at tt against C·V·f from the sizing model's device capacitance and the extracted wiring of each stage node | missed, listed; figures in "Cross-checks on the extracted netlist" |
| vddo current | `scripts/crosscheck_buffer.py --compare 158.14` on the extracted netlist | the branch sum and the tune bench's figure agree with the transient's vddo current; the mirror ratio times the pair's current is a listed miss; figures in "Output stage" |
| figure of merit | tests/test_pnoise.py: the formula against a hand calculation, and a missing power, frequency or phase noise | pass; the powers behind the bench's −160.3 and −157.0 dBc/Hz, 245.4 uW from vdd and 284.7 uW from vddo at 1.8 V, are 136.3 uA and 158.2 uA, within 0.01 % of the tune bench's 136.3 uA and 158.1 uA |
| shorter transients | the waveforms of a2's tune runs at all 21 corners, measured over 12 crossings after 4 T and over 20 after 6 T | 4.9 ppm apart at the median, 123 ppm at most |

The earlier checks below were run on the previous sizes, most of them on the schematic, and
have not been repeated on the present ones.

| Check | How | Result |
|---|---|---|
| frequency, duty, stalls, worst-of | tests/test_measure.py on synthetic waveforms: unequal edges in both senses, a slow start, stalls, points in two orders, missing and garbled files | pass |
| hand estimate | tests/test_ring.py, the estimate against the fmax deck at tt | 1.82 |
| ring current | tests/test_ring.py, the fmax point at tt against C·V·f from the estimate's stage capacitances | missed, listed: 115 uA against 50.5 uA, because P2 still conducts at the fmax point and draws a fight current through N1 for half of every cycle, which C·V·f leaves out |
| mismatch spread | `scripts/crosscheck_ring.py --compare 0.01998542`: 200 independent fingers of each ring device size at tt with mismatch, seed 7, their current spreads weighted by each edge's share of the period | 2.19 % against the 2.00 % that signoff printed over its 30 samples, a ratio of 0.91 |
| vddo current | `scripts/crosscheck_buffer.py` at tt on the previous sizes, schematic: the pfet currents from vddo summed, against the vddo current of the same transient and the tune bench's iddo_fmax_ua; and the mirror ratio times the pair's average current | the branches sum to 236.5 uA against 234.3 uA (+0.9 %), and the tune bench printed 234.29 uA; the mirror ratio times the pair's current gives 186.1 uA, −20.6 %, a listed miss (see "Output stage") |
| vddo current reader | tests/test_measure.py: currents that follow out between two levels, in both orders and at 25 % and 50 % duty, and one that runs back into vddo while out is low; a missing column, a nan and a short line | pass |
| noise source scaling | tests/test_pnoise.py: a trrandom source sized to 4kT/R on 1 kOhm, its spectrum against 4kTR, and the same source run twice with one seed and once with another | 0.98 to 1.02 of 4kTR from 0.19 GHz to 9.6 GHz with seeds 1, 2 and 3 (2026-12-25); the same seed gives the same waveform, another seed another |
| hand bench on an extracted netlist | tests/test_hand.py: sizes from the sizing data, each stage's wiring from a netlist in Magic's form with pieces of nets, wire resistors and known capacitances, damaged netlists | pass; the hand_estimate row after extraction lands at 0.985 to 1.144 |
| phase-noise seed | `python -m rosca.ring.pnoise --corner tt_1v80_27c` twice with seed 1, once each with seeds 2 to 5 | −86.463 dBc/Hz both times with seed 1; see "How the benches measure" |

The first three were run on 2026-12-25 on the sizes of commit 3d16e51, before the output stage
changed, and the next four on the previous sizes, on the schematic. The following were run on 2026-12-25 on the sizes of commit c01640d, with the old
output stage, and have not been repeated on the new one.

| Check | How | Result |
|---|---|---|
| start-up time, worst-of | tests/test_startup.py on synthetic waveforms (a late start in both orders, a missing fifth cycle, peaks at 89 % and 91 %, lows at 11 % and 9 %, damaged files), and the deck in ngspice at tt on a ring with stage one's input cut | pass; the cut ring gives the 40 ns window at all four starts |
| supply pushing | `scripts/crosscheck_push.py`: two separate fmax runs (`signoff sim ... fmax --samples 0 --at vdd=...`) against the push bench | 100.3319 against 100.3320 %/V at tt, 201.7852 against 201.7850 %/V at sf, 1.62 V, −40 °C |
| trnoise scaling | tests/test_pnoise.py as it was then: trnoise sized to 4kT/R on 1 kOhm, its spectrum against 4kTR | 0.97 to 1.05 of 4kTR from 0.19 GHz to 9.6 GHz over three runs |
| phase noise, spectrum | `python3 -m rosca.ring.pnoise --spectral --corner tt_1v80_27c`, two runs of 10 us: Hann window, carrier integrated within 0.5 MHz, sidebands from 0.5 MHz to 16 MHz scaled by offset squared | −88.66 and −88.24 dBc/Hz, within 0.6 dB of the mean of twelve 200-cycle jitter runs (−88.13) |
| phase noise, closed form | `scripts/crosscheck_pnoise.py`: Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", single-ended ring, η = 0.75, 207.7 uW and 1.735 V swing from the same run, Vchar = 8kT·I/S of N1 and P1 while they drive | −88.8 dBc/Hz, 0.7 dB from the jitter figure; with the paper's ΔV at half the supply, −82.0 dBc/Hz, 7 dB off |
| hand bench | tests/test_hand.py as it was then: sizes read back from the netlist, extracted capacitors on their stages, the ratio's sense in both orders, damaged netlists and crossings | pass |

## Verification time

The whole ring configuration (`signoff run signoff/ring5.toml`: DRC, LVS and extraction, tune,
startup, push and hand at 21 corners, fmax over 30 samples, pnoise at tt and the three faults)
must finish in 30 minutes on two cores.

| Run, held to two cores with taskset | Wall time | CPU time | Spec check | Faults |
|---|---|---|---|---|
| schematic, previous sizes, clean clone of e0883ae (2026-12-25), one fault | 16 min 43 s | 30.5 min | 618 s | 384 s |
| first layout, `.ci/run` on a clean clone of 2e26130 | 70.5 min | | 1875 s | 2356 s |
| present sizes, transients of 19 T, quartered pfet judged on duty_low over 21 corners (2026-12-26) | 34 min 24 s | 55.2 min | 1005 s | 1058 s |
| earlier layout, present configuration (2026-12-26) | 20 min 33 s | 39.4 min | 1006 s | 226 s |
| standard-cell row, work tree of 68b996f (2026-12-26), beside `.ci/run` on the other two cores | 14 min 56 s | 28.6 min | 739 s | 156 s |

The whole `.ci/run` on a clean clone of 68b996f, held to two cores with taskset, took 17 min
12 s, the ring's configuration in it 727 s of spec check and 169 s of faults. The smaller
extraction of the standard-cell row cut the spec check from 1006 s to 739 s at the same bench
lengths.

The tune bench is most of the time: 19 points at 21 corners, about 48 CPU seconds a corner on
the earlier layout's extracted netlist with the shorter probes and transients, against about
90 before. The
quartered-pfet fault used to run it again at all 21 corners. It now runs the fmax point's 30
mismatch samples at tt, where the fault's duty cycle over the sweeps is 37.5 % to 38.9 %
against a clean 46.0 % to 48.5 %. On the earlier layout its samples fell to 32.67 %, 27 of the
30 under 40 %, where the clean ring's lowest sample was 42.32 %, and on the standard-cell row to
32.79 %, 26 of the 30, against 42.14 %. The first layout's figure was
taken in `.ci/run`, whose other steps run before the ring's configuration. Extraction is not
exactly repeatable: two runs of the present sizes named the pieces of some nets differently,
and their figures differ in the fourth digit (rising 0.504 and 0.505 MHz, fmax_slow 561.42
and 561.38 MHz).
