source [file join [file dirname [info script]] .. dur_plat_1 core.tcl]

# LATCH LANES
# D and qc both cross copy B above its sb link, under the Metal2 keep-out
# band, which leaves room for both only with the link's upper via 0.09 um
# lower than in dur_plat_1. The PB lane and the D lane move down with it to
# keep M1.b. No pin of this cell is on the D lane, so it may leave the Metal1
# track.
set plat::data_lane 1.675
set plat::inverse_lane 2.065
set plat::store_lane 2.43

set wnv [layout::var wnv]
set wpv [layout::var wpv]
set wnq [layout::var wnq]
set wpq [layout::var wpq]
set wnr [layout::var wnr]
set wpr [layout::var wpr]
set wne [layout::var wne]
set wpe [layout::var wpe]
set wne2 [layout::var wne2]
set wpe2 [layout::var wpe2]

# ROWS, LANES AND PADS (um)
set n_bottom 0.48
set p_top 3.30
set n_end [expr {$n_bottom - 0.18}]
set p_end [expr {$p_top + 0.18}]
set pin_lane 1.26            ;# NRM, RE, Q and RB pins
set input_lane 2.10          ;# qa from copy A
set low_pad 1.36             ;# qc and the lower NRMN pad, above the x strap
set high_pad 2.42            ;# qb, REN and the upper NRMN pad, below the u strap
set reb_pad 1.68             ;# REB, between the RB pin and the y lane
set y_lane 1.89              ;# y on Metal2 across the voter
set nrm_bar 1.80             ;# lower edge of the poly joining the NRM gates
set x_strap 0.97             ;# x, inside the nMOS row
set u_strap 2.81             ;# u, inside the pMOS row
set poly_to_diff 0.07        ;# Gat.d

# METAL2 LANES AT THE KEEP-OUT BAND (um)
set low_lane [expr {$::template::m2_keepout + 0.10}]                       ;# qc under the voter
set high_lane [expr {$::template::height - $::template::m2_keepout - 0.10}] ;# D over A and the voter, qc over B
set cross_lane [expr {$high_lane - 0.41}]                                  ;# D over B and C

# KIT SPACINGS (nm)
set m1_space 180
set m2_space 210
set landing_half 145

# HELPERS
proc nm {um} {
    return [layout::nm $um]
}

# Refuses a point whose row edge (um) comes below a pad drawn at a fixed height.
proc stays_above {what edge limit} {
    if {[nm $edge] < [nm $limit]} {
        error "dur_cfgbit_1: $what ends at [layout::um [nm $edge]] um and must stay above [layout::um [nm $limit]] um"
    }
}

# Metal2 from (x, y0) to (x, y1), 0.20 um wide.
proc riser {x y0 y1} {
    layout::m2 [expr {$x - 100}] [expr {min($y0, $y1)}] [expr {$x + 100}] [expr {max($y0, $y1)}]
}

# Metal2 from (x0, y) to (x1, y), 0.20 um tall.
proc run {y x0 x1} {
    layout::m2 [expr {min($x0, $x1) - 100}] [expr {$y - 100}] [expr {max($x0, $x1) + 100}] [expr {$y + 100}]
}

# Diffusion contacts whose Metal1 overhangs the cut sideways rather than up
# and down, so that a strap can pass 0.18 um above or below.
proc flat_contact {type index y0} {
    set x [layout::cx $index]
    layout::paint [expr {$type eq "n" ? "ndc" : "pdc"}] [expr {$x - 80}] $y0 [expr {$x + 80}] [expr {$y0 + 160}]
    layout::m1 [expr {$x - 130}] $y0 [expr {$x + 130}] [expr {$y0 + 160}]
}

# Metal1 of 0.30 by 0.31 um on a via or pad, for M1.d. SHIFT (nm) moves it
# up or down to clear a strap.
proc pad_metal {x y {shift 0}} {
    layout::m1 [expr {$x - 150}] [expr {$y - 155 + $shift}] [expr {$x + 150}] [expr {$y + 155 + $shift}]
}

