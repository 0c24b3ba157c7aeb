# Ring oscillator design

The ring is five stages after "VCO Design using NAND Gate for Low Power Application". Stages
one to four are three-transistor NAND cells: P1 and N1 take the ring signal, and P2, in
parallel with P1, takes the coarse control vctrl and fights N1 on every falling edge, so the
frequency rises with vctrl. Stage five is an inverter. A pfet header from vdd to the ring's
supply vring takes the fine control vfine on its gate, and the pfet wells of the ring sit on
vring. An nfet pair on vddo, with its gates on n5 and n4 and a pfet mirror as its load, hands
the clock to two inverters on vddo, which drive the output. The pair switches where n5 and n4
cross, so the output's duty cycle does not hang on a threshold that moves with vring.

| Pin | Function |
|---|---|
| vdd | ring supply, through the header |
| vddo | output buffer supply |
| vss | ground |
| vctrl | coarse control, 0 V to 0.6 V |
| vfine | fine control on the header gate, 0 V to 0.4 V |
| out | buffered clock on vddo |

The sizing and the schematic come first in this note, then the layout and the rows as its
extracted netlist meets them. `signoff run signoff/ring5.toml` judges every row on the netlist
extracted with wire resistance. Three rows miss there and stand on signoff/pending.

## Sizes

The sizes are written by rosca/ring/sizing.py to rosca/ring/ring5_sizes.json, which the
netlist reads. Every finger is at least 0.42 um wide, and the inverter pfet has four fingers,
so that a quarter of it can still be drawn. Sizing also draws and routes every row of the ring
from these sizes (rosca/ring/rows.py) and refuses a size that a row cannot hold. The header,
P2 and N1 were resized to meet the tuning ratio (see "Tuning ratio" below). The rest are those
of the first exploration and of the output stage's study.

| Group | Device | Finger W / L (um) | Fingers |
|---|---|---|---|
| header | pfet | 1.5 / 0.45 | 2 |
| P1 | pfet | 1.0 / 0.15 | 2 |
| P2 | pfet | 0.6 / 0.15 | 1 |
| N1 | nfet | 1.2 / 0.15 | 1 |
| inverter | pfet / nfet | 0.42 / 0.15 | 4 / 2 |
| output pair | nfet | 1.0 / 0.15 | 1 a side |
| mirror load | pfet | 0.42 / 0.15 | 2 (diode, on the n5 side) / 7 (output, on the n4 side) |
| keeper | pfet | 0.42 / 1.0 | 1 |
| vddo inverters | pfet / nfet | 0.42 / 0.15 then 1.0 / 0.15 | 2 / 1 then 3 / 2 |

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
hand_estimate row. The rest of the estimate, and every term used to choose the present sizes,
predates the simulations that it is compared with. With both terms the estimate runs 1.28 to
1.63 times the simulated frequency at the present sizes. The row is met, but it no longer
checks an estimate made wholly before the simulation.

The same module holds two budgets at every corner (`python -m rosca.ring.sizing --report
signoff/ring5.limits.toml`): the estimated ratio of the fmax point to the lower of (vctrl_lo,
vfine 0) and (vctrl_lo, vfine_hi), against 1.5 with 10 % margin, and the stall margin at
(vctrl_lo, vfine_hi), the share by which N1's effective current exceeds P2's, against 0.2. It
also prints the estimated vring at (vctrl_lo, vfine_hi), the header's threshold there, and the
header's saturation headroom vfine_hi + |V_T| − vring. The header acts as a current source at
vfine_hi only while the headroom is positive.

The table sets the estimate beside the simulated frequency of the hand bench in the
`signoff run signoff/ring5.toml` of 2026-12-25 on the work tree that became commit 5a61aa8
(the present sizes), and the budgets of the sizing report run on the same sizes the same day.
The estimated ratio is met with margin at every corner. The stall margin is short only at fs,
1.62 V, 125 °C, where the estimate puts N1 level with P2 at (vctrl_lo, vfine_hi), while the
simulated ring runs there with its slowest point at 607 MHz. The estimate was
short at the same corner with the earlier sizes, where the ring ran as well, so it is
conservative there. At the five 1.98 V, 125 °C corners the header sits at the edge of
saturation at vfine_hi, from −0.092 V of headroom (fs) to +0.045 V (sf). It is a current source
there only in part, and the ratio comes from the header's reduced overdrive as much as from its
saturation. At 1.62 V and at −40 °C the headroom is +0.13 V to +0.54 V.

