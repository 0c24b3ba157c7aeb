Rosca nfet 1:4 mirror: copy error and headroom
* iref flows from the supply into the diode, and the output is held at the diode's own
* voltage, so the copy error is the devices' and the layout's alone.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vdd ref 0
Iref ref in {iref}
X1 in out vss mirror_n_1to4
Ehold hold 0 in 0 1
Vout hold out 0

.control
op
let copy_error_pct = 100 * (i(vout) / (4 * i(vref)) - 1)
let headroom_v = v(vdd) - v(in)
print copy_error_pct headroom_v
.endc
.end