# First Metal2 track whose Via1_XX landing lies right of x (nm).
proc first_track {x} {
    variable landing_half
    set pitch [nm $::template::m2_pitch]
    return [expr {int(ceil(($x + $landing_half) / double($pitch)))}]
}

# Pin bar on the Metal1 track at y (um) covering Metal2 tracks FIRST to LAST.
proc track_bar {y first last} {
    variable landing_half
    set pitch [nm $::template::m2_pitch]
    set y [nm $y]
    set bar [list [expr {$first * $pitch - $landing_half}] [expr {$y - 105}] [expr {$last * $pitch + $landing_half}] [expr {$y + 105}]]
    layout::m1 {*}$bar
    return $bar
}

# Draws a latch copy. The lowered link via leaves its Metal1 0.01 um short
# of the sb contacts in column 6, so a strip of Metal1 joins the two.
proc draw_copy {offset prefix ports {mirror 0}} {
    set places [plat::draw $offset $prefix $ports $mirror]
    set x [layout::cx 6]
    if {$mirror} {
        set x [expr {(2 * $offset + $plat::sites) * [nm $::template::site_width] - $x}]
    }
    set y [nm $plat::store_lane]
    layout::m1 [expr {$x - 80}] $y [expr {$x + 80}] [expr {$y + 200}]
    return $places
}

proc port_at {name order class rectangle} {
    lassign $rectangle x0 y0 x1 y1
    layout::port $name $order $class signal [layout::um $x0] [layout::um $y0] [layout::um $x1] [layout::um $y1]
}

# VOTER COLUMNS
# 0 y, 1 qa, 2 x, 3 qb, 4 rail, 5 qc, 6 x, 7 n NRM p NRMN, 8 rail,
# 9 NRM, 10 NRMN, 11 NRM, 12 rail, 13 n NRMN p NRM, 14 y2, 15 qc, 16 y1,
# 17 qb, 18 y, gap, 20 rail, 21 y, 22 Q, gap, 24 REN, 25 RE, 26 rail,
# 27 y, 28 stack node, 29 n REB p REN, 30 RB, gap, 32 rail, 33 REN, 34 REB
proc voter_columns {left wide space} {
    set stage [list {d 0.40} {g 0.13} {d 0.40} {g 0.13} {d 0.40} {g 0.13} {d 0.40} {g 0.13} \
        [list d $wide] {g 0.13} {d 0.40} {g 0.13} {d 0.40} {g 0.13} {d 0.40} {g 0.13} {d 0.42} {g 0.13} {d 0.40}]
    set output {{gap 0.30} {d 0.40} {g 0.13} {d 0.40}}
    set readback [list [list gap $space] {d 0.40} {g 0.13} {d 0.40} {g 0.13} {d 0.40} {g 0.13} {d 0.40} \
        {gap 0.21} {d 0.40} {g 0.13} {d 0.40}]
    return [layout::columns [layout::um $left] [concat $stage $output $readback]]
}

# PLACEMENT (nm)
# A faces right toward the voter, B and C face left, so that qa and qb end
# next to the voter and the storage nodes of B and C stay 3 um apart.
# The D pin sits between A and the voter with its via to the left of its two
# landings, because a via on a latch's own D bar would block both of them.
set copy_sites $plat::sites
set pitch [nm $::template::site_width]
set track [nm $::template::m2_pitch]
set voter_left [expr {$copy_sites * $pitch}]
set q_column_right [expr {$voter_left - 500}]
set d_first [first_track [expr {$q_column_right + $m1_space + 2 * $landing_half + $m2_space}]]
set d_via [expr {$d_first * $track - 2 * $landing_half - $m2_space}]
set y_link [expr {($d_first + 1) * $track + $landing_half + $m2_space + 100}]
set stage_left [expr {$y_link - 200}]

