namespace eval plat {
    # ROWS, LANES AND PADS (um)
    variable sites 11
    variable n_bottom 0.48
    variable p_top 3.30
    variable n_end [expr {$n_bottom - 0.18}]
    variable p_end [expr {$p_top + 0.18}]
    variable clock_lane 1.26         ;# P pin
    variable data_lane 1.68          ;# D pin, s, Q pin
    variable inverse_lane 2.10       ;# PB
    variable store_lane 2.52         ;# sb
    variable store_pad 2.33          ;# sb onto the forward inverter
    variable cross_pad 1.46          ;# P onto the crossover
    variable inverse_pad 1.94        ;# PB onto the pMOS write gate
    variable keeper_pad 1.02         ;# PB onto the nMOS keeper gate
    variable bridge 1.85             ;# lower edge of the poly joining the sb gates
    variable pad_clearance 0.22      ;# pad centre to diffusion, Cnt.e and Gat.d

    # KIT SPACINGS (nm)
    variable poly_to_diff 70
    variable m1_space 180
    variable m2_space 210
    variable landing_half 145        ;# Via1_XX landing
}

# HELPERS

# Refuses a sizing point whose row would reach a pad or lane drawn at a fixed height.
proc plat::clear_of {what edge direction limit} {
    set edge [layout::nm $edge]
    set limit [layout::nm $limit]
    if {$direction eq "below" ? $edge > $limit : $edge < $limit} {
        error "dur_plat_1: $what ends at [layout::um $edge] um and must stay $direction [layout::um $limit] um"
    }
}

# Diffusion for the gates of one row, one rectangle per gate across its two
# neighbouring columns. Where the next gate is narrower the rectangle stops
# short of that gate's poly. Limits {gate {left|right nm}} pull an end in
# further, to clear a pad.
proc plat::devices {type first last heights {limits {}}} {
    variable n_bottom
    variable p_top
    variable poly_to_diff
    foreach {gate height} $heights {
        set x0 [layout::cleft [expr {$gate - 1}]]
        set x1 [layout::cright [expr {$gate + 1}]]
        set before [expr {$gate - 2}]
        set after [expr {$gate + 2}]
        if {$before > $first && [dict get $heights $before] < $height} {
            set x0 [expr {[layout::cright $before] + $poly_to_diff}]
        }
        if {$after < $last && [dict get $heights $after] < $height} {
            set x1 [expr {[layout::cleft $after] - $poly_to_diff}]
        }
        if {[dict exists $limits $gate left]} {
            set x0 [expr {max($x0, [dict get $limits $gate left])}]
        }
        if {[dict exists $limits $gate right]} {
            set x1 [expr {min($x1, [dict get $limits $gate right])}]
        }
        if {$type eq "n"} {
            set y0 $n_bottom
            set y1 [expr {$n_bottom + $height}]
        } else {
            set y0 [expr {$p_top - $height}]
            set y1 $p_top
        }
        layout::diff $type [layout::um $x0] $y0 [layout::um $x1] $y1
    }
}

proc plat::poly {x0 y0 x1 y1} {
    layout::paint poly $x0 $y0 $x1 $y1
}

# Contacts of column INDEX in both rows joined by one Metal1 bar.
proc plat::through {index n_range p_range} {
    lassign [layout::contacts n $index {*}$n_range] x0 bottom
    lassign [layout::contacts p $index {*}$p_range] x0 p_bottom x1 top
    layout::m1 $x0 $bottom $x1 $top
    return [list $x0 $bottom $x1 $top]
}

# Extent (nm) of a bar holding Via1_XX landings on Metal2 tracks FIRST and FIRST + 1.
proc plat::track_span {first} {
    variable landing_half
    set pitch [layout::nm $::template::m2_pitch]
    return [list [expr {$first * $pitch - $landing_half}] [expr {($first + 1) * $pitch + $landing_half}]]
}

# Pin bar on the Metal1 track at y (um), as tall as a Via1_XX landing.
proc plat::pin_bar {y x0 x1} {
    set y [layout::nm $y]
    layout::m1 $x0 [expr {$y - 105}] $x1 [expr {$y + 105}]
    return [list $x0 [expr {$y - 105}] $x1 [expr {$y + 105}]]
}

