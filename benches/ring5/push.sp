Rosca ring5: supply pushing at the fmax point, with the supplies at vdd and at vdd - 0.1 V
* vctrl at vctrl_hi and vfine at 0. vdd and vddo move together, as the corner's supply does.
* Each supply gets its own probe for the period T, then the fmax bench's transient of 19 T at a
* step of 2 T / 150, with 12 rising crossings of out at half that supply after 4 T.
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
let top = v(op1.vddo)
let vc = v(op1.vctrl)
let vf = v(op1.vfine)
let k = 0
echo "# index vdd vctrl vfine meas_hz t_first t_last" > points.txt
while k < 2
  setplot const
  let level = top - 0.1 * k
  let half = level / 2
  alter vdd dc = $&const.level
  alter vddo dc = $&const.level
  set idx = "$&const.k"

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
    echo "$idx $&const.level $&const.vc $&const.vf $&meas_hz $&t_first $&t_last" >> points.txt
  else
    echo "$idx $&const.level $&const.vc $&const.vf 0 0 0" >> points.txt
  end
  setplot $wave
  wrdata point_{$idx}.txt v(out) i(vring)
  setplot const
  let k = k + 1
end
.endc
.end
