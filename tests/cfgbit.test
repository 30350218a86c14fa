package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cell_dir [file join $root cells dur_cfgbit_1]
set template [file join $root template sg13g2.tcl]

source [file join $root layout emit.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cfgbit-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

# Draws dur_cfgbit_1 at the chosen point with the given values replaced or,
# for an empty value, removed; returns "accepted" or the error message.
proc draw {changes} {
    set point [spec::read_point [file join $::cell_dir chosen.tcl]]
    foreach {name value} $changes {
        if {$value eq {}} {
            dict unset point $name
        } else {
            dict set point $name $value
        }
    }
    set path [file join $::scratch point-[incr ::drawn].tcl]
    set handle [open $path w]
    puts $handle [list set point $point]
    close $handle
    if {[catch {layout::generate $::cell_dir $::template $path [file join $::scratch out.magic.tcl]} message]} {
        return $message
    }
    return accepted
}

# CHOSEN POINT

test cfgbit-1.1 {the chosen point draws 58 sites} -body {
    list [draw {}] [lsearch -inline $layout::commands {property FIXED_BBOX*}]
} -result {accepted {property FIXED_BBOX {0 0 27.840 3.780}}}

# READBACK ROWS UNDER THE REN POLY

test cfgbit-2.1 {RB and REB pMOS rows one poly space below the REN poly are accepted} -body {
    list [draw {wpr 0.66}] [draw {wpe2 0.745}]
} -result {accepted accepted}

test cfgbit-2.2 {RB and REB pMOS rows 5 nm wider are refused} -body {
    list [draw {wpr 0.665}] [draw {wpe2 0.75}]
} -result {{dur_cfgbit_1: the RB pMOS row ends at 2.635 um and must stay above 2.640 um} {dur_cfgbit_1: the REB pMOS row ends at 2.550 um and must stay above 2.555 um}}

# ENABLE INVERTER VARIABLES

test cfgbit-3.1 {a point without a width of the enable inverters fails} -body {
    list [draw {wne {}}] [draw {wpe2 {}}]
} -result {{layout: the sizing point has no value for 'wne'} {layout: the sizing point has no value for 'wpe2'}}

test cfgbit-3.2 {a garbled width of the enable inverters fails} -body {
    draw {wpe 0.8x}
} -result {layout: 'wpe' is '0.8x', not a number}

file delete -force $scratch
cleanupTests
