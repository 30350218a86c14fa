set wn [layout::var wn]
set wp [layout::var wp]
set nf [layout::var nf]
if {$nf ni {1 2}} {
    error "dur_maj3_1: nf must be 1 or 2, got '$nf'"
}

# ROWS AND LANES (um)
set n_bottom 0.50
set n_top [expr {$n_bottom + $wn}]
set p_top 3.22
set p_bottom [expr {$p_top - $wp}]
set lane_low 1.26
set lane_pad 1.68
set lane_high 2.10
set strap_n 0.85
set strap_p 2.50

# HELPERS
# Source contact on a tab below the n row, so that the n2 strap can cross the
# VSS column and still leave the lower lane free for pins. The tab carries no
# gate, so it is painted directly, since layout::diff would hold it to the gate
# span. It stops 0.18 um short of the pSD band (pSD.d) and needs a 0.44 um
# column to keep 0.07 um from the gates (Gat.d). Its Metal1 ends flush with
# the cut, with the endcaps on the sides (M1.c1).
proc source_tab {column} {
    set x [layout::cx $column]
    layout::paint ndiff [expr {$x - 150}] 360 [expr {$x + 150}] 520
    layout::m1 [expr {$x - 130}] 0 [expr {$x + 130}] 590
    layout::paint ndc [expr {$x - 80}] 430 [expr {$x + 80}] 590
}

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

layout::begin dur_maj3_1 [expr {8 + $nf}]
layout::frame

# COLUMNS
# nf 1: X, Y gate, then the stage. nf 2: VSS, Y gate, X, Y gate, then the
# stage. The second finger adds 0.49 um, one Metal2 pitch plus 0.01 um that
# the C lane can absorb, so every pin keeps its tracks relative to the stage.
# Stage: VSS, A, n1, B, Y, C, n2, B, VSS, A, n2. It starts 0.465 um in, which
# puts the C lane on two Metal2 tracks.
if {$nf == 1} {
    set output {{d 0.40} {g 0.13}}
} else {
    set output {{d 0.38} {g 0.13} {d 0.38} {g 0.13}}
}
set stage {{d 0.44} {g 0.13} {d 0.35} {g 0.13} {d 0.44} {g 0.13} {d 0.44} {g 0.13} {d 0.44} {g 0.13} {d 0.38}}
set right [layout::columns 0.465 [concat $output $stage]]
if {$right + 150 > $::layout::width} {
    error "dur_maj3_1: columns end at [layout::um $right] um"
}
set offset [expr {2 * ($nf - 1)}]
foreach {name index} {out 0 inv 1 vss 2 a 3 b 5 y 6 c 7 n2 8 b2 9 vss2 10 a2 11 n2_end 12} {
    set col($name) [expr {$index + $offset}]
}

# DIFFUSION
layout::diffusion n n 0 $col(n2_end) $n_bottom $n_top
layout::diffusion p p 0 $col(n2_end) $p_bottom $p_top

# GATES
# The parallel pair's pads sit right of their gates to widen the C lane, and
# the Y pad keeps 0.18 um of Metal1 from the X bar.
for {set column 1} {$column < $col(n2_end)} {incr column 2} {
    layout::gate $column [expr {$n_bottom - 0.18}] [expr {$p_top + 0.18}]
}
lassign [layout::gate_pad $col(inv) $lane_pad 0.09] inv_x
lassign [layout::gate_pad $col(a) $lane_pad] a_x
lassign [layout::gate_pad $col(b) $lane_pad] b_x
layout::gate_pad $col(c) $lane_pad
lassign [layout::gate_pad $col(b2) $lane_pad 0.175] b2_x
lassign [layout::gate_pad $col(a2) $lane_pad 0.085] a2_x
if {$nf == 2} {
    layout::paint poly [layout::cleft 1] [layout::nm 1.615] $inv_x [layout::nm 1.745]
}

# SUPPLIES
layout::to_rail n $col(vss) 0.45 0.78
layout::to_rail p $col(vss) 2.785 3.38
source_tab $col(vss2)
layout::to_rail p $col(vss2) 2.785 3.38
if {$nf == 2} {
    layout::to_rail n 0 0.45 0.78
    layout::to_rail p 0 2.785 3.38
}

# N2 AND P2
foreach column [list $col(n2) $col(n2_end)] {
    layout::contacts n $column 0.45 0.78
    layout::m1 [expr {[layout::cx $column] - 80}] 520 [expr {[layout::cx $column] + 80}] 930
    layout::contacts p $column 2.40 3.20
}
set n2_left [expr {[layout::cx $col(n2)] - 80}]
set n2_right [expr {[layout::cx $col(n2_end)] + 80}]
layout::strap $strap_n $n2_left $n2_right
layout::strap $strap_p $n2_left $n2_right 0.21

# Y
# The two halves of Y meet on Metal2, one track left of the B pad, because a
# Metal1 bar between the rows would cut the A and B lanes.
set y_x [layout::cx $col(y)]
set riser_x [expr {480 * ([layout::cx $col(b)] / 480)}]
layout::contacts n $col(y) 0.45 0.78
layout::contacts p $col(y) 2.40 3.20
layout::m1 [expr {$riser_x - 145}] 545 [expr {$y_x + 80}] 755
layout::strap $strap_p [expr {$inv_x - 80}] [expr {$y_x + 80}] 0.21
layout::m1 [expr {$inv_x - 80}] [layout::nm 1.55] [expr {$inv_x + 80}] [layout::nm 2.605]
riser $riser_x 650 2500

# OUTPUT
lassign [layout::contacts n $col(out) 0.45 [expr {$n_top + 0.05}]] - x_bottom
lassign [layout::contacts p $col(out) [expr {$p_bottom - 0.05}] 3.38] - - - x_top
set out_x [layout::cx $col(out)]
layout::m1 [expr {$out_x - 80}] $x_bottom [expr {$out_x + 80}] $x_top
set x_right [expr {$b_x - 260}]
layout::strap $lane_low [expr {$out_x - 80}] $x_right 0.21

# INPUTS
# A runs on the upper lane and B on the lower one, both from the series
# stack to the parallel pair. C keeps the pad lane between them.
layout::strap $lane_high [expr {$a_x - 80}] [expr {$a2_x + 80}] 0.21
foreach x [list $a_x $a2_x] {
    layout::m1 [expr {$x - 80}] [layout::nm 1.55] [expr {$x + 80}] [layout::nm 2.205]
}
layout::strap $lane_low [expr {$b_x - 80}] [expr {$b2_x + 80}] 0.21
foreach x [list $b_x $b2_x] {
    layout::m1 [expr {$x - 80}] [layout::nm 1.155] [expr {$x + 80}] [layout::nm 1.81]
}
set c_left [expr {$b_x + 260}]
set c_right [expr {$b2_x - 260}]
layout::strap $lane_pad $c_left $c_right 0.21

# PORTS
layout::port A 1 input signal [layout::um [expr {$a_x - 80}]] 1.995 [layout::um [expr {$a2_x + 80}]] 2.205
layout::port B 2 input signal [layout::um [expr {$b_x - 80}]] 1.155 [layout::um [expr {$b2_x + 80}]] 1.365
layout::port C 3 input signal [layout::um $c_left] 1.575 [layout::um $c_right] 1.785
layout::port X 4 output signal [layout::um [expr {$out_x - 80}]] 1.155 [layout::um $x_right] 1.365
layout::finish
