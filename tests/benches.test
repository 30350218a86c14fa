package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] benches-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# The strike's parameters and function, as the bench states them.
proc strike_lines {deck} {
    set lines {}
    foreach line [split [slurp $deck] \n] {
        if {[regexp {^\.param\s+tau_fall=|^\.param\s+strike_at=|^\.func\s+strike\(} $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 3} {
        error "$deck: expected the tau, strike_at and strike lines, found [llength $lines]"
    }
    return $lines
}

# Integrates the strike current of CHARGE through a resistor in ngspice.
proc strike_integral {deck charge} {
    global env scratch
    if {[auto_execok ngspice] eq ""} {
        error "cannot run, missing: ngspice on PATH"
    }
    set folder [file join $scratch [file rootname [file tail $deck]]]
    file mkdir $folder
    set chan [open [file join $folder strike.sp] w]
    puts $chan "* strike current integral"
    foreach line [strike_lines $deck] {
        puts $chan $line
    }
    puts $chan "bstrike node 0 i = strike($charge)"
    puts $chan "rload node 0 1"
    puts $chan ".control"
    puts $chan "tran 1p 5n"
    puts $chan "meas tran collected integ v(node) from=0 to=5n"
    puts $chan ".endc"
    puts $chan ".end"
    close $chan
    set chan [open [file join $folder .spiceinit] w]
    puts $chan "set num_threads=1"
    close $chan
    set output [exec sh -c "cd '$folder' && HOME='$folder' ngspice -b strike.sp 2>&1"]
    if {![regexp -line {^collected\s*=\s*(\S+)} $output - value] || ![string is double -strict $value]} {
        error "ngspice gave no integral:\n$output"
    }

    # The source drives its current out of node, through the 1 ohm to ground
    # and back, so v(node) is the negated current.
    return [expr {-$value}]
}

proc within {value target percent} {
    expr {abs($value - $target) <= abs($target) * $percent / 100.0}
}

# STRIKE CHARGE

test benches-1.1 {the seu_masked strike injects its stated charge to 1%} -body {
    set charge [strike_integral [file join $root benches seu_masked.sp] 1e-12]
    within $charge 1e-12 1
} -result 1

test benches-1.2 {a negative charge injects the opposite charge} -body {
    set charge [strike_integral [file join $root benches seu_masked.sp] -1e-12]
    within $charge -1e-12 1
} -result 1

test benches-1.3 {the 1% test refuses a charge 2% off, on either side} -body {
    list [within 1.02e-12 1e-12 1] [within 0.98e-12 1e-12 1] [within 1.009e-12 1e-12 1]
} -result {0 0 1}

test benches-1.4 {a deck without the strike function fails} -body {
    set deck [file join $scratch nostrike.sp]
    set chan [open $deck w]
    puts $chan "* no strike\n.param tau_fall=150p tau_rise=50p\n.param strike_at=3n\n.end"
    close $chan
    strike_lines $deck
} -returnCodes error -match glob -result {*expected the tau, strike_at and strike lines, found 2}

test benches-1.5 {a missing deck fails} -body {
    strike_lines [file join $scratch absent.sp]
} -returnCodes error -match glob -result {*no such file*}

file delete -force $scratch
cleanupTests
