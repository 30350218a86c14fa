namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # KIT MINIMUMS (nm)
    variable rule
    set rule(diff_width)  150   ;# Act.a
    set rule(gate_length) 130   ;# Gat.a
    set rule(poly_width)  130   ;# Gat.a
    set rule(poly_space)  180   ;# Gat.b
    set rule(poly_end)    180   ;# Gat.c
    set rule(diff_end)    230   ;# Act.c
    set rule(cont_size)   160   ;# Cnt.a
    set rule(cont_space)  180   ;# Cnt.b
    set rule(cont_diff)   70    ;# Cnt.c
    set rule(cont_poly)   70    ;# Cnt.d
    set rule(cont_gate)   110   ;# Cnt.f
    set rule(m1_cont)     50    ;# M1.c1
    set rule(m1_width)    160   ;# M1.a
    set rule(m1_space)    180   ;# M1.b
    set rule(m2_width)    200   ;# M2.a
    set rule(via1_size)   190   ;# V1.a
    set rule(diff_space)  210   ;# Act.b

    # Magic names of the types that carry Metal2 or Via1 (ihp-sg13g2.tech)
    variable metal2_layers {
        metal2 m2 met2 rmetal2 rm2 rmet2 obsm2 m2fill allm2 *m2
        via1 m2contact m2cut m2c via v v1
        via2 m3contact m3cut m3c v2
    }

    variable commands {}
    variable cell ""
    variable width 0
    variable columns {}
    variable rows
    variable ports {}
}

# UNITS
proc layout::nm {um} {
    if {![string is double -strict $um]} {
        error "layout: '$um' is not a number"
    }
    return [expr {int(round($um * 1000.0))}]
}

proc layout::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc layout::require {what value limit} {
    if {$value < $limit} {
        error "layout: $what [um $value] um is below the kit's minimum of [um $limit] um"
    }
}

proc layout::emit {line} {
    variable commands
    lappend commands $line
}

# GATE SPANS
# pSD.i and pSD.j hold device rows clear of the template's flat pSD bands.
proc layout::gate_span {type} {
    switch -- $type {
        n {
            set names {nmos_gate_span psd_nmos_gate_space}
        }
        p {
            set names {pmos_gate_span psd_pmos_gate_enclosure}
        }
        default {
            error "layout: device type must be n or p, got '$type'"
        }
    }
    foreach name $names {
        if {![info exists ::template::$name]} {
            error "layout: the template has no $name, regenerate template/sg13g2.tcl with template/derive.tcl"
        }
    }
    lassign $names span rule
    lassign [set ::template::$span] low high
    return [list [nm $low] [nm $high] [nm [set ::template::$rule]]]
}

proc layout::within_span {what type y0 y1} {
    lassign [gate_span $type] low high
    if {$y0 >= $low && $y1 <= $high} {
        return
    }
    if {$y0 < $low} {
        set reasons [span_rules $type low $low]
    } else {
        set reasons [span_rules $type high $high]
    }
    error "layout: $what spans y [um $y0] to [um $y1] um, outside [um $low] to [um $high] um, because [join $reasons { and }]"
}

