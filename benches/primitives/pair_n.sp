Rosca nfet pair: input offset and common-source voltage
* Both inputs sit at vcm and both drains at vdd - vload, on an ideal tail current. The
* offset is the differential input that nulls the drain current difference, from a second
* point of a sweep 1 mV apart.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vdiff diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Vload load 0 {vdd - vload}
Voutp load outp 0
Voutn load outn 0
Itail tail 0 {itail}
X1 inp inn outp outn tail vss pair_n

.control
dc vdiff 0 1m 1m
let difference = voutp#branch - voutn#branch
let gm = (difference[1] - difference[0]) / 1m
let offset_mv = -1000 * difference[0] / gm
let tail_v = v(tail)[0]
print offset_mv tail_v
.endc
.end
