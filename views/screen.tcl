set here [file dirname [file normalize [info script]]]
source [file join $here liberty_read.tcl]

namespace eval screen {}

# SCREEN
# Every delay and transition table entry must be at least zero, and so must
# the energy of one cycle: rise_power plus fall_power of one internal_power
# group at the same index point, or the one of them that the group holds.
# Returns one line per entry that breaks this, naming cell, pin, related pin
# and the entry's place in its table.

proc screen::liberty {path} {
    set library [libread::read_file $path]
    set found {}
    foreach cell [libread::children $library cell] {
        set cell_name [lindex [dict get $cell names] 0]
        foreach pin [libread::children $cell pin] {
            set pin_name [lindex [dict get $pin names] 0]
            foreach timing [libread::children $pin timing] {
                set related [related $timing]
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    foreach group [libread::children $timing $kind] {
                        foreach {place value} [entries [libread::table $library $group]] {
                            if {$value < 0} {
                                lappend found "$cell_name $pin_name from $related: $kind $value at $place"
                            }
                        }
                    }
                }
            }
            foreach power [libread::children $pin internal_power] {
                set related [related $power]
                set tables {}
                foreach kind {rise_power fall_power} {
                    foreach group [libread::children $power $kind] {
                        lappend tables [libread::table $library $group]
                    }
                }
                if {![llength $tables]} {
                    error "$cell_name $pin_name: an internal_power group from $related holds no rise_power or fall_power"
                }
                foreach {place value} [cycle $tables] {
                    if {$value < 0} {
                        lappend found "$cell_name $pin_name from $related: energy per cycle [format %.6g $value] at $place"
                    }
                }
            }
        }
    }
    return $found
}

proc screen::related {group} {
    if {[dict exists $group attributes related_pin]} {
        return [dict get $group attributes related_pin]
    }
    return itself
}

# Entries of a table as place, value pairs; the place is row,column.
proc screen::entries {table} {
    set pairs {}
    set row 0
    foreach values [dict get $table values] {
        set column 0
        foreach value $values {
            lappend pairs $row,$column $value
            incr column
        }
        incr row
    }
    return $pairs
}

proc screen::cycle {tables} {
    set sums {}
    set shape {}
    foreach table $tables {
        set lengths [lmap row [dict get $table values] {llength $row}]
        if {$shape ne {} && $lengths ne $shape} {
            error "rise_power and fall_power of one group differ in shape"
        }
        set shape $lengths
        foreach {place value} [entries $table] {
            dict set sums $place [expr {([dict exists $sums $place] ? [dict get $sums $place] : 0.0) + $value}]
        }
    }
    return $sums
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh views/screen.tcl LIBERTY ..."
        exit 2
    }
    set failed 0
    foreach path $argv {
        if {[catch {screen::liberty $path} found]} {
            puts stderr "screen: $found"
            exit 1
        }
        foreach line $found {
            puts "$path: $line"
        }
        puts "$path: [llength $found] negative entries"
        if {[llength $found]} {
            set failed 1
        }
    }
    exit $failed
}
