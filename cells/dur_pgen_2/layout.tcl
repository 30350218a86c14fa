set wc [layout::var wc]
set ld [layout::var ld]
set wna [layout::var wna]
set wpa [layout::var wpa]
set wno [layout::var wno]
set wpo [layout::var wpo]

# ROWS AND LANES (um)
set n_bottom 0.50
set p_top 3.22
set lane 1.68           ;# channel wires, the CK poly and the pb poly
set n_pad 1.26
set p_pad 2.10
set ck_track 2.52
set p_track 1.68
set left_margin 0.11
set right_margin 0.15   ;# puts the P pin over two Metal2 tracks

# HELPERS
# The CK poly runs along the channel under every gate between the two CK
# gates, so those gates stop short of it. Each half gets its own pad, shifted
# by offset (um), and Metal1 joins the two pads across the channel.
proc split_gate {index offset} {
    variable n_bottom
    variable p_top
    variable n_pad
    variable p_pad
    lassign [layout::column $index] kind x0 x1
    set pad 150
    set x [expr {($x0 + $x1) / 2 + [layout::nm $offset]}]
    layout::paint poly $x0 [layout::nm [expr {$n_bottom - 0.18}]] $x1 [expr {[layout::nm $n_pad] + $pad}]
    layout::paint poly $x0 [expr {[layout::nm $p_pad] - $pad}] $x1 [layout::nm [expr {$p_top + 0.18}]]
    foreach y [list $n_pad $p_pad] {
        set y [layout::nm $y]
        layout::poly_contact $x $y
        layout::paint poly [expr {min($x0, $x - $pad)}] [expr {$y - $pad}] [expr {max($x1, $x + $pad)}] [expr {$y + $pad}]
    }
    layout::m1 [expr {$x - 80}] [expr {[layout::nm $n_pad] - 130}] [expr {$x + 80}] [expr {[layout::nm $p_pad] + 130}]
    return $x
}

proc drain_column {n_row p_row index} {
    variable n_bottom
    variable p_top
    lassign [layout::contacts $n_row $index $n_bottom 1.46] x0 low
    lassign [layout::contacts $p_row $index 2.06 $p_top] x0 y0 x1 high
    layout::m1 $x0 $low $x1 $high
}

# Metal1 along the channel between two centres x0 and x1 (nm).
proc channel_wire {x0 x1} {
    variable lane
    layout::strap $lane [expr {$x0 - 80}] [expr {$x1 + 80}]
}

# First Metal2 track whose Via1 landing starts at or right of x (nm).
proc first_track {x} {
    set pitch [layout::nm $::template::m2_pitch]
    return [expr {int(ceil(($x + 145) / double($pitch)))}]
}

# COLUMNS
# 0 d1, 1 CK (first inverter), 2 VSS/VDD, 3 d1 (delay), 4 d2, 5 gap,
# 6 VSS/VDD, 7 d2 (third inverter), 8 d3, 9 gap, 10 VSS/VDD, 11 d3 (NAND),
# 12 x/pb, 13 CK (NAND), 14 pb/VDD, 15 gap, 16 P, 17 pb, 18 VSS/VDD, 19 pb, 20 P
proc column_specs {rail} {
    variable ld
    return [list {d 0.38} {g 0.13} [list d $rail] [list g $ld] {d 0.38} {gap 0.21} \
        {d 0.38} {g 0.13} {d 0.38} {gap 0.21} \
        {d 0.38} {g 0.13} {d 0.38} {g 0.13} {d 0.38} {gap 0.21} \
        {d 0.38} {g 0.13} {d 0.38} {g 0.13} {d 0.38}]
}
set content [expr {[layout::columns 0 [column_specs 0.40]] / 1000.0}]
set site $::template::site_width
set sites [expr {int(ceil(($content + $left_margin + $right_margin) / $site - 1e-9))}]

# Spare width goes to the first rail column, which widens the CK pin.
set spare [expr {$sites * $site - $left_margin - $right_margin - $content}]
layout::begin dur_pgen_2 $sites
layout::frame
layout::columns $left_margin [column_specs [format %.3f [expr {0.40 + $spare}]]]

