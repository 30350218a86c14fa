set wn [layout::var wn]
set wp [layout::var wp]
set wkn [layout::var wkn]
set wkp [layout::var wkp]

# ROWS AND LANES (um)
set n_bottom 0.50
set n_top [expr {$n_bottom + $wn}]
set p_top 3.22
set p_bottom [expr {$p_top - $wp}]
set lane_low 1.26          ;# X
set lane_pad 1.68          ;# B, stack pads
set lane_high 2.10         ;# A
set state_lane 2.50        ;# state, over the pMOS row
set contact_height 0.30    ;# diffusion around one contact

# The keeper rows are drawn at least as tall as a contact needs, so a
# narrower keeper widens to that height at its contacts.
set kn_top [expr {$n_bottom + max($wkn, $contact_height)}]
set kp_bottom [expr {$p_top - max($wkp, $contact_height)}]

# SIZING LIMITS
proc clear_of {what edge direction limit} {
    set edge [layout::nm $edge]
    set limit [layout::nm $limit]
    if {$direction eq "below" ? $edge > $limit : $edge < $limit} {
        error "dur_celem_1: $what ends at [layout::um $edge] um and must stay $direction [layout::um $limit] um"
    }
}
# The n2 and p2 joins sit right beside the keeper rows, which can therefore be
# no taller than one contact.
clear_of "the nMOS keeper row" $kn_top below [expr {$n_bottom + $contact_height}]
clear_of "the pMOS keeper row" $kp_bottom above [expr {$p_top - $contact_height}]

# HELPERS
# Vertical Metal2 strap on track x with a Via1 at each end (nm). The Metal2
# stays 0.20 um wide at the vias to keep clear of pin landings on the
# neighbouring tracks.
proc riser {x y0 y1} {
    layout::m2 [expr {$x - 100}] [expr {$y0 - 145}] [expr {$x + 100}] [expr {$y1 + 145}]
    foreach y [list $y0 $y1] {
        layout::m1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]
        layout::paint v1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    }
}

# Diffusion of one keeper device in both rows, x0 to x1 in nm, at the
# keeper width.
proc keeper_device {x0 x1} {
    variable n_bottom
    variable p_top
    variable wkn
    variable wkp
    set x0 [layout::um $x0]
    set x1 [layout::um $x1]
    layout::diff n $x0 $n_bottom $x1 [expr {$n_bottom + $wkn}]
    layout::diff p $x0 [expr {$p_top - $wkp}] $x1 $p_top
}

layout::begin dur_celem_1 8
layout::frame

# COLUMNS
# 0 X, 1 output (gate state), 2 VSS/VDD, 3 A, 4 stack node, 5 B, 6 state,
# 7 keeper (gate X), 8 n2/p2, 9 B, 10 VSS/VDD, 11 A, 12 n2/p2
layout::columns 0.12 {{d 0.38} {g 0.13} {d 0.38} {g 0.13} {d 0.35} {g 0.13} {d 0.44} {g 0.13} {d 0.44} {g 0.13} {d 0.44} {g 0.13} {d 0.44}}
set pitch [layout::nm $::template::m2_pitch]
set state_x [layout::cx 6]
set riser_x [expr {$pitch * (($state_x + $pitch - 1) / $pitch)}]

# DIFFUSION
# The stack rows stop 0.07 um past the state contact, short of the keeper
# gate. The keeper columns widen to a contact's height around their contacts
# and keep 0.07 um from the gates beside them.
set wide_end [layout::um [expr {$state_x + 150}]]
set first [layout::um [layout::cleft 0]]
layout::row n n 0 6 $n_bottom $n_top
layout::row p p 0 6 $p_bottom $p_top
layout::row kn n 6 12 $n_bottom $kn_top
layout::row kp p 6 12 $kp_bottom $p_top
layout::diff n $first $n_bottom $wide_end $n_top
layout::diff p $first $p_bottom $wide_end $p_top
keeper_device [expr {$state_x - 100}] [layout::cx 8]
keeper_device [layout::cx 8] [layout::cx 10]
keeper_device [layout::cx 10] [layout::cx 12]
foreach column {8 10 12} {
    set x0 [layout::um [expr {[layout::cx $column] - 150}]]
    set x1 [layout::um [expr {[layout::cx $column] + 150}]]
    layout::diff n $x0 $n_bottom $x1 $kn_top
    layout::diff p $x0 $kp_bottom $x1 $p_top
}

