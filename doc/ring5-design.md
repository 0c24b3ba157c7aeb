# Ring oscillator design

The ring is five stages after "VCO Design using NAND Gate for Low Power Application". Stages
one to four are three-transistor NAND cells: P1 and N1 take the ring signal, and P2, in
parallel with P1, takes the coarse control vctrl and fights N1 on every falling edge, so the
frequency rises with vctrl. Stage five is an inverter. A pfet header from vdd to the ring's
supply vring takes the fine control vfine on its gate, and the pfet wells of the ring sit on
vring. The first buffer stage runs on vring, and a cross-coupled level shifter hands the clock
to two inverters on vddo, which drive the output.

| Pin | Function |
|---|---|
| vdd | ring supply, through the header |
| vddo | output buffer supply |
| vss | ground |
| vctrl | coarse control, 0 V to 0.6 V |
| vfine | fine control on the header gate, 0 V to 0.4 V |
| out | buffered clock on vddo |

This note covers the schematic only. The layout is not drawn yet, so every row of the
specification is judged on the schematic netlist (build/spice/ring5.spice), and several are
not met yet.

## Sizes

The sizes are the starting point of the schematic exploration made before the design, written
by rosca/ring/sizing.py to rosca/ring/ring5_sizes.json, which the netlist reads. Every finger is
at least 0.42 um wide, and the inverter pfet has four fingers, so that a quarter of it can still
be drawn.

| Group | Device | Finger W / L (um) | Fingers |
|---|---|---|---|
| header | pfet | 1.5 / 0.3 | 2 |
| P1 | pfet | 1.0 / 0.15 | 2 |
| P2 | pfet | 0.5 / 0.15 | 1 |
| N1 | nfet | 0.5 / 0.15 | 1 |
| inverter | pfet / nfet | 0.42 / 0.15 | 4 / 2 |
| first buffer stage | pfet / nfet | 0.42 / 0.15 | 2 / 1 |
| level shifter | nfet / pfet | 1.0 / 0.15 and 0.42 / 0.15 | 1 / 1 a side |
| vddo inverters | pfet / nfet | 0.42 / 0.15 then 1.0 / 0.15 | 2 / 1 then 3 / 2 |

## Hand estimate

rosca/ring/sizing.py estimates the frequency as the reference paper does (section II), with
t_d = C·V/(2·I) for each edge and f = 1/(2·N·t_d). It simulates single devices at their
operating points in ngspice against a sweep of vring. Each edge is driven by the effective
current (I_H + I_L)/2 of its switching device, because that device's own input is mid-edge, less
P2's current on a falling NAND edge. The load of a stage is the gate capacitance of the next
stage averaged over on and off, its own drain capacitance, and each gate-drain capacitance once
more for the Miller effect. vring is where the header carries the ring's average current C·V·f.

The same module holds two budgets at every corner (`python -m rosca.ring.sizing --report
signoff/ring5.limits.toml`): the estimated ratio of the fmax point to the lower of (vctrl_lo,
vfine 0) and (vctrl_lo, vfine_hi), against 1.5 with 10 % margin, and the stall margin at
(vctrl_lo, vfine_hi), the share by which N1's effective current exceeds P2's, against 0.2.

The table sets the estimate of 2026-12-25 beside the simulated fmax of `signoff run
signoff/ring5.toml` of 2026-12-25 at commit 3d16e51. The estimate runs 1.4 to 1.9 times
high, inside the factor of 2 that the hand_estimate row allows but always on the high side, so
some load or some loss of drive is still missing from it. Its budgets disagree with simulation
in places: the estimated ratio is short at 1.98 V and −40 °C, where the simulated one is 1.67 to
1.76, and the stall margin is negative at fs and 125 °C, where the ring runs.

