package require Tcl 8.6

namespace eval derive {
    variable helper [file join [file dirname [file normalize [info script]]] gds_facts.py]
    variable inverter sg13g2_inv_1
    variable site CoreSite
    variable epsilon 1e-6
    variable tap_policy "every cell carries a p+ tie under VSS and an n+ tie under VDD across its full width; no tap cells"
    variable gate_rules {
        pSD.i psd_pmos_gate_enclosure
        pSD.j psd_nmos_gate_space
        NW.c nwell_pactiv_enclosure
        NW.d nwell_nactiv_space
    }
}

# ERRORS AND NUMBERS

proc derive::fail {file message} {
    return -code error -errorcode {DERIVE FAIL} "$file: $message"
}

proc derive::number {file line what value} {
    if {![string is double -strict $value]} {
        fail $file "line $line: $what '$value' is not a number"
    }
    return $value
}

proc derive::fmt {value} {
    set text [format %.6f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc derive::fmt_list {values} {
    lmap value $values {fmt $value}
}

proc derive::same {a b} {
    variable epsilon
    expr {abs($a - $b) < $epsilon}
}

# LEF TOKENS

proc derive::read_lef {path} {
    if {![file isfile $path]} {
        fail $path "file not found"
    }
    if {[catch {open $path r} chan]} {
        fail $path "cannot open: $chan"
    }
    set text [read $chan]
    close $chan

    set words {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*} $line {} line
        regsub -all {;} $line { ; } line
        foreach word [regexp -all -inline {\S+} $line] {
            lappend words $word
            lappend lines $number
        }
    }
    return [dict create file $path words $words lines $lines]
}

proc derive::line {lef index} {
    lindex [dict get $lef lines] $index
}

proc derive::statement_start {words index} {
    expr {$index == 0
          || [lindex $words $index-1] eq ";"
          || [string equal -nocase [lindex $words $index-2] END]}
}

# Returns {header end}: the index of the block keyword and of its END.
proc derive::find_block {lef keyword name {from 0} {to {}}} {
    set words [dict get $lef words]
    if {$to eq {}} {
        set to [llength $words]
    }
    for {set i $from} {$i < $to - 2} {incr i} {
        if {![string equal -nocase [lindex $words $i] $keyword]
            || [lindex $words $i+1] ne $name
            || [lindex $words $i+2] eq ";"
            || ![statement_start $words $i]} {
            continue
        }
        for {set j [expr {$i + 2}]} {$j < $to - 1} {incr j} {
            if {[string equal -nocase [lindex $words $j] END] && [lindex $words $j+1] eq $name} {
                return [list $i $j]
            }
        }
        fail [dict get $lef file] "line [line $lef $i]: $keyword $name has no END $name"
    }
    return {}
}

# Each statement comes back as {line word ...}.
proc derive::statements {lef first last} {
    set words [dict get $lef words]
    set result {}
    set current {}
    for {set i $first} {$i < $last} {incr i} {
        set word [lindex $words $i]
        if {$word eq ";"} {
            if {[llength $current]} {
                lappend result [linsert $current 0 $start]
            }
            set current {}
            continue
        }
        if {![llength $current]} {
            set start [line $lef $i]
        }
        lappend current $word
    }
    if {[llength $current]} {
        lappend result [linsert $current 0 $start]
    }
    return $result
}

proc derive::rect {file line what words} {
    if {[string equal -nocase [lindex $words 0] MASK]} {
        set words [lrange $words 2 end]
    }
    if {[llength $words] != 4} {
        fail $file "line $line: $what RECT '[join $words]' does not have four coordinates"
    }
    lmap value $words {number $file $line "$what RECT" $value}
}

# STDCELL LEF

proc derive::read_site {lef} {
    variable site
    set file [dict get $lef file]
    set block [find_block $lef SITE $site]
    if {$block eq {}} {
        fail $file "no SITE $site block"
    }
    lassign $block header end

    foreach statement [statements $lef [expr {$header + 2}] $end] {
        set words [lassign $statement line]
        if {![string equal -nocase [lindex $words 0] SIZE]} {
            continue
        }
        lassign $words - width by height
        if {[llength $words] != 4 || ![string equal -nocase $by BY]} {
            fail $file "line $line: SITE $site SIZE '[join [lrange $words 1 end]]' does not parse"
        }
        return [dict create \
            site_width [number $file $line "SITE $site SIZE width" $width] \
            height [number $file $line "SITE $site SIZE height" $height]]
    }
    fail $file "SITE $site has no SIZE"
}

proc derive::pin_rects {lef pin first last} {
    set file [dict get $lef file]
    set words [dict get $lef words]
    set layer {}
    set rects {}
    for {set i $first} {$i < $last} {incr i} {
        set word [lindex $words $i]
        if {[string equal -nocase $word LAYER] && [lindex $words $i+2] eq ";"} {
            set layer [lindex $words $i+1]
        } elseif {[string equal -nocase $word RECT]} {
            set stop [lsearch -exact -start $i $words ";"]
            if {$stop < 0 || $stop > $last} {
                fail $file "line [line $lef $i]: PIN $pin RECT has no ';'"
            }
            if {$layer eq {}} {
                fail $file "line [line $lef $i]: PIN $pin RECT comes before any LAYER"
            }
            lappend rects $layer [rect $file [line $lef $i] "PIN $pin" [lrange $words $i+1 $stop-1]]
            set i $stop
        }
    }
    return $rects
}

proc derive::read_rails {lef} {
    variable inverter
    set file [dict get $lef file]
    set block [find_block $lef MACRO $inverter]
    if {$block eq {}} {
        fail $file "no MACRO $inverter"
    }
    lassign $block header end

    set width {}
    foreach statement [statements $lef [expr {$header + 2}] $end] {
        set words [lassign $statement line]
        if {[string equal -nocase [lindex $words 0] SIZE]} {
            lassign $words - width by height
            if {[llength $words] != 4 || ![string equal -nocase $by BY]} {
                fail $file "line $line: MACRO $inverter SIZE '[join [lrange $words 1 end]]' does not parse"
            }
            number $file $line "MACRO $inverter SIZE width" $width
            number $file $line "MACRO $inverter SIZE height" $height
            break
        }
    }
    if {$width eq {}} {
        fail $file "MACRO $inverter has no SIZE"
    }

    # Rail: the pin RECT that runs the full cell width
    set rails {}
    foreach pin {VSS VDD} {
        set pin_block [find_block $lef PIN $pin $header $end]
        if {$pin_block eq {}} {
            fail $file "MACRO $inverter has no PIN $pin"
        }
        set rail {}
        foreach {layer box} [pin_rects $lef $pin {*}$pin_block] {
            lassign $box x0 y0 x1 y1
            if {[same $x0 0] && [same $x1 $width]} {
                set rail [list $layer $y0 $y1]
                break
            }
        }
        if {$rail eq {}} {
            fail $file "PIN $pin of $inverter has no RECT across the full width $width"
        }
        dict set rails $pin $rail
    }

    lassign [dict get $rails VSS] vss_layer vss_y0 vss_y1
    lassign [dict get $rails VDD] vdd_layer vdd_y0 vdd_y1
    if {$vss_layer ne $vdd_layer} {
        fail $file "$inverter rails are on different layers: VSS $vss_layer, VDD $vdd_layer"
    }
    if {![same [expr {$vss_y1 - $vss_y0}] [expr {$vdd_y1 - $vdd_y0}]]} {
        fail $file "$inverter rails differ in width: VSS $vss_y0..$vss_y1, VDD $vdd_y0..$vdd_y1"
    }
    return [dict create \
        cell_width $width cell_height $height rail_layer $vss_layer \
        rail_width [expr {$vss_y1 - $vss_y0}] \
        vss_rail_y [expr {($vss_y0 + $vss_y1) / 2.0}] \
        vdd_rail_y [expr {($vdd_y0 + $vdd_y1) / 2.0}]]
}

# TECHNOLOGY LEF

proc derive::single_value {file line layer words} {
    set key [lindex $words 0]
    if {[llength $words] != 2} {
        fail $file "line $line: LAYER $layer $key '[join [lrange $words 1 end]]' is not a single number"
    }
    number $file $line "LAYER $layer $key" [lindex $words 1]
}

# First entry of a PARALLELRUNLENGTH table: narrowest width, zero run length.
proc derive::table_spacing {file line layer words} {
    if {![string equal -nocase [lindex $words 1] PARALLELRUNLENGTH]} {
        return {}
    }
    set row [lsearch -nocase -exact $words WIDTH]
    if {$row < 0 || [llength $words] < $row + 3} {
        fail $file "line $line: LAYER $layer SPACINGTABLE has no WIDTH row"
    }
    set value [lindex $words $row+2]
    number $file $line "LAYER $layer SPACINGTABLE entry" $value
}

proc derive::read_layer {lef layer} {
    set file [dict get $lef file]
    set block [find_block $lef LAYER $layer]
    if {$block eq {}} {
        fail $file "no LAYER $layer"
    }
    lassign $block header end

    set fields {}
    set table {}
    foreach statement [statements $lef [expr {$header + 2}] $end] {
        set words [lassign $statement line]
        set key [string toupper [lindex $words 0]]
        if {[dict exists $fields [string tolower $key]]} {
            continue
        }
        switch -- $key {
            DIRECTION {
                set direction [string toupper [lindex $words 1]]
                if {[llength $words] != 2 || $direction ni {HORIZONTAL VERTICAL}} {
                    fail $file "line $line: LAYER $layer DIRECTION '[join [lrange $words 1 end]]' does not parse"
                }
                dict set fields direction $direction
            }
            PITCH - OFFSET - WIDTH {
                dict set fields [string tolower $key] [single_value $file $line $layer $words]
            }
            SPACING {
                if {[llength $words] == 2} {
                    dict set fields spacing [single_value $file $line $layer $words]
                }
            }
            SPACINGTABLE {
                if {$table eq {}} {
                    set table [table_spacing $file $line $layer $words]
                }
            }
        }
    }

    # The kit gives Metal1 and Metal2 only a SPACINGTABLE, no plain SPACING
    if {![dict exists $fields spacing] && $table ne {}} {
        dict set fields spacing $table
    }
    foreach key {direction pitch width spacing} {
        if {![dict exists $fields $key]} {
            fail $file "LAYER $layer has no [string toupper $key]"
        }
    }

    # No OFFSET: place the first track half a pitch from the origin, the usual
    # reading of LEF, and say so, because a router may choose otherwise.
    if {![dict exists $fields offset]} {
        dict set fields offset [expr {[dict get $fields pitch] / 2.0}]
        puts stderr "derive.tcl: note: $file: LAYER $layer has no OFFSET, using half the pitch"
    }
    return $fields
}

proc derive::read_vias {lef prefix} {
    set file [dict get $lef file]
    set words [dict get $lef words]
    set vias {}
    set count [llength $words]
    for {set i 0} {$i < $count - 2} {incr i} {
        set name [lindex $words $i+1]
        if {![string equal -nocase [lindex $words $i] VIA]
            || ![string match $prefix* $name]
            || [lindex $words $i+2] eq ";"
            || ![statement_start $words $i]} {
            continue
        }
        set block [find_block $lef VIA $name $i]
        lassign $block header end
        set first [expr {$header + 2}]
        set default [string equal -nocase [lindex $words $first] DEFAULT]
        if {$default} {
            incr first
        }

        set layer {}
        set shapes {}
        foreach statement [statements $lef $first $end] {
            set body [lassign $statement line]
            switch -nocase -- [lindex $body 0] {
                LAYER {
                    set layer [lindex $body 1]
                }
                RECT {
                    dict lappend shapes $layer [rect $file $line "VIA $name" [lrange $body 1 end]]
                }
                POLYGON {
                    fail $file "line $line: VIA $name has a POLYGON, only RECTs are read"
                }
            }
        }

        set cuts [expr {[dict exists $shapes Via1] ? [llength [dict get $shapes Via1]] : 0}]
        if {$cuts == 0} {
            fail $file "line [line $lef $header]: VIA $name has no Via1 RECT"
        }
        if {$cuts > 1} {
            set i $end
            continue
        }
        set entry {}
        foreach {layer key} {Via1 cut Metal1 m1 Metal2 m2} {
            if {![dict exists $shapes $layer] || [llength [dict get $shapes $layer]] != 1} {
                fail $file "line [line $lef $header]: VIA $name needs exactly one $layer RECT"
            }
            dict set entry $key [lindex [dict get $shapes $layer] 0]
        }
        dict set entry default $default
        dict set vias $name $entry
        set i $end
    }
    if {![dict size $vias]} {
        fail $file "no single-cut VIA named $prefix*"
    }
    return $vias
}

# GDS

proc derive::read_gds {python gds} {
    variable helper
    variable inverter
    if {![file isfile $gds]} {
        fail $gds "file not found"
    }
    if {![file isfile $helper]} {
        fail $helper "file not found"
    }

    lassign [chan pipe] errors_in errors_out
    set status [catch {exec $python $helper $gds $inverter 2>@ $errors_out} output]
    close $errors_out
    set errors [string trim [read $errors_in]]
    close $errors_in
    if {$status} {
        set reason [expr {$errors ne {} ? $errors : $output}]
        fail $gds "gds_facts.py ($python) failed: $reason"
    }

    set facts {}
    foreach line [split [string trim $output] \n] {
        set values [lassign [regexp -all -inline {\S+} $line] key]
        foreach value $values {
            if {![string is double -strict $value]} {
                fail $gds "gds_facts.py printed '$line', which does not parse"
            }
        }
        dict lappend facts $key $values
    }
    foreach key {boundary nwell psd ptap ntap ptap_contact ntap_contact} {
        if {![dict exists $facts $key]} {
            fail $gds "gds_facts.py gave no $key for $inverter"
        }
    }
    return $facts
}

# DRC DECK

# A rule's value is taken from the check itself and from its message, and the
# two must agree, because the deck states each value twice and nothing keeps
# them in step.
proc derive::read_deck_rule {deck text rule} {
    set pattern [string map {. \\.} $rule]
    set found [regexp -all -indices -inline "output\\(\"$pattern\",\\s*\"(\[^\"\]*)\"" $text]
    if {![llength $found]} {
        fail $deck "no check named $rule"
    }
    if {[llength $found] > 2} {
        fail $deck "rule $rule is checked more than once"
    }
    lassign $found whole message
    set message [string range $text {*}$message]
    if {![regexp {=\s*(\S+)\s*$} $message - stated]} {
        fail $deck "rule $rule: message '$message' gives no value"
    }
    if {![string is double -strict $stated]} {
        fail $deck "rule $rule: value '$stated' in its message is not a number"
    }

    set start [string last "-> do" $text [lindex $whole 0]]
    if {$start < 0} {
        fail $deck "rule $rule has no '-> do' block before its output"
    }
    set body [string range $text $start [lindex $whole 0]]
    set checked [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?=\.um\M)} $body]
    if {[llength $checked] != 1} {
        fail $deck "rule $rule: expected one distance in um in its check, found [llength $checked]"
    }
    if {![same [lindex $checked 0] $stated]} {
        fail $deck "rule $rule checks [lindex $checked 0] um but its message states $stated"
    }
    return [expr {double($stated)}]
}

