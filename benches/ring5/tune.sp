Rosca ring5: the three tuning sweeps, for frequency, duty cycle and ring current
* At the default pitch of 0.1 V, points 0 to 6 sweep vctrl at vfine 0, 7 to 13 sweep vctrl at
* vfine_hi, and 14 to 18 sweep vfine at vctrl_lo. Characterisation sets a finer sweep_step.
* Each point first runs a short probe to find its period T: ten periods of the last point, or
* for the first point and one that this misses, 30 ns and then 200 ns, because the deck cannot
* know its process corner. The measured transient then covers 4 settling periods and 12 rising
* crossings with 4 T to spare (19 T), at a step of 2 T / 150. A point that shows too few
* crossings in its probes is written as stalled, with a frequency of 0, so the post step counts
* it and no measure voids the run.
Vdd supply 0 {vdd}
Vring supply vdd 0
Vddo vddo 0 {vdd}
Vss vss 0 0
Vctrl vctrl 0 0
Vfine vfine 0 0
X1 vdd vddo vss vctrl vfine out ring5
Cload out 0 {cload}
.ic v(x1.n1)=0

* the corner's operating conditions, read back through an operating point
Vlow low 0 {vctrl_lo}
Vhigh high 0 {vctrl_hi}
Vfinehigh finehigh 0 {vfine_hi}
.param sweep_step = 0.1
Vpitch pitch 0 {sweep_step}

.control
set num_threads=1
op
setplot const
let lo = v(op1.low)
let hi = v(op1.high)
let finehi = v(op1.finehigh)
let half = v(op1.vddo) / 2
let pitch = v(op1.pitch)
let coarse = 1 + floor((hi - lo) / pitch + 0.5)
let fines = 1 + floor(finehi / pitch + 0.5)
let count = 2 * coarse + fines
let last = 0
let k = 0
echo "# index sweep vctrl vfine meas_hz t_first t_last" > points.txt
while k < count
  setplot const
  if k < coarse
    set sweep = coarse
    let vc = lo + k * const.pitch
    let vf = 0
  else
    if k < 2 * coarse
      set sweep = fine_hi
      let vc = lo + (k - coarse) * const.pitch
      let vf = finehi
    else
      set sweep = fine
      let vc = lo
      let vf = (k - 2 * coarse) * const.pitch
    end
  end
  alter vctrl dc = $&const.vc
  alter vfine dc = $&const.vf
  set idx = "$&const.k"

  * probe from the last point's period
  set found = "0 0 1"
  if last > 0
    let pstep = last / 40
    let pstop = 10 * last
    tran $&const.pstep $&const.pstop 0 $&const.pstep
    set wave = "$curplot"
    let probe_a = 0
    let probe_b = 0
    meas tran probe_a when v(out)=$&const.half rise=2
    meas tran probe_b when v(out)=$&const.half rise=5
    set found = "$&probe_a $&probe_b 3"
  end
  setplot const
  compose probe values $found

  * a first point, or one that the short probe missed, then a longer and coarser one
  if probe[1] <= 0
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
    setplot const
    compose probe values $found
  end

  * measured transient, sized from the probe
  let period = 0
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
  wrdata point_{$idx}.txt v(out) i(vring) i(vddo)
  setplot const
  let last = period
  let k = k + 1
end
.endc
.end
