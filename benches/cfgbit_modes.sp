* dur_cfgbit_1 through the mode sequences, with agreeing copies and with copy A upset

.param supply={vdd}
.param skew=0 width=450p
.param value=1 upset=0
.param tau_fall=150p tau_rise=50p
.param strike_at=5n
.csparam half={supply / 2}

vdd vdd 0 {supply}
vss vss 0 0
xdut d pa pb pc nrm re q rb vdd vss dur_cfgbit_1
cq q 0 5f
crb rb 0 5f
vre re 0 0

* SEQUENCE (ns)
*  1  full frame writes value, NRM low
*  5  copy A is struck so it holds the inverse (upset runs only)
*  9  entry: full frame rewrites value, NRM low
* 13  NRM rises with every pulse low
* 17  non-redundant write of the inverse by PA alone (EN_BC low gates PB and PC)
* 21  exit: full frame writes the inverse, NRM still high
* 25  NRM falls
* 29  full frame rewrites value
vd d 0 pwl(0 {value * supply} 16n {value * supply} 16.05n {(1 - value) * supply} 28n {(1 - value) * supply} 28.05n {value * supply})
vnrm nrm 0 pwl(0 0 13n 0 13.05n {supply} 25n {supply} 25.05n 0)
vpa pa 0 pwl(0 0 1n 0 {1n + 40p} {supply} {1n + 40p + width} {supply} {1n + 80p + width} 0 9n 0 {9n + 40p} {supply} {9n + 40p + width} {supply} {9n + 80p + width} 0 17n 0 {17n + 40p} {supply} {17n + 40p + width} {supply} {17n + 80p + width} 0 21n 0 {21n + 40p} {supply} {21n + 40p + width} {supply} {21n + 80p + width} 0 29n 0 {29n + 40p} {supply} {29n + 40p + width} {supply} {29n + 80p + width} 0)
vpb pb 0 pwl(0 0 {1n + skew} 0 {1n + skew + 40p} {supply} {1n + skew + 40p + width} {supply} {1n + skew + 80p + width} 0 {9n + skew} 0 {9n + skew + 40p} {supply} {9n + skew + 40p + width} {supply} {9n + skew + 80p + width} 0 {21n + skew} 0 {21n + skew + 40p} {supply} {21n + skew + 40p + width} {supply} {21n + skew + 80p + width} 0 {29n + skew} 0 {29n + skew + 40p} {supply} {29n + skew + 40p + width} {supply} {29n + skew + 80p + width} 0)
vpc pc 0 pwl(0 0 {1n + 2 * skew} 0 {1n + 2 * skew + 40p} {supply} {1n + 2 * skew + 40p + width} {supply} {1n + 2 * skew + 80p + width} 0 {9n + 2 * skew} 0 {9n + 2 * skew + 40p} {supply} {9n + 2 * skew + 40p + width} {supply} {9n + 2 * skew + 80p + width} 0 {21n + 2 * skew} 0 {21n + 2 * skew + 40p} {supply} {21n + 2 * skew + 40p + width} {supply} {21n + 2 * skew + 80p + width} 0 {29n + 2 * skew} 0 {29n + 2 * skew + 40p} {supply} {29n + 2 * skew + 40p + width} {supply} {29n + 2 * skew + 80p + width} 0)

* UPSET
* Equation 5.5 of the Soft-Error Resilience Framework dissertation, 1 pC, on
* the node of copy A that holds value; a positive charge pulls the node down.
.func strike(q) {q / (tau_fall - tau_rise) * (exp(-max(time - strike_at, 0) / tau_fall) - exp(-max(time - strike_at, 0) / tau_rise))}
bupset xdut.a_s 0 i = strike(upset * (2 * value - 1) * 1p)

.control
let stale = 0
let windows = 0
let repaired = 0
foreach step 0 250p 500p 750p
  alterparam skew = $step
  foreach case 0 1
    alterparam upset = $case
    alterparam value = $case
    reset
    tran 10p 33n
    * upset runs must really flip copy A before the entry write repairs it
    meas tran upset_a find v(xdut.a_s) at=8.9n
    if $case eq 1
      if upset_a > half
        let repaired = repaired + 1
      end
    end
    * windows where Q must hold the value or its inverse
    meas tran low1 min v(q) from=4n to=5n
    meas tran high1 max v(q) from=4n to=5n
    meas tran low2 min v(q) from=5n to=9n
    meas tran high2 max v(q) from=5n to=9n
    meas tran low3 min v(q) from=12n to=17n
    meas tran high3 max v(q) from=12n to=17n
    meas tran low4 min v(q) from=20n to=21n
    meas tran high4 max v(q) from=20n to=21n
    meas tran low5 min v(q) from=24n to=29n
    meas tran high5 max v(q) from=24n to=29n
    meas tran low6 min v(q) from=32n to=33n
    meas tran high6 max v(q) from=32n to=33n
    let expect = $case
    let windows = windows + 1
    if expect eq 1
      if low1 < half
        let stale = stale + 1
      end
    else
      if high1 > half
        let stale = stale + 1
      end
    end
    let expect = $case
    let windows = windows + 1
    if expect eq 1
      if low2 < half
        let stale = stale + 1
      end
    else
      if high2 > half
        let stale = stale + 1
      end
    end
    let expect = $case
    let windows = windows + 1
    if expect eq 1
      if low3 < half
        let stale = stale + 1
      end
    else
      if high3 > half
        let stale = stale + 1
      end
    end
    let expect = 1 - $case
    let windows = windows + 1
    if expect eq 1
      if low4 < half
        let stale = stale + 1
      end
    else
      if high4 > half
        let stale = stale + 1
      end
    end
    let expect = 1 - $case
    let windows = windows + 1
    if expect eq 1
      if low5 < half
        let stale = stale + 1
      end
    else
      if high5 > half
        let stale = stale + 1
      end
    end
    let expect = $case
    let windows = windows + 1
    if expect eq 1
      if low6 < half
        let stale = stale + 1
      end
    else
      if high6 > half
        let stale = stale + 1
      end
    end
  end
end
* An upset that did not take leaves the upset runs untested, so the figure is withheld.
echo "windows = $&windows"
echo "unupset_runs = $&repaired"
if repaired eq 0
  echo "stale_q_events = $&stale"
end
.endc
.end
