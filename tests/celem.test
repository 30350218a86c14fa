package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cell_dir [file join $root cells dur_celem_1]
set template [file join $root template sg13g2.tcl]

source [file join $root layout emit.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] celem-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

# Draws dur_celem_1 at the chosen point with the given values replaced;
# returns "accepted" or the error message.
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

# Heights (um) of the diffusion rectangles of TYPE painted by the last draw
# whose EDGE (bottom or top) lies at y (um), least first.
proc heights {type edge y} {
    set layer [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set index [expr {$edge eq "bottom" ? 0 : 1}]
    set found {}
    set box {}
    foreach line $layout::commands {
        if {[regexp {^box \S+um (\S+)um \S+um (\S+)um$} $line -> low high]} {
            set box [list $low $high]
        } elseif {$line eq "paint $layer" && [lindex $box $index] == $y} {
            lappend found [format %.2f [expr {[lindex $box 1] - [lindex $box 0]}]]
        }
    }
    lsort -real -unique $found
}

# CHOSEN POINT

test celem-1.1 {the chosen point draws eight sites} -body {
    list [draw {}] [lsearch -inline $layout::commands {property FIXED_BBOX*}]
} -result {accepted {property FIXED_BBOX {0 0 3.840 3.780}}}

# KEEPER ROWS

test celem-2.1 {keeper devices as tall as one contact are accepted} -body {
    list [draw {wkn 0.30}] [draw {wkp 0.30}]
} -result {accepted accepted}

test celem-2.2 {keeper devices 5 nm taller than one contact are refused} -body {
    list [draw {wkn 0.305}] [draw {wkp 0.305}]
} -result {{dur_celem_1: the nMOS keeper row ends at 0.805 um and must stay below 0.800 um} {dur_celem_1: the pMOS keeper row ends at 2.915 um and must stay above 2.920 um}}

test celem-2.3 {a keeper narrower than a contact widens to 0.30 um at its contacts only} -body {
    draw {wkn 0.15 wkp 0.25}
    list [heights n bottom 0.50] [heights p top 3.22]
} -result {{0.15 0.30 0.74} {0.25 0.30 1.12}}

test celem-2.4 {the keeper widths do not change places between the rows} -body {
    draw {wkn 0.25 wkp 0.15}
    list [heights n bottom 0.50] [heights p top 3.22]
} -result {{0.25 0.30 0.74} {0.15 0.30 1.12}}

# POINT

test celem-3.1 {a point without a keeper width fails} -body {
    draw {wkn {}}
} -result {layout: the sizing point has no value for 'wkn'}

test celem-3.2 {a keeper width with a unit fails} -body {
    draw {wkp 0.15u}
} -result {layout: 'wkp' is '0.15u', not a number}

file delete -force $scratch
cleanupTests
