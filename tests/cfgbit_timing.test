package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cfgbit_timing]
source [file join $root benches cfgbit_timing check.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cfgbit-timing-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc threshold_judge {threshold values} {
    lmap value $values {expr {$value >= $threshold}}
}

proc counting_judge {threshold values} {
    incr ::asked [llength $values]
    threshold_judge $threshold $values
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# A copy that stores a race's new D when D moves 50 ps or more before the
# pulse closes (or the given lead for each history), and that is written by
# pulses of 60 ps or wider. It starts each race from its history.
proc fake_levels {before_rail round probes} {
    history_levels $before_rail 50 50 $round $probes
}

proc history_levels {before_rail held flipped round probes} {
    set vdd $timing::vdd
    set found {}
    foreach probe $probes {
        set new [expr {[dict get $probe edge] eq "rise" ? 1 : 0}]
        set old [expr {1 - $new}]
        set start $old
        if {[dict get $probe kind] eq "race"} {
            set lead [set [dict get $probe history]]
            set stored [expr {[dict get $probe offset] <= -$lead}]
            if {[dict get $probe history] eq "flipped"} {
                set start $new
            }
        } else {
            set stored [expr {[dict get $probe width] >= 60}]
        }
        set before [expr {($before_rail eq "old" ? $old : $new) * $vdd}]
        set after [expr {($stored ? $new : $old) * $vdd}]
        dict set found [timing::key $probe] [list [expr {$start * $vdd}] $before $after]
    }
    return $found
}

proc never_stores {round probes} {
    set found {}
    foreach probe $probes {
        set old [expr {[dict get $probe edge] eq "rise" ? 0 : 1}]
        set start [expr {[dict exists $probe history] && [dict get $probe history] eq "flipped" ? 1 - $old : $old}]
        dict set found [timing::key $probe] [list [expr {$start * $timing::vdd}] [expr {$old * $timing::vdd}] [expr {$old * $timing::vdd}]]
    }
    return $found
}

# Times at which a PWL list crosses LEVEL.
proc crossings {points level} {
    set found {}
    set count [expr {[llength $points] / 2}]
    for {set at 1} {$at < $count} {incr at} {
        lassign [lrange $points [expr {2 * $at - 2}] [expr {2 * $at + 1}]] t1 v1 t2 v2
        if {($v1 - $level) * ($v2 - $level) < 0} {
            lappend found [expr {$t1 + ($level - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
        }
    }
    return $found
}

# Value of a PWL list at a time, held after its last point.
proc level_at {points time} {
    set value [lindex $points end]
    set count [expr {[llength $points] / 2}]
    for {set at 1} {$at < $count} {incr at} {
        lassign [lrange $points [expr {2 * $at - 2}] [expr {2 * $at + 1}]] t1 v1 t2 v2
        if {$time >= $t1 && $time <= $t2} {
            set value [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
            break
        }
    }
    format %.1f $value
}

# Start and end of the times where a source is above zero.
proc busy {points} {
    set first {}
    set last {}
    set count [expr {[llength $points] / 2}]
    for {set at 1} {$at < $count} {incr at} {
        lassign [lrange $points [expr {2 * $at - 2}] [expr {2 * $at + 1}]] t1 v1 t2 v2
        if {$v1 > 0 || $v2 > 0} {
            if {$first eq {}} {
                set first $t1
            }
            set last $t2
        }
    }
    list $first $last
}

# BISECTION

test bisect-low {converges on a threshold near the low end of the bracket} -body {
    set value [timing::bisect {threshold_judge 3.3} 0.0 100.0 6]
    expr {$value >= 3.3 && $value - 3.3 <= 100.0 / 64}
} -result 1

test bisect-high {converges on a threshold near the high end of the bracket} -body {
    set value [timing::bisect {threshold_judge 97.1} 0.0 100.0 6]
    expr {$value >= 97.1 && $value - 97.1 <= 100.0 / 64}
} -result 1

test bisect-negative {works on a bracket below zero, as hold values are} -body {
    set value [timing::bisect {threshold_judge -66.0} -142.0 -47.0 6]
    expr {$value >= -66.0 && $value + 66.0 <= 95.0 / 64}
} -result 1

test bisect-count {asks for the two ends and one value a step, whatever the threshold} -body {
    set counts {}
    foreach threshold {0.5 50.0 99.5} {
        set ::asked 0
        timing::bisect [list counting_judge $threshold] 0.0 100.0 6
        lappend counts $::asked
    }
    return $counts
} -result {8 8 8}

test bisect-both-pass {a bracket whose ends both pass fails} -body {
    error_of {timing::bisect {threshold_judge -5.0} 0.0 100.0 6}
} -match glob -result {*no bracket: the low end passes and the high end passes*}

test bisect-both-fail {a bracket whose ends both fail fails} -body {
    error_of {timing::bisect {threshold_judge 150.0} 0.0 100.0 6}
} -match glob -result {*no bracket: the low end fails and the high end fails*}

test coarse-bracket {the coarse run gives the failing and passing points around the threshold} -body {
    timing::coarse {threshold_judge 33.0} {0 10 20 30 40 50 60 70}
} -result {30 40}

test coarse-all-pass {a coarse run with no failing point fails} -body {
    error_of {timing::coarse {threshold_judge -1.0} {0 10 20 30}}
} -match glob -result {every coarse point passes*}

test coarse-all-fail {a coarse run with no passing point fails} -body {
    error_of {timing::coarse {threshold_judge 31.0} {0 10 20 30}}
} -match glob -result {every coarse point fails*}

test coarse-twice {a coarse run whose verdict changes back fails} -body {
    error_of {timing::coarse {apply {{values} {list 0 1 0 1}}} {0 10 20 30}}
} -match glob -result {*0101*change more than once}

# READING A ROUND

set two_checks {{{PA race rise 18.6 18.6 held -40.0000} a_s 0.5e-9 1e-9 2e-9} {{PA race fall 18.6 18.6 held -40.0000} a_s 2.5e-9 3e-9 4e-9}}

test read-good {a whole log gives the three levels of each probe} -body {
    lassign [timing::read_round [slurp [file join $cases good.out]] $two_checks] found transients
    list [dict get $found {PA race rise 18.6 18.6 held -40.0000}] [dict get $found {PA race fall 18.6 18.6 held -40.0000}] $transients
} -result {{3.10265E-06 2.98072E-06 1.2} {1.19998 1.19998 5.49729E-07} 1}

test read-missing {a missing line fails with its name} -body {
    error_of {timing::read_round [slurp [file join $cases missing.out]] $two_checks}
} -match glob -result {*probe.1.after is missing*}

test read-empty {an empty value fails with its name} -body {
    error_of {timing::read_round [slurp [file join $cases empty.out]] $two_checks}
} -match glob -result {*probe.0.before has no value*}

test read-garbled {a value that is not a number fails with its name} -body {
    error_of {timing::read_round [slurp [file join $cases garbled.out]] $two_checks}
} -match glob -result {*probe.1.before is '1.19.98', not a number*}

test read-twice {a line printed twice fails with its name} -body {
    error_of {timing::read_round [slurp [file join $cases twice.out]] $two_checks}
} -match glob -result {*probe.0.after is printed 2 times*}

test read-failed-meas {a failed measure fails the round with ngspice's message} -body {
    error_of {timing::read_round [slurp [file join $cases failed_meas.out]] $two_checks}
} -match glob -result {ngspice reported * errors, first: *before1*}

# VERDICTS

test near-limits {a node counts as stored only inside 10% of its rail} -setup {
    set timing::vdd 1.2
} -body {
    list [timing::near 1.081 1] [timing::near 1.079 1] [timing::near 0.119 0] [timing::near 0.121 0]
} -result {1 0 1 0}

test verdict-kinds {setup asks for the new value and hold for the old one} -setup {
    set timing::vdd 1.2
} -body {
    set probe {kind race pin PA node a_s edge rise data_slew 1.86e-11 pulse_slew 1.86e-11 offset -40.0 span 331.0 history held}
    set stored {0.0 0.0 1.2}
    set kept {0.0 0.0 0.0}
    lmap {kind found} [list setup $stored setup $kept hold $stored hold $kept] {
        timing::verdict [dict create kind $kind node a_s edge rise] $probe $found
    }
} -result {1 0 0 1}

test verdict-not-old {a copy that is not at the old value before the probe stops the run} -setup {
    set timing::vdd 1.2
} -body {
    set probe {kind width pin PB node b_s edge fall pulse_slew 1.86e-11 width 80.0}
    error_of {timing::verdict {kind width node b_s edge fall} $probe {0.3 0.3 0.0}}
} -match glob -result {b_s was at 0.3 V before the probe at 80.0000 ps, not at the old value 1}

test verdict-history {a race that does not start from its history stops the run} -setup {
    set timing::vdd 1.2
} -body {
    set held {kind race pin PC node c_s edge fall data_slew 1.86e-11 pulse_slew 1.86e-11 offset -60.0 span 331.0 history held}
    set flipped [dict replace $held history flipped]
    set job {kind setup node c_s edge fall}
    list [error_of {timing::verdict $job $held {0.0 1.2 0.0}}] [error_of {timing::verdict $job $flipped {1.2 1.2 0.0}}] \
        [timing::verdict $job $held {1.2 1.2 0.0}] [timing::verdict $job $flipped {0.0 1.2 0.0}]
} -result {{c_s was at 0.0 V when the held probe pulse at -60.0000 ps opened, not at 1} {c_s was at 1.2 V when the flipped probe pulse at -60.0000 ps opened, not at 0} 1 1}

# WORST OF THE THREE COPIES

test worst-tables-first {the larger entry wins when the first table holds it} -body {
    timing::worst {{{5 4} {3 9}} {{2 1} {3 8}} {{1 1} {1 1}}}
} -result {{5 4} {3 9}}

test worst-tables-last {the larger entry wins when the last table holds it} -body {
    timing::worst {{{1 1} {1 1}} {{2 1} {3 8}} {{5 4} {3 9}}}
} -result {{5 4} {3 9}}

test worst-mixed {each place takes its own largest copy} -body {
    timing::worst {{{69.5 203.1} {193.1 300.5}} {{68.0 210.0} {189.8 295.3}} {{69.4 199.8} {199.0 296.0}}}
} -result {{69.5 210.0} {199.0 300.5}}

test worst-hold {the hold least below zero is the worst, in either order} -body {
    list [timing::worst {-68.0 -66.5 -68.0}] [timing::worst {-66.5 -68.0 -68.0}] [timing::worst {-68.0 -68.0 -66.5}]
} -result {-66.5 -66.5 -66.5}

test worst-rows {width rows compare entry by entry in both orders} -body {
    list [timing::worst {{80.0 219.5} {78.3 230.1}}] [timing::worst {{78.3 230.1} {80.0 219.5}}]
} -result {{80.0 230.1} {80.0 230.1}}

test worst-shape {tables of different sizes fail} -body {
    error_of {timing::worst {{1 2 3} {1 2}}}
} -result {tables of 3 and 2 entries can't be compared}

test worst-garbled {an entry that is not a number fails} -body {
    error_of {timing::worst {{1 2} {1 {}}}}
} -match glob -result {*not a number}

# SCHEDULER
# A fake simulator with known thresholds stands in for ngspice.

test measure-fake {every job lands within the resolution of the fake thresholds, in ten rounds} -setup {
    set timing::vdd 1.2
} -body {
    set jobs [timing::jobs {1.86e-11}]
    set outcome [timing::measure $jobs {fake_levels old}]
    set tables [timing::tables $jobs [dict get $outcome values] 1]
    set wrong {}
    foreach pin {PA PB PC} {
        foreach {figure low high} {setup_rise 50 50.25 setup_fall 50 50.25 hold_rise -50 -49.75 hold_fall -50 -49.75 width_high 60 60.25} {
            set value [lindex [dict get $tables $pin $figure] 0 0]
            if {$value < $low || $value > $high} {
                lappend wrong "$pin $figure $value"
            }
        }
    }
    list [dict get $outcome rounds] $wrong
} -result {10 {}}

test measure-histories {setup takes the history that needs the longer lead and hold the shorter, in either order} -setup {
    set timing::vdd 1.2
} -body {
    set jobs [timing::jobs {1.86e-11}]
    lmap {held flipped} {60 50 50 60} {
        set outcome [timing::measure $jobs [list history_levels old $held $flipped]]
        set tables [timing::tables $jobs [dict get $outcome values] 1]
        list [lindex [dict get $tables PC setup_fall] 0 0] [lindex [dict get $tables PC hold_fall] 0 0]
    }
} -result {{60.0 -49.9} {60.0 -49.9}}

test steps-resolution {a bracket is halved until it is no wider than the resolution} -body {
    list [timing::steps 0.0 0.25] [timing::steps 0.0 64.0] [timing::steps 0.0 64.01] [timing::steps -94.6 0.0] \
        [timing::steps 0.0 12.8 0.1] [timing::steps 0.0 12.81 0.1] \
        [error_of {timing::steps 5.0 5.0}] [error_of {timing::steps 5.0 1.0}]
} -result {0 8 9 9 7 8 {5.0 to 5.0 is no bracket} {5.0 to 1.0 is no bracket}}

test measure-never-stores {a copy that never stores fails the run and names the measurement} -setup {
    set timing::vdd 1.2
} -body {
    error_of {timing::measure [timing::jobs {1.86e-11}] never_stores}
} -match glob -result {* of 18 measurements failed:*PA setup_rise, D 18.6 ps, pulse 18.6 ps: every coarse point fails*}

test measure-not-old {a copy that starts at the new value fails the run} -setup {
    set timing::vdd 1.2
} -body {
    error_of {timing::measure [timing::jobs {1.86e-11}] {fake_levels new}}
} -match glob -result {*measurements failed:*not at the old value*}

# TRAIN

test train-race {D moves at the probe's offset from the 50% point of the closing pulse} -setup {
    set timing::vdd 1.2
} -body {
    lmap history {held flipped} {
        set probe [dict create kind race pin PA node a_s edge rise data_slew 5.1636e-10 pulse_slew 1.86e-11 \
            offset -40.0 span 761.0 history $history]
        set points [dict get [timing::train [list $probe]] points]
        set closing [lindex [crossings [dict get $points pa] 0.6] end]
        set moving [lindex [crossings [dict get $points d] 0.6] end]
        format %.3f [expr {($moving - $closing) * 1e12}]
    }
} -result {-40.000 -40.000}

test train-held {a held race writes the old D with an earlier pulse and holds it for held_time} -setup {
    set timing::vdd 1.2
} -body {
    set probe {kind race pin PC node c_s edge fall data_slew 1.86e-11 pulse_slew 1.86e-11 offset -60.0 span 331.0 history held}
    set train [timing::train [list $probe]]
    lassign [crossings [dict get $train points pc] 0.6] up down open close
    set moves [crossings [dict get $train points d] 0.6]
    lassign [lindex [dict get $train checks] 0] key node start
    list [llength $moves] [expr {[lindex $moves 0] < $up}] [expr {$open - $down >= $timing::held_time}] \
        [expr {[lindex $moves end] > $open}] [expr {$start > $down && $start < $open}]
} -result {2 1 1 1 1}

test train-flipped {a flipped race writes the new D first, and D is back at the old value when the probe pulse opens} -setup {
    set timing::vdd 1.2
} -body {
    set probe {kind race pin PC node c_s edge fall data_slew 1.86e-11 pulse_slew 1.86e-11 offset -60.0 span 331.0 history flipped}
    set train [timing::train [list $probe]]
    lassign [crossings [dict get $train points pc] 0.6] up down open close
    set data [dict get $train points d]
    list [level_at $data $up] [level_at $data $down] [level_at $data $open] \
        [expr {[lindex [crossings $data 0.6] end] > $open}]
} -result {0.0 0.0 1.2 1}

test train-width {a probe pulse is its width apart at 50%, below one ramp time too} -setup {
    set timing::vdd 1.2
} -body {
    set widths {}
    foreach width {300.0 100.0} {
        set probe [dict create kind width pin PA node a_s edge rise pulse_slew 5.1636e-10 width $width]
        set points [dict get [timing::train [list $probe]] points]
        lassign [lrange [crossings [dict get $points pa] 0.6] end-1 end] up down
        lappend widths [format %.3f [expr {($down - $up) * 1e12}]]
    }
    return $widths
} -result {300.000 100.000}

test train-others-low {each copy's probes run with the other two pulses low} -setup {
    set timing::vdd 1.2
} -body {
    set probes {}
    foreach pin {PC PA PB} node {c_s a_s b_s} {
        lappend probes [dict create kind width pin $pin node $node edge rise pulse_slew 1.86e-11 width 80.0] \
            [dict create kind race pin $pin node $node edge fall data_slew 1.86e-11 pulse_slew 1.86e-11 offset 10.0 span 331.0 history held]
    }
    set train [timing::train $probes]
    set spans [lmap pin {pa pb pc} {busy [dict get $train points $pin]}]
    set apart [expr {[lindex $spans 0 1] < [lindex $spans 1 0] && [lindex $spans 1 1] < [lindex $spans 2 0]}]
    list $apart [lmap check [dict get $train checks] {lindex $check 1}]
} -result {1 {a_s a_s b_s b_s c_s c_s}}

test train-backwards {a source that goes back in time fails} -body {
    error_of {timing::pwl d d {0 0 1e-9 0 0.5e-9 1.2}}
} -match glob -result {the d source goes back in time*}

# RESULT FILE

test result-round-trip {the written dict reads back, and a missing figure fails with its name} -body {
    set entry {setup_rise {{1.0}} setup_fall {{2.0}} hold_rise {{-1.0}} hold_fall {{-2.0}} width_high {80.0}}
    set tables [dict create tt [dict create PA $entry PB $entry PC $entry] ss [dict create PA $entry PB $entry PC $entry]]
    set path [file join $::scratch timing.tcl]
    set chan [open $path w]
    puts $chan [timing::result_text $tables {18.6}]
    close $chan
    set back [timing::read_result $path]
    set first [lindex [split [slurp $path] \n] 0]

    dict unset tables ss PB width_high
    set chan [open $path w]
    puts $chan [timing::result_text $tables {18.6}]
    close $chan
    list [string match "# Written by benches/cfgbit_timing/timing.tcl*" $first] \
        [dict get $back ss PC width_high] [error_of {timing::read_result $path}]
} -match glob -result {1 80.0 {*has no ss PB width_high}}

# HELD COPY
# The setup of copy C after the copy has held the old value, simulated in a
# deck of its own, against the tt Liberty that make builds.

test held-setup-pc {PC's setup with D falling from a held copy re-simulates within 5% or 2 ps at tt} -body {
    set slew 18.6e-12
    set simulated [check::held_setup tt PC c_s fall $slew]
    set table [check::liberty_constraint [file join $root build lib durable_tt_1p20V_25C.lib] \
        dur_cfgbit_1 D PC setup_falling fall $slew $slew]
    list [check::within $simulated $table] [format %.2f $simulated] $table
} -match glob -result {1 *}

test within-share {5% of the table holds where it is wider than 2 ps, and a little past it fails} -body {
    list [check::within 62.9 60.0] [check::within 63.01 60.0] [check::within 57.1 60.0] [check::within 56.99 60.0]
} -result {1 0 1 0}

test within-floor {2 ps holds where it is wider than 5% of the table, and a little past it fails} -body {
    list [check::within 12.0 10.0] [check::within 12.01 10.0] [check::within 8.0 10.0] [check::within 7.99 10.0]
} -result {1 0 1 0}

test within-garbled {a value that is not a number fails} -body {
    list [error_of {check::within {} 10.0}] [error_of {check::within 10.0 1.0.0}]
} -result {{'' is not a number} {'1.0.0' is not a number}}

test liberty-constraint {a constraint is read in ps by its clock, type and edge at the given slews} -body {
    set path [file join $cases constraint.lib]
    lmap value [list [check::liberty_constraint $path tcase_latch D PC setup_falling fall 18.6e-12 18.6e-12] \
        [check::liberty_constraint $path tcase_latch D PC setup_falling rise 18.6e-12 18.6e-12] \
        [check::liberty_constraint $path tcase_latch D PC hold_falling fall 5.1636e-10 18.6e-12]] {format %.2f $value}
} -result {59.10 69.50 -173.10}

test liberty-missing {a constraint the cell lacks fails} -body {
    list [error_of {check::liberty_constraint [file join $cases constraint.lib] tcase_latch D PA setup_falling fall 18.6e-12 18.6e-12}] \
        [error_of {check::liberty_constraint [file join $scratch none.lib] tcase_latch D PC setup_falling fall 18.6e-12 18.6e-12}]
} -match glob -result {{*has 0 setup_falling groups on PA, not one} *}

test liberty-garbled {a table with a value that is not a number fails} -body {
    set path [file join $scratch garbled.lib]
    set chan [open $path w]
    puts $chan [string map {0.0591 0.05.91} [slurp [file join $cases constraint.lib]]]
    close $chan
    error_of {check::liberty_constraint $path tcase_latch D PC setup_falling fall 18.6e-12 18.6e-12}
} -result {'0.05.91' is not a number}

test held-verdicts {a held copy stores the new D only when it ends at the new rail} -setup {
    set timing::vdd 1.2
} -body {
    set values {held.0.start 1.2 held.0.before 1.19 held.0.after 0.01 held.1.start 1.2 held.1.before 1.2 held.1.after 1.2}
    check::held_verdicts fall $values 2
} -result {1 0}

test held-not-old {a copy that is not at the old value when the pulse opens or D moves stops the check} -setup {
    set timing::vdd 1.2
} -body {
    list [error_of {check::held_verdicts fall {held.0.start 0.2 held.0.before 1.2 held.0.after 0.0} 1}] \
        [error_of {check::held_verdicts rise {held.0.start 0.0 held.0.before 0.5 held.0.after 1.2} 1}]
} -match glob -result {{*at 0.2 V at the start*} {*at 0.5 V at the before*}}

test held-sources {the probe pulse opens after the hold and D moves the setup before its 50% fall} -setup {
    set timing::vdd 1.2
} -body {
    set sources [check::held_sources fall 62.5 1.2 18.6e-12]
    set falls [crossings [dict get $sources pulse] 0.6]
    set moving [lindex [crossings [dict get $sources data] 0.6] 0]
    set held [expr {([lindex $falls 2] - [lindex $falls 1]) * 1e9}]
    list [expr {$held >= 100}] [format %.3f [expr {([lindex $falls 3] - $moving) * 1e12}]] \
        [error_of {check::held_sources fall -1 1.2 18.6e-12}]
} -result {1 62.500 {setup -1 ps lies outside 0 to 331.0 ps}}

file delete -force $scratch
cleanupTests