# The NRM pin sits over column 8, which is widened until the bar holds two
# landings clear of the x contacts, the qc riser and the NRMN column. The gap
# before the readback is widened until the RE bar holds two landings.
voter_columns $stage_left 0.40 0.30
set nrm_first [first_track [expr {max([layout::cx 6] + 80 + $m1_space, [layout::cx 5] + $landing_half + $m2_space)}]]
set nrm_right [expr {($nrm_first + 1) * $track + $landing_half}]
set wide [expr {$nrm_right + 80 + $m1_space - [layout::cleft 8] - 330}]
set wide [layout::um [expr {max(400, 10 * int(ceil($wide / 10.0)))}]]
voter_columns $stage_left $wide 0.30
set phase [expr {[layout::cx 25] % $track}]
set shift [expr {$phase < 60 ? 60 - $phase : ($phase > 320 ? $track + 60 - $phase : 0)}]
set space [layout::um [expr {300 + 10 * int(ceil($shift / 10.0))}]]
voter_columns $stage_left $wide $space

# The RE bar runs right from its gate until it nears the RB column, and the
# RB bar starts one Metal1 space past it. The voter ends 0.12 um past the
# REB column, as the latch copies keep from their edges.
set re_first [first_track [layout::cx 25]]
set re_last [expr {int(floor(([layout::cx 30] - 80 - $m1_space - $landing_half) / double($track)))}]
if {$re_last < $re_first + 1} {
    error "dur_cfgbit_1: the RE bar holds fewer than two Metal2 tracks"
}
set re_right [expr {$re_last * $track + $landing_half}]
set rb_first [first_track [expr {$re_right + $m1_space}]]
set rb_right [expr {($rb_first + 1) * $track + $landing_half}]
if {$rb_right + $m1_space > [layout::cx 34] - 80} {
    error "dur_cfgbit_1: the RB bar reaches the REB column"
}
set voter_sites [expr {int(ceil(([layout::cright 34] + 120 - $voter_left) / double($pitch)))}]

# FRAME
set sites [expr {3 * $copy_sites + $voter_sites}]
layout::begin dur_cfgbit_1 $sites
layout::frame

# COPIES
set a [draw_copy 0 a_ {D {"" 0} P {PA 2} Q {qa 0}}]
set b [draw_copy [expr {$copy_sites + $voter_sites}] b_ {D {"" 0} P {PB 3} Q {qb 0}} 1]
set c [draw_copy [expr {2 * $copy_sites + $voter_sites}] c_ {D {"" 0} P {PC 4} Q {qc 0}} 1]
if {[lindex [dict get $a q_column] 2] > $q_column_right} {
    error "dur_cfgbit_1: the Q column of copy A ends past [layout::um $q_column_right] um"
}
voter_columns $stage_left $wide $space

# SIZING LIMITS
# The REN pad on column 29 and the REN poly on to column 33 pass over the
# RB and REB pMOS columns, one poly to diffusion space clear of them.
stays_above "the RB pMOS row" [expr {$p_top - $wpr}] [expr {$high_pad + 0.15 + $poly_to_diff}]
stays_above "the REB pMOS row" [expr {$p_top - $wpe2}] [expr {$high_pad + 0.065 + $poly_to_diff}]

# DIFFUSION
layout::diffusion vn n 0 18 $n_bottom [expr {$n_bottom + $wnv}]
layout::diffusion vp p 0 18 [expr {$p_top - $wpv}] $p_top
layout::diffusion qn n 20 22 $n_bottom [expr {$n_bottom + $wnq}]
layout::diffusion qp p 20 22 [expr {$p_top - $wpq}] $p_top
layout::row rn n 24 30 $n_bottom [expr {$n_bottom + max($wne, $wnr)}]
layout::row rp p 24 30 [expr {$p_top - max($wpe, $wpr)}] $p_top
plat::devices n 24 30 [list 25 $wne 27 $wnr 29 $wnr]
plat::devices p 24 30 [list 25 $wpe 27 $wpr 29 $wpr]
layout::diffusion bn n 32 34 $n_bottom [expr {$n_bottom + $wne2}]
layout::diffusion bp p 32 34 [expr {$p_top - $wpe2}] $p_top

