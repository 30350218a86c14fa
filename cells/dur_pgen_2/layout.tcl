set wc [layout::var wc]
set ld [layout::var ld]
set wna [layout::var wna]
set wpa [layout::var wpa]
set wno [layout::var wno]
set wpo [layout::var wpo]

# ROWS AND LANES (um)
set n_bottom 0.50
set p_top 3.22
set lane 1.68         ;# channel wires and the CK poly
set n_pad 1.26
set p_pad 2.10
set ck_track 2.52
set p_track 1.68
set right_margin 0.15

# HELPERS
# A gate whose poly stops short of the channel, so that the CK poly can run
# along the channel under it. Its n and p halves are joined on Metal1 through
# a pad in each half, shifted by offset (um) over a neighbouring rail column.
proc split_gate {index offset} {
    variable n_bottom
    variable p_top
    variable n_pad
    variable p_pad
    lassign [layout::column $index] kind x0 x1
    set pad 150
    set x [expr {($x0 + $x1) / 2 + [layout::nm $offset]}]
    set n_top [expr {[layout::nm $n_pad] + $pad}]
    set p_low [expr {[layout::nm $p_pad] - $pad}]
    layout::paint poly $x0 [layout::nm [expr {$n_bottom - 0.18}]] $x1 $n_top
    layout::paint poly $x0 $p_low $x1 [layout::nm [expr {$p_top + 0.18}]]
    foreach y [list $n_pad $p_pad] {
        set y [layout::nm $y]
        layout::poly_contact $x $y
        layout::paint poly [expr {min($x0, $x - $pad)}] [expr {$y - $pad}] [expr {max($x1, $x + $pad)}] [expr {$y + $pad}]
    }
    layout::m1 [expr {$x - 80}] [expr {[layout::nm $n_pad] - 130}] [expr {$x + 80}] [expr {[layout::nm $p_pad] + 130}]
    return $x
}

# Drain column joined from its n contacts to its p contacts.
proc output_column {n_row p_row index} {
    variable n_bottom
    variable p_top
    lassign [layout::contacts $n_row $index $n_bottom 1.46] x0 low
    lassign [layout::contacts $p_row $index 2.06 $p_top] x0 y0 x1 high
    layout::m1 $x0 $low $x1 $high
}

# Metal1 wire along the channel lane from x0 to x1 (nm).
proc channel_wire {x0 x1} {
    variable lane
    layout::strap $lane [expr {$x0 - 80}] [expr {$x1 + 80}]
}

# Lowest Metal2 track k whose pair k, k+1 holds two Via1 landings on a bar
# starting at or right of x (nm).
proc first_track {x} {
    set pitch [layout::nm $::template::m2_pitch]
    return [expr {int(ceil(($x + 145) / double($pitch)))}]
}

# COLUMNS
# 0 d1, 1 CK (inv1), 2 rail, 3 d1 (delay), 4 d2, 5 gap, 6 rail, 7 d2 (inv3),
# 8 d3, 9 gap, 10 rail, 11 d3 (NAND), 12 x/pb, 13 CK (NAND), 14 pb/VDD,
# 15 gap, 16 P, 17 pb, 18 rail, 19 pb, 20 P
set specs [list {d 0.38} {g 0.13} {d 0.40} [list g $ld] {d 0.38} {gap 0.21} \
    {d 0.38} {g 0.13} {d 0.38} {gap 0.21} \
    {d 0.38} {g 0.13} {d 0.38} {g 0.13} {d 0.38} {gap 0.21} \
    {d 0.38} {g 0.13} {d 0.38} {g 0.13} {d 0.38}]
set content [expr {[layout::columns 0 $specs] / 1000.0}]
set site $::template::site_width
set sites [expr {int(ceil(($content + 0.11 + $right_margin) / $site - 1e-9))}]
set left [expr {$sites * $site - $right_margin - $content}]

