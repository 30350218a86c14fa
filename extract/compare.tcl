namespace eval compare {
    variable capacitance_limit 0.20 ;# of the reference net's total
    variable size_tolerance 1e-6    ;# relative, on merged W
}

source [file join [file dirname [file normalize [info script]]] reader.tcl]

proc compare::fail {message} {
    return -code error -errorcode {COMPARE FAILED} $message
}

# PARALLEL DEVICES
# Devices with the same model, gate, bulk, L and unordered source and drain
# are one device, with the widths summed. Returns key -> {w names}.
proc compare::merge {netlist {rename {}}} {
    set merged {}
    foreach device [dict get $netlist devices] {
        set nets [lmap net [dict get $device terminals] {
            expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}
        }]
        lassign $nets drain gate source bulk
        set key [list [string tolower [dict get $device model]] [dict get $device l] \
            $gate [lsort [list $drain $source]] $bulk]
        set width [dict get $device w]
        if {[dict exists $device m]} {
            set width [expr {$width * [dict get $device m]}]
        }
        set total 0.0
        set names {}
        if {[dict exists $merged $key]} {
            lassign [dict get $merged $key] total names
        }
        dict set merged $key [list [expr {$total + $width}] [linsert $names end [dict get $device name]]]
    }
    return $merged
}

# NET CORRESPONDENCE
# Partition refinement seeded by the port names. Each round gives every net a
# colour from its own colour and the colours of the devices on it, in both
# netlists at once, until the number of colours stops growing. A colour that
# holds more than one net of a netlist, or nets of one side only, fails.
proc compare::device_colour {key colours} {
    lassign $key model length gate ends bulk
    list $model $length [dict get $colours $gate] \
        [lsort [lmap net $ends {dict get $colours $net}]] [dict get $colours $bulk]
}

proc compare::refine_round {sides} {
    set signatures {}
    foreach side {0 1} {
        lassign [lindex $sides $side] colours merged
        set incident {}
        dict for {key entry} $merged {
            lassign $key model length gate ends bulk
            set colour [device_colour $key $colours]
            dict lappend incident $gate [list $colour gate]
            foreach net $ends {
                dict lappend incident $net [list $colour diffusion]
            }
            dict lappend incident $bulk [list $colour bulk]
        }
        dict for {net colour} $colours {
            set seen [expr {[dict exists $incident $net] ? [lsort [dict get $incident $net]] : {}}]
            dict set signatures $side $net [list $colour $seen]
        }
    }

    set names {}
    set next {}
    foreach side {0 1} {
        set colours {}
        dict for {net signature} [dict get $signatures $side] {
            if {![dict exists $names $signature]} {
                dict set names $signature c[dict size $names]
            }
            dict set colours $net [dict get $names $signature]
        }
        lassign [lindex $sides $side] old merged
        lappend next [list $colours $merged]
    }
    list $next [dict size $names]
}

proc compare::correspond {first second} {
    set portsFirst [dict get $first ports]
    set portsSecond [dict get $second ports]
    if {[lsort $portsFirst] ne [lsort $portsSecond]} {
        fail "ports differ: [dict get $first file] has $portsFirst, [dict get $second file] has $portsSecond"
    }

    set sides {}
    foreach netlist [list $first $second] {
        set colours {}
        foreach net [reader::nets $netlist] {
            dict set colours $net [expr {$net in $portsFirst ? [list port $net] : "internal"}]
        }
        lappend sides [list $colours [merge $netlist]]
    }

    set count 0
    while 1 {
        lassign [refine_round $sides] sides grown
        if {$grown <= $count} {
            break
        }
        set count $grown
    }

    set classes {}
    foreach side {0 1} {
        dict for {net colour} [lindex $sides $side 0] {
            dict lappend classes $colour [list $side $net]
        }
    }
    set mapping {}
    set problems {}
    dict for {colour members} $classes {
        set nets {{} {}}
        foreach member $members {
            lassign $member side net
            lset nets $side [linsert [lindex $nets $side] end $net]
        }
        lassign $nets here there
        if {[llength $here] == 1 && [llength $there] == 1} {
            dict set mapping $here $there
        } elseif {[llength $here] == [llength $there]} {
            lappend problems "nets [join $here {, }] of [dict get $first file] and [join $there {, }]\
                of [dict get $second file] can't be told apart"
        } elseif {![llength $there]} {
            lappend problems "[join $here {, }] of [dict get $first file] has no counterpart"
        } elseif {![llength $here]} {
            lappend problems "[join $there {, }] of [dict get $second file] has no counterpart"
        } else {
            lappend problems "[join $here {, }] of [dict get $first file] against\
                [join $there {, }] of [dict get $second file] have no one-to-one match"
        }
    }
    if {[llength $problems]} {
        fail [join $problems \n]
    }
    return $mapping
}

