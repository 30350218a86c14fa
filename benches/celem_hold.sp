* dur_celem_1 hold: state node with A and B apart and 100 nA drawn toward the other rail

.param supply={vdd}

vdd vdd 0 {supply}
vss vss 0 0
xdut a b x vdd vss dur_celem_1

* STIMULUS
* 0 to 5 ns: A = B = 1 sets state low. 5 ns: B falls, so the cell holds.
* 105 ns: A = B = 0 sets state high. 110 ns: A rises, so the cell holds again.
va a 0 pwl(0 {supply} 100n {supply} 100.05n 0 110n 0 110.05n {supply})
vb b 0 pwl(0 {supply} 5n {supply} 5.05n 0)

* DISTURBANCE
* 100 nA pushed into state while it holds low, then pulled out while it holds high.
ilow vdd xdut.state pwl(0 0 5.1n 0 5.2n 100n 100n 100n 100.01n 0)
ihigh xdut.state vss pwl(0 0 110.1n 0 110.2n 100n 210n 100n)

.control
tran 10p 210n
meas tran low_peak max v(xdut.state) from=6n to=100n
meas tran high_floor min v(xdut.state) from=111n to=210n
let droop_low = 100 * low_peak / v(vdd)[0]
let droop_high = 100 * (v(vdd)[0] - high_floor) / v(vdd)[0]
let droop = max(droop_low, droop_high)
echo "hold_droop_low_pct = $&droop_low"
echo "hold_droop_high_pct = $&droop_high"
echo "hold_droop_pct = $&droop"
.endc
.end