layout::begin dur_pgen_2 $sites
layout::frame
layout::columns $left $specs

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
# The CK poly leaves the first inverter's gate along the channel and ends on
# the NAND's CK gate. Every gate between them is split.
set gate_low [expr {$n_bottom - 0.18}]
set gate_high [expr {$p_top + 0.18}]
foreach column {1 13 17 19} {
    layout::gate $column $gate_low $gate_high
}
set delay_x [split_gate 3 0]
set inv3_x [split_gate 7 [expr {([layout::cx 6] - [layout::cx 7]) / 1000.0}]]
set nand_x [split_gate 11 [expr {([layout::cx 10] - [layout::cx 11]) / 1000.0}]]
set lane_nm [layout::nm $lane]
layout::paint poly [layout::cleft 1] [expr {$lane_nm - 80}] [layout::cright 13] [expr {$lane_nm + 80}]

# SUPPLIES
foreach {n_row p_row column} {n1 p1 2 n3 p3 6 nn pn 10 no po 18} {
    layout::to_rail $n_row $column $n_bottom 1.46
    layout::to_rail $p_row $column 2.06 3.38
}
layout::to_rail pn 14 2.06 3.38

# DELAY CHAIN
output_column n1 p1 0
output_column n1 p1 4
output_column n3 p3 8
channel_wire [layout::cx 0] $delay_x
channel_wire [layout::cx 4] $inv3_x
channel_wire [layout::cx 8] $nand_x

# NAND OUTPUT
# pb leaves the p contacts of column 12 down into the channel, crosses the
# NAND's CK gate and meets the n contacts of column 14.
lassign [layout::contacts pn 12 2.06 $p_top] x0 y0 x1 y1
layout::m1 $x0 [expr {$lane_nm - 80}] $x1 $y1
lassign [layout::contacts nn 14 $n_bottom 1.46] x0 y0 x1 y1
layout::m1 $x0 $y0 $x1 [expr {$lane_nm + 80}]
set pb_x [expr {[layout::cx 14] + 200}]
channel_wire [layout::cx 12] $pb_x
layout::poly_contact $pb_x $lane_nm
layout::m1 $x0 [expr {$lane_nm - 130}] [expr {$pb_x + 80}] [expr {$lane_nm + 130}]
layout::paint poly [expr {$pb_x - 150}] [expr {$lane_nm - 150}] [expr {$pb_x + 150}] [expr {$lane_nm + 150}]
layout::paint poly $pb_x [expr {$lane_nm - 80}] [layout::cright 19] [expr {$lane_nm + 80}]

# OUTPUT
output_column no po 16
output_column no po 20

# CK PIN
# The pad sits just right of the first gate, clear of both the d1 column and
# the delay gate's poly.
lassign [layout::gate_pad 1 $ck_track 0.10] ck_x
set pitch [layout::nm $::template::m2_pitch]
set ck_limit [expr {[layout::cx 4] - 80 - 180}]
set track [first_track [expr {[layout::cx 0] + 80 + 180}]]
set ck_left [expr {min($ck_x - 80, $track * $pitch - 145)}]
set ck_right [expr {max($ck_x + 80, ($track + 1) * $pitch + 145)}]
if {$ck_right > $ck_limit} {
    error "dur_pgen_2: the CK pin has no room for two Metal2 tracks"
}
layout::strap $ck_track $ck_left $ck_right 0.21

# P PIN
set p_left [expr {[layout::cx 16] - 80}]
set p_right [expr {[layout::cx 20] + 80}]
set track [first_track $p_left]
if {($track + 1) * $pitch + 145 > $p_right} {
    error "dur_pgen_2: the P pin has no room for two Metal2 tracks"
}
layout::strap $p_track $p_left $p_right 0.21

# PORTS
set half 0.105
layout::port CK 1 input signal [layout::um $ck_left] [expr {$ck_track - $half}] [layout::um $ck_right] [expr {$ck_track + $half}]
layout::port P 2 output signal [layout::um $p_left] [expr {$p_track - $half}] [layout::um $p_right] [expr {$p_track + $half}]
layout::label d2 [layout::um [expr {[layout::cx 4] - 80}]] 1.0 [layout::um [expr {[layout::cx 4] + 80}]] 1.4
layout::label pb [layout::um [expr {[layout::cx 14] - 80}]] 1.2 [layout::um [expr {[layout::cx 14] + 80}]] 1.5
layout::finish
