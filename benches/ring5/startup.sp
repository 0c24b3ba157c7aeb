Rosca ring5: four starts, each timed to its first of five full-swing cycles on out
* Every stimulus begins at 0 s, and the starts run a 30 ns window at a 12 ps step (2500
* steps), about 1/75 of a period at 1.1 GHz, the extracted ring's fastest. The start at
* (vctrl_lo, vfine_hi) runs 50 ns, because the ring runs near 150 MHz there at sf, 1.62 V,
* -40 C after extraction, and five cycles after an 11 ns start would not fit in 30 ns. Every
* window is longer than the row's 20 ns, so a start that never completes fails the row. Unlike
* tune and fmax, the ring gets no initial condition, so it has to leave its balanced point by
* itself.
Vdd vdd 0 PWL(0 {supply_from} {ramp} {vdd})
Vddo vddo 0 PWL(0 {supply_from} {ramp} {vdd})
Vss vss 0 0
Vctrl vctrl 0 {control}
Vfine vfine 0 PWL(0 {fine_from} {fall} {fine_to})
X1 vdd vddo vss vctrl vfine out ring5
Cload out 0 {cload}

* Starts 0 to 2 ramp vdd and vddo from 0 V in 1 ns, at (vctrl_lo, vfine 0), (vctrl_hi,
* vfine 0) and (vctrl_lo, vfine_hi). Start 3 holds both supplies and vfine at vdd through the
* operating point, then drops vfine to 0 in 100 ps at vctrl_lo.
.param start=0
.param ramp=1n
.param fall=100p
.param supply_from={start == 3 ? vdd : 0}
.param control={start == 1 ? vctrl_hi : vctrl_lo}
.param fine_from={start == 2 ? vfine_hi : (start == 3 ? vdd : 0)}
.param fine_to={start == 2 ? vfine_hi : 0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "# start name begin_s window_s" > starts.txt
let k = 0
foreach name ramp_lo ramp_hi ramp_fine release
  setplot const
  set idx = "$&k"
  set window = 30n
  set window_s = 30e-9
  if k = 2
    set window = 50n
    set window_s = 50e-9
  end
  alterparam start = $idx
  reset
  tran 12p $window 0 12p
  wrdata startup_{$name}.txt v(out)
  echo "$idx $name 0 $window_s" >> starts.txt
  let k = k + 1
end
.endc
.end
