Design review
=============

Each row below is a case in which the design as first drawn up would have failed, the fix
that is now part of the design, and the test or signoff run that covers it. R1 to R13 were
found before any design work, R14 to R17 when the primitives gained benches of their own, and
O1 to O9 when the ring's output stage was changed from a vring buffer and a cross-coupled level
shifter to an nfet pair with a mirror load on vddo.
Most parts of the ring oscillator and the matched primitives are not built yet, and their rows
name the part that will carry the check.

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
     - The sweep case nfet_route_bus, whose eight drains turn onto met1 in a staircase of via1
       on neighbouring met1 and met2 tracks at the 0.40 um pitch, with the source vias beside
       them and the gate bus crossing, passes drc in ``signoff run signoff/primitives.toml``.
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
       point that stops; on the first sizes two points stall at fs_1v62_m40c, and the row is
       pending. The stall margin of rosca/ring/sizing.py (``--report``). The start at
       (vctrl_lo, vfine_hi) in the start-up bench is not built yet.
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
       quartered-pfet fault entry is not built yet.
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
       tests/faults/narrow_source_strap.patch in a scratch clone, which joins the sources by
       0.26 um routed wires alone, mirror_p_copy missed at all five corners (0.209 % to
       0.282 %), and the same layout extracted with capacitance only printed 1.3e-10 %
       (doc/primitives.md, runs of 2026-12-25).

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
     - A met3 source bus over every row, joined to each source strip by columns of via1 and
       via2 and fed through its own via2 beside the row, and the rail labelled where its strap
       meets the ring (doc/primitives.md).
     - The copy and offset rows in ``signoff run signoff/primitives.toml`` (mirrors at most
       0.138 %, the pair −0.017 mV), and the narrow strap run of R17.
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
     - With vfine at vdd, vring collapses, both nfets of the pair turn off and the mirror's
       output node holds only leakage (1.34 V of 1.62 V at ss, −40 °C).
     - Medium
     - A pfet keeper of 0.42 um by 1 um, gated by vring, holds that node at vddo once vring
       collapses and is off while the ring runs.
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