# Names every rule whose limit equals the span's bound on that side.
proc layout::span_rules {type side bound} {
    set bands [lsort -real -index 0 $::template::psd_bands]
    lassign [lindex $bands 0] - lower_top
    lassign [lindex $bands end] upper_bottom upper_top
    set psd_j [nm $::template::psd_nmos_gate_space]
    set psd_i [nm $::template::psd_pmos_gate_enclosure]
    set nw_bottom [nm $::template::nwell_bottom]
    set nw_top [nm $::template::nwell_top]
    set reason_j "pSD.j needs [um $psd_j] um between pSD and an nMOS gate"
    set reason_i "pSD.i needs [um $psd_i] um of pSD around a pMOS gate"
    set candidates {}
    switch -- $type,$side {
        n,low {
            lappend candidates [expr {[nm $lower_top] + $psd_j}] $reason_j
        }
        n,high {
            lappend candidates [expr {[nm $upper_bottom] - $psd_j}] $reason_j
            if {[info exists ::template::nwell_nactiv_space]} {
                set space [nm $::template::nwell_nactiv_space]
                lappend candidates [expr {$nw_bottom - $space}] "NW.d needs [um $space] um between the NWell and n+ Activ"
            }
        }
        p,low {
            lappend candidates [expr {[nm $upper_bottom] + $psd_i}] $reason_i
            if {[info exists ::template::nwell_pactiv_enclosure]} {
                set enclosure [nm $::template::nwell_pactiv_enclosure]
                lappend candidates [expr {$nw_bottom + $enclosure}] "NW.c needs [um $enclosure] um of NWell around p+ Activ"
            }
        }
        p,high {
            lappend candidates [expr {[nm $upper_top] - $psd_i}] $reason_i
            if {[info exists ::template::nwell_pactiv_enclosure]} {
                set enclosure [nm $::template::nwell_pactiv_enclosure]
                lappend candidates [expr {$nw_top - $enclosure}] "NW.c needs [um $enclosure] um of NWell around p+ Activ"
            }
        }
    }
    set reasons {}
    foreach {limit reason} $candidates {
        if {$limit == $bound} {
            lappend reasons $reason
        }
    }
    if {![llength $reasons]} {
        set reasons [list "the template's span ends there"]
    }
    return $reasons
}

# METAL2 KEEP-OUT
# The power grid's Metal2 landings on the rails are in no cell, so Metal2 and
# Via1 are held out of the template's band along both row edges.
proc layout::keepout_span {} {
    if {![info exists ::template::m2_keepout]} {
        error "layout: the template has no m2_keepout, regenerate template/sg13g2.tcl with template/derive.tcl"
    }
    set depth [nm $::template::m2_keepout]
    return [list $depth [expr {[nm $::template::height] - $depth}]]
}

proc layout::outside_keepout {layer x0 y0 x1 y1} {
    variable metal2_layers
    if {$layer ni $metal2_layers} {
        return
    }
    lassign [keepout_span] low high
    if {$y0 < $low || $y1 > $high} {
        error "layout: $layer rectangle [um $x0] [um $y0] [um $x1] [um $y1] enters the Metal2 keep-out band, which leaves y [um $low] to [um $high] um for Metal2 and Via1"
    }
}

# SHAPES
proc layout::paint {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "layout: empty $layer rectangle [um $x0] [um $y0] [um $x1] [um $y1]"
    }
    outside_keepout $layer $x0 $y0 $x1 $y1
    emit "box [um $x0]um [um $y0]um [um $x1]um [um $y1]um"
    emit "paint $layer"
}

proc layout::m1 {x0 y0 x1 y1} {
    variable rule
    require "Metal1 width" [expr {min($x1 - $x0, $y1 - $y0)}] $rule(m1_width)
    paint m1 $x0 $y0 $x1 $y1
}

proc layout::m2 {x0 y0 x1 y1} {
    variable rule
    require "Metal2 width" [expr {min($x1 - $x0, $y1 - $y0)}] $rule(m2_width)
    paint m2 $x0 $y0 $x1 $y1
}

# Via1 centred on (x, y), with the technology LEF's Via1_XX landings.
proc layout::via1 {x y} {
    set half 100
    paint v1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint m1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]
    paint m2 [expr {$x - 145}] [expr {$y - 100}] [expr {$x + 145}] [expr {$y + 100}]
}

# CELL FRAME
proc layout::begin {name sites} {
    variable commands {}
    variable cell $name
    variable width
    variable columns {}
    variable ports {}
    variable rows
    array unset rows
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "layout: cell name '$name' is not a plain identifier"
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        error "layout: cell width must be a whole number of sites, got '$sites'"
    }
    set width [expr {$sites * [nm $::template::site_width]}]
    emit "drc off"

    # Magic's load reads NAME.mag if the run folder holds one, and the script
    # would then paint over the old cell. Removing the files first makes every
    # run start from an empty cell.
    emit "file delete -force $name.mag $name.ext"
    emit "load $name -silent"
    emit "snap internal"
}