# GATES
foreach column {1 3 5 9 11 15 17 21 25 27 33} {
    layout::gate $column $n_end $p_end
}
lassign [layout::gate_pad 1 $input_lane] qa_x
lassign [layout::gate_pad 3 $high_pad] qb_x
lassign [layout::gate_pad 5 $low_pad] qc_x
lassign [layout::gate_pad 15 $low_pad] qc2_x
lassign [layout::gate_pad 17 $high_pad -0.15] qb2_x
layout::gate_pad 9 $pin_lane -0.10
lassign [layout::gate_pad 21 $y_lane -0.15] y_out_x
lassign [layout::gate_pad 27 $y_lane] y_read_x
lassign [layout::gate_pad 25 $pin_lane 0.08] re_x

# NRM CROSSOVER
# Column 7 takes NRM on the nMOS side and NRMN on the pMOS side, column 13
# the reverse. NRM runs in poly from the nMOS gate of 7 through both
# inverter fingers to the pMOS gate of 13, and NRMN reaches its two pads on
# Metal1 from the inverter output.
set bar_low [nm $nrm_bar]
set bar_high [expr {$bar_low + 130}]
layout::paint poly [layout::cleft 7] [nm $n_end] [layout::cright 7] $bar_high
layout::paint poly [layout::cleft 7] $bar_low [layout::cright 13] $bar_high
layout::paint poly [layout::cleft 13] $bar_low [layout::cright 13] [nm $p_end]
set upper_x [expr {[layout::cx 7] + 50}]
set upper_y [nm $high_pad]
layout::poly_contact $upper_x $upper_y
layout::paint poly [layout::cleft 7] [expr {$upper_y - 150}] [layout::cright 7] [nm $p_end]
layout::paint poly [layout::cleft 7] [expr {$upper_y - 150}] [expr {$upper_x + 150}] [expr {$upper_y + 150}]
set lower_x [expr {[layout::cx 13] - 50}]
set lower_y [nm $low_pad]
layout::poly_contact $lower_x $lower_y
layout::paint poly [layout::cleft 13] [nm $n_end] [layout::cright 13] [expr {$lower_y + 150}]
layout::paint poly [expr {$lower_x - 150}] [expr {$lower_y - 150}] [layout::cright 13] [expr {$lower_y + 150}]

# Column 29 the same for REB and REN. REB reaches its nMOS gate in poly
# under the RB column from a pad just right of it, and REN goes on in poly
# under RB to the gate of column 33, so that neither crosses RB on Metal1.
set reb_x [expr {[layout::cx 30] + 80 + $m1_space + 80}]
set reb_y [nm $reb_pad]
layout::poly_contact $reb_x $reb_y
layout::paint poly [layout::cleft 29] [nm $n_end] [layout::cright 29] [expr {$reb_y + 150}]
layout::paint poly [layout::cleft 29] [expr {$reb_y - 150}] [expr {$reb_x + 150}] [expr {$reb_y + 150}]
set ren_pad_x [expr {[layout::cx 29] - 80}]
set ren_y [nm $high_pad]
layout::poly_contact $ren_pad_x $ren_y
layout::paint poly [layout::cleft 29] [expr {$ren_y - 150}] [layout::cright 29] [nm $p_end]
layout::paint poly [expr {$ren_pad_x - 150}] [expr {$ren_y - 150}] [layout::cright 29] [expr {$ren_y + 150}]
layout::paint poly [layout::cright 29] [expr {$ren_y - 65}] [layout::cleft 33] [expr {$ren_y + 65}]

