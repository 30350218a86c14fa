* dur_pgen_2 at its block loads, against the narrowest pulse with the same edges that writes every latch

.param supply={vdd}
.csparam rail={supply}
.csparam half={supply / 2}

vdd vdd 0 {supply}
vss vss 0 0
vd d 0 pwl(0 {supply} 1n {supply})

* The train starts from width_high of the timing testbench, which make timing
* writes for every corner. The run finds its corner by vdd and temperature.
.include $ROOT/build/char/dur_cfgbit_1/width_high.sp
btemp temperature 0 v = temper
rtemp temperature 0 1

* CONFIGURATION GENERATOR
vck ck 0 pwl(0 0 200p 0 300p {supply})
xgen_cfg ck near_cfg vdd vss dur_pgen_2
cnear_cfg near_cfg 0 25f
rwire_cfg near_cfg far_cfg 200
cfar_cfg far_cfg 0 25f
vtrain_cfg train_cfg 0 pwl(0 0 1n 0)
rtrain_cfg train_cfg far_cfg 1e12
* copy A only, judged at a_s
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

* Every latch starts both transients holding 0. The generated pulse then writes
* a frame of ones, which loads P the most, and the train starts by writing 1.
.ic v(xc1.a_s)=0 v(xc2.a_s)=0 v(xc3.a_s)=0 v(xc4.a_s)=0
.ic v(xc5.a_s)=0 v(xc6.a_s)=0 v(xc7.a_s)=0 v(xc8.a_s)=0
.ic v(xc9.a_s)=0 v(xc10.a_s)=0 v(xc11.a_s)=0 v(xc12.a_s)=0
.ic v(xc13.a_s)=0 v(xc14.a_s)=0 v(xc15.a_s)=0 v(xc16.a_s)=0
.ic v(xm1.s)=0 v(xm2.s)=0 v(xm3.s)=0 v(xm4.s)=0

.control
option klu
let pairs = 5
let below = 0.9
let share = 0.04
let setup = 100p
let settle = 250p
set loads = ( cfg mode )
set latches = ( xc1.a_s xc2.a_s xc3.a_s xc4.a_s xc5.a_s xc6.a_s xc7.a_s xc8.a_s xc9.a_s xc10.a_s xc11.a_s xc12.a_s xc13.a_s xc14.a_s xc15.a_s xc16.a_s xm1.s xm2.s xm3.s xm4.s )
set owners = ( cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg cfg mode mode mode mode )

* GENERATED PULSE
tran 1p 2n 0 20p
set gen = $curplot
let edged = 1
let lowest = rail
foreach load $loads
  meas tran peak_$load max v(far_$load)
  let lowest = min(lowest, peak_$load)
  let width_$load = -1
  let rise_$load = -1
  let fall_$load = -1
  * A pulse that stops short of 80% of vdd has its edges taken at 20 and 80%
  * of its own peak, so that a weak generator still gets a margin.
  let swing_$load = rail
  if peak_$load lt 0.8 * rail
    let swing_$load = peak_$load
  end
  let edge_low = 0.2 * swing_$load
  let edge_high = 0.8 * swing_$load
  if peak_$load gt half
    meas tran width_$load trig v(far_$load) val=$&half rise=1 targ v(far_$load) val=$&half fall=1
    meas tran rise_$load trig v(far_$load) val=$&edge_low rise=1 targ v(far_$load) val=$&edge_high rise=1
    meas tran fall_$load trig v(far_$load) val=$&edge_high fall=1 targ v(far_$load) val=$&edge_low fall=1
  end
  if min(width_$load, min(rise_$load, fall_$load)) lt 0
    let edged = 0
  end
  let missed_$load = 0
end
let peak_pct = 100 * lowest / rail
echo "peak_pct = $&peak_pct"