| Corner | Estimate (MHz) | Simulated (MHz) | Estimate over simulated | Estimated ratio | Stall margin | vring at vfine_hi (V) | Header V_T (V) | Saturation headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 3440 | 2385 | 1.44 | 2.68 | 0.73 | 1.07 | 0.940 | +0.270 |
| tt_1v62_m40c | 2410 | 1728 | 1.39 | 7.73 | 0.89 | 0.95 | 1.053 | +0.503 |
| tt_1v62_125c | 3151 | 1964 | 1.60 | 4.27 | 0.40 | 0.91 | 0.775 | +0.265 |
| tt_1v98_m40c | 3985 | 2963 | 1.35 | 2.17 | 0.81 | 1.25 | 1.054 | +0.204 |
| tt_1v98_125c | 4407 | 2779 | 1.59 | 1.95 | 0.57 | 1.18 | 0.777 | -0.003 |
| ss_1v62_m40c | 2006 | 1459 | 1.38 | 8.11 | 0.92 | 1.00 | 1.068 | +0.468 |
| ss_1v62_125c | 2661 | 1688 | 1.58 | 3.44 | 0.51 | 0.96 | 0.791 | +0.231 |
| ss_1v98_m40c | 3485 | 2581 | 1.35 | 2.09 | 0.83 | 1.31 | 1.069 | +0.159 |
| ss_1v98_125c | 3799 | 2421 | 1.57 | 1.86 | 0.60 | 1.24 | 0.792 | -0.048 |
| ff_1v62_m40c | 2751 | 2016 | 1.36 | 6.88 | 0.84 | 0.90 | 1.037 | +0.537 |
| ff_1v62_125c | 3660 | 2240 | 1.63 | 5.63 | 0.27 | 0.88 | 0.759 | +0.279 |
| ff_1v98_m40c | 4456 | 3337 | 1.34 | 2.20 | 0.78 | 1.19 | 1.038 | +0.248 |
| ff_1v98_125c | 4995 | 3137 | 1.59 | 2.03 | 0.54 | 1.13 | 0.761 | +0.031 |
| sf_1v62_m40c | 1966 | 1459 | 1.35 | 12.97 | 0.98 | 1.02 | 1.112 | +0.492 |
| sf_1v62_125c | 2944 | 1899 | 1.55 | 2.99 | 0.75 | 0.92 | 0.834 | +0.314 |
| sf_1v98_m40c | 3502 | 2740 | 1.28 | 2.26 | 0.90 | 1.30 | 1.112 | +0.212 |
| sf_1v98_125c | 4212 | 2745 | 1.53 | 1.78 | 0.73 | 1.19 | 0.835 | +0.045 |
| fs_1v62_m40c | 2678 | 1892 | 1.42 | 12.85 | 0.36 | 0.93 | 0.994 | +0.464 |
| fs_1v62_125c | 3071 | 1931 | 1.59 | 355.11 | 0.00 | 0.98 | 0.717 | +0.137 |
| fs_1v98_m40c | 4260 | 3068 | 1.39 | 2.32 | 0.65 | 1.23 | 0.995 | +0.165 |
| fs_1v98_125c | 4232 | 2733 | 1.55 | 2.34 | 0.37 | 1.21 | 0.718 | -0.092 |

## Tuning plane

From the tune bench of the same `signoff run signoff/ring5.toml` (present sizes), at the
typical corner, at the corner of the lowest ratio, at the slowest one and at the fastest.
Every sweep rises at every corner.

