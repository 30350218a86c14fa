package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases screen]
source [file join $root views screen.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] screen-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# Screens the case library with some entries replaced; the rest are positive.
proc screened {args} {
    set values [dict merge {PIN_RISE 0.001 PIN_FALL 0.001 DELAY 0.06 TRANSITION 0.03 ARC_FALL 0.003} $args]
    set text [slurp [file join $::cases template.lib]]
    dict for {key value} $values {
        set text [string map [list @$key@ $value] $text]
    }
    set path [file join $::scratch case[incr ::counter].lib]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    screen::liberty $path
}
set counter 0

# DELAYS AND TRANSITIONS

test screen-1.1 {a library with every entry positive gives nothing} -body {
    screened
} -result {}

test screen-1.2 {a delay just below zero is named with its place} -body {
    screened DELAY -0.0001
} -result {{case_inv Y from A: cell_rise -0.0001 at 1,1}}

test screen-1.3 {a delay of zero passes} -body {
    screened DELAY 0
} -result {}

test screen-1.4 {a transition just below zero is named} -body {
    screened TRANSITION -0.0001
} -result {{case_inv Y from A: rise_transition -0.0001 at 1,0}}

# ENERGY PER CYCLE

test screen-2.1 {a negative rise covered by a larger fall passes} -body {
    screened PIN_RISE -0.010 PIN_FALL 0.0101
} -result {}

test screen-2.2 {a negative rise that the fall does not cover is named} -body {
    screened PIN_RISE -0.010 PIN_FALL 0.0099
} -result {{case_inv A from itself: energy per cycle -0.0001 at 0,0}}

test screen-2.3 {the same with the negative edge on the fall} -body {
    screened PIN_RISE 0.0099 PIN_FALL -0.010
} -result {{case_inv A from itself: energy per cycle -0.0001 at 0,0}}

test screen-2.4 {an arc's cycle sums its own rise and fall only} -body {
    screened ARC_FALL -0.0041
} -result {{case_inv Y from A: energy per cycle -0.0001 at 0,1}}

test screen-2.5 {an arc's fall that its rise covers passes} -body {
    screened ARC_FALL -0.0039
} -result {}

# INPUTS

test screen-3.1 {a missing file fails} -body {
    outcome {screen::liberty [file join $cases missing.lib]}
} -match glob -result {*not found}

test screen-3.2 {a file cut off inside a table fails} -body {
    outcome {screen::liberty [file join $cases garbled.lib]}
} -match glob -result {*garbled.lib:*}

test screen-3.3 {an internal_power group with no table fails} -body {
    outcome {screen::liberty [file join $cases empty_power.lib]}
} -match glob -result {*holds no rise_power or fall_power}

test screen-3.4 {a word in a table fails} -body {
    outcome {screened DELAY fast}
} -match glob -result {*'fast' is not a number*}

# COMMITTED LIBERTY

test screen-4.1 {neither committed Liberty file holds a negative delay, transition or energy per cycle} -body {
    set found {}
    foreach path [lsort [glob [file join $root lib *.lib]]] {
        lappend found {*}[lmap line [screen::liberty $path] {string cat [file tail $path] ": " $line}]
    }
    set found
} -result {}

# dur_celem_1's keeper is gated by the inputs, so nothing opposes the output
# while a heavy load slows it, and the fall energy stays flat in load.
test screen-4.2 {dur_celem_1's X fall energy at the heaviest load is within 15% of the lightest at every slew} -body {
    set wide {}
    foreach path [lsort [glob [file join $root lib *.lib]]] {
        set library [libread::read_file $path]
        set cell [libread::child $library cell dur_celem_1]
        set pin [libread::child $cell pin X]
        foreach power [libread::children $pin internal_power] {
            set table [libread::table $library [libread::child $power fall_power]]
            foreach row [dict get $table values] {
                set light [lindex $row 0]
                set heavy [lindex $row end]
                if {$light <= 0 || abs($heavy / $light - 1) > 0.15} {
                    lappend wide "[file tail $path] from [dict get $power attributes related_pin]: $light to $heavy"
                }
            }
        }
    }
    set wide
} -result {}

file delete -force $scratch
cleanupTests
