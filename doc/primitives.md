# Matched primitives

The specification holds three matched cells to figures of their own: the 1:4 mirrors
mirror_n_1to4 and mirror_p_1to4, and the nfet pair pair_n. Each is routed from a placement
pattern (see the README) inside its guard ring. This note gives the sizes and the runs that
chose them. The signed-off figures come from the benches on the extracted netlists, which are
not written yet, so every row of these cells stands on signoff/pending.

## Sizes

| Cell | Device | Finger W / L | Units | Pattern |
|---|---|---|---|---|
| mirror_n_1to4 | nfet_01v8 | 2 um / 3 um | 1 : 4 | `dBBABBd` |
| mirror_p_1to4 | pfet_01v8 | 6 um / 3 um | 2 : 8 | `dBBABBd` over `dBBABBd` |
| pair_n | nfet_01v8 | 4 um / 2 um | 4 : 4 | `dABBAABBAd` |

Length is the lever for the mismatch spread and width for the headroom. The pfet mirror is the
tight one. Its reference must leave 0.2 V at ss, 1.62 V and −40 °C, which wants wide fingers,
and a long gate keeps the copy spread down.

## Sizing runs

The runs were made on 2026-12-25 with ngspice 45 on the schematic netlists that the generators
write (one line a finger), with the kit's combined library, in decks written for the purpose and
not kept. The mirror deck fed iref = 20 uA into `in` and held `out` at v(in) with an ideal source.
The pair deck held both inputs at 1.0 V and both drains at vdd − 0.4 V on a 40 uA tail, and took
the offset from the drain current difference over the differential transconductance of a second
operating point at ±0.5 mV. Headroom ran at the five corners of the specification, and the spread
over fixed seeds 1 to 130 (`set rndseed`) at tt with the kit's mismatch section.

| Cell | Worst headroom | At | Spread, seeds 1 to 30 | Spread, seeds 1 to 130 |
|---|---|---|---|---|
| mirror_n_1to4 | 0.679 V | ss, 1.62 V, 125 °C | 0.67 % | 0.66 % |
| mirror_p_1to4 | 0.238 V | ss, 1.62 V, −40 °C | 0.45 % | 0.57 % |
| pair_n | 0.242 V | ss, 1.62 V, −40 °C | 0.69 mV | 0.60 mV |

The limits are 0.2 V of headroom (tail voltage for the pair), a 1 % spread for the mirrors and
2 mV for the pair. Two first sizes missed. A pfet mirror of 4 um by 2 um fingers with a reference
of two units left 0.251 V but spread 1.20 % over seeds 1 to 30 and 0.91 % over 1 to 130, too
close to the row. A pair of 2 um by 2 um fingers left only 0.2015 V at ss, 1.62 V and −40 °C.

Note that 30 samples give a spread to about ±13 %, so the sizes keep a margin for the row's own
30 samples. The copy error and offset without mismatch printed 0 to within 1e-9 % and 1e-9 mV on
these schematic netlists, as identical fingers must. They can only be judged on the extracted
netlists with wire resistance.