* WRITE BY THE GENERATED PULSE
let n = 1
foreach node $latches
  set load = $owners[$&n]
  let n = n + 1
  let delay = -1
  meas tran delay trig v(far_$load) val=$&half rise=1 targ v($node) val=$&half rise=1
  if delay lt 0
    let missed_$load = missed_$load + 1
  end
end
let missed = missed_cfg + missed_mode
echo "unwritten_latches = $&missed"

let ready = edged
if edged eq 0
  echo "margin withheld: P at a far latch gave no 50% width or no edges within the run"
end

* WIDTH_HIGH AT THIS CORNER
* The timing testbench drives equal edges, so its width is taken at the mean
* of the generated rise and fall slews, between its two nearest slews.
if ready eq 1
  let run_temp = v(temperature)[0]
  let matched = 0
  foreach corner tt ss
    let at = width_at_{$corner}
    if abs(at[0] - rail) lt 1e-6 & abs(at[1] - run_temp) lt 1e-3
      let matched = 1
      let widths = width_{$corner}
    end
  end
  if matched eq 0
    let ready = 0
    echo "margin withheld: width_high of the timing testbench holds no corner at this vdd and temperature"
  else
    foreach load $loads
      let slew = (rise_$load + fall_$load) / 2
      let expected_$load = -1
      let k = 1
      while k lt length(width_slews)
        let low_slew = width_slews[k - 1]
        let high_slew = width_slews[k]
        if slew ge low_slew & slew le high_slew
          let expected_$load = widths[k - 1] + (slew - low_slew) / (high_slew - low_slew) * (widths[k] - widths[k - 1])
        end
        let k = k + 1
      end
      if expected_$load lt 0
        let ready = 0
      end
    end
    let cfg_width_high_ps = expected_cfg * 1e12
    let mode_width_high_ps = expected_mode * 1e12
    print cfg_width_high_ps mode_width_high_ps
    if ready eq 0
      echo "margin withheld: the generated slew lies outside the slews of width_high"
    end
  end
end

