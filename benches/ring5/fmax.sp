Rosca ring5: the fmax point alone, for frequency and duty cycle over mismatch
* vctrl at vctrl_hi and vfine at 0. A 30 ns probe finds the period T, and the measured
* transient covers 19 T at a step of 2 T / 150, with 12 rising crossings after 4 T.
Vdd supply 0 {vdd}
Vring supply vdd 0
Vddo vddo 0 {vdd}
Vss vss 0 0
Vctrl vctrl 0 {vctrl_hi}
Vfine vfine 0 0
X1 vdd vddo vss vctrl vfine out ring5
Cload out 0 {cload}
.ic v(x1.n1)=0

.control
set num_threads=1
op
setplot const
let half = v(op1.vddo) / 2
let vc = v(op1.vctrl)
let vf = 0
set idx = 0
set sweep = coarse
echo "# index sweep vctrl vfine meas_hz t_first t_last" > points.txt
  * probe, then a longer and coarser one for a slow point
  let period = 0
  tran 20p 30n 0 20p
  set wave = "$curplot"
  let probe_a = 0
  let probe_b = 0
  meas tran probe_a when v(out)=$&const.half rise=2
  meas tran probe_b when v(out)=$&const.half rise=6
  set found = "$&probe_a $&probe_b 4"
  if probe_b <= 0
    tran 50p 200n 0 50p
    set wave = "$curplot"
    let slow_a = 0
    let slow_b = 0
    meas tran slow_a when v(out)=$&const.half rise=2
    meas tran slow_b when v(out)=$&const.half rise=5
    set found = "$&slow_a $&slow_b 3"
  end

  * measured transient, sized from the probe
  setplot const
  compose probe values $found
  if probe[1] > 0
    let period = (probe[1] - probe[0]) / probe[2]
  end
  if period > 0
    let step = 2 * period / 150
    let stop = 19 * period
    let settle = 4 * period
    tran $&const.step $&const.stop 0 $&const.step
    set wave = "$curplot"
    let t_first = 0
    let t_last = 0
    meas tran t_first when v(out)=$&const.half rise=1 td=$&const.settle
    meas tran t_last when v(out)=$&const.half rise=12 td=$&const.settle
    let meas_hz = 0
    if t_last > t_first
      let meas_hz = 11 / (t_last - t_first)
    end
    echo "$idx $sweep $&const.vc $&const.vf $&meas_hz $&t_first $&t_last" >> points.txt
  else
    echo "$idx $sweep $&const.vc $&const.vf 0 0 0" >> points.txt
  end
  setplot $wave
  wrdata point_0.txt v(out) i(vring)
.endc
.end