# SUPPLIES
foreach column {8 12} {
    layout::to_rail vn $column 0.50 0.76
    layout::to_rail vp $column 2.72 3.56
}
set rail_n [expr {[nm $n_bottom] + 70}]
set rail_p [expr {[nm $p_top] - 230}]
flat_contact n 4 $rail_n
layout::m1 [expr {[layout::cx 4] - 130}] 0 [expr {[layout::cx 4] + 130}] $rail_n
flat_contact p 4 $rail_p
layout::m1 [expr {[layout::cx 4] - 130}] $rail_p [expr {[layout::cx 4] + 130}] [nm $::template::height]
layout::to_rail qn 20 0.50 0.76
layout::to_rail qp 20 2.72 3.56
layout::to_rail rn 26 0.50 0.76
layout::to_rail rp 26 2.72 3.56
layout::to_rail bn 32 0.50 0.76
layout::to_rail bp 32 2.72 3.56

# X AND U
foreach column {2 6} {
    layout::contacts vn $column 0.50 0.76
    layout::bar $column 0.50 [expr {$x_strap + 0.08}]
    layout::contacts vp $column 2.72 2.98
    layout::bar $column [expr {$u_strap - 0.08}] 2.98
}
layout::strap $x_strap [expr {[layout::cx 2] - 80}] [expr {[layout::cx 6] + 80}]
layout::strap $u_strap [expr {[layout::cx 2] - 80}] [expr {[layout::cx 6] + 80}]

# Y
# Column 0 joins its rows on Metal2 so that qa can pass on Metal1, and the
# Metal2 lane carries y to column 18 and to the two gates it drives.
set y0_x [layout::cx 0]
layout::contacts vn 0 0.50 0.76
layout::contacts vp 0 2.72 3.28
layout::via1 $y0_x 630
layout::m1 [expr {$y0_x - 145}] 500 [expr {$y0_x + 145}] 820
layout::via1 $y0_x 2830
layout::m1 [expr {$y0_x - 145}] 2720 [expr {$y0_x + 145}] 3050
riser $y0_x 630 2830
plat::through 18 {0.50 0.76} {2.72 3.28}
set lane [nm $y_lane]
layout::via1 [layout::cx 18] $lane
layout::via1 $y_out_x $lane
layout::via1 $y_read_x $lane
pad_metal $y_out_x $lane
pad_metal $y_read_x $lane
run $lane $y0_x $y_read_x

# QA
lassign [dict get $a q_column] qa_left
layout::strap $input_lane $qa_left [expr {$qa_x + 80}]

# QB
# qb runs on Metal2 at the height of its two pads.
lassign [dict get $b q_column] qb_left - qb_right
set qb_column [expr {($qb_left + $qb_right) / 2}]
set bus [nm $high_pad]
layout::via1 $qb_column $bus
foreach x [list $qb_x $qb2_x] {
    layout::via1 $x $bus
    pad_metal $x $bus -40
}
run $bus $qb_x $qb_column

# QC
# qc leaves its pads under the voter and crosses copy B over the D run. It
# changes lanes on a Metal1 jumper between the voter and copy B, where D
# has already stepped down to its lower lane.
lassign [dict get $c q_column] qc_left - qc_right
set qc_column [expr {($qc_left + $qc_right) / 2}]
set low [nm $low_lane]
set high [nm $high_lane]
foreach x [list $qc_x $qc2_x] {
    layout::via1 $x [nm $low_pad]
    pad_metal $x [nm $low_pad] 25
    riser $x [nm $low_pad] $low
}
set jumper_x [expr {[layout::cright 34] - 120 + $m1_space + $landing_half}]
if {$jumper_x + $landing_half + $m1_space > $qb_column - 80
    || $jumper_x + 80 + $m1_space > $qb_column - $landing_half} {
    error "dur_cfgbit_1: no room for the qc jumper between the voter and the qb column"
}
run $low $qc_x $jumper_x
layout::via1 $jumper_x $low
layout::m1 [expr {$jumper_x - 80}] $low [expr {$jumper_x + 80}] $high
layout::via1 $jumper_x $high
run $high $jumper_x $qc_column
layout::via1 $qc_column $high

