Design review
=============

Each row below is a case in which the design as first drawn up would have failed, the fix
that is now part of the design, and the test or signoff run that covers it. R1 to R13 were
found before any design work, R14 to R17 when the primitives gained benches of their own, and
O1 to O9 when the ring's output stage was changed from a vring buffer and a cross-coupled level
shifter to an nfet pair with a mirror load on vddo. R18 to R24 were found when the ring's plan
gained that output stage, a layout plan, the open-feedback fault and the views, R25 to R30
when the sample-and-hold gained its plan and its locked specification, and L1 to L9 when the
ring's header became a low-threshold pfet and its stage devices were doubled against the wiring
of the first layout. L1 to L9 come from a review that saw the requirements, the plan and the
change alone, partly from its own stand-in simulation. R31 to R34 were found when the plan
changed the ring's layout to a standard-cell row on standard devices, and S1 to S6 while that
row was drawn and run through signoff.
A row whose part is not built yet (the ring's views, the sample-and-hold) names the part that
will carry the check. The sample-and-hold is specified but not built, so
R25 to R30 are all open.

.. list-table::
   :header-rows: 1
   :widths: 15 27 8 27 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Row-end dummies short the strip they share
     - A mirror drawn ``dABBAd`` with a common source has the drain of A on both end strips. Dummies
       tied to vss would short the diode node to ground, and the first sweep case would fail LVS.
       In the ring, a pfet dummy on vdd would bypass the header.
     - High
     - A dummy's gate is placed on the off rail of its type (vss for an nfet, the well supply for
       a pfet), and both of its diffusion sides sit on the net of the strip it shares, so no
       signal net is tied to a rail. Where devices share no source net, the row is broken by a
       diffusion gap instead. The dummy connection is built in rosca/mos.py, where every dummy
       shares a source strip. LVS keeps the dummies. The netlist lists them, and netgen matches
       them with the extracted dummies after parallel fingers are merged.
     - The connectivity tests in tests/test_connectivity.py, which extract the written GDS with
       klayout.db and find every dummy gate on the ring's net with both sides on the source
       net, for rows and for the mirror and pair cells. LVS of every case of the primitive sweep
       (``signoff run signoff/primitives.toml``), where netgen matches the dummies of rows and
       pairs (gate on the rail, both sides on the source strip) and drops those of the mirrors,
       whose four terminals all sit on the rail, as shorted devices in both netlists.
   * - R2. Single-finger interdigitation cannot be drawn
     - In ``ABAB`` with shared strips, the first B finger has source on both sides and no drain.
       The smallest drawable row then misses an interdigitation tolerance of one finger pitch,
       and a planted swap of ``ABBA`` to ``BABA`` cannot be drawn either.
     - Medium
     - Patterns are written in units of two fingers (source, drain, source), interdigitation is
       held to one unit pitch, and the planted swap exchanges whole units. rosca/placement.py
       writes the patterns in two-finger units, and the row generator draws them.
     - tests/test_placement.py (every common-centroid pattern puts each device at the centre,
       interdigitated centroids lie within one unit), tests/test_centroid.py (5 nm passes and
       10 nm fails, one unit pitch passes and 5 nm more fails), the centroid check on every
       matched case in ``make test``, and the swap_units fault of
       ``signoff run signoff/primitives.toml``, which draws ``BABA`` for ``ABBA`` and is caught
       by the centroid check.
   * - R3. The router's pitch ignores via and contact pads
     - With a met1 pitch of 0.28 um, a via1 pad (0.26 um by 0.32 um) lies 0.08 um from a wire on
       the next track against 0.14 um of m1.2. Two via1 cuts on neighbouring tracks are 0.13 um
       apart against 0.17 um of via.2.
     - High
     - The track pitch is the widest landing pad on the layer plus the layer's spacing (about
       0.40 um on met1). Every shape already drawn is grown by the spacing before grid cells are
       marked blocked.
     - The sweep case nfet_route_bus, whose seventeen straps each drop a via1 on a track of
       their own at the 0.40 um pitch and whose sixteen nets leave on neighbouring met1 and met2
       tracks, passes drc in ``signoff run signoff/primitives.toml``.
       tests/test_router.py holds the pitch to the pad plus the spacing, refuses tracks at
       0.395 um, and blocks a wire 135 nm from a drawn shape but not one 140 nm from it.
   * - R4. The lowest point of the control plane stalls
     - Schematic sweeps of a first sizing stall at vctrl = 0 V at ss and fs with 1.62 V, even
       with the header fully on. The fine curve, one start and the fmin of the ratio all sit at
       that point.
     - High
     - Sizing holds a stall margin at (vctrl_lo, vfine_hi) at ss and fs with 1.62 V. Every sweep
       point must oscillate, and a start at that point is added to the start-up bench.
     - The no_stall row of ``signoff run signoff/ring5.toml``, whose tune bench counts every
       point that stops (no point stalls at any corner after extraction, 2026-12-26). The stall
       margin of rosca/ring/sizing.py (``--report``). The start at (vctrl_lo, vfine_hi) in the
       start-up bench, benches/ring5/startup.sp.
   * - R5. Fixed-length transients void the slow points
     - At the specification's own limits (fmax of 500 MHz and a ratio of 1.5), fmin is 333 MHz
       and 19 periods take 57 ns of a 60 ns window. One failed .meas voids the whole run, and a
       stall reported as 0 Hz would pass as an infinite ratio.
     - High
     - Transients are sized in periods from half the hand-estimated frequency. Every point prints
       a number, stalled points are counted, and any stall forces the printed ratio to 0.
     - tests/test_measure.py (a stalled waveform is counted and prints a ratio of 0, a window
       with too few crossings is a stall), and the tune bench at fs_1v62_m40c, which printed
       two stalled points and a ratio of 0 instead of voiding the run. Each point's transient
       is sized from a probe run of its own period, because a deck cannot know its process
       corner.
   * - R6. The open-feedback fault would crash instead of failing
     - With the loop cut, no start reaches a fifth cycle. Every start measurement fails and the
       run is voided, which counts as no catch.
     - High
     - A start that never completes prints the length of its window as startup_ns, so a dead
       ring fails the row instead of voiding the run.
     - Not built yet. The open-feedback fault entries for lvs and spec:startup in the ring
       signoff will cover it.
   * - R7. A quartered inverter pfet leaves the model's range
     - A quarter of 0.84 um is 0.21 um, below the 0.42 um minimum of every pfet_01v8 bin, and
       ngspice stops. The fault could not name "duty_low or duty_high" in one entry either.
     - High
     - The inverter pfet is drawn with a multiple of four fingers of at least 0.42 um each, and
       the fault patch divides the finger count. Sizing rejects a finger narrower than the model
       minimum, and the fault names the one duty row it breaks.
     - tests/test_ring.py refuses a 0.41 um finger and an inverter pfet of six fingers. The
       quarter_inverter_pfet fault of ``signoff run signoff/ring5.toml``, which fails
       duty_low.
   * - R8. The buffer switches at vddo/2 on a swing that reaches only vring
     - At ss, 1.62 V and −40 °C with vfine at 0.4 V, vring falls to about 1.0 V to 1.14 V. The
       buffer then trips at 71 % to 81 % of the swing, and the duty cycle falls to 34 % to 40 %.
     - High
     - The first buffer stage runs on vring, and a cross-coupled level shifter hands the clock to
       the inverter chain on vddo.
     - The duty_low and duty_high rows at every corner over the three sweeps in
       ``signoff run signoff/ring5.toml``. On the first sizes they are missed (29.98 % and
       70.15 %) and pending, with the attempts recorded in doc/ring5-design.md.
   * - R9. The header flattens the coarse curve at vfine_hi
     - With vring near 1.14 V, P2 conducts only below about 0.34 V of vctrl. The curve at
       vfine_hi is then flat from 0.35 V to 0.6 V, and no figure measured it.
     - Medium
     - The vctrl sweep is repeated at vfine_hi and its smallest step is printed as a stretch row.
       The n-wells of the ring's pfets sit on vring.
     - tests/test_ring.py holds every ring pfet's well on vring, and the rising_fine_hi
       stretch row is measured at every corner.
   * - R10. Coarse and fine ratios pull against each other across corners
     - At ff with 1.98 V, a header gives a fine ratio of only 1.08 to 1.17, while the same header
       eats the coarse headroom at ss, 1.62 V and −40 °C.
     - Medium
     - Sizing holds a budget on the coarse ratio times the fine ratio at every corner and closes
       those two corners first. A long header that acts as a current source is one way to meet
       it.
     - The ratio budget of rosca/ring/sizing.py (``--report``) and the tuning_ratio row, which
       is missed at the five 1.98 V, 125 °C corners on the first sizes and pending.
   * - R11. The two frequency methods used different windows
     - A fit over every crossing, start-up included, moved the frequency by 0.28 % against a
       0.1 % row.
     - High
     - The zero-crossing fit uses exactly the crossings that .meas used.
     - tests/test_measure.py (a waveform with a slow start), and the freq_agreement row,
       met on the schematic at 0.0083 % at worst.
   * - R12. The ring's signoff time breaks the CI budget
     - Twenty-one corners of 18 transients of 60 ns, with pushing, start-up, the hand estimate,
       mismatch and the rerun for the duty fault, come to about 4,500 CPU seconds. That is
       37 minutes on 2 cores.
     - High
     - Transients are sized in periods (about a fifth of the cost), all points of a corner run in
       one ngspice process, sweeps use 0.1 V steps, and the time of the first extracted run is
       recorded.
     - The ring's schematic run (tune at 21 corners and fmax over 30 samples) took 92 s wall
       and 10 CPU minutes on the 8-core development machine on 2026-12-25, so about 5 minutes
       on 2 cores. The first extracted run is not made yet.
   * - R13. A spectral phase-noise run cannot fit in CI
     - Reading L(1 MHz) from a spectrum needs a 10 us record, which takes about 830 CPU seconds at
       schematic speed and more when extracted.
     - High
     - CI estimates phase noise from the period jitter over about 200 cycles at the typical
       corner. The spectral run stays in ``make characterise`` and is compared once with the
       jitter figure.
     - Not built yet. That one comparison, made from ``make characterise``, will cover it.
   * - R14. Rows without a supply are refused
     - With vdd set at every corner, signoff refuses a deck that never uses {vdd}. The MiM bank
       has no supply, and a pair with every node held by ideal sources would not use it either,
       so each of their rows would error.
     - High
     - The pair's drains sit at vdd − vload, and each MiM row gives the reason that the bank has
       no supply.
     - The mirror and pair benches (benches/primitives/) feed the cells from {vdd}, the pair's
       drains at vdd − vload, and ``signoff run signoff/primitives.toml`` of 2026-12-25 at
       commit 8b0cda4 judged all nine of their rows at every corner. The MiM bank's bench has
       no supply, and its rows carry that reason in the limits file. The run of 2026-12-25 at
       commit 9cc8598 judged all twelve rows and ended SIGNOFF PASS.
   * - R15. Multi-finger instances break the models, nominal as well as mismatch
     - At tt, an nfet_01v8 with w = 4, l = 1 and nf = 4 stops ngspice on a BSIM check of Dsub,
       and the pfet of the same size solves to a drain at −6198 V. Our netlists were written
       with nf, so a schematic run of a primitive, or the ring's sizing run, could crash or print
       nonsense.
     - High
     - Every netlist lists one transistor line a finger, with no nf and no m, as Magic extracts
       the layout. LVS merges the parallel fingers.
     - tests/test_spice.py simulates the written netlist of four 1 um by 1 um fingers of each
       device, diode-connected at tt, with and without the kit's ``ngbehavior=hsa`` setting, and
       holds the diode voltage to that of one finger at a quarter of the current. It failed on
       the netlists written with nf when run without that setting. LVS of every case of the
       primitive sweep passes on the new netlists.
   * - R16. Ideal sources hide headroom
     - A pfet 1:4 mirror of 0.5 um by 4 um fingers spreads only 0.45 %, but its diode sits at
       −0.40 V at ss, 1.62 V and −40 °C, and the copy row still prints 0 %. The pair at
       vcm = 0.9 V leaves 0.09 V on its common source at the same corner.
     - High
     - Headroom rows at every corner (0.2 V across the mirror's reference source and 0.2 V on
       the pair's common source), with vcm = 1.0 V.
     - The rows mirror_n_headroom, mirror_p_headroom and pair_tail, judged at every corner in
       the same run: worst 0.676 V, 0.236 V (ss, 1.62 V, −40 °C) and 0.241 V (the same
       corner).
   * - R17. The copy-error and offset rows cannot fail with capacitance-only extraction
     - With no wire resistance, identical fingers give exactly zero, so a resistive source strap
       that costs several percent would pass a row of ±0.2 %.
     - Medium
     - The mirrors and the pair are extracted with wire resistance (parasitics = "rc"). The MiM
       bank keeps capacitance only.
     - The three cells are extracted with "rc" in signoff/primitives.toml. With
       tests/faults/narrow_source_strap.patch in a scratch clone, which hangs the source strap
       under the diffusion so that every source current runs the length of its strip's li1,
       mirror_p_copy missed at all five corners (0.208 % to 0.277 %), mirror_n_copy at three
       (0.168 % to 0.262 %) and pair_offset at all five (−0.102 mV to −0.103 mV), in
       ``signoff sim`` runs of 2026-12-25 on the routed rows with straps. An earlier form of
       the patch, on the met3 source bus that the straps replaced, gave 0.209 % to 0.282 %
       for mirror_p, and that layout extracted with capacitance only printed 1.3e-10 %.
   * - R18. The open-feedback fault can keep oscillating
     - The cut gate net has no DC path, and the supply ramp leaves it close to stage one's
       switching point. A stand-in five-stage inverter ring with that net open and 0.2 fF to n5
       ran at 1.85 GHz at tt, so spec:startup would pass and the fault would escape. Its DC
       solve also failed under gmin and source stepping.
     - High
     - The layout cuts the wire at stage one's gate contact, so only the gate stub floats, and
       n5's metal is kept away from the stub. The design note lists the stub's extracted
       coupling to n5. The start-up bench prints a figure for a floating gate, and the fault is
       run as soon as the first layout exists.
     - The faults open_feedback_lvs and open_feedback_startup of signoff/ring5.toml
       (tests/faults/open_feedback.patch), run on the first layout: LVS finds n5 split into the
       driven net and two floating stubs, and every start at all 21 corners prints its window,
       with the floating gates solved. The cut is made where stage one's gate wires leave their
       rows, not at the gate contact itself, so each stub holds the gate's strap and the row's
       wire to its port; the design note lists its coupling to n5.
       test_ring_with_its_feedback_cut_never_starts in tests/test_startup.py holds the same on
       the schematic.
   * - R19. The tuning ratio fails at 1.98 V and 125 °C
     - The committed sizes give 1.37 at ss, 1.98 V, 125 °C against 1.5. The hot pfet threshold
       (0.70 V to 0.77 V at L = 1 um) leaves the header a lever of only 1.46 to 1.50 at
       vfine_hi, while P2 keeps 0.7 V to 0.9 V of overdrive at vctrl_hi, so both controls are
       weakest at the same corners. Sizing had closed ff at 1.98 V and ss at 1.62 V, −40 °C
       first.
     - High
     - Sizing works on the five 1.98 V, 125 °C corners first, and its report tabulates the
       ratio budget, the stall margin and the header's saturation headroom at all 21 corners.
       The header is now 0.45 um long, N1 one 1.2 um finger and P2 0.6 um wide, chosen from
       eleven sizings of this round (doc/ring5-design.md, "Tuning ratio"). The slowest point
       then runs near 100 MHz at sf, 1.62 V, −40 °C, so the start there got an 80 ns window.
     - The tune bench at all 21 corners in ``signoff run signoff/ring5.toml`` on the
       schematic: 1.684 at ss, 1.98 V, 125 °C, with every other binding row met (2026-12-25,
       the sizes of commit 5a61aa8), and 1.681 there after extraction (2026-12-26).
   * - R20. The router refuses the rows that the ring needs
     - Short-channel pairs at L = 0.15 um to 0.5 um were refused ("cannot be reached, after 8
       rip-ups") in 40 of 90 probe cases and 3 of 30 random ones. At L = 0.15 um a contacted
       finger pitch is 0.43 um, so the strip pins drift off a track pitch of about 0.40 um.
     - High
     - The row generator wires its own source and drain strips and gate bars, with li1 on each
       strip and bar and one met1 strap a net, and hands the router one on-grid pin a strap. A
       device with an odd finger count is drawn with a row end whose outer strip is its drain.
       Every row that the ring uses is a case through signoff before the ring's layout starts,
       and sizing refuses a size that the row generator cannot draw.
     - The short-channel pair and mirror cases of the primitive sweep, at L from 0.15 um to
       0.5 um in all three placements, and the ring's row cases (names starting ``ring_``), each
       through DRC, LVS and extraction in ``signoff run signoff/primitives.toml``.
       tests/test_routed.py builds every pair and 1:4 mirror of both types and all three
       placements at five lengths from 0.15 um to 0.5 um and five widths from 0.42 um to 3 um
       (300 cells, none refused), and tests/test_connectivity.py extracts every routed case
       against its netlist. test_sizing_refuses_what_cannot_be_drawn in tests/test_ring.py
       refuses a P2 whose length differs from P1's and a finger off the grid.
   * - R21. The Verilog-A model as planned does not build or runs at a wrong frequency
     - OpenVAF has no $table_model ("'$table_model' was not found in the current scope"). An
       idt without an initial condition, run without uic, started at 5000 V, and a tanh-shaped
       VCO meant for 1.5 GHz ran at 424 MHz with no more than a warning.
     - High
     - The table is written into the model's source as constants with piecewise-linear
       interpolation, and the phase integrator is given an explicit initial condition
       (idt(x, 0)). The model's frequency is held within 0.1 % of its table before the 2 %
       comparison with the transistor-level ring.
     - Open. The ring's Verilog-A model is not built yet. A stand-alone test that drives the
       model with constant inputs and holds its frequency within 0.1 % of the table will cover
       it.
   * - R22. Capacitance-only extraction understates the wires
     - li1 is 12.8 ohm a square, so 10 um of minimum-width li1 comes to about 750 ohm, and one
       contact is 150 ohm to 585 ohm. That is 5 % to 30 % of a short-channel device's channel
       resistance, and an extraction without resistance leaves it out of fmax.
     - Medium
     - ring5 is extracted with wire resistance (parasitics = "rc"), and the design note records
       fmax at tt with and without wire resistance. Ring wires run on met1 and met2 between the
       rows, and inside a row each strip reaches its met1 strap through its licons and li1.
     - In part. ``signoff run signoff/ring5.toml`` judges every row on the netlist extracted
       with wire resistance, and scripts/ring_wiring.py gives fmax at tt with the resistors and
       with them shorted (doc/ring5-design.md, "Layout"). Not met: a strip of 0.42 um has one
       licon, and each strip meets its strap through one mcon, so "two contacts a strip" holds
       only for the wider rows. The row stays open for that.
   * - R23. The coarse range tops out on subthreshold current
     - At L = 0.15 um the pfet threshold is 0.95 V to 1.0 V at ss and sf, −40 °C, not 0.8 V.
       At sf, 1.62 V, −40 °C the last step of the tuning curve is then carried by P2's
       subthreshold current.
     - Low
     - The architecture's description of the ring's circuit now gives 0.95 V at ss and 1.0 V at
       sf. That step of the curve is the first one read after extraction.
     - The rising row at sf_1v62_m40c in ``signoff run signoff/ring5.toml``, met on the
       schematic at 1.58 MHz against 1 MHz with the sizes of commit 5a61aa8, and missed after
       extraction at 0.678 MHz (2026-12-26). The row stays open and pending.
   * - R24. The keeper skews the duty cycle at low vring
     - In a stand-in output stage at fs, 1.98 V, 125 °C with vring at 0.9 V, adding a keeper of
       0.42 um by 4 um raised the duty cycle from 54.7 % to 56.4 %.
     - Low
     - The keeper is long and narrow (0.42 um by 1 um in the committed sizes), and the duty rows
       are read first on the vfine_hi sweep at the hot 1.98 V corners.
     - The duty_low and duty_high rows of the tune bench, met on the schematic at 42.34 % and
       57.19 % with the sizes of commit 5a61aa8, and after extraction at 42.34 % (sf, 1.62 V,
       −40 °C) and 58.80 % (ff, 1.62 V, 125 °C) in ``signoff run signoff/ring5.toml`` of
       2026-12-26.
   * - R25. Held samples would be read while the switch still tracks
     - Each sample was to be read 5 ps before the sampling edge, which opens the switch, so every
       figure would judge a buffer in track. Charge injection, the signal-dependent turn-off and
       the bottom-plate kick all come later, and with zero differential input offset_mc would
       pass any imbalance.
     - High
     - A sample is read late in hold, 5 ps before the edge that starts the next track. The post
       step fails the run if either switch's gate is not below its source at a read instant.
     - Open. The sample-and-hold is not built yet. A test of the sample reader on a synthetic
       waveform whose track and hold values differ will cover it.
   * - R26. The bandwidth row cannot come from an AC analysis
     - At the DC operating point the boost capacitor is open and its top plate rests near vdd.
       The switch then has about 0.72 V of gate-source voltage at ss, 1.62 V, −40 °C, against a
       threshold near 0.75 V with body effect. An AC row would measure the circuit of the
       no-bootstrap fault, fail a good design at the slow corners and never tell the two apart.
     - High
     - After a few normal periods the clock is stopped in track and the differential input
       steps by 10 mV. The bandwidth is 1/(2πτ) of the fitted time constant, and it is compared
       once with R_on·C_H from sizing.
     - Open. The sample-and-hold is not built yet. The bandwidth bench and its one comparison
       with R_on·C_H will cover it.
   * - R27. The stress row was too loose and missed full scale and body bias
     - The kit's models of the 1.8 V devices hold to 1.95 V on gate-source and drain-source
       voltage, and to 0.3 V (nfet) and 0.1 V (pfet) of forward body bias. The row allowed
       2.2 V, 0.58 V over the supply at the 1.62 V corners. It was read on the zero-input hold
       bench, 0.3 V short of the full-scale peaks of the bootstrapped nodes, and counted no body
       bias, so the −0.37 V bottom-plate kick of the first probe would have passed.
     - High
     - The stress rows are read on the nyquist bench, from the locked 10 ns supply ramp (tramp)
       through a full-scale input. No level held for 50 ps or longer may pass 2.0 V, no instant
       may pass 2.2 V, and no junction may be forward-biased by more than 0.4 V at any instant,
       power-up included. Stretch rows hold the held level to the supply plus 25 mV and the
       forward bias to 0.1 V. The best probed revision still misses two of the binding rows.
     - Open. The sample-and-hold is not built yet. The rows stress, stress_peak and
       forward_bias, and a test of the stress reader on synthetic pulses just shorter and just
       longer than 50 ps in each sense, will cover it.
   * - R28. The ring's jitter sets the SNR near Nyquist, and no bench saw it
     - Integrated from one DFT bin (fs/64, 10.5 MHz) upward, −84.77 dBc/Hz at 1 MHz from
       2.7 GHz comes to 1.5 ps rms, which allows 50.3 dB at a 327 MHz input. The system bench
       had no noise sources and took its tone from the fclk parameter, so a ring 1 % off in
       frequency would leave spurs within 10 dB of the tone and fail a good circuit.
     - High
     - A jitter_snr row at tt of at least 50 dB (stretch 56 dB) is read from a system run with
       trrandom sources across the ring and the clock path, and the tone is set from the ring's
       period measured in the same run. The figure pools four records of 64 samples, because
       single records on the ring's schematic at tt ranged from 47.6 dB to 56.1 dB. The claim of
       a 65 dB ceiling was removed from the architecture.
     - Open. The sample-and-hold is not built yet. The jitter_snr row of the system bench will
       cover it, with the figure compared once against the integrated phase noise of the ring
       and against a DFT of held samples.
   * - R29. The 20-minute budget did not close on the plan's own figures
     - One run holds 18 long transients (nyquist and low at five corners, five for the fault and
       three system runs) and 35 hold runs, before extraction slows them. A probe took 124 s to
       149 s a nyquist run on one thread, and about 25 minutes on 2 cores without the system
       runs.
     - Medium
     - The aim is 30 minutes on 2 cores. The hold bench stays a few periods long, and the time
       step is chosen once against a half step (0.03 dB of SFDR in the probe, while a looser
       reltol moved it 1.3 dB). The first schematic and extracted runs each record a table of
       benches, runs and seconds. Cost is cut by period counts and steps, never by dropping a
       row or a corner.
     - Open. The sample-and-hold is not built yet. The timing tables of its first schematic run
       and its first extracted run will cover it.
   * - R30. Droop at zero differential input is zero by symmetry
     - With both inputs at the common mode, both sides leak alike. The droop row read 0 uV at
       every corner of every probed revision, while one side alone drooped by up to 3.5 mV at
       ff. It was found by the schematic probe behind R27, not by the review.
     - Medium
     - Droop is read with a full-scale differential input of each sign (207 uV at worst in the
       probe).
     - Open. The sample-and-hold is not built yet. The droop row of the hold bench will cover
       it.
   * - R31. A longer P2 raises its threshold in this kit
     - At sf, −40 °C, W 1.2 um and \|V_DS\| 0.8 V the pfet threshold is 0.91 V at L 0.15 um and
       1.10 V at L 0.5 um, and the current at \|V_GS\| 1.0 V falls from 3.33 uA to 0.028 uA, so
       a longer P2 flattens the top of the tuning curve.
     - High
     - P2 stays at the minimum length, and the top of the curve is won through vring (about
       1.45 V or more at the fmax point at sf, 1.62 V, −40 °C).
     - Partly open. P2 is 0.15 um long in the stage columns, and the rising row reads
       0.861 MHz at sf, 1.62 V, −40 °C in ``signoff run signoff/ring5.toml``. The vring budget
       belongs to the resizing on a standard header, whose sizing report will carry it.
   * - R32. A standard header at the present size fails start-up and rising whatever the wiring
     - With a pfet_01v8 header of 2 x 2.0/1.0 um and 3 fF a node the lowest point at ss, 1.62 V,
       −40 °C runs at 29 MHz with vring at 0.88 V, and the rising step at sf, 1.62 V, −40 °C is
       0.036 MHz. A 4 x 2.0/0.15 um header draws 597 uA at ff, 1.98 V, −40 °C.
     - High
     - Sizing closes ratio, current, rising and start-up at all 21 corners with the header's
       final form before the layout, and the header may be two pfet_01v8 devices, one always on.
     - Open. The header is still the low-threshold device, and signoff/pending holds
       unbuilt:ring5:standard_devices until the resizing on standard devices.
   * - R33. The output stage at the row's end loads n4 or n5 unequally
     - With the stage order 1, 5, 2, 4, 3 an output stage at either end of the row puts one of
       its inputs four or five columns away. In a stand-in at tt, 1.5 fF more on n5 moved the
       duty cycle from 47.43 % to 46.41 %.
     - Medium
     - The output stage stands under the middle column, and n5 and n4 come down to it on the
       met2 straps of their drivers, stages five and four, either side of that column.
     - tests/test_ring_layout.py holds the pair's two columns under the middle one within a
       track. n4 still carries 1.9 fF more than n5 in Magic's extraction, because its wire in
       the stage row spans two columns and n5's one. The duty rows read 42.46 % to 54.06 %.
   * - R34. A wiring budget of 3 fF a node leaves the 75 % frequency goal no room
     - In the stand-in at tt the fastest point kept 78.6 % of its frequency with 3 fF a node,
       and 72.8 % with contact resistance and neighbour coupling added.
     - Medium
     - The design goal is 2 fF a node, coupling to another ring node counted twice, within
       1 fF of each other.
     - Missed and listed. In Magic's extraction the stage nodes carry 3.84 fF to 6.88 fF so
       counted, and the fastest point at tt keeps 66.0 % of the schematic's 1813.3 MHz (74.2 %
       with the wire resistors shorted). The design note gives the table, and
       tests/test_ring_layout.py keeps the goal as a listed miss on the small extraction of
       rosca/ring/wiring.py.

Findings of the primitive sweep
-------------------------------

These came up while the row generator was first run through signoff. They are kept here in the
same form, with the test that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 15 27 8 27 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1. An nfet finger at the model minimum cannot be drawn
     - A 0.36 um nfet_01v8 row, which the model bins accept, failed Magic's full DRC with eight
       errors of difftap.2 (transistor width under 0.42 um) in the first run of
       ``signoff run signoff/primitives.toml`` on 2026-12-25, when the sweep still held it.
     - Medium
     - The case check refuses any drawn finger under 0.42 um and names rule difftap.2. Every
       finger of a block is drawn, so the sizing of the ring has to hold the same 0.42 um floor
       for its nfets, above the model minimum of 0.36 um.
     - The bad cases with 0.36 um and 0.415 um nfet fingers in tests/test_build.py.
   * - P2. A tall stack of rows breaks the latch-up distance
     - Six and five stacked rows of eight-unit nfet rows with 5 um by 2 um fingers put
       diffusion 18.93 um and 16.415 um from the inner edge of the substrate ring. A signoff drc
       run of these stacks on 2026-12-25, made in a scratch copy outside the sweep, flagged LU.2
       (under 15 um) in Magic's full rules on both and passed four such rows (12.45 um). Four
       and five rows of the same pfet gave the same verdicts under LU.3 (p+ diffusion to n+
       tap).
     - Medium
     - The array generator computes the largest distance from its diffusion to the ring and
       refuses a stack at or past 15 um, by LU.2 for an nfet and LU.3 for a pfet (measured as in
       P3). A tap strip between rows would lift the limit, and is left for the arrays that need
       it.
     - The latch-up tests in tests/test_mos.py and the bad case of six rows in
       tests/test_build.py.
   * - P3. The latch-up distance was measured to the wrong edge
     - The generator measured to the inner edge of the ring's tap, but Magic's LU.2 and LU.3
       grow the tap contacts, so they measure from the centre of each licon, 0.145 um further
       out. Four rows of ``dAAAAAAAAd`` with 6.23 um by 2 um fingers were accepted at 14.96 um,
       and a signoff drc run of 2026-12-25 on the old generator, in a scratch copy, flagged 14
       LU.2 errors for the nfet and 14 LU.3 errors for the pfet.
     - High
     - The distance is measured to the box through the centres of the ring's licons. Five rows
       of 4.39 um fingers lie 14.9975 um from it and 4.395 um fingers 15.010 um. With the
       refusal lifted in a scratch copy, a signoff drc run of 2026-12-25 passed the first and
       flagged 7 LU.2 and 7 LU.3 errors on the second.
     - The sweep cases nfet_w439_l2_u8_x5 and pfet_w439_l2_u8_x5 (drc in
       ``signoff run signoff/primitives.toml``), the bad cases latchup_nfet_w4395 and
       latchup_pfet_w4395 in tests/test_build.py, and the latch-up tests in tests/test_mos.py,
       which hold both sides of the limit and the x and y sides of the least-distance pick.
   * - P4. The lower gate bar was not driven
     - With ``gate_contacts = "both"``, the lower poly bar was tied to the fingers in poly and
       li1 only, and joined the gate net through the fingers themselves, so it did not lower the
       gate resistance.
     - Medium
     - The lower bar sits under the source bus, and its met1 gate bus is strapped in met2 to the
       upper bus on the right of the array, so both ends of every finger are driven from metal.
     - The strap test in tests/test_connectivity.py, which cuts the poly at every gate before
       extraction. It failed on the old generator for all three of its arrays. DRC and LVS of the
       ``_gb`` cases of the primitive sweep.
   * - P5. A wiring-only cell cannot pass LVS
     - A first via and bus case drawn as wires and ports alone, with an empty subcircuit as its
       netlist, passed drc and pex in a signoff run of 2026-12-25 in a scratch copy, but lvs
       failed with "the schematic holds no device".
     - Low
     - The dense via and crossing-bus cases are drawn over a row of eight devices, whose drains
       and gates are the nets that the router wires, so LVS compares real connections.
     - LVS of nfet_route_bus, nfet_route_pair and pfet_route_stack in the primitive sweep, and
       the extraction test of the three cases in tests/test_connectivity.py.
   * - P6. The first sizes of the pfet mirror and the pair missed
     - A 1:4 pfet mirror of 4 um by 2 um fingers with a two-unit reference spread 1.20 % over
       seeds 1 to 30 and 0.91 % over seeds 1 to 130 against a 1 % row. A pair of 2 um by 2 um
       fingers, four units a side, left 0.2015 V on its common source at ss, 1.62 V and −40 °C
       against 0.2 V. Both came from schematic runs of 2026-12-25 (doc/primitives.md).
     - Medium
     - The pfet mirror has 6 um by 3 um fingers (0.57 % over 130 seeds, 0.238 V of headroom),
       and the pair 4 um by 2 um fingers (0.242 V).
     - The rows mirror_p_mismatch (0.603 % over signoff's 30 samples) and pair_tail (0.241 V)
       in ``signoff run signoff/primitives.toml`` of 2026-12-25 at commit 8b0cda4.
   * - P7. Source wiring skewed the matched cells
     - On extracted netlists with wire resistance, sources joined by routed met1 and met2 of
       0.26 um gave the pfet mirror a copy error of 0.246 % against ±0.2 %. A met3 bus fed from
       one of its strips gave the pair an offset of −0.065 mV, and the mirror's rail label at
       the bottom of the guard ring sent the source current along the ring.
     - High
     - The rail is labelled where its strap meets the ring. The sources first sat under a met3
       bus joined to each strip by columns of via1 and via2. Since the routed rows wire their
       own strips (R20), each row's source strap lies over the diffusion and every spare track
       over it carries another source strap, so each source strip reaches met1 at several
       points.
     - The copy and offset rows in ``signoff run signoff/primitives.toml`` (with the straps,
       mirrors at most 0.102 %, the pair −0.019 mV, in the run of 2026-12-25 before this
       issue's commit; with the met3 bus 0.138 % and −0.017 mV), and the narrow strap run of
       R17.
   * - P8. Wiring to the bottom plate skewed the MiM bank's ratios
     - With 4.56 um units whose bottom plates were joined in met4 beside the top plates'
       routes, C2 came out 1.28 % over twice C1 against ±0.5 %. With the bottom plates routed
       under the array, both ratios fell to −0.52 % and −0.62 % at tt, from 0.3 fF more
       coupling on the single unit of C1 (doc/primitives.md).
     - Medium
     - The bottom plates are routed on met1 and met2 under the plates and the top plates on
       met3 and met4 between them, and the unit grew to 7.08 um, which dilutes the coupling
       as its area.
     - The rows mim_ratio_2 and mim_ratio_4 in ``signoff run signoff/primitives.toml`` of
       2026-12-25 at commit 9cc8598: −0.298 % and −0.413 % at worst. The stretch row of
       ±0.1 % is missed at −0.314 % at best, and gates nothing.
   * - O1. duty_low still fails at fs, 1.62 V, −40 °C
     - With the pair first drawn (a 4:1 mirror), the output's duty cycle was 33.3 % at vctrl 0 V
       and vfine 0.4 V at fs_1v62_m40c, because n4 fell only to 0.22 V against P2 fully on,
       while n5 reached 0 V.
     - High
     - N1 has two fingers, so the NAND cell's low level falls further against P2, and the
       mirror is 3.5:1.
     - The duty rows of the tune bench at all 21 corners in ``signoff run signoff/ring5.toml``
       (doc/ring5-design.md, "Status on the schematic").
   * - O2. tuning_ratio still fails at the 1.98 V, 125 °C corners
     - 1.37 to 1.40 at the five 1.98 V, 125 °C corners, with or without the new stage.
     - High
     - None found yet. A longer header (0.4 um) met the ratio but then missed duty_low at fs and
       sf, 1.62 V, −40 °C, or rising at sf, 1.62 V, −40 °C, in eleven header and NAND sizings
       (doc/ring5-design.md). The row stays pending with its best figure.
     - The tuning_ratio row of the tune bench.
   * - O3. The sizing that is committed was never simulated
     - The plan's figures came from a 4:1 mirror and from the first N1.
     - High
     - The committed sizes ran at all 21 corners through every bench of the ring, mismatch,
       start-up, push, hand and pnoise included. The extracted netlist waits for the layout.
     - ``signoff run signoff/ring5.toml`` of the committed sizes.
   * - O4. The quartered inverter pfet fault may prove nothing
     - The old stage's duty_low already failed on the clean design, so the fault could not turn
       it from a pass to a fail.
     - High
     - The fault is rerun on the new stage. There it breaks duty_low on the schematic (33.9 % at
       sf, 1.62 V, −40 °C, against 43.50 % clean) and leaves duty_high met, so the [[fault]]
       names duty_low's schematic item while the layout is missing. n5 stays an input of the
       pair, so the slow n5 edge reaches the output.
     - The quarter_inverter_pfet [[fault]] of ``signoff run signoff/ring5.toml``.
   * - O5. Ring current and vddo current
     - The pair draws current from vddo while n5 is high. The vddo current at the fmax point is
       143 uA to 404 uA over the 21 corners, against 108 uA to 254 uA at five corners before.
     - Medium
     - None to the design. The locked ring_current row counts the ring's supply with the buffer
       excluded, and no part of the output path runs on vring any more, so the current into vdd
       is the ring's own. The vddo current is given in the design note from scratch runs.
     - The ring_current row, and the scratch runs named in doc/ring5-design.md.
   * - O6. Power-down leaves out floating
     - With vfine at vdd, the ring stops, both nfets of the pair turn off and the mirror's
       output node holds only leakage (1.34 V of 1.62 V at ss, −40 °C).
     - Medium
     - A pfet keeper of 0.42 um by 1 um, gated by vring, holds that node at vddo once vring
       has decayed and is off while the ring runs. At −40 °C vring decays slowly, so out can
       stay low far longer than a period and then rise once.
     - tests/test_ring.py, an operating point at vfine = vdd at tt, ss and fs that needs out and
       the node at 90 % of vddo and less than 1 uA from vddo; the start-up bench's header
       release.
   * - O7. Duty under mismatch
     - The pair's 1 um nfets and the mirror's 0.42 um pfets mismatch, which moves the output
       edges.
     - Medium
     - None before the run. The duty rows over the 30 samples at tt decide.
     - duty_low_mc and duty_high_mc in ``signoff run signoff/ring5.toml``.
   * - O8. The pair loads n4 and n5 unequally, and the estimate leaves out its Miller term
     - The nfet on n4 has a drain that swings the full vddo.
     - Low
     - The hand estimate counts the pair's gate capacitance on n4 and n5. The Miller term is
       left out, because the estimate must only land within a factor of 2.
     - The hand bench at all 21 corners.
   * - O9. The open-feedback cut must sit on the right side of the pair's tap
     - A cut between stage five and the pair's tap on n5 would leave the pair's gate floating, and
       a floating node can stop ngspice, which is no catch.
     - Low
     - The layout's cut goes between the pair's tap and stage one's input. Not built yet, so
       the fault stays on the list of parts not built.
     - The open_feedback [[fault]] once the layout exists.
   * - L1. The rising row still fails after the change
     - At sf, 1.62 V, −40 °C the step from vctrl 0.5 V to 0.6 V at vfine 0 is 0.5 MHz. The
       header of L = 1 um drops about 0.3 V at vfine 0, so vring sits near 1.3 V and P2 is below
       its threshold (about 0.9 V at L = 0.15 um) at both points.
     - High
     - None within the other rows. A wider header lifts the step (1.40 MHz at 1.5 times) but
       drops the tuning ratio to 1.42, a wider P2 leaves the step under 1 MHz and breaks
       duty_high, and a low-threshold P2 meets the row in scratch runs but needs rows of its own,
       which took the cell to 1778 um² and 2257 um² as drawn. The row stays pending as out of
       reach, 0.505 MHz in the last run and 0.513 MHz at best (doc/ring5-design.md, "Rising row").
     - The rising row of the tune bench in ``signoff run signoff/ring5.toml``.
   * - L2. The output stage loses its swing at the lowest point at hot 1.62 V corners
     - With the doubled stages vring falls to about 0.9 V at (vctrl_lo, vfine_hi) at fs, 1.62 V,
       125 °C. The pair's gates then swing only to 0.9 V, lb no longer falls below 0.72 V, and
       the first extracted run of the change printed a duty cycle of 90.0 % there, over 60 % at
       eight corners, and the start at that point never completed. The review put this on the
       keeper, but keepers of 2 um to 8 um instead of 1 um moved the duty cycle there by under
       1.5 points in scratch runs. The mirror's pull-up on lb, 3.5 times the diode side, is what
       outruns the pair.
     - High
     - The mirror's output side has five fingers instead of seven (2.5 times the diode side).
       The duty cycle then lies between 42.50 % and 57.67 % at all 21 corners, and every start
       completes within 10.98 ns.
     - duty_low, duty_high and startup in ``signoff run signoff/ring5.toml``.
   * - L3. The tuning ratio has little margin and the header is no longer a current source
     - The low-threshold header is in triode at vfine_hi at every corner but one (saturation
       headroom −0.64 V to +0.002 V in the sizing report), and the lowest ratio moves to the
       1.98 V corners.
     - Medium
     - None to the design. The ratio is met at every corner, 1.597 at ff, 1.98 V, 125 °C, under
       the design's goal of 1.65. The sizing report's budgets were run again for these sizes and
       are in the design note.
     - tuning_ratio in ``signoff run signoff/ring5.toml``; the sizing report.
   * - L4. A study at six points a corner cannot judge rows taken over 19 points
     - The change was chosen on scratch runs of the first layout's extracted netlist with the
       device lines edited.
     - Medium
     - The redrawn layout ran through every bench at all 21 corners before the change was kept.
     - ``signoff run signoff/ring5.toml`` on the redrawn layout.
   * - L5. The header's model must reach every consumer
     - netgen treats pfet_01v8_lvt as a device class of its own, and the hand bench, pnoise and
       the netlist must name it too.
     - Medium
     - The sizes file carries the device name, which the netlist, the layout and sizing read.
       pnoise accepted only the two standard fets and refused the extracted netlist's header
       in the first run; it now accepts pfet_01v8_lvt as well.
     - LVS of the ring and of the ring_header case; tests/test_pnoise.py.
   * - L6. The low-threshold header row is a new primitive
     - The lvtn implant brings rules of its own (lvtn.1a, lvtn.4b, poly.1b, lvtn.3a and lvtn.3b
       against standard gates).
     - Medium
     - The row generator draws lvtn over the row's diffusion grown by lvtn.4b, the device's
       shortest gate is poly.1b, and the header keeps its own well and guard ring, so no
       standard gate comes near the implant.
     - The ring_header case, now a low-threshold row, clean in DRC and LVS in
       ``signoff run signoff/primitives.toml``; DRC of the ring.
   * - L7. Odd finger counts and mixed widths in one row
     - P2 (one finger of 1.2 um) shares a row with P1 (two of 2.0 um), and N1 has one finger.
     - Low
     - The row generator already draws per-device widths on split islands and single-finger
       row ends, and sizing refuses a size that the rows cannot hold.
     - The ring_nand_p and ring_nand_n cases; LVS of the ring.
   * - L8. Power-down leaks more through a low-threshold header
     - In the review's stand-in simulation, with vfine at vdd, the header leaks about 100 nA
       against tens of pA before, and vring rests at 0.26 V to 0.44 V.
     - Low
     - None needed: the ring stops and the keeper holds out high.
     - tests/test_ring.py, power-down at tt, ss and fs; the start-up bench's header release.
   * - L9. Faults and views must follow the new sizes
     - The quartered pfet patch edits the sizing data, whose lines changed.
     - Low
     - The patch was written again for 0.84 um fingers. It breaks duty_low (32.4 % at ss,
       1.62 V, −40 °C, 37.5 % at tt), and the fault is now judged on duty_low_mc, the fmax
       point's mismatch samples at tt, which cost a tenth of the sweeps at 21 corners. The views
       are not built yet.
     - The quarter_inverter_pfet, open_feedback_lvs and open_feedback_startup faults of
       ``signoff run signoff/ring5.toml``.

Findings of the standard-cell row
---------------------------------

These came up while the ring was drawn as a row of stage columns and run through signoff. The
runs named are those of the design note's "Layout" and "Status after extraction".

.. list-table::
   :header-rows: 1
   :widths: 15 27 8 27 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. The faster ring outran an output stage of routed rows
     - With the stage columns and the output stage still drawn as routed rows in their own
       guard rings, lb carried 8.4 fF of wiring. At fs, 1.62 V, 125 °C at (vctrl_lo, vfine_hi)
       vring sat at 0.90 V and lb fell only to 0.67 V, so duty_high read 72.79 % there, and one
       mismatch sample at tt read 38.65 %. A scratch run with lb's wiring taken out read
       49.45 %.
     - High
     - The output stage is a second row of columns, turned over to share the stage row's vss
       rail: each side of the pair under its mirror device, the keeper, and the two inverters.
       lb now carries 3.3 fF.
     - duty_low, duty_high, duty_low_mc and duty_high_mc in ``signoff run signoff/ring5.toml``.
   * - S2. Two rows drew the shared substrate rail with their own contacts
     - Each row centred its licons and mcons on its own length, so where the two rails
       overlapped the cuts broke licon.2, ct.2 and mcon.2.
     - Medium
     - The cell draws the shared rail once, and the rows leave theirs out.
     - DRC of ring5.
   * - S3. The router ran vring across a stage column
     - The rows' rail pins stood on their first track from the left, inside the well, and the
       shortest path from the header to the vring rail ran on met2 over stage one.
     - Medium
     - The rails' pins stand a track left of each row, and the rows are reserved against every
       route.
     - tests/test_ring_layout.py, which fails when the reservation is taken out.
   * - S4. P1 and P2 did not share a diffusion
     - Fingers of two widths were drawn on two islands with a diffusion gap between them.
     - Medium
     - A stepped strip: the wide part keeps poly.7 and its contact past P1's gate, and the step
       stands 0.1 um (poly.4 and 25 nm) from P2's poly. The schematic's junction areas split
       the strip as Magic does.
     - DRC and LVS of ring_column_nand in ``signoff run signoff/primitives.toml``;
       tests/test_column.py against Magic's areas and a hand calculation.
   * - S5. Supply and strip resistance cost a tenth of fmax
     - At tt the wire resistors cost 11.1 % of fmax, 9.8 points of it on vring, vss and vdd
       (scratch runs with each net's resistors shorted).
     - Low
     - None kept. met1 over every source strip with mcons along it took back 1.7 points and
       lost them in coupling to the drains (1193.6 MHz against 1196.3 MHz).
     - The design note's layout study.
   * - S6. A column has no guard ring for the guard-ring check
     - The stage and output columns stand between tap strips, so the guard-ring check found no
       closed loop in their cases.
     - Low
     - The check names the column cases as not applicable with the reason. Their latch-up
       distance is judged by DRC.
     - tests/test_guard_ring.py; DRC of the column cases.
