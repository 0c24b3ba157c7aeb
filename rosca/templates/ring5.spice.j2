* ring5: written by rosca.ring.netlist from {{ source }}
{%- macro device(name, d, g, s, b, size, kind) %}
{%- for index in range(size.fingers) %}
{%- set ad, as, pd, ps = junctions[kind][index] %}
X{{ name }}_{{ index }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ size.device }} W={{ size.width | um }} L={{ size.length | um }} AD={{ "%.6g" | format(ad) }} AS={{ "%.6g" | format(as) }} PD={{ "%.6g" | format(pd) }} PS={{ "%.6g" | format(ps) }}
{%- endfor %}
{%- endmacro %}
.subckt ring5 vdd vddo vss vctrl vfine out
* header: vfine starves the ring's supply vring
{{- device("H", "vring", "vfine", "vdd", "vdd", sizes.header, "H") }}
{%- for stage in range(1, 5) %}
* stage {{ stage }}: NAND cell, P2 on vctrl in parallel with P1
{{- device("P1S" ~ stage, "n" ~ stage, "n" ~ (stage - 1 if stage > 1 else 5), "vring", "vring", sizes.p1, "P1") }}
{{- device("P2S" ~ stage, "n" ~ stage, "vctrl", "vring", "vring", sizes.p2, "P2") }}
{{- device("N1S" ~ stage, "n" ~ stage, "n" ~ (stage - 1 if stage > 1 else 5), "vss", "vss", sizes.n1, "N1") }}
{%- endfor %}
* stage 5: inverter
{{- device("PI", "n5", "n4", "vring", "vring", sizes.inverter_p, "PI") }}
{{- device("NI", "n5", "n4", "vss", "vss", sizes.inverter_n, "NI") }}
* buffer: nfet pair on n5 and n4 with a mirror load on vddo, then an inverter chain on vddo.
* The pair switches where n5 and n4 cross, so the duty cycle does not hang on a threshold
* that moves with vring.
{{- device("NDA", "da", "n5", "vss", "vss", sizes.pair_n, "NDA") }}
{{- device("NDB", "lb", "n4", "vss", "vss", sizes.pair_n, "NDB") }}
{{- device("PMA", "da", "da", "vddo", "vddo", sizes.mirror_in_p, "PMA") }}
{{- device("PMB", "lb", "da", "vddo", "vddo", sizes.mirror_out_p, "PMB") }}
* When vfine at vdd stops the ring, the pair lets go of lb. Once vring has decayed, a long
* pfet gated by vring holds lb high, so out comes to rest high instead of floating.
{{- device("PK", "lb", "vring", "vddo", "vddo", sizes.keeper_p, "PK") }}
{{- device("PO1", "o1", "lb", "vddo", "vddo", sizes.chain1_p, "PO1") }}
{{- device("NO1", "o1", "lb", "vss", "vss", sizes.chain1_n, "NO1") }}
{{- device("PO2", "out", "o1", "vddo", "vddo", sizes.chain2_p, "PO2") }}
{{- device("NO2", "out", "o1", "vss", "vss", sizes.chain2_n, "NO2") }}
.ends ring5