# A port when ORDER is above zero, otherwise a plain label, and nothing for
# an empty name.
proc plat::port_at {name order class rectangle} {
    lassign $rectangle x0 y0 x1 y1
    if {$name eq ""} {
        return
    }
    set box [list [layout::um $x0] [layout::um $y0] [layout::um $x1] [layout::um $y1]]
    if {$order > 0} {
        layout::port $name $order $class signal {*}$box
    } else {
        layout::label $name {*}$box
    }
}

# Mirrors every box emitted since command INDEX about the vertical line at
# AXIS (nm), so that a latch can face either way in a row.
proc plat::mirror {index axis} {
    set commands $::layout::commands
    for {set i $index} {$i < [llength $commands]} {incr i} {
        set line [lindex $commands $i]
        if {![regexp {^box (\S+)um (\S+)um (\S+)um (\S+)um$} $line -> x0 y0 x1 y1]} {
            continue
        }
        set left [expr {2 * $axis - [layout::nm $x1]}]
        set right [expr {2 * $axis - [layout::nm $x0]}]
        lset commands $i "box [layout::um $left]um ${y0}um [layout::um $right]um ${y1}um"
    }
    set ::layout::commands $commands
}

# Draws one latch whose cell edge is at OFFSET sites. PORTS maps D, P and Q
# to {name order}, where order 0 gives a plain label. Storage labels take
# PREFIX. With MIRROR set the latch faces left. Returns the places a caller
# wires to, in nm after mirroring: the D bar, the Q bar and the Q column.
proc plat::draw {offset prefix ports {mirror 0}} {
    variable sites
    variable n_bottom
    variable p_top
    variable n_end
    variable p_end
    variable clock_lane
    variable data_lane
    variable inverse_lane
    variable store_lane
    variable store_pad
    variable cross_pad
    variable inverse_pad
    variable keeper_pad
    variable bridge
    variable pad_clearance
    variable poly_to_diff
    variable m1_space
    variable m2_space
    variable landing_half

    set wn [layout::var wn]
    set wp [layout::var wp]
    set wni [layout::var wni]
    set wpi [layout::var wpi]
    set wk [layout::var wk]
    set lk [layout::var lk]
    set wno [layout::var wno]
    set wpo [layout::var wpo]

    set start [llength $::layout::commands]
    set pitch [layout::nm $::template::site_width]
    set left_edge [expr {$offset * $pitch}]
    set width [expr {$sites * $pitch}]
    set right_edge [expr {$left_edge + $width}]

    # SIZING LIMITS
    clear_of "the nMOS write row" [expr {$n_bottom + $wn}] below [expr {$cross_pad - $pad_clearance}]
    clear_of "the pMOS write row" [expr {$p_top - $wp}] above [expr {$inverse_pad + $pad_clearance}]
    clear_of "the clock nMOS row" [expr {$n_bottom + $wni}] below [expr {$clock_lane - $pad_clearance}]
    clear_of "the forward pMOS row" [expr {$p_top - $wpi}] above [expr {$store_pad + $pad_clearance}]
    clear_of "the nMOS keeper row" [expr {$n_bottom + $wk}] below [expr {$keeper_pad - $pad_clearance}]
    clear_of "the output nMOS row" [expr {$n_bottom + $wno}] below [expr {$bridge - 0.07}]
    clear_of "the output pMOS row" [expr {$p_top - $wpo}] above [expr {$bridge + 0.20}]

    # COLUMNS
    # 0 PB, 1 clock inverter (P), 2 rail, 3 write (D), 4 stack node,
    # 5 write clock (n P, p PB), 6 sb, 7 keeper clock (n PB, p P), 8 stack node,
    # 9 keeper (s), 10 rail, 11 forward inverter (sb), 12 s, gap,
    # 14 rail, 15 output inverter (sb), 16 Q
    layout::columns [layout::um [expr {$left_edge + 120}]] [list {d 0.40} {g 0.13} {d 0.46} {g 0.13} {d 0.27} {g 0.13} {d 0.58} {g 0.13} {d 0.31} [list g $lk] {d 0.44} {g 0.13} {d 0.40} {gap 0.21} {d 0.40} {g 0.13} {d 0.40}]
    clear_of "the last column" [layout::um [expr {[layout::cright 16] + 120}]] below [layout::um $right_edge]

    # PAD POSITIONS (nm)
    # The D pin holds Metal2 tracks 2 and 3, and the pads right of it keep one
    # Metal1 space from its bar.
    lassign [track_span [expr {$offset + 2}]] d_left d_right
    set cross_x [expr {$d_right + $m1_space + 80}]
    set keeper_x [expr {[layout::cx 7] + 40}]
    set clock_x [expr {[layout::cx 1] + 75}]
    set store_x [expr {[layout::cx 11] - 75}]
    set link_x [expr {max([layout::cx 6], $d_right + $m2_space + 100)}]
    set cross_y [layout::nm $cross_pad]
    set inverse_y [layout::nm $inverse_pad]
    set keeper_y [layout::nm $keeper_pad]

    # DIFFUSION
    layout::row n n 0 12 $n_bottom [expr {$n_bottom + max($wn, $wni, $wk)}]
    layout::row p p 0 12 [expr {$p_top - max($wp, $wpi, $wk)}] $p_top
    layout::row nb n 14 16 $n_bottom [expr {$n_bottom + $wno}]
    layout::row pb p 14 16 [expr {$p_top - $wpo}] $p_top
    set clock_pad_right [expr {$clock_x + 150 + $poly_to_diff}]
    set keeper_pad_left [expr {$keeper_x - 150 - $poly_to_diff}]
    devices n 0 12 [list 1 $wni 3 $wn 5 $wn 7 $wk 9 $wk 11 $wni] \
        [list 3 [list left $clock_pad_right] 5 [list right $keeper_pad_left]]
    devices p 0 12 [list 1 $wpi 3 $wp 5 $wp 7 $wk 9 $wk 11 $wpi]
    devices n 14 16 [list 15 $wno]
    devices p 14 16 [list 15 $wpo]

    # GATES
    foreach column {1 3 9 11 15} {
        layout::gate $column $n_end $p_end
    }
    layout::gate_pad 1 $clock_lane 0.075
    layout::gate_pad 3 $data_lane
    layout::gate_pad 9 $data_lane
    layout::gate_pad 11 $store_pad -0.075
    poly [layout::cleft 11] [layout::nm $bridge] [layout::cright 15] [expr {[layout::nm $bridge] + 130}]

    # CLOCK CROSSOVER
    # Column 5 takes P on the nMOS side and PB on the pMOS side, column 7 the
    # reverse. P crosses in poly from the nMOS gate of 5 to the pMOS gate of 7,
    # and PB crosses over it in Metal1. The pads are drawn as solid blocks to
    # leave no poly notch beside column 5.
    poly [layout::cleft 5] [layout::nm $n_end] [layout::cright 5] [expr {$cross_y + 150}]
    poly [layout::cleft 5] [expr {$cross_y - 150}] [expr {$cross_x + 150}] [expr {$cross_y + 150}]
    poly [layout::cleft 5] [expr {$cross_y + 20}] [layout::cright 7] [expr {$cross_y + 150}]
    poly [layout::cleft 7] [expr {$cross_y + 20}] [layout::cright 7] [layout::nm $p_end]
    layout::poly_contact $cross_x $cross_y
    poly [layout::cleft 5] [expr {$inverse_y - 150}] [expr {$cross_x + 150}] [expr {$inverse_y + 150}]
    poly [layout::cleft 5] [expr {$inverse_y - 150}] [layout::cright 5] [layout::nm $p_end]
    layout::poly_contact $cross_x $inverse_y
    poly [layout::cleft 7] [layout::nm $n_end] [layout::cright 7] $keeper_y
    layout::poly_contact $keeper_x $keeper_y

    # SUPPLIES
    layout::to_rail n 2 0.43 [expr {min($n_bottom + $wni - 0.02, 0.975)}]
    layout::to_rail p 2 2.36 3.56
    layout::to_rail n 10 0.43 [expr {$n_bottom + $wni - 0.02}]
    layout::to_rail p 10 2.78 3.56
    layout::to_rail nb 14 0.43 1.395
    layout::to_rail pb 14 1.965 3.56

    # PB
    set inner_n [list 0.43 [expr {$n_bottom + $wni - 0.02}]]
    set inner_p [list [expr {$p_top - $wpi + 0.02}] 3.35]
    through 0 $inner_n $inner_p
    set lane [layout::nm $inverse_lane]
    layout::m1 [expr {[layout::cx 0] - 80}] [expr {$lane - 80}] [expr {$keeper_x + 80}] [expr {$lane + 80}]
    layout::m1 [expr {$keeper_x - 80}] [expr {$keeper_y - 130}] [expr {$keeper_x + 80}] [expr {$lane + 80}]
    layout::m1 [expr {$cross_x - 80}] [expr {$inverse_y - 130}] [expr {$cross_x + 80}] $lane

    # SB
    # The two rows of sb are joined on Metal2, so that P, PB and D can pass
    # between them on Metal1. The link keeps 0.21 um from the landings on the D
    # and P pin tracks. The Metal1 under the lower via is widened for M1.d.
    lassign [layout::contacts n 6 0.43 0.78] x0 n_low x1 n_high
    layout::contacts p 6 2.415 3.35
    set link_low [expr {$n_high - 90}]
    set link_high [layout::nm $store_lane]
    layout::via1 $link_x $link_low
    layout::m1 [expr {$link_x - $landing_half}] [expr {$n_low - 60}] [expr {$link_x + $landing_half}] [expr {$link_low + 105}]
    layout::via1 $link_x $link_high
    layout::m2 [expr {$link_x - 100}] $link_low [expr {$link_x + 100}] $link_high
    layout::strap $store_lane [expr {$link_x - $landing_half}] [expr {$store_x + 80}]
    layout::label ${prefix}sb [layout::um [expr {$link_x + $landing_half}]] [expr {$store_lane - 0.08}] [layout::um [expr {$store_x - 80}]] [expr {$store_lane + 0.08}]

    # S
    lassign [through 12 $inner_n $inner_p] s_left
    layout::strap $data_lane [expr {[layout::cx 9] - 80}] [layout::cx 12]
    layout::label ${prefix}s [layout::um $s_left] 0.9 [layout::um [expr {$s_left + 160}]] 1.4

    # Q
    set q_column [through 16 [list 0.43 [expr {$n_bottom + $wno - 0.02}]] [list [expr {$p_top - $wpo + 0.02}] 3.35]]
    lassign $q_column q_left q_bottom q_right
    set q_track [expr {int(ceil(($q_right - $landing_half) / double($pitch))) - 1}]
    set q_bar [pin_bar $data_lane {*}[track_span $q_track]]
    clear_of "the Q pin" [layout::um [lindex $q_bar 0]] above [layout::um [expr {$s_left + 160 + $m1_space}]]
    clear_of "the Q pin" [layout::um [lindex $q_bar 2]] below [layout::um [expr {$right_edge - 120}]]

    # PINS
    set d_bar [pin_bar $data_lane $d_left $d_right]
    set p_bar [pin_bar $clock_lane [expr {$clock_x - 80}] [expr {$cross_x + 80}]]
    clear_of "the P pin" [layout::um [lindex $p_bar 0]] below [layout::um $d_left]
    foreach {role rectangle class} [list D $d_bar input P $p_bar input Q $q_bar output] {
        port_at {*}[dict get $ports $role] $class $rectangle
    }

    set places [dict create d_bar $d_bar q_bar $q_bar q_column $q_column p_bar $p_bar]
    if {$mirror} {
        mirror $start [expr {($left_edge + $right_edge) / 2}]
        dict for {name rectangle} $places {
            lassign $rectangle x0 y0 x1 y1
            dict set places $name [list [expr {$left_edge + $right_edge - $x1}] $y0 [expr {$left_edge + $right_edge - $x0}] $y1]
        }
    }
    return $places
}
