set wn [layout::var wn]
set wp [layout::var wp]

# ROWS (um)
set n_bottom 0.50
set n_top [expr {$n_bottom + $wn}]
set p_top 3.22
set p_bottom [expr {$p_top - $wp}]
set pad_y 1.68

layout::begin inv 3
layout::frame

# COLUMNS
# 0 VSS/VDD, 1 gate A, 2 output Y
layout::columns 0.12 {{d 0.40} {g 0.13} {d 0.40}}
layout::diffusion n n 0 2 $n_bottom $n_top
layout::diffusion p p 0 2 $p_bottom $p_top

# GATE
# The pad sits left of the gate to keep its Metal1 clear of the output bar.
layout::gate 1 [expr {$n_bottom - 0.18}] [expr {$p_top + 0.18}]
lassign [layout::gate_pad 1 $pad_y -0.10] a_x a_y
layout::strap $pad_y 100 [expr {$a_x + 80}] 0.26

# SUPPLIES
layout::to_rail n 0 $n_bottom $n_top
layout::to_rail p 0 $p_bottom 3.38

# OUTPUT
layout::contacts n 2 $n_bottom $n_top
layout::contacts p 2 $p_bottom 3.38
layout::bar 2 [expr {$n_bottom + 0.02}] [expr {$p_top - 0.02}]

# PORTS
set output_x [layout::cx 2]
layout::port A 1 input signal 0.10 1.55 [layout::um [expr {$a_x + 80}]] 1.81
layout::port Y 2 output signal [layout::um [expr {$output_x - 80}]] 1.55 [layout::um [expr {$output_x + 80}]] 1.81
layout::finish