proc layout::frame {} {
    variable width
    set height [nm $::template::height]
    set half_rail [expr {[nm $::template::rail_width] / 2}]

    # rails
    paint m1 0 [expr {-$half_rail}] $width $half_rail
    paint m1 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}]

    # ties
    paint psd 0 [nm $::template::ptap_y0] $width [nm $::template::ptap_y1]
    paint nsd 0 [nm $::template::ntap_y0] $width [nm $::template::ntap_y1]
    set size [nm $::template::tap_contact_size]
    set pitch [nm $::template::tap_contact_pitch]
    for {set x [nm $::template::tap_contact_x0]} {$x + $size <= $width} {incr x $pitch} {
        paint psc $x [expr {-$size / 2}] [expr {$x + $size}] [expr {$size / 2}]
        paint nsc $x [expr {$height - $size / 2}] [expr {$x + $size}] [expr {$height + $size / 2}]
    }

    # nwell
    set extend [nm $::template::nwell_x_extend]
    paint nwell [expr {-$extend}] [nm $::template::nwell_bottom] [expr {$width + $extend}] [nm $::template::nwell_top]
}

# DEVICE ROWS
# A row is a diffusion strip of one type. Columns are placed from the left
# edge: {d WIDTH} is diffusion between gates, {g LENGTH} a gate, {gap WIDTH}
# a break in the diffusion. Every width is in um.
proc layout::columns {x_start specs} {
    variable rule
    variable columns {}
    set x [nm $x_start]
    foreach spec $specs {
        lassign $spec kind size
        set size [nm $size]
        switch -- $kind {
            g {
                require "gate length" $size $rule(gate_length)
            }
            d - gap {
                require "diffusion column" $size 0
            }
            default {
                error "layout: unknown column kind '$kind'"
            }
        }
        lappend columns [list $kind $x [expr {$x + $size}]]
        set x [expr {$x + $size}]
    }
    return $x
}

proc layout::column {index} {
    variable columns
    if {$index < 0 || $index >= [llength $columns]} {
        error "layout: no column $index"
    }
    return [lindex $columns $index]
}

proc layout::cx {index} {
    lassign [column $index] kind x0 x1
    return [expr {($x0 + $x1) / 2}]
}

proc layout::cleft {index} {
    return [lindex [column $index] 1]
}

proc layout::cright {index} {
    return [lindex [column $index] 2]
}