if ready eq 1

  * TRAIN
  * Pairs of pulses write 1 then 0, each pair one step wider than the last,
  * from just below width_high. Where the generated pulse left a latch
  * unwritten the threshold lies above the generated width, so the train
  * starts there with coarser steps.
  * Train pulses keep the slopes of the measured edges and stop at the
  * generated peak, so the narrow ones are triangles below it.
  let span = 0
  foreach load $loads
    let step_$load = share * width_$load
    let start_$load = below * expected_$load
    if missed_$load gt 0
      let step_$load = 4 * share * width_$load
      let start_$load = width_$load
    end
    let up_$load = rise_$load / 0.6 * rail / swing_$load
    let down_$load = fall_$load / 0.6 * rail / swing_$load
    let span = max(span, up_$load / 2 + start_$load + (pairs - 1) * step_$load + down_$load / 2)
  end
  let slot = setup + span + settle
  let cfg_start_ps = start_cfg * 1e12
  let cfg_step_ps = step_cfg * 1e12
  let mode_start_ps = start_mode * 1e12
  let mode_step_ps = step_mode * 1e12
  print cfg_start_ps cfg_step_ps mode_start_ps mode_step_ps

  * D holds each value through its slot, the first from time 0.
  let pulses = 2 * pairs
  let data = 0 * vector(4 * pulses - 2)
  let data[1] = rail
  let j = 2
  while j le pulses
    let k = 4 * j - 6
    let data[k] = (j - 1) * slot
    let data[k + 1] = ((j + 1) % 2) * rail
    let data[k + 2] = (j - 1) * slot + 40p
    let data[k + 3] = (j % 2) * rail
    let j = j + 1
  end
  foreach load $loads
    let points = 0 * vector(8 * pulses + 2)
    let j = 1
    while j le pulses
      let width = start_{$load} + floor((j - 1) / 2) * step_{$load}
      let t0 = (j - 1) * slot + setup
      let t50 = t0 + up_{$load} / 2 + width
      let top = min(peak_{$load}, half + rail * width / (up_{$load} + down_{$load}))
      let t1 = t0 + top / rail * up_{$load}
      let k = 8 * j - 6
      let points[k] = t0
      let points[k + 2] = t1
      let points[k + 3] = top
      let points[k + 4] = max(t1 + 0.1p, t50 - (top - half) / rail * down_{$load})
      let points[k + 5] = top
      let points[k + 6] = t50 + down_{$load} / 2
      let j = j + 1
    end
    let points_{$load} = points
  end

  * The train drives the same latches from an ideal source at the far end,
  * with the generator cut off, so it meets the mismatch that the generated
  * pulse met.
  alter @vd[pwl] = data
  alter @vtrain_cfg[pwl] = points_cfg
  alter @vtrain_mode[pwl] = points_mode
  alter rwire_cfg = 1e12
  alter rwire_mode = 1e12
  alter rtrain_cfg = 1
  alter rtrain_mode = 1
  let stop = pulses * slot
  set pulses = "$&pulses"
  set slot = "$&slot"
  tran 10p $&stop 0 50p

  * WRITES
  * For each latch and value the bound is the first pulse that changed the
  * latch to that value after the last pulse that failed to.
  let narrowest_cfg = 0
  let narrowest_mode = 0
  let unset = 0
  let upsets = 0
  let unresolved = 0
  let n = 1
  foreach node $latches
    set load = $owners[$&n]
    let n = n + 1
    let held = v($node)[length(time) * mean(time lt setup / 2)] gt half
    let unset = unset + held
    let bound0 = 0
    let bound1 = 0
    let j = 1
    while j le $pulses
      let value = j % 2
      let got = v($node)[length(time) * mean(time lt j * $slot - 20p)] gt half
      if held eq value
        let upsets = upsets + (got ne value)
      else
        if value eq 0
          let bound0 = (got eq 0) * (bound0 + (bound0 eq 0) * j)
        else
          let bound1 = (got eq 1) * (bound1 + (bound1 eq 0) * j)
        end
      end
      let held = got
      let j = j + 1
    end
    if bound0 * bound1 eq 0
      let unresolved = unresolved + 1
    else
      let pair = floor((max(bound0, bound1) - 1) / 2)
      let narrowest_$load = max(narrowest_$load, {$gen}.start_{$load} + pair * {$gen}.step_{$load})
    end
  end

  * FIGURES
  let margin = 1
  let bracketed = 1
  foreach load $loads
    let margin = min(margin, {$gen}.width_{$load} - narrowest_$load)
    let first_width = {$gen}.start_{$load}
    let bracketed = bracketed * (narrowest_$load gt first_width)
  end
  let cfg_width_ps = {$gen}.width_cfg * 1e12
  let cfg_rise_ps = {$gen}.rise_cfg * 1e12
  let cfg_fall_ps = {$gen}.fall_cfg * 1e12
  let cfg_narrowest_ps = narrowest_cfg * 1e12
  let mode_width_ps = {$gen}.width_mode * 1e12
  let mode_rise_ps = {$gen}.rise_mode * 1e12
  let mode_fall_ps = {$gen}.fall_mode * 1e12
  let mode_narrowest_ps = narrowest_mode * 1e12
  let margin_ps = margin * 1e12
  print cfg_width_ps cfg_rise_ps cfg_fall_ps cfg_narrowest_ps
  print mode_width_ps mode_rise_ps mode_fall_ps mode_narrowest_ps
  echo "unset_latches = $&unset"
  echo "upset_latches = $&upsets"
  echo "unresolved_latches = $&unresolved"
  if unset + upsets + unresolved gt 0
    echo "margin withheld: a latch did not start at 0, flipped on a pulse that wrote its own value, or was not written both ways"
  else
    if bracketed eq 0
      echo "margin withheld: the first pulse of each value already wrote every latch, so the train started too wide"
    else
      echo "margin_ps = $&margin_ps"
    end
  end
end
rusage totalcputime
.endc
.end