# DIFFUSION
set n_chain [expr {$n_bottom + $wc}]
set p_chain [expr {$p_top - $wc}]
layout::diffusion n1 n 0 4 $n_bottom $n_chain
layout::diffusion p1 p 0 4 $p_chain $p_top
layout::diffusion n3 n 6 8 $n_bottom $n_chain
layout::diffusion p3 p 6 8 $p_chain $p_top
layout::diffusion nn n 10 14 $n_bottom [expr {$n_bottom + $wna}]
layout::diffusion pn p 10 14 [expr {$p_top - $wpa}] $p_top
layout::diffusion no n 16 20 $n_bottom [expr {$n_bottom + $wno}]
layout::diffusion po p 16 20 [expr {$p_top - $wpo}] $p_top

# GATES
set lane_nm [layout::nm $lane]
foreach column {1 13 17 19} {
    layout::gate $column [expr {$n_bottom - 0.18}] [expr {$p_top + 0.18}]
}
set delay_x [split_gate 3 0]
set inv3_x [split_gate 7 [expr {([layout::cx 6] - [layout::cx 7]) / 1000.0}]]
set nand_x [split_gate 11 [expr {([layout::cx 10] - [layout::cx 11]) / 1000.0}]]
layout::paint poly [layout::cleft 1] [expr {$lane_nm - 80}] [layout::cright 13] [expr {$lane_nm + 80}]

# SUPPLIES
foreach {n_row p_row column} {n1 p1 2 n3 p3 6 nn pn 10 no po 18} {
    layout::to_rail $n_row $column $n_bottom 1.46
    layout::to_rail $p_row $column 2.06 3.38
}
layout::to_rail pn 14 2.06 3.38

# DELAY CHAIN
drain_column n1 p1 0
drain_column n1 p1 4
drain_column n3 p3 8
channel_wire [layout::cx 0] $delay_x
channel_wire [layout::cx 4] $inv3_x
channel_wire [layout::cx 8] $nand_x

# NAND OUTPUT
# pb drops from the p contacts of column 12 into the channel, crosses the
# NAND's CK gate and picks up the n contacts of column 14. Its pad feeds a
# poly strip that passes under the left P column to both output gates.
lassign [layout::contacts pn 12 2.06 $p_top] x0 y0 x1 y1
layout::m1 $x0 [expr {$lane_nm - 80}] $x1 $y1
lassign [layout::contacts nn 14 $n_bottom 1.46] x0 y0 x1 y1
layout::m1 $x0 $y0 $x1 [expr {$lane_nm + 80}]
set pb_x [expr {[layout::cx 14] + 200}]
channel_wire [layout::cx 12] $pb_x
layout::poly_contact $pb_x $lane_nm
layout::paint poly $pb_x [expr {$lane_nm - 80}] [layout::cright 19] [expr {$lane_nm + 80}]

# The pad's Metal1 is taller than the channel wire, and the notch it would
# leave against column 14 is under the Metal1 spacing, so it is filled.
layout::m1 $x0 [expr {$lane_nm - 130}] [expr {$pb_x + 80}] [expr {$lane_nm + 130}]

# OUTPUT
drain_column no po 16
drain_column no po 20

# CK PIN
# The pad is shifted right to clear the d1 column, and no further, to keep
# its poly away from the delay gate.
lassign [layout::gate_pad 1 $ck_track 0.10] ck_x
set pitch [layout::nm $::template::m2_pitch]
set track [first_track [expr {[layout::cx 0] + 80 + 180}]]
set last [expr {int(floor(([layout::cx 4] - 80 - 180 - 145) / double($pitch)))}]
if {$last < $track + 1} {
    error "dur_pgen_2: the CK pin has no room for two Metal2 tracks"
}
set ck_left [expr {min($ck_x - 80, $track * $pitch - 145)}]
set ck_right [expr {$last * $pitch + 145}]
layout::strap $ck_track $ck_left $ck_right 0.21

# P PIN
set p_left [expr {[layout::cx 16] - 80}]
set p_right [expr {[layout::cx 20] + 80}]
if {([first_track $p_left] + 1) * $pitch + 145 > $p_right} {
    error "dur_pgen_2: the P pin has no room for two Metal2 tracks"
}
layout::strap $p_track $p_left $p_right 0.21

# PORTS
set half 0.105
layout::port CK 1 input signal [layout::um $ck_left] [expr {$ck_track - $half}] [layout::um $ck_right] [expr {$ck_track + $half}]
layout::port P 2 output signal [layout::um $p_left] [expr {$p_track - $half}] [layout::um $p_right] [expr {$p_track + $half}]
layout::finish