# NRMN
lassign [plat::through 10 {0.50 0.76} {2.72 3.28}] nrmn_left - nrmn_right
layout::strap $high_pad [expr {$upper_x - 80}] $nrmn_right
layout::strap $low_pad $nrmn_left [expr {$lower_x + 80}]

# D
# The D bars of the three copies and the D pin meet on Metal2. D runs along
# the top over copy A and the voter, and steps down past the voter to pass
# under qc over copies B and C.
set cross [nm $cross_lane]
set link_top [expr {[nm $plat::store_lane] + 100}]
if {$cross - 100 - $link_top < $m2_space || $high - $cross - 200 < $m2_space} {
    error "dur_cfgbit_1: the D and qc runs over copy B do not fit between its sb link and the keep-out band"
}
set d_x {}
foreach copy [list $a $b $c] top [list $high $cross $cross] {
    lassign [dict get $copy d_bar] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    layout::via1 $x [expr {($y0 + $y1) / 2}]
    riser $x [expr {($y0 + $y1) / 2}] $top
    lappend d_x $x
}
lassign $d_x a_x - c_x
set step_x [expr {$jumper_x - $landing_half - $m2_space - 100}]
run $high $a_x $step_x
riser $step_x $high $cross
run $cross $step_x $c_x
set d_bar [track_bar $pin_lane $d_first [expr {$d_first + 1}]]
layout::via1 $d_via [nm $pin_lane]
layout::m1 [expr {$d_via - $landing_half}] [lindex $d_bar 1] [lindex $d_bar 0] [lindex $d_bar 3]
riser $d_via [nm $pin_lane] $high

# Q
plat::through 22 {0.50 0.76} {2.58 3.28}
set q_first [first_track [expr {[layout::cx 18] + 80 + $m1_space}]]
set q_bar [track_bar $pin_lane $q_first [expr {$q_first + 1}]]
if {[lindex $q_bar 2] > [layout::cx 24] - 80 - $m1_space || [lindex $q_bar 2] < [layout::cx 22] + 80} {
    error "dur_cfgbit_1: the Q bar misses its column or reaches the REN column"
}

# READBACK
plat::through 24 [list 0.50 [expr {$n_bottom + $wne - 0.02}]] [list [expr {$p_top - $wpe + 0.02}] 3.28]
layout::strap $high_pad [layout::cx 24] [expr {$ren_pad_x + 80}]
lassign [plat::through 30 {0.50 0.76} {2.72 3.28}] rb_left
lassign [layout::contacts bn 34 0.50 [expr {$n_bottom + $wne2 - 0.02}]] reb_left reb_bottom
lassign [layout::contacts bp 34 [expr {$p_top - $wpe2 + 0.02}] 3.28] - - reb_right reb_top
layout::m1 $reb_left $reb_bottom $reb_right $reb_top
layout::strap $reb_pad [expr {$reb_x - 80}] $reb_right
set re_bar [list [expr {$re_x - 80}] [expr {[nm $pin_lane] - 105}] $re_right [expr {[nm $pin_lane] + 105}]]
layout::m1 {*}$re_bar
set rb_bar [track_bar $pin_lane $rb_first [expr {$rb_first + 1}]]
layout::m1 $rb_left [lindex $rb_bar 1] [expr {max([lindex $rb_bar 0], $rb_left + 160)}] [lindex $rb_bar 3]

# NRM
set nrm_bar [track_bar $pin_lane $nrm_first [expr {$nrm_first + 1}]]

# PINS
port_at D 1 input $d_bar
port_at NRM 5 input $nrm_bar
port_at RE 6 input $re_bar
port_at Q 7 output $q_bar
port_at RB 8 tristate $rb_bar
layout::finish