At tt, 1.8 V and 27 °C (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 1959 | 2063 | 2153 | 2231 | 2296 | 2348 | 2385 |
| vfine 0.4 V | 900 | 1031 | 1142 | 1230 | 1291 | 1322 | 1333 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 1959 | 1752 | 1489 | 1196 | 900 |

At ss, 1.98 V and 125 °C, where the ratio is lowest (1.684), in MHz:
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 2067 | 2141 | 2210 | 2273 | 2329 | 2379 | 2421 |
| vfine 0.4 V | 1438 | 1550 | 1652 | 1744 | 1824 | 1891 | 1945 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 2067 | 1957 | 1819 | 1647 | 1438 |

At sf, 1.62 V and −40 °C, the slowest corner (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 1150 | 1266 | 1355 | 1416 | 1448 | 1457 | 1459 |
| vfine 0.4 V | 104 | 150 | 167 | 170 | 171 | 171 | 171 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 1150 | 858 | 551 | 287 | 104 |

At ff, 1.98 V and −40 °C (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 2852 | 2965 | 3064 | 3151 | 3226 | 3288 | 3337 |
| vfine 0.4 V | 1471 | 1630 | 1769 | 1886 | 1977 | 2037 | 2065 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 2852 | 2581 | 2242 | 1863 | 1471 |

The plane is uneven across corners. At 1.98 V and 125 °C the two controls together span 1.7 to
1.9 to one, and at sf, 1.62 V, −40 °C fourteen to one, because the header's overdrive at
vfine_hi shrinks to a few tenths of a volt when its threshold is high and the supply low. At
that corner the ring runs near 100 MHz at its lowest point and the curve at vfine_hi is flat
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
current into vdd, which now feeds the ring alone. With vfine at vdd the ring stops and both
nfets of the pair turn off, so a long pfet keeper gated by vring holds the mirror's output at
vddo and out rests high. tests/test_ring.py checks that rest state at three corners. Without
the keeper the node sat at 1.34 V of 1.62 V at ss, −40 °C.

The tune bench now prints that current as iddo_fmax_ua, the average current into vddo at the
fmax point over the 19 whole periods that its frequency is measured on. With the present
sizes it runs from 119 uA at sf, 1.62 V, −40 °C to 365 uA at ff, 1.98 V, −40 °C, against a
ring current of 54 uA to 165 uA at the same points, so the output stage draws about twice what
the ring does.

| Corner | fmax (MHz) | Ring current (uA) | vddo current (uA) |
|---|---|---|---|
| tt_1v80_27c | 2385 | 106 | 234 |
| ss_1v62_125c | 1688 | 70 | 149 |
| sf_1v62_m40c | 1459 | 54 | 119 |
| ss_1v98_125c | 2421 | 131 | 263 |
| ff_1v98_m40c | 3337 | 165 | 365 |

`scripts/crosscheck_buffer.py` splits the vddo current at tt into its branches from one
transient of the netlist. The pfet currents from vddo add up to 236.5 uA against the 234.3 uA
that the same transient and the tune bench both give (+0.9 %). The diode side of the mirror
carries the pair's average current, 53.3 uA, and the output side 53.7 uA, because the output
side carries 3.5 times the diode's current only while both pair devices conduct, on the edges.
The two vddo inverters take the remaining 127 uA, 86 uA of it the C·V·f of the 20 fF load. The
plan's check, the mirror ratio times the pair's average current, gives 186 uA, 20.6 % under
the vddo current and outside its 10 %, because it leaves out the inverters and the load. That
check is a listed miss. The branch sum is the comparison that holds.

## Layout

rosca/ring/layout.py draws the cell from the same sizes as the netlist and from the row
generator, the guard rings and the grid router alone. Each row is drawn as its own cell in its
own guard ring, on its own rail, with no dummy fingers, and is placed without labels.

| Tier | Rows, by column |
|---|---|
| 0 (pfets on vring) | stage 1, 5, 2, 4, 3 |
| 1 (nfets on vss) | stage 1, 5, 2, 4, 3 |
| 2 (pfets) | header on vdd; keeper, mirror, first and second output inverter on vddo |
| 3 (nfets on vss) | pair under the mirror; first and second output inverter |

Each stage is a column of its pfet row over its nfet row. In the stage order 1, 5, 2, 4, 3 no
ring wire spans more than two columns, and n4 and n5, the pair's inputs, come from the
columns either side of the pair's. Four free tracks (1.6 um) part every two rows, which keeps
the three wells of different supplies further apart than nwell.2a. The grid router wires the
rows' ports on met1 and met2. Its reservation keeps every wire a spacing away from each row's
guard ring, which is one shape with the row's rail port. One p+ ring on vss encloses the cell
and is its edge. The ports and the inner nets n1 to n5, vring, da, lb and o1 are labelled on
their routes in the top cell.

![ring5](images/ring5.png)

The cell is 47.55 um by 27.55 um, 1310 um² against the specification's 1600 um² and the
design's goal of 400 um², in `signoff run signoff/ring5.toml` of 2026-12-26 on the work tree
of commit 9fb9bc0. tests/test_ring_layout.py holds the extent to the outer ring
and to a sum of the rows, the gaps, the routing margin and the ring within two tracks. The rows
take 519 um² with their rings and wells, 359 um² inside their rings. Each carries its own ring
and its own routing tracks for its ports, so the gaps and the rings take most of the area.

The same run's extraction holds 139.7 fF and 1195 resistors of wiring. From its netlist,
`scripts/ring_wiring.py` gives the wiring capacitance of each stage node and fmax at tt with
the extracted resistors and with every one of them shorted:

| Node | n1 | n2 | n3 | n4 | n5 |
|---|---|---|---|---|---|
| Wiring (fF) | 10.33 | 10.34 | 7.45 | 13.93 | 12.04 |

| fmax at tt, 1.8 V, 27 °C | MHz |
|---|---|
| schematic | 2385 |
| extracted, with wire resistance | 674.9 |
| extracted, resistors shorted | 740.9 |

The wire resistance costs 8.9 % of fmax, and the wiring capacitance most of the rest. Each
stage node carries 7 to 14 fF of wiring against about 4 fF of gate load, because every ring
wire runs from one row's port, around its guard ring and across a gap, to the next row's. The
extracted devices also carry their junction areas, which the schematic netlist leaves out.
n4 and n5 carry the most, since they also reach the pair two tiers down.

The open-feedback fault (tests/faults/open_feedback.patch) cuts stage one's gates off n5
where their wires leave stage one's two rows, so each gate floats with its strap and its row's
wire to the port. The plan asks for the cut at the gate contact itself, which would leave only
the gate and its bar. In the netlist that signoff extracted from the faulted layout for the
fault's run of 2026-12-26, neither stub has any capacitance to n5. The pfet stub couples
0.52 fF to vring, 0.35 fF to vctrl and 0.27 fF to n1, and the nfet stub 0.51 fF to vss and
0.26 fF to n1. With the fault LVS finds n5 split (fault open_feedback_lvs, caught), and every
start prints its window at all 21 corners. The fault open_feedback_startup still cannot be
judged, because the clean ring misses the startup row at five corners itself, so it stands on
signoff/pending.

## Status after extraction

`signoff run signoff/ring5.toml` of 2026-12-26 on the work tree of commit
9fb9bc0 (every bench at all 21 corners on the netlist extracted with wire resistance, the fmax
bench over 30 samples at tt, pnoise at tt, and the three faults) took 31 min 34 s of wall time
and 109 CPU minutes on six cores (taskset); the spec check took 679 s and the faults 1213 s.
In `.ci/run` on a clean clone of commit 2e26130 held to two cores, the same configuration took
the spec check 1875 s and the faults 2356 s, 70.5 minutes against the plan's 30, and the whole
run 73 min 32 s. The figures were these:

| Row | Extracted | Where | Schematic | Limit |
|---|---|---|---|---|
| fmax_slow | 489.9 MHz, missed | ss, 1.62 V, 125 °C | 1688 MHz | at least 500 MHz |
| no_stall | 0 points | every corner | 0 | 0 |
| tuning_ratio | 1.681 | ss, 1.98 V, 125 °C | 1.684 | at least 1.5 |
| rising | 0.678 MHz, missed | sf, 1.62 V, −40 °C | 1.58 MHz | at least 1 MHz |
| ring_current | 147 uA | ff, 1.98 V, −40 °C | 165 uA | at most 400 uA |
| duty_low | 42.34 % | sf, 1.62 V, −40 °C | 42.34 % | at least 40 % |
| duty_high | 58.80 % | ff, 1.62 V, 125 °C | 57.19 % | at most 60 % |
| area | 1310 um² | | | at most 1600 um² |
| startup | the 80 ns window, missed | the five 1.62 V, −40 °C corners | 14.94 ns | at most 20 ns |
| freq_agreement | 0.012 % | ss, 1.62 V, −40 °C | 0.013 % | at most 0.1 % |
| hand_estimate | 0.985 to 1.144 | sf, 1.98 V, −40 °C and ff, 1.62 V, 125 °C | 1.28 to 1.63 | within a factor of 2 |
| duty_low_mc, duty_high_mc | 45.49 % and 52.18 % | tt, over 30 samples | 42.32 % and 53.06 % | 40 % to 60 % |

The stretch rows gave mc_spread 0.98 % (met), phase_noise −95.12 dBc/Hz at the slower
extracted fmax point (met), supply_pushing 75.3 %/V to 253.1 %/V (missed) and rising_fine_hi
0.0014 MHz at sf, 1.62 V, −40 °C (missed). With the wiring in its estimate the hand bench now
lands within 15 % of the simulated frequency at every corner.

Three rows miss, each because the wiring slows the whole ring by a factor of 3.5. fmax_slow
misses by 2 %. The ring runs at 27 MHz at its lowest point at sf, 1.62 V, −40 °C, where the
start at that point cannot show five cycles within its 80 ns window, and the rising row's top
step is carried by P2's subthreshold current there. They stand on signoff/pending with these
figures.

One scratch study on this layout, outside the repository, made the header, P1, P2, N1 and the
inverter 1.5 times wider and ran the tune and start-up benches on the extracted netlist at six
key corners (`signoff sim`, 2026-12-26). fmax at ss, 1.62 V, 125 °C rose to 628 MHz, the rising
row to 1.10 MHz at sf, 1.62 V, −40 °C, the ratio stayed at 1.69 and the duty cycle within
46.3 % to 57.6 %, with 211 uA of ring current at ff, 1.98 V, −40 °C. The start at (vctrl_lo,
vfine_hi) still printed its window at four of the five 1.62 V, −40 °C corners, and took
21.7 ns at fs. There the lowest point runs near 30 MHz, and at such a frequency the first
full cycle alone takes longer than 20 ns, so the start-up row asks for a lowest point above
about 75 MHz at 1.62 V and −40 °C. With one pfet header the ratio at sf, 1.62 V, −40 °C is
about nine times that at ss, 1.98 V, 125 °C (14.7 against 1.68 after extraction) (see "Tuning ratio"), so wider devices alone cannot give
both.

## Status on the schematic

`signoff run signoff/ring5.toml` of 2026-12-25 on the work tree that became commit 5a61aa8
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
know its process corner, so each point first runs a probe transient of 30 ns at a 20 ps step
for its own period T (200 ns at 50 ps for a slow point), and the measured transient then
covers 6 settling periods and 20 rising crossings with 4 T to spare (30 T) at a step of
2 T / 150. The deck's .meas takes the first and the
20th rising crossing of vddo/2 after settling, and writes the waveform, the crossings and its
frequency. rosca/ring/measure.py reads them, fits a line to exactly those 20 crossings, takes
the duty cycle from the falling crossings between them and the ring current over the same whole
periods, counts a point with too few crossings as stalled, and prints a ratio of 0 when any
point stalled. It also takes the vddo current at the fmax point over the same periods, with its
sign, since the output stage hands a little charge back to vddo on some edges. The sweeps step
by the deck's parameter sweep_step, 0.1 V unless set, and `make characterise` sets 0.02 V. The
fmax bench runs the fmax point alone for the mismatch samples.

The startup bench starts the ring four times in one ngspice process. Three starts ramp vdd and
vddo from 0 V to the corner's supply in 1 ns, at (vctrl_lo, vfine 0), (vctrl_hi, vfine 0) and
(vctrl_lo, vfine_hi). The fourth holds both supplies and vfine at vdd through the operating
point, where every ring node sits at a vring of a few hundred millivolts at most, and then
drops vfine to 0 in 100 ps. The ring gets no initial condition here, so it has to leave its balanced point by itself.
Each start runs 40 ns at an 8 ps step, but the start at (vctrl_lo, vfine_hi) runs 80 ns, because
the schematic ring runs near 100 MHz at that point at sf, 1.62 V, −40 °C and five cycles after a
start at the 20 ns limit would not fit in 40 ns. rosca/ring/startup.py cuts out into phases at vddo/2 and
counts a cycle when a low phase reaches 10 % of vddo and the following high phase 90 %. Each
start is timed to the rise through 90 % of the first cycle that four more follow, and a start
that never gets there counts as its whole window, so a dead ring fails the row instead of
voiding the run.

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
trrandom, `python -m rosca.ring.pnoise --corner tt_1v80_27c` on the present sizes (2026-12-25)
gave these figures, seed 1 twice:

| Seed | 1 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | −86.463 | −86.463 | −86.293 | −86.690 | −85.989 | −85.642 |
| period jitter (fs) | 612.8 | 612.8 | 534.0 | 588.5 | 570.6 | 580.0 |

The row judges seed 1, which signoff sets at the typical corner, and the signoff run printed
the same −86.463 dBc/Hz. Over the five seeds the figure spreads from −86.69 to −85.64 dBc/Hz,
a mean of −86.22 and a sigma of 0.41 dB.

`make characterise` runs what stays out of CI, at most three ngspice processes at once unless
JOBS says otherwise: the spectral phase-noise run (`python3 -m rosca.ring.pnoise --spectral`,
10 us at tt, about 1500 CPU seconds), the three sweeps of the tune bench at 0.02 V steps (STEP)
at six corners, and
the fmax point at 1.62 V from −40 °C to 125 °C in 20 °C steps at ss and ff and with each locked
corner's res and cap setting swapped. It writes doc/ring5-characterisation.md, which names its
run and lists every point that misses a row. Its rising check applies the 1 MHz step at the
finer 0.02 V pitch, five times stricter in slope than the row itself.

The run of `make characterise JOBS=4` of 2026-12-25 22:13 UTC at commit acf7481 (the present
sizes) took 29.5 minutes of wall time. It found no stall and no duty cycle outside 40 % to 60 %
at any point of the 0.02 V sweeps at its six corners, and none between the locked corners at
1.62 V. The res and cap corners change nothing on the schematic. Its spectral phase noise at
tt is −86.76 dBc/Hz at 1 MHz, 0.3 dB from the −86.46 dBc/Hz of the jitter figure with seed 1.
At the finer pitch the coarse curve at sf, 1.62 V, −40 °C rises by less than 1 MHz a step above
0.50 V (0.11 MHz from 0.58 V to 0.60 V), which the rising row at its 0.1 V pitch does not see,
and the vctrl sweep at vfine_hi is flat above 0.22 V at sf and 0.42 V at fs, 1.62 V, −40 °C.
The run's own report step could not find the sweeps, because signoff names a run that `--at`
sets after the corner and the setting. The reader was mended in commit 0fa1043, and the report was written
again by it from the same run's record.

## Checks of the measurements

| Check | How | Result |
|---|---|---|
| frequency, duty, stalls, worst-of | tests/test_measure.py on synthetic waveforms: unequal edges in both senses, a slow start, stalls, points in two orders, missing and garbled files | pass |
| hand estimate | tests/test_ring.py, the estimate against the fmax deck at tt | 1.82 |
| ring current | tests/test_ring.py, the fmax point at tt against C·V·f from the estimate's stage capacitances | missed, listed: 115 uA against 50.5 uA, because P2 still conducts at the fmax point and draws a fight current through N1 for half of every cycle, which C·V·f leaves out |
| mismatch spread | `scripts/crosscheck_ring.py --compare 0.01998542`: 200 independent fingers of each ring device size at tt with mismatch, seed 7, their current spreads weighted by each edge's share of the period | 2.19 % against the 2.00 % that signoff printed over its 30 samples, a ratio of 0.91 |
| vddo current | `scripts/crosscheck_buffer.py` at tt on the present sizes: the pfet currents from vddo summed, against the vddo current of the same transient and the tune bench's iddo_fmax_ua; and the mirror ratio times the pair's average current | the branches sum to 236.5 uA against 234.3 uA (+0.9 %), and the tune bench printed 234.29 uA; the mirror ratio times the pair's current gives 186.1 uA, −20.6 %, a listed miss (see "Output stage") |
| vddo current reader | tests/test_measure.py: currents that follow out between two levels, in both orders and at 25 % and 50 % duty, and one that runs back into vddo while out is low; a missing column, a nan and a short line | pass |
| noise source scaling | tests/test_pnoise.py: a trrandom source sized to 4kT/R on 1 kOhm, its spectrum against 4kTR, and the same source run twice with one seed and once with another | 0.98 to 1.02 of 4kTR from 0.19 GHz to 9.6 GHz with seeds 1, 2 and 3 (2026-12-25); the same seed gives the same waveform, another seed another |
| hand bench on an extracted netlist | tests/test_hand.py: sizes from the sizing data, each stage's wiring from a netlist in Magic's form with pieces of nets, wire resistors and known capacitances, damaged netlists | pass; the hand_estimate row after extraction lands at 0.985 to 1.144 |
| phase-noise seed | `python -m rosca.ring.pnoise --corner tt_1v80_27c` twice with seed 1, once each with seeds 2 to 5 | −86.463 dBc/Hz both times with seed 1; see "How the benches measure" |

The first three were run on 2026-12-25 on the sizes of commit 3d16e51, before the output stage
changed, and the next four on the present sizes. The following were run on 2026-12-25 on the sizes of commit c01640d, with the old
output stage, and have not been repeated on the new one.

| Check | How | Result |
|---|---|---|
| start-up time, worst-of | tests/test_startup.py on synthetic waveforms (a late start in both orders, a missing fifth cycle, peaks at 89 % and 91 %, lows at 11 % and 9 %, damaged files), and the deck in ngspice at tt on a ring with stage one's input cut | pass; the cut ring gives the 40 ns window at all four starts |
| supply pushing | `scripts/crosscheck_push.py`: two separate fmax runs (`signoff sim ... fmax --samples 0 --at vdd=...`) against the push bench | 100.3319 against 100.3320 %/V at tt, 201.7852 against 201.7850 %/V at sf, 1.62 V, −40 °C |
| trnoise scaling | tests/test_pnoise.py as it was then: trnoise sized to 4kT/R on 1 kOhm, its spectrum against 4kTR | 0.97 to 1.05 of 4kTR from 0.19 GHz to 9.6 GHz over three runs |
| phase noise, spectrum | `python3 -m rosca.ring.pnoise --spectral --corner tt_1v80_27c`, two runs of 10 us: Hann window, carrier integrated within 0.5 MHz, sidebands from 0.5 MHz to 16 MHz scaled by offset squared | −88.66 and −88.24 dBc/Hz, within 0.6 dB of the mean of twelve 200-cycle jitter runs (−88.13) |
| phase noise, closed form | `scripts/crosscheck_pnoise.py`: Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", single-ended ring, η = 0.75, 207.7 uW and 1.735 V swing from the same run, Vchar = 8kT·I/S of N1 and P1 while they drive | −88.8 dBc/Hz, 0.7 dB from the jitter figure; with the paper's ΔV at half the supply, −82.0 dBc/Hz, 7 dB off |
| hand bench | tests/test_hand.py as it was then: sizes read back from the netlist, extracted capacitors on their stages, the ratio's sense in both orders, damaged netlists and crossings | pass |

Before the layout, the whole ring configuration on the schematic (`signoff run signoff/ring5.toml`: tune,
startup, push and hand at 21 corners, fmax over 30 samples, pnoise at tt and the quartered-pfet
fault) took 16 min 43 s of wall time and 30.5 CPU minutes held to two cores with taskset, on a
clean clone at commit e0883ae on 2026-12-25. The spec check took 618 s of that and the fault
384 s. The budget is 30 minutes on two cores, and the extracted netlist will take longer.