proc derive::read_deck {deck} {
    variable gate_rules
    if {![file isfile $deck]} {
        fail $deck "file not found"
    }
    if {[catch {open $deck r} chan]} {
        fail $deck "cannot open: $chan"
    }
    fconfigure $chan -encoding utf-8
    set text [read $chan]
    close $chan

    set rules {}
    foreach {rule key} $gate_rules {
        dict set rules $key [read_deck_rule $deck $text $rule]
    }
    return $rules
}

# Gate spans in y. pSD.i keeps pMOS gates inside the band over the NWell, and
# pSD.j keeps nMOS gates clear of that band and of the band below it. NW.c and
# NW.d keep the diffusion of the same rows clear of the NWell edges, and the
# tighter limit is taken at each end.
proc derive::gate_spans {file bands nwell rules} {
    variable epsilon
    lassign $nwell nwell_bottom nwell_top
    set psd_enclosure [dict get $rules psd_pmos_gate_enclosure]
    set psd_space [dict get $rules psd_nmos_gate_space]
    set nwell_enclosure [dict get $rules nwell_pactiv_enclosure]
    set nwell_space [dict get $rules nwell_nactiv_space]

    set upper {}
    set lower {}
    foreach band [lsort -real -index 0 $bands] {
        lassign $band y0 y1
        if {$y0 >= $nwell_bottom - $epsilon} {
            if {$upper ne {}} {
                fail $file "more than one pSD band inside the NWell: [fmt_list $upper] and [fmt_list $band]"
            }
            set upper $band
        } else {
            set lower $band
        }
    }
    if {$upper eq {}} {
        fail $file "no pSD band inside the NWell (from y [fmt $nwell_bottom]), so the pMOS gate span is unknown"
    }
    if {$lower eq {}} {
        fail $file "no pSD band below the NWell, so the nMOS gate span is unknown"
    }
    lassign $upper upper_bottom upper_top

    set spans {}
    dict set spans nmos_gate_span [list \
        [expr {[lindex $lower 1] + $psd_space}] \
        [expr {min($upper_bottom - $psd_space, $nwell_bottom - $nwell_space)}]]
    dict set spans pmos_gate_span [list \
        [expr {max($upper_bottom + $psd_enclosure, $nwell_bottom + $nwell_enclosure)}] \
        [expr {min($upper_top - $psd_enclosure, $nwell_top - $nwell_enclosure)}]]
    dict for {name span} $spans {
        lassign $span y0 y1
        if {$y1 <= $y0 + $epsilon} {
            fail $file "pSD bands [join [lmap band $bands {fmt_list $band}] {, }] and the NWell from y [fmt $nwell_bottom] to [fmt $nwell_top] leave no $name (y [fmt $y0] to [fmt $y1])"
        }
    }
    return $spans
}

