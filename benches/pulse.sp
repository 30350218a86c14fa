* dur_pgen_2 at its block loads, and the narrowest pulse with the same edges that writes every latch

.param supply={vdd}
.csparam rail={supply}
.csparam half={supply / 2}

vdd vdd 0 {supply}
vss vss 0 0
vd d 0 pwl(0 0 1n 0)

* CONFIGURATION GENERATOR
vck ck 0 pwl(0 0 200p 0 300p {supply})
xgen_cfg ck near_cfg vdd vss dur_pgen_2
cnear_cfg near_cfg 0 25f
rwire_cfg near_cfg far_cfg 200
cfar_cfg far_cfg 0 25f
vtrain_cfg train_cfg 0 pwl(0 0 1n 0)
rtrain_cfg train_cfg far_cfg 1e12
xc1 d far_cfg vss vss vss vss q1 rb vdd vss dur_cfgbit_1
xc2 d far_cfg vss vss vss vss q2 rb vdd vss dur_cfgbit_1
xc3 d far_cfg vss vss vss vss q3 rb vdd vss dur_cfgbit_1
xc4 d far_cfg vss vss vss vss q4 rb vdd vss dur_cfgbit_1
xc5 d far_cfg vss vss vss vss q5 rb vdd vss dur_cfgbit_1
xc6 d far_cfg vss vss vss vss q6 rb vdd vss dur_cfgbit_1
xc7 d far_cfg vss vss vss vss q7 rb vdd vss dur_cfgbit_1
xc8 d far_cfg vss vss vss vss q8 rb vdd vss dur_cfgbit_1
xc9 d far_cfg vss vss vss vss q9 rb vdd vss dur_cfgbit_1
xc10 d far_cfg vss vss vss vss q10 rb vdd vss dur_cfgbit_1
xc11 d far_cfg vss vss vss vss q11 rb vdd vss dur_cfgbit_1
xc12 d far_cfg vss vss vss vss q12 rb vdd vss dur_cfgbit_1
xc13 d far_cfg vss vss vss vss q13 rb vdd vss dur_cfgbit_1
xc14 d far_cfg vss vss vss vss q14 rb vdd vss dur_cfgbit_1
xc15 d far_cfg vss vss vss vss q15 rb vdd vss dur_cfgbit_1
xc16 d far_cfg vss vss vss vss q16 rb vdd vss dur_cfgbit_1

* MODE REGISTER GENERATOR
* Its SET filter (dur_dfilt_1) is not drawn yet, so MODE_WE drives CK directly.
vwe we 0 pwl(0 0 200p 0 300p {supply})
xgen_mode we near_mode vdd vss dur_pgen_2
cnear_mode near_mode 0 25f
rwire_mode near_mode far_mode 200
cfar_mode far_mode 0 25f
vtrain_mode train_mode 0 pwl(0 0 1n 0)
rtrain_mode train_mode far_mode 1e12
xm1 d far_mode qm1 vdd vss dur_plat_1
xm2 d far_mode qm2 vdd vss dur_plat_1
xm3 d far_mode qm3 vdd vss dur_plat_1
xm4 d far_mode qm4 vdd vss dur_plat_1

.control
let step = 20p
let count = 20
let start_cfg = 40p
let start_mode = 40p
let setup = 200p
let settle = 300p
let extra = 300p
set loads = ( cfg mode )
set latches = ( xc1.a_s xc2.a_s xc3.a_s xc4.a_s xc5.a_s xc6.a_s xc7.a_s xc8.a_s xc9.a_s xc10.a_s xc11.a_s xc12.a_s xc13.a_s xc14.a_s xc15.a_s xc16.a_s xm1.s xm2.s xm3.s xm4.s )
set owners = ( cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg mode mode mode mode )

* GENERATED PULSE
tran 1p 3n 0 20p
let edged = 1
foreach load $loads
  meas tran peak_$load max v(far_$load)
  if peak_$load lt 0.8 * rail
    let edged = 0
  end
end
let lowest = min(peak_cfg, peak_mode)
let peak_pct = 100 * lowest / rail
echo "peak_pct = $&peak_pct"
let low_edge = 0.2 * rail
let high_edge = 0.8 * rail
if edged
  foreach load $loads
    meas tran w50_$load trig v(far_$load) val=$&half rise=1 targ v(far_$load) val=$&half fall=1
    meas tran rise_$load trig v(far_$load) val=$&low_edge rise=1 targ v(far_$load) val=$&high_edge rise=1
    meas tran fall_$load trig v(far_$load) val=$&high_edge fall=1 targ v(far_$load) val=$&low_edge fall=1
  end
end

* TRAIN
* Slot 0 writes 0 with a wide pulse; slot j then writes j mod 2 with a pulse of start + (j - 1) step.
let widest = max(start_cfg, start_mode) + (count - 1) * step
let ramps = 0
foreach load $loads
  let ramp_up_$load = rise_$load / 0.6
  let ramp_down_$load = fall_$load / 0.6
  let ramps = max(ramps, ramp_up_$load + ramp_down_$load)
end
let slot = setup + widest + ramps + settle
let first = slot + extra
let slots = count + 1
let dpts = 0 * vector(2 + 4 * count)
let n = 0
let j = 1
while j le count
  let at = first + (j - 1) * slot
  let dpts[2 + 4 * (j - 1)] = at
  let dpts[3 + 4 * (j - 1)] = (j - 1) % 2 * rail
  let dpts[4 + 4 * (j - 1)] = at + 40p
  let dpts[5 + 4 * (j - 1)] = j % 2 * rail
  let j = j + 1
end
alter @vd[pwl] = dpts
foreach load $loads
  let w = vector(slots)
  let w[0] = widest + extra
  let j = 1
  while j le count
    let w[j] = start_$load + (j - 1) * step
    let j = j + 1
  end
  let up = rail / ramp_up_$load
  let down = rail / ramp_down_$load
  let pts = 0 * vector(2 + 8 * slots)
  let j = 0
  while j lt slots
    let width = w[j]
    let t0 = setup
    if j gt 0
      let t0 = first + (j - 1) * slot + setup
    end
    let top = min(rail, half + up * down * width / (up + down))
    let t50 = t0 + ramp_up_$load / 2 + width
    let t1 = t0 + top / up
    let t2 = max(t1 + 0.1p, t50 - (top - half) / down)
    let k = 2 + 8 * j
    let pts[k] = t0
    let pts[k + 1] = 0
    let pts[k + 2] = t1
    let pts[k + 3] = top
    let pts[k + 4] = t2
    let pts[k + 5] = top
    let pts[k + 6] = t50 + ramp_down_$load / 2
    let pts[k + 7] = 0
    let j = j + 1
  end
  let pts_$load = pts
end
alter @vtrain_cfg[pwl] = pts_cfg
alter @vtrain_mode[pwl] = pts_mode
alter rwire_cfg = 1e12
alter rwire_mode = 1e12
alter rtrain_cfg = 1
alter rtrain_mode = 1
let stop = first + count * slot
set slot = "$&slot"
set first = "$&first"
rusage all
tran 10p $&stop 0 20p
rusage all

* WRITES
let n = 1
foreach node $latches
  set load = $owners[$&n]
  let n = n + 1
  let j = 0
  while j le count
    let at = $first + j * $slot - 50p
    let k = length(time) * mean(time lt at)
    let got = v($node)[k] gt half
    echo "$node $load $&j $&got"
    let j = j + 1
  end
end
rusage totalcputime
.endc
.end