# Diffusion of row NAME (n or p) from column FIRST to column LAST, y0 to y1.
proc layout::diffusion {name type first last y0 y1} {
    variable rule
    variable rows
    set y0 [nm $y0]
    set y1 [nm $y1]
    require "device width" [expr {$y1 - $y0}] $rule(diff_width)
    within_span "row $name" $type $y0 $y1
    foreach end [list $first $last] {
        lassign [column $end] kind
        if {$kind ne "d"} {
            error "layout: row $name must start and end on a diffusion column"
        }
    }
    set x0 [cleft $first]
    set x1 [cright $last]
    foreach index [list $first $last] {
        require "diffusion end" [expr {[cright $index] - [cleft $index]}] $rule(diff_end)
    }
    for {set index $first} {$index <= $last} {incr index} {
        lassign [column $index] kind cx0 cx1
        if {$kind eq "gap"} {
            error "layout: row $name crosses the gap in column $index"
        }
    }
    paint [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x1 $y1
    set rows($name) [list $type $first $last $y0 $y1]
}

proc layout::row_span {name} {
    variable rows
    if {![info exists rows($name)]} {
        error "layout: no row $name"
    }
    return $rows($name)
}

# Gate poly in column INDEX from y0 to y1 (um), usually across both rows.
proc layout::gate {index y0 y1} {
    variable rule
    lassign [column $index] kind x0 x1
    if {$kind ne "g"} {
        error "layout: column $index is not a gate column"
    }
    paint poly $x0 [nm $y0] $x1 [nm $y1]
}

# Poly pad with one contact, centred at (x, y) nm, and its Metal1.
proc layout::poly_contact {x y} {
    variable rule
    set half [expr {$rule(cont_size) / 2}]
    set pad [expr {$half + $rule(cont_poly)}]
    paint poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set ext [expr {$half + $rule(m1_cont)}]
    paint m1 [expr {$x - $half}] [expr {$y - $ext}] [expr {$x + $half}] [expr {$y + $ext}]
}

# Poly pad for gate column INDEX at height y (um), shifted by offset (um) to
# keep clear of a neighbouring Metal1 bar. The poly joins the gate.
proc layout::gate_pad {index y {offset 0}} {
    variable rule
    lassign [column $index] kind x0 x1
    if {$kind ne "g"} {
        error "layout: column $index is not a gate column"
    }
    set x [expr {($x0 + $x1) / 2 + [nm $offset]}]
    set y [nm $y]
    poly_contact $x $y
    set pad [expr {$rule(cont_size) / 2 + $rule(cont_poly)}]
    paint poly [expr {min($x0, $x - $pad)}] [expr {$y - $pad}] [expr {max($x1, $x + $pad)}] [expr {$y + $pad}]
    return [list $x $y]
}

# Diffusion contacts stacked in column INDEX of row NAME, between y0 and y1
# (um, the Metal1 extent). Returns the Metal1 rectangle in nm.
proc layout::contacts {name index y0 y1} {
    variable rule
    lassign [row_span $name] type first last ry0 ry1
    lassign [column $index] kind x0 x1
    if {$kind ne "d"} {
        error "layout: column $index is not a diffusion column"
    }
    set y0 [nm $y0]
    set y1 [nm $y1]
    set size $rule(cont_size)
    set pitch [expr {$size + $rule(cont_space)}]
    set x [expr {($x0 + $x1) / 2}]

    # contact to gate
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour < $first || $neighbour > $last} {
            continue
        }
        lassign [column $neighbour] nkind nx0 nx1
        if {$nkind eq "g"} {
            set gap [expr {min(abs($nx0 - ($x + $size / 2)), abs(($x - $size / 2) - $nx1))}]
            require "contact to gate space" $gap $rule(cont_gate)
        }
    }
    if {$index == $first || $index == $last} {
        set edge [expr {$index == $first ? ($x - $size / 2) - $x0 : $x1 - ($x + $size / 2)}]
        require "diffusion beyond contact" $edge $rule(cont_diff)
    }

    # stack
    set lo [expr {max($y0 + $rule(m1_cont), $ry0 + $rule(cont_diff))}]
    set hi [expr {min($y1 - $rule(m1_cont), $ry1 - $rule(cont_diff))}]
    set count [expr {($hi - $lo + $rule(cont_space)) / $pitch}]
    if {$count < 1} {
        error "layout: no room for a contact in column $index of row $name"
    }
    set used [expr {$count * $pitch - $rule(cont_space)}]
    set start [expr {$lo + (($hi - $lo - $used) / 2 / 5) * 5}]
    set layer [expr {$type eq "n" ? "ndc" : "pdc"}]
    for {set i 0} {$i < $count} {incr i} {
        set cy [expr {$start + $i * $pitch}]
        paint $layer [expr {$x - $size / 2}] $cy [expr {$x + $size / 2}] [expr {$cy + $size}]
    }
    set m1_y0 [expr {$start - $rule(m1_cont)}]
    set m1_y1 [expr {$start + $used + $rule(m1_cont)}]
    paint m1 [expr {$x - $size / 2}] $m1_y0 [expr {$x + $size / 2}] $m1_y1
    return [list [expr {$x - $size / 2}] $m1_y0 [expr {$x + $size / 2}] $m1_y1]
}

