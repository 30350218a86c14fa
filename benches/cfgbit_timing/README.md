# Timing of dur_cfgbit_1

signoff drives dur_cfgbit_1 with `vectors`, and with vectors it does not simulate the constraints of the cell. We therefore measure setup, hold and minimum pulse width on each pulse pin (PA, PB and PC) here, on the netlist that `signoff extract` writes, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C).

`make timing` runs both corners at once, one ngspice process each with one thread, and writes `build/char/dur_cfgbit_1/timing.tcl`. `timing::read_result` reads that file back. The same run writes `build/char/dur_cfgbit_1/width_high.sp`, which holds width_high on PA for each slew and corner as ngspice vectors. The pulse bench (`benches/pulse.sp`) includes it and starts its pulse train just below that width.

## Method

Each copy is judged on its own storage node (a_s for PA, b_s for PB, c_s for PC), with the other two pulses and NRM held low. Q and RB carry 1 fF each. A value is stored when the node ends within 10% of its rail, 1.5 ns after the last edge of the write.

| Figure | Passes when |
|---|---|
| setup_rise, setup_fall | D moves this long before the 50% point of the falling pulse, and the new value is stored |
| hold_rise, hold_fall | D moves this long after the falling pulse, and the old value is kept (the kit's hold_falling) |
| width_high | a pulse this wide at 50% writes 1 and writes 0 |

Setup and hold have a row per D slew and a column per pulse slew. width_high has one value per pulse slew and is the larger of the widths that write 1 and 0. The slews are the characteriser's constraint slews (the first three of the kit's constraint template, 18.6, 516.36 and 1263 ps). Negative hold values are normal for this latch, because a D edge just before the pulse closes is already too late to be stored.

Each setup and hold value is run from two histories of the copy, and it passes only where it passes in both, so each table holds the worse of the two:

- held: a 1 ns pulse writes the old value, and the copy holds it for 10 ns before the probe pulse opens on the old D;
- flipped: a 1 ns pulse writes the new value, D returns to the old value, and the probe pulse flips the copy to it.

The node between the two pMOS of each keeper (c_p2 in copy C) floats while the pulse is high, and it starts from a different level in the two histories. A copy that has held the old value can need D to move earlier for a setup than one that the probe pulse has just flipped.

Every figure is found by an eight-point coarse run and then by bisection between the two points where the verdict changes, until the bracket is 0.25 ps or narrower. A coarse run with no change, or with more than one, stops the measurement with the name of the figure. So does a copy that is not at the old value just before D moves or before a width probe's pulse opens, and a race whose copy does not start from its history when the probe pulse opens.

Every probe of one round runs in a single transient: first the PA probes, then PB, then PC. A setup probe and a hold probe at the same D offset are the same write, so they share their runs. The run prints its transients and seconds per transient per round and per corner.

## Cross-check

`tclsh benches/cfgbit_timing/check.tcl` repeats the PA figures at tt and the fastest slews as single writes in a deck of its own, with gear integration and the characteriser's tolerances. Every figure 10% past the measured value must pass, and every figure 10% short of it must fail (for width_high, at least one of the two values).

`check::held_setup` measures a setup from a copy that an earlier pulse has written with the old value and that has then held it for 100 ns, with one transient per probe and a resolution of 0.1 ps. The test held-setup-pc in `tests/cfgbit_timing.test` runs it for PC with D falling at tt and 18.6 ps edges, and compares it with the tt Liberty. The table value must lie within 5% of itself or 2 ps of the simulated one, whichever is wider.