| Corner | Estimate (MHz) | Simulated (MHz) | Estimate over simulated | Estimated ratio | Stall margin | Simulated ratio |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 4608 | 2538 | 1.82 | 1.78 | 0.32 | 1.93 |
| tt_1v62_m40c | 3453 | 2035 | 1.70 | 2.68 | 0.64 | 4.49 |
| tt_1v62_125c | 3933 | 2068 | 1.90 | 3.26 | 0.14 | 2.05 |
| tt_1v98_m40c | 5377 | 3119 | 1.72 | 1.45 | 0.43 | 1.68 |
| tt_1v98_125c | 5077 | 2773 | 1.83 | 2.30 | 0.19 | 1.40 |
| ss_1v62_m40c | 2951 | 1674 | 1.76 | 3.02 | 0.69 | 4.69 |
| ss_1v62_125c | 3261 | 1713 | 1.90 | 3.72 | 0.12 | 2.07 |
| ss_1v98_m40c | 4599 | 2657 | 1.73 | 1.45 | 0.44 | 1.67 |
| ss_1v98_125c | 4267 | 2336 | 1.83 | 2.53 | 0.17 | 1.41 |
| ff_1v62_m40c | 4006 | 2427 | 1.65 | 2.57 | 0.56 | 4.39 |
| ff_1v62_125c | 4550 | 2439 | 1.87 | 3.08 | 0.15 | 2.01 |
| ff_1v98_m40c | 6079 | 3606 | 1.69 | 1.46 | 0.42 | 1.69 |
| ff_1v98_125c | 5763 | 3229 | 1.78 | 2.10 | 0.21 | 1.39 |
| sf_1v62_m40c | 2992 | 1865 | 1.60 | 4.56 | 0.93 | 6.56 |
| sf_1v62_125c | 4066 | 2142 | 1.90 | 1.56 | 0.49 | 2.06 |
| sf_1v98_m40c | 5005 | 3052 | 1.64 | 1.29 | 0.69 | 1.76 |
| sf_1v98_125c | 5547 | 2884 | 1.92 | 1.39 | 0.44 | 1.41 |
| fs_1v62_m40c | 3564 | 2019 | 1.77 | 4.17 | 0.11 | 0 (two points stall) |
| fs_1v62_125c | 3060 | 1887 | 1.62 | 0.00 | -0.23 | 1.89 |
| fs_1v98_m40c | 5106 | 3028 | 1.69 | 2.92 | 0.15 | 1.68 |
| fs_1v98_125c | 3648 | 2582 | 1.41 | 0.00 | -0.07 | 1.37 |

## Tuning plane

From the same run. Every sweep rises at these three corners.