# DEVICES
# Returns a list of differences, empty when both netlists hold the same
# merged devices.
proc compare::devices {first second mapping} {
    variable size_tolerance
    set here [merge $first $mapping]
    set there [merge $second]
    set differences {}
    dict for {key entry} $here {
        lassign $entry width names
        if {![dict exists $there $key]} {
            lappend differences "[join $names {, }] ($key) of [dict get $first file] has no counterpart"
            continue
        }
        lassign [dict get $there $key] otherWidth otherNames
        if {abs($width - $otherWidth) > $size_tolerance * max(abs($width), abs($otherWidth))} {
            lappend differences "[join $names {, }] has w $width against $otherWidth of [join $otherNames {, }]"
        }
    }
    dict for {key entry} $there {
        if {![dict exists $here $key]} {
            lappend differences "[join [lindex $entry 1] {, }] ($key) of [dict get $second file] has no counterpart"
        }
    }
    return $differences
}

# CAPACITANCE
# The second netlist is the reference. Returns rows {net reference_net total
# reference_total deviation} and the list of nets past the limit.
proc compare::capacitance {first second mapping} {
    variable capacitance_limit
    set totals [reader::totals $first]
    set reference [reader::totals $second]
    set rows {}
    set past {}
    dict for {net total} $totals {
        set other [dict get $mapping $net]
        if {![dict exists $reference $other]} {
            fail "$net has a total in [dict get $first file] but $other has none in [dict get $second file]"
        }
        set expected [dict get $reference $other]
        if {$expected == 0} {
            set deviation [expr {$total == 0 ? 0.0 : Inf}]
        } else {
            set deviation [expr {abs($total - $expected) / $expected}]
        }
        lappend rows [list $net $other $total $expected $deviation]
        if {$deviation > $capacitance_limit} {
            lappend past $net
        }
    }
    if {[dict size $reference] != [dict size $totals]} {
        fail "[dict size $totals] net totals in [dict get $first file] against [dict size $reference]\
            in [dict get $second file]"
    }
    list $rows $past
}

# Reads both netlists with every net but 0 counted, so VSS is compared too.
proc compare::netlists {path reference} {
    set first [reader::read $path -ground 0]
    set second [reader::read $reference -ground 0]
    set mapping [correspond $first $second]
    set differences [devices $first $second $mapping]
    lassign [capacitance $first $second $mapping] rows past
    dict create mapping $mapping devices $differences rows $rows past $past
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh extract/compare.tcl NETLIST.spice REFERENCE.spice"
        exit 2
    }
    if {[catch {compare::netlists {*}$argv} result]} {
        puts stderr "compare: $result"
        exit 1
    }
    puts [format "%-12s %-12s %10s %10s %8s" net reference fF "ref. fF" deviation]
    foreach row [dict get $result rows] {
        lassign $row net other total expected deviation
        puts [format "%-12s %-12s %10.4f %10.4f %7.2f%%" $net $other \
            [expr {$total * 1e15}] [expr {$expected * 1e15}] [expr {$deviation * 100}]]
    }
    foreach difference [dict get $result devices] {
        puts "device: $difference"
    }
    foreach net [dict get $result past] {
        puts "capacitance: $net is more than [expr {$compare::capacitance_limit * 100}]% off"
    }
    if {[llength [dict get $result devices]] || [llength [dict get $result past]]} {
        exit 1
    }
}