# TEMPLATE

proc derive::tie_contacts {gds kind boxes} {
    set xs {}
    set size {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$size eq {}} {
            set size [expr {$x1 - $x0}]
        }
        if {![same [expr {$x1 - $x0}] $size] || ![same [expr {$y1 - $y0}] $size]} {
            fail $gds "$kind contact [fmt_list $box] is not a [fmt $size] square"
        }
        lappend xs $x0
    }
    if {[llength $xs] < 2} {
        fail $gds "$kind strip has fewer than two contacts, the pitch is unknown"
    }
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    for {set k 2} {$k < [llength $xs]} {incr k} {
        if {![same [expr {[lindex $xs $k] - [lindex $xs $k-1]}] $pitch]} {
            fail $gds "$kind contacts at x [fmt_list $xs] are not evenly spaced"
        }
    }
    return [list $size [lindex $xs 0] $pitch [llength $xs]]
}

# Metal2 keep-out band along each row edge. The platform's power grid lands
# Metal2 on the rail where a stripe crosses it, as tall as the rail at most,
# and no cell check sees that landing, so a cell keeps its own Metal2 one
# Metal2 space (M2.b) clear of the rail.
proc derive::keepout {rail_width m2_spacing} {
    foreach {what value} [list "rail width" $rail_width "Metal2 spacing" $m2_spacing] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "Metal2 keep-out" "$what '$value' is not a positive number"
        }
    }
    expr {$rail_width / 2.0 + $m2_spacing}
}

