set wn [layout::var wn]
set wp [layout::var wp]
set wk [layout::var wk]
set lk [layout::var lk]

# ROWS AND LANES (um)
set n_bottom 0.50
set n_top [expr {$n_bottom + $wn}]
set p_top 3.22
set p_bottom [expr {$p_top - $wp}]
set lane_low 1.26
set lane_pad 1.68
set lane_high 2.10

layout::begin dur_celem_1 7
layout::frame

# COLUMNS
# 0 VSS/VDD, 1 A, 2 stack node, 3 B, 4 state, 5 keeper (gate X),
# 6 VSS/VDD, 7 output (gate state), 8 X
layout::columns 0.12 [list {d 0.40} {g 0.13} {d 0.50} {g 0.13} {d 0.50} [list g $lk] {d 0.50} {g 0.13} {d 0.40}]

# DIFFUSION
# The keeper is a narrow device between two full-width parts, which stop
# 0.07 um short of its gate to keep field poly off the active edge.
set state_x [expr {[layout::cx 4] / 1000.0}]
set rail_x [expr {[layout::cx 6] / 1000.0}]
set left_end [expr {$state_x + 0.15}]
set right_start [expr {$rail_x - 0.15}]
set first [expr {[layout::cleft 0] / 1000.0}]
set last [expr {[layout::cright 8] / 1000.0}]
layout::row n n 0 8 $n_bottom $n_top
layout::row p p 0 8 $p_bottom $p_top
layout::diff n $first $n_bottom $left_end $n_top
layout::diff n $right_start $n_bottom $last $n_top
layout::diff n [expr {$state_x - 0.10}] $n_bottom [expr {$rail_x + 0.10}] [expr {$n_bottom + $wk}]
layout::diff p $first $p_bottom $left_end $p_top
layout::diff p $right_start $p_bottom $last $p_top
layout::diff p [expr {$state_x - 0.10}] [expr {$p_top - $wk}] [expr {$rail_x + 0.10}] $p_top

# GATES
foreach column {1 3 5 7} {
    layout::gate $column [expr {$n_bottom - 0.18}] [expr {$p_top + 0.18}]
}
lassign [layout::gate_pad 1 $lane_pad] a_x
lassign [layout::gate_pad 3 $lane_pad -0.05] b_x
lassign [layout::gate_pad 5 $lane_pad] keeper_x
lassign [layout::gate_pad 7 $lane_pad -0.10] output_x

# SUPPLIES
layout::to_rail n 0 0.45 0.78
layout::to_rail p 0 2.435 3.38
layout::to_rail n 6 0.45 0.78
layout::to_rail p 6 2.435 3.38

# STATE
layout::contacts n 4 $n_bottom $n_top
layout::contacts p 4 $p_bottom 3.38
layout::bar 4 [expr {$n_bottom + 0.02}] [expr {$p_top - 0.02}]
set state_left [expr {[layout::cx 4] - 80}]
layout::strap $lane_low $state_left [expr {$output_x + 80}] 0.21
layout::m1 [expr {$output_x - 80}] [layout::nm $lane_low] [expr {$output_x + 80}] [layout::nm $lane_pad]

# OUTPUT
layout::contacts n 8 $n_bottom $n_top
layout::contacts p 8 $p_bottom 3.38
layout::bar 8 [expr {$n_bottom + 0.02}] [expr {$p_top - 0.02}]
set x_right [expr {[layout::cx 8] + 80}]
layout::strap $lane_high [expr {$keeper_x - 80}] $x_right 0.21
layout::m1 [expr {$keeper_x - 80}] [layout::nm $lane_pad] [expr {$keeper_x + 80}] [layout::nm $lane_high]

# INPUTS
set pin_right [expr {[layout::cx 4] - 80 - 180}]
layout::strap $lane_low 100 $pin_right 0.21
layout::m1 [expr {$a_x - 80}] [layout::nm $lane_low] [expr {$a_x + 80}] [layout::nm $lane_pad]
layout::strap $lane_high 100 $pin_right 0.21
layout::m1 [expr {$b_x - 80}] [layout::nm $lane_pad] [expr {$b_x + 80}] [layout::nm $lane_high]

# PORTS
set pin_right_um [layout::um $pin_right]
layout::port A 1 input signal 0.1 [expr {$lane_low - 0.105}] $pin_right_um [expr {$lane_low + 0.105}]
layout::port B 2 input signal 0.1 [expr {$lane_high - 0.105}] $pin_right_um [expr {$lane_high + 0.105}]
layout::port X 3 output signal [layout::um [expr {$keeper_x - 80}]] [expr {$lane_high - 0.105}] [layout::um $x_right] [expr {$lane_high + 0.105}]
layout::label state [layout::um [expr {[layout::cx 4] - 80}]] 1.5 [layout::um [expr {[layout::cx 4] + 80}]] 1.9
layout::finish