# Contacts in column INDEX of row NAME tied to the rail of their row.
proc layout::to_rail {name index y0 y1} {
    lassign [row_span $name] type
    lassign [contacts $name $index $y0 $y1] x0 m1_y0 x1 m1_y1
    set half_rail [expr {[nm $::template::rail_width] / 2}]
    if {$type eq "n"} {
        paint m1 $x0 0 $x1 $m1_y1
    } else {
        paint m1 $x0 $m1_y0 $x1 [nm $::template::height]
    }
}

# Vertical Metal1 bar over column INDEX, y0 to y1 in um, width in um.
proc layout::bar {index y0 y1 {bar_width 0.16}} {
    set size [nm $bar_width]
    set x0 [expr {[cx $index] - $size / 2}]
    m1 $x0 [nm $y0] [expr {$x0 + $size}] [nm $y1]
}

# Horizontal Metal1 strap centred on y (um), from x0 to x1 (nm), height in um.
proc layout::strap {y x0 x1 {strap_height 0.16}} {
    set size [nm $strap_height]
    set y0 [expr {[nm $y] - $size / 2}]
    m1 $x0 $y0 $x1 [expr {$y0 + $size}]
}

# PORTS
# A port label on Metal1 over the rectangle (um); order sets the LEF order.
proc layout::port {name order class use x0 y0 x1 y1} {
    variable ports
    foreach value [list $x0 $y0 $x1 $y1] {
        nm $value
    }
    emit "box ${x0}um ${y0}um ${x1}um ${y1}um"
    emit "label $name c m1"
    emit "port make $order"
    emit "port class $class"
    emit "port use $use"
    lappend ports $name
}

proc layout::finish {} {
    variable width
    variable ports
    variable cell
    set height [nm $::template::height]
    set half_rail [expr {[nm $::template::rail_width] / 2}]
    set order [expr {[llength $ports] + 1}]

    # supply ports
    emit "box 0um [um [expr {$height - $half_rail}]]um [um $width]um [um [expr {$height + $half_rail}]]um"
    emit "label VDD c m1"
    emit "port make $order"
    emit "port class inout"
    emit "port use power"
    emit "port shape abutment"
    emit "box 0um [um [expr {-$half_rail}]]um [um $width]um [um $half_rail]um"
    emit "label VSS c m1"
    emit "port make [expr {$order + 1}]"
    emit "port class inout"
    emit "port use ground"
    emit "port shape abutment"

    # boundary and abstract
    emit "property FIXED_BBOX {0 0 [um $width] [um $height]}"
    emit "property LEFclass CORE"
    emit "property LEFsite CoreSite"
    emit "property LEFsymmetry {X Y}"
    emit "select top cell"
    emit "save $cell"
    emit "gds write $cell.gds"
    emit "lef write -nomaster"
    emit "quit -noprompt"
}

# Writes the collected Magic commands to FILE, headed by the generator line.
proc layout::write {file source} {
    variable commands
    set handle [open $file.tmp w]
    puts $handle "# Generated by layout/ from $source; do not edit."
    foreach line $commands {
        puts $handle $line
    }
    close $handle
    file rename -force $file.tmp $file
}

# Registers row NAME without painting, for rows drawn as several rectangles.
proc layout::row {name type first last y0 y1} {
    variable rule
    variable rows
    set y0 [nm $y0]
    set y1 [nm $y1]
    require "device width" [expr {$y1 - $y0}] $rule(diff_width)
    within_span "row $name" $type $y0 $y1
    set rows($name) [list $type $first $last $y0 $y1]
}

# Diffusion rectangle in um, for notched rows such as a narrow keeper.
proc layout::diff {type x0 y0 x1 y1} {
    variable rule
    set x0 [nm $x0]
    set y0 [nm $y0]
    set x1 [nm $x1]
    set y1 [nm $y1]
    require "diffusion width" [expr {min($x1 - $x0, $y1 - $y0)}] $rule(diff_width)
    within_span "$type diffusion" $type $y0 $y1
    paint [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x1 $y1
}

# A plain label on Metal1 naming an inner net, such as a storage node.
proc layout::label {name x0 y0 x1 y1} {
    emit "box ${x0}um ${y0}um ${x1}um ${y1}um"
    emit "label $name c m1"
}