At tt, 1.8 V and 27 °C (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 2114 | 2210 | 2297 | 2374 | 2440 | 2495 | 2538 |
| vfine 0.4 V | 1317 | 1463 | 1592 | 1703 | 1794 | 1862 | 1907 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 2114 | 2001 | 1845 | 1618 | 1317 |

At ss, 1.62 V and 125 °C (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 1359 | 1438 | 1512 | 1576 | 1632 | 1677 | 1713 |
| vfine 0.4 V | 829 | 948 | 1056 | 1147 | 1222 | 1279 | 1317 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 1359 | 1284 | 1183 | 1037 | 829 |

At ff, 1.98 V and −40 °C (MHz):
| vctrl (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|---|---|
| vfine 0 V | 3148 | 3248 | 3339 | 3421 | 3493 | 3555 | 3606 |
| vfine 0.4 V | 2138 | 2304 | 2453 | 2584 | 2697 | 2789 | 2859 |
| vfine (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 |
| vctrl 0 V | 3148 | 3003 | 2804 | 2518 | 2138 |

## Status on the schematic

These rows hold at every corner: fmax_slow (1713 MHz at ss, 1.62 V, 125 °C), rising (2.4 MHz
at worst), ring_current (183 uA at ff, 1.98 V, −40 °C), freq_agreement (0.0083 % at worst),
duty_high_mc and the stretch row mc_spread (2.0 %). These do not, and stand on signoff/pending:

| Row | Worst | Where |
|---|---|---|
| no_stall | 2 points | fs, 1.62 V, −40 °C, at vctrl 0 V and vfine 0.4 V |
| tuning_ratio | 1.37 to 1.41 | the five 1.98 V, 125 °C corners (and 0 where points stall) |
| duty_low | 29.98 % | fs, 1.62 V, 125 °C |
| duty_high | 70.15 % | sf, 1.62 V, −40 °C |
| duty_low_mc | 37.4 % | tt, sample 2 of 30 |

The stalls at fs and −40 °C are not the ring's. At vfine 0.4 V every stage still swings on a
vring of 1.06 V, but the level shifter's nfet, driven from vring, cannot pull its node far
enough against the cross-coupled pfet on vddo (it stops at 0.82 V), so the latch never flips
and the output stands still. The duty cycle spreads most at the starved points of vfine 0.4 V,
where vring is lowest and the shifter slowest.

Seven sizings were tried on 2026-12-25 at eight key corners, each through the tune deck in plain
ngspice, in a scratch copy.

| Attempt | Change from the first sizes | Result |
|---|---|---|
| s1 | shifter nfets doubled, shifter pfets 0.5 um long | most points stall at the output |
| s2 | shifter nfets doubled | fs cold runs, sf cold stalls at 8 points; duty 33 % to 99 % |
| s3 | as s2, with ring devices 0.3 um long | fmax 746 MHz at ss and 125 °C; fs stalls; duty 18 % to 74 % |
| s4 | a pfet on each input in series with each cross-coupled pfet | the pull-up starves; duty 6 % to 45 % |
| s5 | as s4, with ring devices 0.3 um long | duty 13 % to 77 % |
| s6 | as s4, with the shifter's pfets and nfets doubled | sf cold stalls at 11 points |
| s7 | as s6, with ring devices 0.3 um long and a doubled first stage | at all 21 corners: 5 stalls at fs and 125 °C, ratio 1.37 to 1.47 at four 1.98 V, 125 °C corners, duty 26 % to 89 % |

None is better than the first sizes at every corner, so the first sizes stand. Two directions
are left. The duty cycle needs an output stage whose edges do not depend on vring, such as a
divider by two on vddo, which gives 50 % whatever the ring's edges but changes the planned buffer
and so needs a design review first. The ratio at 1.98 V and 125 °C needs a header that
starves harder at high supply, which the stall margin at fs and −40 °C limits.

## How the benches measure

The tune bench runs the three sweeps, 19 points, in one ngspice process a corner. A deck cannot
know its process corner, so each point first runs a short probe transient for its own period T,
and the measured transient then covers three settling periods and 20 rising crossings at half
the probed frequency (46 T) at a step of 2 T / 150. The deck's .meas takes the first and the
20th rising crossing of vddo/2 after settling, and writes the waveform, the crossings and its
frequency. rosca/ring/measure.py reads them, fits a line to exactly those 20 crossings, takes
the duty cycle from the falling crossings between them and the ring current over the same whole
periods, counts a point with too few crossings as stalled, and prints a ratio of 0 when any
point stalled. The fmax bench runs the fmax point alone for the mismatch samples.

## Checks of the measurements

| Check | How | Result |
|---|---|---|
| frequency, duty, stalls, worst-of | tests/test_measure.py on synthetic waveforms: unequal edges in both senses, a slow start, stalls, points in two orders, missing and garbled files | pass |
| hand estimate | tests/test_ring.py, the estimate against the fmax deck at tt | 1.82 |
| ring current | tests/test_ring.py, the fmax point at tt against C·V·f from the estimate's stage capacitances | missed, listed: 115 uA against 50.5 uA, because P2 still conducts at the fmax point and draws a fight current through N1 for half of every cycle, which C·V·f leaves out |
| mismatch spread | `scripts/crosscheck_ring.py --compare 0.01998542`: 200 independent fingers of each ring device size at tt with mismatch, seed 7, their current spreads weighted by each edge's share of the period | 2.19 % against the 2.00 % that signoff printed over its 30 samples, a ratio of 0.91 |

Each was run on 2026-12-25 on the sizes of commit 3d16e51.

The ring's schematic run, tune at 21 corners and fmax over 30 samples, took 92 s wall and
10 CPU minutes on the 8-core development machine on 2026-12-25.