proc derive::template {site rails m1 m2 vias facts gds} {
    variable inverter
    variable tap_policy
    set width [dict get $rails cell_width]
    set height [dict get $rails cell_height]
    set half_rail [expr {[dict get $rails rail_width] / 2.0}]

    lassign [lindex [dict get $facts boundary] 0] bx0 by0 bx1 by1
    if {![same $bx0 0] || ![same $by0 0] || ![same $bx1 $width] || ![same $by1 $height]} {
        fail $gds "$inverter boundary [fmt_list [list $bx0 $by0 $bx1 $by1]] differs from LEF SIZE [fmt $width] BY [fmt $height]"
    }
    if {![same $height [dict get $site height]]} {
        fail $gds "$inverter height [fmt $height] differs from the site height [fmt [dict get $site height]]"
    }

    set values [dict create \
        site_width [dict get $site site_width] \
        height [dict get $site height] \
        rail_layer [dict get $rails rail_layer] \
        rail_width [dict get $rails rail_width] \
        vss_rail_y [dict get $rails vss_rail_y] \
        vdd_rail_y [dict get $rails vdd_rail_y]]
    foreach {prefix layer} [list m1 $m1 m2 $m2] {
        foreach key {direction pitch offset width spacing} {
            dict set values ${prefix}_$key [dict get $layer $key]
        }
    }
    dict set values via1 $vias
    dict set values m2_keepout [keepout [dict get $rails rail_width] [dict get $m2 spacing]]

    # Wells and implants, x relative to the cell edges
    lassign [lindex [dict get $facts nwell] 0] nx0 ny0 nx1 ny1
    if {![same [expr {-$nx0}] [expr {$nx1 - $width}]]} {
        fail $gds "NWell of $inverter overhangs the cell unevenly: [fmt [expr {-$nx0}]] left, [fmt [expr {$nx1 - $width}]] right"
    }
    dict set values nwell_x_extend [expr {-$nx0}]
    dict set values nwell_bottom $ny0
    dict set values nwell_top $ny1

    set extend {}
    set bands {}
    foreach box [dict get $facts psd] {
        lassign $box px0 py0 px1 py1
        if {$extend eq {}} {
            set extend [expr {-$px0}]
        }
        if {![same [expr {-$px0}] $extend] || ![same [expr {$px1 - $width}] $extend]} {
            fail $gds "pSD band [fmt_list $box] of $inverter does not overhang both cell edges by [fmt $extend]"
        }
        lappend bands [list $py0 $py1]
    }
    dict set values psd_x_extend $extend
    dict set values psd_bands $bands

    # Ties under the rails
    set contacts {}
    foreach {kind pin} {ptap VSS ntap VDD} {
        lassign [lindex [dict get $facts $kind] 0] tx0 ty0 tx1 ty1
        set centre [dict get $rails [string tolower $pin]_rail_y]
        if {![same $tx0 0] || ![same $tx1 $width]} {
            fail $gds "$kind strip of $inverter spans x [fmt $tx0]..[fmt $tx1], not the full width [fmt $width]"
        }
        if {$ty0 < $centre - $half_rail - 1e-6 || $ty1 > $centre + $half_rail + 1e-6} {
            fail $gds "$kind strip of $inverter at y [fmt $ty0]..[fmt $ty1] is not under the $pin rail"
        }
        dict set values ${kind}_y0 $ty0
        dict set values ${kind}_y1 $ty1
        dict set contacts $kind [tie_contacts $gds $kind [dict get $facts ${kind}_contact]]
    }
    if {[dict get $contacts ptap] ne [dict get $contacts ntap]} {
        fail $gds "ptap and ntap contacts of $inverter differ: [dict get $contacts ptap] against [dict get $contacts ntap]"
    }
    lassign [dict get $contacts ptap] size x0 pitch
    dict set values tap_contact_size $size
    dict set values tap_contact_x0 $x0
    dict set values tap_contact_pitch $pitch
    dict set values tap_policy $tap_policy
    return $values
}