# GATES
# The keeper pad sits right of its gate to keep 0.22 um from the state
# diffusion, and takes X straight from the lower lane.
foreach column {1 3 5 7 9 11} {
    layout::gate $column [expr {$n_bottom - 0.18}] [expr {$p_top + 0.18}]
}
lassign [layout::gate_pad 1 $lane_pad 0.085] output_x
lassign [layout::gate_pad 3 $lane_pad 0.055] a_x
lassign [layout::gate_pad 5 $lane_pad 0.055] b_x
lassign [layout::gate_pad 7 $lane_low 0.085] keeper_x
lassign [layout::gate_pad 9 $lane_pad] b2_x
lassign [layout::gate_pad 11 $lane_high] a2_x

# SUPPLIES
layout::to_rail n 2 0.45 0.78
layout::to_rail p 2 2.785 3.38
layout::to_rail kn 10 0.45 0.78
layout::to_rail kp 10 [expr {$kp_bottom + 0.02}] 3.38

# OUTPUT
set out_x [layout::cx 0]
lassign [layout::contacts n 0 0.45 [expr {$n_top + 0.05}]] - x_bottom
lassign [layout::contacts p 0 [expr {$p_bottom - 0.05}] 3.38] - - - x_top
layout::m1 [expr {$out_x - 80}] $x_bottom [expr {$out_x + 80}] $x_top

# STATE
# The two rows of state meet on Metal2, so that A, B and X cross on Metal1.
# The nMOS contact stays below the X lane, and its Metal1 is widened to the
# riser for M1.d.
lassign [layout::contacts n 6 0.45 0.97] - state_low
layout::m1 [expr {$state_x - 80}] $state_low [expr {$riser_x + 145}] [layout::nm 0.93]
layout::contacts p 6 [expr {$state_lane - 0.105}] 3.38
layout::strap $state_lane [expr {$output_x - 80}] [expr {$riser_x + 145}] 0.21
layout::m1 [expr {$output_x - 80}] [layout::nm 1.55] [expr {$output_x + 80}] [layout::nm [expr {$state_lane + 0.105}]]
riser $riser_x 745 [layout::nm $state_lane]

# N2 AND P2
# n2 joins on Metal2 over the VSS contact, with each via's Metal1 widened
# for M1.d. p2 joins on Metal1 under the keeper row, clear of the VDD contact.
set p2_lane 2.68
foreach column {8 12} {
    set x [layout::cx $column]
    layout::contacts kn $column 0.45 0.85
    layout::via1 $x 650
    layout::m1 [expr {$x - 145}] 520 [expr {$x + 145}] 860
    layout::contacts kp $column [expr {$kp_bottom + 0.02}] 3.38
    layout::m1 [expr {$x - 80}] [layout::nm [expr {$p2_lane - 0.08}]] [expr {$x + 80}] [layout::nm [expr {$kp_bottom + 0.02}]]
}
layout::m2 [expr {[layout::cx 8] - 145}] 550 [expr {[layout::cx 12] + 145}] 750
layout::strap $p2_lane [expr {[layout::cx 8] - 80}] [expr {[layout::cx 12] + 80}]

# INPUTS
# B runs on to a third Metal2 track because the state riser takes one.
set b_right [expr {6 * $pitch + 145}]
layout::strap $lane_high [expr {$a_x - 80}] [expr {$a2_x + 80}] 0.21
layout::m1 [expr {$a_x - 80}] [layout::nm 1.55] [expr {$a_x + 80}] [layout::nm [expr {$lane_high + 0.105}]]
layout::strap $lane_pad [expr {$b_x - 80}] $b_right 0.21

# X
layout::strap $lane_low [expr {$out_x - 80}] [expr {$keeper_x + 80}] 0.21

# PORTS
layout::port A 1 input signal [layout::um [expr {$a_x - 80}]] [expr {$lane_high - 0.105}] [layout::um [expr {$a2_x + 80}]] [expr {$lane_high + 0.105}]
layout::port B 2 input signal [layout::um [expr {$b_x - 80}]] [expr {$lane_pad - 0.105}] [layout::um $b_right] [expr {$lane_pad + 0.105}]
layout::port X 3 output signal [layout::um [expr {$out_x - 80}]] [expr {$lane_low - 0.105}] [layout::um [expr {$keeper_x + 80}]] [expr {$lane_low + 0.105}]
layout::label state [layout::um [expr {[layout::cx 4] - 80}]] [expr {$state_lane - 0.08}] [layout::um [expr {[layout::cx 4] + 80}]] [expr {$state_lane + 0.08}]
layout::finish
