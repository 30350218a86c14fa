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
* Q windows, each after a step of the sequence, and whether Q must hold
* the inverse of value there
compose window_from values 4e-9 5e-9 12e-9 20e-9 24e-9 32e-9
compose window_to values 5e-9 9e-9 17e-9 21e-9 29e-9 33e-9
compose window_inverse values 0 0 0 1 1 0
let stale = 0
let windows = 0
let unupset = 0
let unwritten = 0
foreach step 0 250p 500p 750p
  alterparam skew = $step
  foreach case 0 1
    alterparam upset = $case
    foreach stored 1 0
      alterparam value = $stored
      reset
      tran 10p 33n

      * copy A before the entry write: value when agreeing, its inverse when upset
      meas tran copy_a find v(xdut.a_s) at=8.9n
      let held = copy_a gt half
      if $case eq 1
        let unupset = unupset + (held eq $stored)
      else
        let unwritten = unwritten + (held ne $stored)
      end

      let w = 0
      while w lt length(window_from)
        let start = window_from[w]
        let stop = window_to[w]
        meas tran low min v(q) from=$&start to=$&stop
        meas tran high max v(q) from=$&start to=$&stop
        let expect = abs($stored - window_inverse[w])
        let windows = windows + 1
        if expect eq 1
          let stale = stale + (low lt half)
        else
          let stale = stale + (high gt half)
        end
        let w = w + 1
      end
    end
  end
end

* A run whose copy A was not as its case needs leaves that case untested, so
* the figure is withheld.
echo "windows = $&windows"
echo "unupset_runs = $&unupset"
echo "unwritten_runs = $&unwritten"
if unupset gt 0
  echo "stale_q_events withheld: an upset run kept copy A at the stored value before the entry"
else
  if unwritten gt 0
    echo "stale_q_events withheld: an agreeing run did not store the value in copy A"
  else
    echo "stale_q_events = $&stale"
  end
end
.endc
.end