# OUTPUT

proc derive::source_name {path} {
    global env
    set path [file normalize $path]
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
        set root [file normalize $env(PDK_ROOT)]
        if {[string first $root/ $path] == 0} {
            return "\$PDK_ROOT/[string range $path [string length $root/] end]"
        }
    }
    return [file tail $path]
}

proc derive::render {values sources} {
    set names [lmap path $sources {source_name $path}]
    set text "# Generated by template/derive.tcl from [join [lrange $names 0 end-1] {, }] and [lindex $names end]; do not edit.\n"
    append text "\nnamespace eval template \{\n"

    set groups {
        "SITE AND RAILS" {site_width height rail_layer rail_width vss_rail_y vdd_rail_y}
        "ROUTING LAYERS" {m1_direction m1_pitch m1_offset m1_width m1_spacing
                          m2_direction m2_pitch m2_offset m2_width m2_spacing}
        "VIA1" {via1}
        "METAL2 KEEP-OUT" {m2_keepout}
        "WELLS AND IMPLANTS" {nwell_x_extend nwell_bottom nwell_top psd_x_extend psd_bands}
        "TIES" {ptap_y0 ptap_y1 ntap_y0 ntap_y1 tap_contact_size tap_contact_x0 tap_contact_pitch tap_policy}
        "GATE SPANS" {psd_pmos_gate_enclosure psd_nmos_gate_space nwell_pactiv_enclosure nwell_nactiv_space
                      nmos_gate_span pmos_gate_span}
    }
    set first 1
    foreach {label names} $groups {
        if {!$first} {
            append text \n
        }
        set first 0
        append text "    # $label\n"
        foreach name $names {
            set value [dict get $values $name]
            switch -- $name {
                rail_layer - m1_direction - m2_direction {
                    append text "    variable $name $value\n"
                }
                tap_policy {
                    append text "    variable $name [list $value]\n"
                }
                psd_bands {
                    set bands [lmap band $value {fmt_list $band}]
                    append text "    variable $name [list $bands]\n"
                }
                nmos_gate_span - pmos_gate_span {
                    append text "    variable $name [list [fmt_list $value]]\n"
                }
                via1 {
                    append text "    variable $name \{\n"
                    foreach via [lsort [dict keys $value]] {
                        set entry [dict get $value $via]
                        set fields {}
                        foreach key {cut m1 m2} {
                            lappend fields $key [fmt_list [dict get $entry $key]]
                        }
                        lappend fields default [dict get $entry default]
                        append text "        $via [list $fields]\n"
                    }
                    append text "    \}\n"
                }
                default {
                    append text "    variable $name [fmt $value]\n"
                }
            }
        }
    }
    append text "\}\n"
    return $text
}

