* dur_celem_1 hold: state node with A and B apart both ways and 100 nA drawn toward the other rail

.param supply={vdd}
.csparam rail={supply}

vdd vdd 0 {supply}
vss vss 0 0
xdut a b x vdd vss dur_celem_1

* STIMULUS (ns)
*   0  A = B = 1 sets state low
*   5  B falls: hold low with A = 1, B = 0
*  55  B rises, A = B = 1
*  60  A falls: hold low with A = 0, B = 1
* 110  B falls, A = B = 0 sets state high
* 115  A rises: hold high with A = 1, B = 0
* 165  A falls, A = B = 0
* 170  B rises: hold high with A = 0, B = 1
va a 0 pwl(0 {supply} 60n {supply} 60.05n 0 115n 0 115.05n {supply} 165n {supply} 165.05n 0)
vb b 0 pwl(0 {supply} 5n {supply} 5.05n 0 55n 0 55.05n {supply} 110n {supply} 110.05n 0 170n 0 170.05n {supply})

* DISTURBANCE
* 100 nA pushed into state while it holds low, then pulled out while it holds
* high, from the moment A and B part until 6 ns before the next step.
ilow vdd xdut.state pwl(0 0 5.05n 0 5.15n 100n 49n 100n 49.1n 0 60.05n 0 60.15n 100n 104n 100n 104.1n 0)
ihigh xdut.state vss pwl(0 0 115.05n 0 115.15n 100n 159n 100n 159.1n 0 170.05n 0 170.15n 100n 214n 100n 214.1n 0)

.control
tran 10p 220n

* HOLD WINDOWS
* Each droop is taken from 1 ns after A and B part, so the charge shared
* as they part counts too. The level while A and B still drive the state
* must be within 10% of its rail, and the disturbed level at the end of the
* window must lie beyond it toward the other rail.
compose window_driven values 4.9e-9 59.9e-9 114.9e-9 169.9e-9
compose window_from values 6e-9 61e-9 116e-9 171e-9
compose window_to values 49e-9 104e-9 159e-9 214e-9
compose window_held values 0 0 1 1
set figures = ( hold_droop_low_a1b0_pct hold_droop_low_a0b1_pct hold_droop_high_a1b0_pct hold_droop_high_a0b1_pct )

let droop = 0
let unset = 0
let unmoved = 0
let w = 0
while w lt length(window_from)
  let driven = window_driven[w]
  let start = window_from[w]
  let stop = window_to[w]
  meas tran driven_level find v(xdut.state) at=$&driven
  meas tran pushed_level find v(xdut.state) at=$&stop
  if window_held[w] eq 0
    meas tran worst max v(xdut.state) from=$&start to=$&stop
    let window_droop = 100 * worst / rail
    let unset = unset + (driven_level gt 0.1 * rail)
    let unmoved = unmoved + (pushed_level le driven_level)
  else
    meas tran worst min v(xdut.state) from=$&start to=$&stop
    let window_droop = 100 * (rail - worst) / rail
    let unset = unset + (driven_level lt 0.9 * rail)
    let unmoved = unmoved + (pushed_level ge driven_level)
  end
  let w = w + 1
  set figure = $figures[$&w]
  echo "$figure = $&window_droop"
  let droop = max(droop, window_droop)
end

* A window whose state was not set, or that the current did not move toward
* the other rail, could not show a droop, so the figure is withheld.
echo "unset_windows = $&unset"
echo "unmoved_windows = $&unmoved"
if unset gt 0
  echo "hold_droop_pct withheld: A and B did not drive the state within 10% of its rail before a hold"
else
  if unmoved gt 0
    echo "hold_droop_pct withheld: the disturbance did not move the state toward the other rail"
  else
    echo "hold_droop_pct = $&droop"
  end
end
.endc
.end
