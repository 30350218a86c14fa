namespace eval char {}

# READING A SESSION
# ngspice prints a failed meas as its name with no value and still exits 0,
# and a missing vector leaves the value empty. Each expected name must appear
# exactly once with a plain decimal value, so an empty value is never read as
# zero.

proc char::plain_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc char::read_values {text names} {
    set printed {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z][\w.]*) =(.*)$} [string trimright $line] -> name value]} {
            dict lappend printed $name $value
        }
    }
    set values {}
    set problems {}
    foreach name $names {
        if {![dict exists $printed $name]} {
            lappend problems "$name is missing"
            continue
        }
        set found [dict get $printed $name]
        if {[llength $found] > 1} {
            lappend problems "$name is printed [llength $found] times"
            continue
        }
        set value [string trim [lindex $found 0]]
        if {$value eq {}} {
            lappend problems "$name has no value"
        } elseif {![plain_number $value]} {
            lappend problems "$name is '$value', not a number"
        } else {
            dict set values $name $value
        }
    }
    if {[llength $problems]} {
        set shown [lrange $problems 0 9]
        if {[llength $problems] > 10} {
            lappend shown "and [expr {[llength $problems] - 10}] more"
        }
        error "[llength $problems] of [llength $names] measurements unread: [join $shown {; }]"
    }
    return $values
}

# Lines of a log that make a session worthless, a failed meas among them.
proc char::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|failed!|timestep too small|simulation\(s\) aborted|no such command|unable to open|undefined parameter|could not find a valid modelname} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