# Write beside the target and rename, so a failed run leaves no partial file.
proc derive::write {path text} {
    set directory [file dirname $path]
    file mkdir $directory
    set chan [file tempfile temporary [file join $directory .[file tail $path].]]
    if {[catch {
        fconfigure $chan -translation lf -encoding utf-8
        puts -nonewline $chan $text
        close $chan
        file attributes $temporary -permissions 0644
        file rename -force $temporary $path
    } message]} {
        catch {close $chan}
        file delete -force $temporary
        fail $path "cannot write: $message"
    }
}

# MAIN

proc derive::usage_error {message} {
    set usage "usage: tclsh template/derive.tcl ?-stdcell-lef F? ?-tech-lef F? ?-gds F? ?-drc-deck F? ?-python EXE? -out FILE"
    return -code error -errorcode {DERIVE FAIL} "$message\n$usage"
}

proc derive::options {argv} {
    global env
    set kit {}
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
        set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    }
    set options [dict create -stdcell-lef {} -tech-lef {} -gds {} -drc-deck {} -python {} -out {}]
    if {$kit ne {}} {
        set cells [file join $kit libs.ref sg13g2_stdcell]
        dict set options -stdcell-lef [file join $cells lef sg13g2_stdcell.lef]
        dict set options -tech-lef [file join $cells lef sg13g2_tech.lef]
        dict set options -gds [file join $cells gds sg13g2_stdcell.gds]
        dict set options -drc-deck [file join $kit libs.tech klayout tech drc rule_decks sg13g2_maximal.drc]
    }
    dict set options -python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne {}
                                    ? $env(PYTHON_EXE) : "python3"}]

    if {[llength $argv] % 2} {
        usage_error "option '[lindex $argv end]' has no value"
    }
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            usage_error "unknown option '$option'"
        }
        dict set options $option $value
    }
    foreach option {-stdcell-lef -tech-lef -gds -out} {
        if {[dict get $options $option] eq {}} {
            set hint [expr {$option eq "-out" ? "" : " and PDK_ROOT is not set"}]
            usage_error "no $option given$hint"
        }
    }
    return $options
}

