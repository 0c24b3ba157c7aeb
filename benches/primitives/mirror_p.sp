Rosca pfet 1:4 mirror: copy error and headroom
* iref is drawn from the diode to ground, and the output is held at the diode's own
* voltage, so the copy error is the devices' and the layout's alone.
Vdd vdd 0 {vdd}
Iref in ref {iref}
Vref ref 0 0
X1 in out vdd mirror_p_1to4
Ehold hold 0 in 0 1
Vout out hold 0

.control
op
let copy_error_pct = 100 * (i(vout) / (4 * i(vref)) - 1)
let headroom_v = v(in)
print copy_error_pct headroom_v
.endc
.end
