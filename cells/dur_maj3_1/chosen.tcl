# Written by sizer/loop.tcl: p0003 of loop.log.
set point {wn 0.52 wp 1.12 nf 1}