proc derive::run {options} {
    set stdcell_path [dict get $options -stdcell-lef]
    set tech_path [dict get $options -tech-lef]
    set gds [dict get $options -gds]
    foreach path [list $stdcell_path $tech_path $gds] {
        if {![file isfile $path]} {
            fail $path "file not found"
        }
    }

    set stdcell [read_lef $stdcell_path]
    set site [read_site $stdcell]
    set rails [read_rails $stdcell]

    set tech [read_lef $tech_path]
    set m1 [read_layer $tech Metal1]
    set m2 [read_layer $tech Metal2]
    set vias [read_vias $tech Via1_]

    set facts [read_gds [dict get $options -python] $gds]
    set values [template $site $rails $m1 $m2 $vias $facts $gds]

    # The deck is checked last, so a LEF or GDS fault is reported first.
    set deck [dict get $options -drc-deck]
    if {$deck eq {}} {
        usage_error "no -drc-deck given and PDK_ROOT is not set"
    }
    set rules [read_deck $deck]
    set nwell [list [dict get $values nwell_bottom] [dict get $values nwell_top]]
    set values [dict merge $values $rules [gate_spans $gds [dict get $values psd_bands] $nwell $rules]]

    write [dict get $options -out] [render $values [list $stdcell_path $tech_path $gds $deck]]
    return $values
}

proc derive::main {argv} {
    if {[catch {run [options $argv]} message details]} {
        if {[dict get $details -errorcode] ne {DERIVE FAIL}} {
            set message [dict get $details -errorinfo]
        }
        puts stderr "derive.tcl: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [derive::main $argv]
}
