* dur_cfgbit_1 storage-node strikes of 1 pC in the full hardened and SEU-only modes

.param supply={vdd}
.csparam charge=1p
.param tau_fall=150p tau_rise=50p
.param strike_at=3n
.param skew=250p width=450p
.param value=1
.param q1=0 q2=0 q3=0 q4=0 q5=0 q6=0
.csparam half={supply / 2}

vdd vdd 0 {supply}
vss vss 0 0
xdut d pa pb pc nrm re q rb vdd vss dur_cfgbit_1
cq q 0 5f
crb rb 0 5f

* STIMULUS
* The copies are written with PA, then PB and PC skew and twice skew later.
vd d 0 {value * supply}
vnrm nrm 0 0
vre re 0 {supply}
vpa pa 0 pwl(0 0 1n 0 1.04n {supply} {1.04n + width} {supply} {1.08n + width} 0)
vpb pb 0 pwl(0 0 {1n + skew} 0 {1.04n + skew} {supply} {1.04n + skew + width} {supply} {1.08n + skew + width} 0)
vpc pc 0 pwl(0 0 {1n + 2 * skew} 0 {1.04n + 2 * skew} {supply} {1.04n + 2 * skew + width} {supply} {1.08n + 2 * skew + width} 0)

* STRIKES
* Equation 5.5 of the Soft-Error Resilience Framework dissertation. A positive
* charge pulls its node down, so a node that holds 0 is struck with -charge.
.func strike(q) {q / (tau_fall - tau_rise) * (exp(-max(time - strike_at, 0) / tau_fall) - exp(-max(time - strike_at, 0) / tau_rise))}
bs1 xdut.a_s 0 i = strike(q1)
bs2 xdut.a_sb 0 i = strike(q2)
bs3 xdut.b_s 0 i = strike(q3)
bs4 xdut.b_sb 0 i = strike(q4)
bs5 xdut.c_s 0 i = strike(q5)
bs6 xdut.c_sb 0 i = strike(q6)

.control
set names = ( a_s a_sb b_s b_sb c_s c_sb )
let unmasked = 0
let flipped = 0
let runs = 0
let unwritten = 0

foreach mode 250p 0
  alterparam skew = $mode
  foreach stored 1 0
    alterparam value = $stored
    foreach node 1 2 3 4 5 6
      alterparam q1 = 0
      alterparam q2 = 0
      alterparam q3 = 0
      alterparam q4 = 0
      alterparam q5 = 0
      alterparam q6 = 0
      * s nodes (odd) hold the stored value, sb nodes its inverse
      let odd = $node % 2
      let holds = $stored
      if odd eq 0
        let holds = 1 - $stored
      end
      let struck_charge = charge
      if holds eq 0
        let struck_charge = -charge
      end
      alterparam q$node = $&struck_charge
      reset
      tran 5p 6n
      meas tran before find v(q) at=2.9n
      meas tran low min v(q) from=2.9n to=6n
      meas tran high max v(q) from=2.9n to=6n
      set struck = $names[$node]
      meas tran struck_end find v(xdut.$struck) at=5.9n
      if holds eq 1
        if struck_end < half
          let flipped = flipped + 1
        end
      else
        if struck_end > half
          let flipped = flipped + 1
        end
      end
      let runs = runs + 1
      if $stored eq 1
        if low < half
          let unmasked = unmasked + 1
        end
        if before < half
          let unwritten = unwritten + 1
        end
      else
        if high > half
          let unmasked = unmasked + 1
        end
        if before > half
          let unwritten = unwritten + 1
        end
      end
    end
  end
end
* A run whose write failed, or whose strike left its copy as it was, can't
* show an unmasked strike, so the figure is withheld.
echo "strikes = $&runs"
echo "unwritten_runs = $&unwritten"
echo "flipped_copies = $&flipped"
if unwritten gt 0
  echo "unmasked_strikes withheld: a write before the strike did not store its value"
else
  if flipped lt runs
    echo "unmasked_strikes withheld: a strike did not flip the copy it struck"
  else
    echo "unmasked_strikes = $&unmasked"
  end
end
.endc
.end
