package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root char char.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] char-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc case {name} {
    file join $::cases $name
}

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# Runs a script; returns "accepted" or the error message.
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc expected_names {} {
    list arc.0.delay.0 arc.0.slew.0 leak.0.power
}

proc plat_model {} {
    char::model {function {Q = (P & D) | (!P & Q)} inputs {D P} outputs {Q}}
}

# Prints a bisection as ngspice would (six digits) for a cell that works at
# gaps from the boundary up; overrides replace single printed values.
proc canned_bisection {boundary low high {overrides {}}} {
    set values {}
    set record {{label gap} {
        upvar values values boundary boundary
        dict set values setup.0.gap.$label [format %.6g $gap]
        dict set values setup.0.end_q.$label [expr {$gap >= $boundary ? 1.2 : 0.0}]
        dict set values setup.0.top_q.$label 1.2
        dict set values setup.0.bottom_q.$label 0.0
    }}
    apply $record hi $high
    apply $record lo $low
    for {set step 1} {$step <= $char::bisections} {incr step} {
        set gap [expr {($low + $high) / 2}]
        apply $record $step $gap
        if {$gap >= $boundary} {
            set high $gap
        } else {
            set low $gap
        }
    }
    dict set values setup.0.value [format %.6g $high]
    dict merge $values $overrides
}

proc setup_race {} {
    dict create name setup.0 kind setup title "D rises against P falling" \
        after {{1 0} 1} standing {}
}

proc hold_race {} {
    dict create name hold.0 kind hold title "D rises after P falls" \
        after {{1 0} 0} standing {Q}
}

# READER

test char-1.1 {a log with every name gives its values, other lines ignored} -body {
    char::read_values [slurp [case complete.txt]] [expected_names]
} -result {arc.0.delay.0 7.72375E-11 arc.0.slew.0 2.17189E-11 leak.0.power 2.30174E-10}

test char-1.2 {an empty value fails and is named, never read as zero} -body {
    outcome {char::read_values [slurp [case empty.txt]] [expected_names]}
} -match glob -result {*arc.0.slew.0 has no value*}

test char-1.3 {a missing name fails and is named} -body {
    outcome {char::read_values [slurp [case missing.txt]] [expected_names]}
} -match glob -result {*arc.0.slew.0 is missing*}

test char-1.4 {a value with trailing text fails} -body {
    outcome {char::read_values [slurp [case garbled.txt]] [expected_names]}
} -match glob -result {*arc.0.slew.0 is '2.17189E-11 targ= 1.0E-09', not a number*}

test char-1.5 {a word in place of a value fails} -body {
    outcome {char::read_values [slurp [case word.txt]] [expected_names]}
} -match glob -result {*arc.0.slew.0 is 'failed', not a number*}

test char-1.6 {nan fails, although Tcl reads it as a double} -body {
    outcome {char::read_values [slurp [case nan.txt]] [expected_names]}
} -match glob -result {*arc.0.slew.0 is 'nan', not a number*}

test char-1.7 {a name printed twice fails} -body {
    outcome {char::read_values [slurp [case twice.txt]] [expected_names]}
} -match glob -result {*arc.0.slew.0 is printed 2 times*}

test char-1.8 {a failed meas is an error of the log, though its value line is read} -body {
    list [llength [char::log_errors [slurp [case failed_meas.txt]]]] \
        [llength [char::log_errors [slurp [case complete.txt]]]]
} -result {2 0}

test char-1.9 {plain numbers only} -body {
    lmap text {1.5 -2e-12 .5 +3E+04 1e 0x10 Inf {} {1 2}} {char::plain_number $text}
} -result {1 1 1 1 0 0 0 0 0}

# FUNCTION AND STATES

test char-2.1 {a function naming no pin of the cell fails} -body {
    outcome {char::model {function {X = A & Z} inputs {A} outputs {X}}}
} -match glob -result {*names Z, which is no pin*}

test char-2.2 {a function with another operator fails} -body {
    outcome {char::model {function {X = A + B} inputs {A B} outputs {X}}}
} -match glob -result {*holds '+'*}

test char-2.3 {every state of the latch is reached, the held ones through a path} -body {
    set paths [char::reachable [plat_model]]
    list [dict size $paths] [dict get $paths {{1 0} 0}]
} -result {6 {{0 1} {0 0} {1 0}}}

test char-2.4 {a clock arc starts where the latch holds the other value} -body {
    char::arc_start [plat_model] [char::reachable [plat_model]] P Q rise {D 1}
} -result {{{1 0} 0} {{0 1} {0 0} {1 0}}}

test char-2.5 {an arc that the function never makes fails} -body {
    outcome {char::arc_start [plat_model] [char::reachable [plat_model]] D Q rise {P 0}}
} -match glob -result {no state lets D make Q rise*}

test char-2.6 {the C-element is a latch enabled where A equals B, with A as data} -body {
    set model [char::model {function {X = (A & B) | (X & (A | B))} inputs {A B} outputs {X}}]
    set form [char::latch_form $model X]
    list [char::cover_text {A B} [char::cover {A B} [dict get $form enable]] liberty] \
        [char::cover_text {A B} [char::cover {A B} [dict get $form data]] liberty]
} -result {(!A&!B)|(A&B) A}

test char-2.7 {a combinational output has no latch form} -body {
    char::latch_form [char::model {function {X = (A & B) | (A & C) | (B & C)} inputs {A B C} outputs {X}}] X
} -result {}

test char-2.8 {the majority's cover has its three products} -body {
    set table {}
    foreach vector [char::all_vectors 3] {
        lassign $vector a b c
        lappend table [expr {($a & $b) | ($a & $c) | ($b & $c)}]
    }
    char::cover_text {A B C} [char::cover {A B C} $table] verilog
} -result {(A & B) | (A & C) | (B & C)}

test char-2.9 {quiet toggles of the majority keep the other two equal} -body {
    set model [char::model {function {X = (A & B) | (A & C) | (B & C)} inputs {A B C} outputs {X}}]
    lmap pair [char::quiet_pairs $model [char::reachable $model] A] {lindex $pair 0 0}
} -result {{0 0 0} {0 1 1}}

test char-2.10 {the leakage tour visits every reachable state once} -body {
    set model [plat_model]
    set paths [char::reachable $model]
    lassign [char::tour $model $paths] vectors visits
    list [llength $visits] [llength [lsort -unique [lmap visit $visits {lindex $visit 0}]]] \
        [expr {[lsort [lmap visit $visits {lindex $visit 0}]] eq [lsort [dict keys $paths]]}]
} -result {6 6 1}

test char-2.11 {names that are no pin are nodes, and a three-state output floats while its enable is false} -body {
    set model [char::model {function {S = (P & D) | (!P & S); Y = E ? S : Z} inputs {D P E} outputs {Y}}]
    list [dict get $model nodes] [char::settle $model {1 1 0} {0 0}] [char::settle $model {1 1 1} {0 0}]
} -result {S {z 1} {1 1}}

test char-2.12 {a three-state form names only inputs in its enable} -body {
    outcome {char::model {function {S = (P & D) | (!P & S); Y = S ? D : Z} inputs {D P} outputs {Y}}}
} -match glob -result {*names S, which is no pin*}

# Three latch copies behind a voter, and copy A alone while N is high.
proc copies_model {} {
    char::model {function {
        a = (PA & D) | (!PA & a)
        b = (PB & D) | (!PB & b)
        c = (PC & D) | (!PC & c)
        Q = (N & a) | (!N & ((a & b) | (a & c) | (b & c)))
    } inputs {D PA PB PC N} outputs {Q}}
}

test char-2.13 {agreeing copies read as one latch: A alone with N high, two pulses of three otherwise} -body {
    set model [copies_model]
    set form [char::latch_form $model Q]
    set inputs [dict get $model inputs]
    list [char::cover_text $inputs [char::cover $inputs [dict get $form enable]] liberty] \
        [char::cover_text $inputs [char::cover $inputs [dict get $form data]] liberty]
} -result {(PA&PB)|(PA&PC)|(PA&N)|(PB&PC&!N) D}

test char-2.14 {an arc starts where the copies agree, although a shorter path leaves them apart} -body {
    set model [copies_model]
    lassign [char::arc_start $model [char::reachable $model] PA Q fall {D 0 PB 0 PC 0 N 1}] state path
    lindex $state 1
} -result {1 1 1 1}

test char-2.15 {pulses that move together make one arc} -body {
    set model [copies_model]
    lassign [char::arc_start $model [char::reachable $model] {PA PB PC} Q rise {D 1 N 0}] state path
    list [lindex $state 0] [lindex [char::step $model $state {PA PB PC}] 1]
} -result {{1 0 0 0 0} {1 1 1 1}}

test char-2.16 {the leakage tour visits each state of the pins once, whatever the copies hold} -body {
    set model [copies_model]
    set paths [char::reachable $model]
    lassign [char::tour $model $paths] vectors visits
    set pins [lmap visit $visits {char::pin_state $model [lindex $visit 0]}]
    set every [lsort -unique [lmap state [dict keys $paths] {char::pin_state $model $state}]]
    list [expr {[dict size $paths] > [llength $visits]}] [llength [lsort -unique $pins]] [expr {[lsort $pins] eq $every}]
} -result {1 48 1}

# GRID

test char-3.1 {the grid takes the kit's slews from 18.6 ps to 2.507 ns, and loads grow with drive} -body {
    set one [char::grid dur_maj3_1]
    set two [char::grid dur_pgen_2]
    list [lindex [dict get $one slews] 0] [lindex [dict get $one slews] end] \
        [llength [dict get $one slews]] [llength [dict get $one loads]] \
        [format %.4g [lindex [dict get $one loads] end]] [format %.4g [lindex [dict get $two loads] end]] \
        [dict get $one constraint_slews]
} -result {1.86e-11 2.5074000000000003e-9 5 5 3e-13 6e-13 {1.86e-11 5.163600000000001e-10 1.2629999999999999e-9}}

test char-3.1.1 {a pulse generator's loads stop at 129.6 fF, where its pulse still completes} -body {
    set pulse [char::grid dur_pgen_2 1]
    list [llength [dict get $pulse loads]] [format %.4g [lindex [dict get $pulse loads] end]]
} -result {4 1.296e-13}

test char-3.2 {a name without a drive fails} -body {
    outcome {char::drive dur_maj3}
} -match glob -result {*no drive strength*}

# BISECTION

test char-4.1 {a run works just past 70% of vdd and fails just short of it} -body {
    set values {setup.0.end_q.a 0.841 setup.0.end_q.b 0.839}
    foreach label {a b} {
        dict set values setup.0.top_q.$label 1.2
        dict set values setup.0.bottom_q.$label 0.0
    }
    list [char::works [plat_model] 1.2 [setup_race] $values a] [char::works [plat_model] 1.2 [setup_race] $values b]
} -result {1 0}

test char-4.2 {an output that should stand fails at half a swing, before its end} -body {
    set values {hold.0.end_q.a 0.0 hold.0.top_q.a 0.59 hold.0.bottom_q.a 0.0
                hold.0.end_q.b 0.0 hold.0.top_q.b 0.61 hold.0.bottom_q.b 0.0}
    list [char::works [plat_model] 1.2 [hold_race] $values a] [char::works [plat_model] 1.2 [hold_race] $values b]
} -result {1 0}

test char-4.3 {the replay ends within a step of the boundary, on the side that works} -body {
    set values [canned_bisection 63.3e-12 -500e-12 500e-12]
    set found [char::bisect [plat_model] {vdd 1.2} [setup_race] $values]
    set step [expr {1000e-12 / 2 ** $char::bisections}]
    list [expr {$found >= 63.3e-12}] [expr {$found - 63.3e-12 <= $step}]
} -result {1 1}

test char-4.4 {a bracket whose long end fails is an error} -body {
    set values [canned_bisection 63.3e-12 -500e-12 500e-12 {setup.0.end_q.hi 0.0}]
    outcome {char::bisect [plat_model] {vdd 1.2} [setup_race] $values}
} -match glob -result {*fails even at the long end*}

test char-4.5 {a bracket whose short end works is an error} -body {
    set values [canned_bisection 63.3e-12 -500e-12 500e-12 {setup.0.end_q.lo 1.2}]
    outcome {char::bisect [plat_model] {vdd 1.2} [setup_race] $values}
} -match glob -result {*works even at the short end*}

test char-4.6 {a step that was not run at the midpoint is an error} -body {
    set values [canned_bisection 63.3e-12 -500e-12 500e-12 {setup.0.gap.3 1.0e-10}]
    outcome {char::bisect [plat_model] {vdd 1.2} [setup_race] $values}
} -match glob -result {*step 3 ran at*not at the midpoint*}

test char-4.7 {ngspice's own end must agree with the replay} -body {
    set values [canned_bisection 63.3e-12 -500e-12 500e-12 {setup.0.value 2.0e-10}]
    outcome {char::bisect [plat_model] {vdd 1.2} [setup_race] $values}
} -match glob -result {*the replay at*}

test char-4.8 {a pulse keeps the wider of the two written values, in either order} -body {
    list [char::widest [char::widest {} 1 80e-12] 1 60e-12] [char::widest [char::widest {} 1 60e-12] 1 80e-12]
} -result {{{} 8e-11} {{} 8e-11}}

# PULSE READING
# A canned pulse session on a one-slew, one-load grid, with overrides.
proc pulse_values {overrides} {
    set values {pulse.delay.0 1e-10 pulse.slew_out.0 5e-11 pulse.width.0 4.5e-10 pulse.peak.0 1.2
        pulse.rest.0 0.0 pulse.after.0 0.0 pulse.rise_energy.0 2e-14 pulse.fall_energy.0 1e-15
        pulse.rise_charge.0 -4e-15 pulse.fall_charge.0 4e-15
        leak.0.power 4e-10 leak.0.p 0.0 leak.1.power 3e-10 leak.1.p 0.0}
    dict merge $values $overrides
}

proc pulse_reading {overrides} {
    set model {inputs CK outputs P nodes {} functions {} enables {}}
    outcome {char::pulse_figures {cell tpgen_2} $model {vdd 1.2} [pulse_values $overrides] {1e-10} {1e-14}}
}

test char-5.1 {a pulse just over 80% of vdd is read, with the load's charge at its peak taken out} -body {
    set figures [char::pulse_figures {cell tpgen_2} {inputs CK outputs P nodes {} functions {} enables {}} \
        {vdd 1.2} [pulse_values {pulse.peak.0 0.97}] {1e-10} {1e-14}]
    format %.4g [lindex [dict get [lindex [dict get $figures arcs] 0] energy] 0 0]
} -result 8.36e-15

test char-5.2 {a pulse just short of 80% of vdd fails} -body {
    pulse_reading {pulse.peak.0 0.95}
} -match glob -result {*short of 80% of vdd*}

test char-5.3 {an output not back at rest before the input falls fails} -body {
    pulse_reading {pulse.rest.0 0.13}
} -match glob -result {*not back at rest*}

test char-5.4 {a missing pulse value fails the session's reading, never read as zero} -body {
    outcome {char::read_values "pulse.delay.0 = \n" {pulse.delay.0}}
} -match glob -result {*pulse.delay.0 has no value*}

# SESSION
# An inverter with 300 fF: on a rising output the supply gives the load's
# C V^2 (432 fJ at 1.2 V) and a little more, on a falling one it gives
# almost nothing (slightly less than nothing with a fast input, which pushes
# charge back through the pMOS gate). Internal energy within 5% of C V^2 on
# both edges catches a load subtracted on the wrong edge, on both, or by
# half or twice.

set session_home [file join $scratch home]
file mkdir $session_home
set session_folder [file join $scratch build char tinv_1 tt]

test char-5.1 {a session runs in a build subfolder with an empty HOME} -body {
    set saved $env(HOME)
    set env(HOME) $session_home
    try {
        set figures [char::session tinv_1 tt -spec [case tinv_1.spec.tcl] -netlist [case tinv_1.spice] \
            -folder $session_folder]
    } finally {
        set env(HOME) $saved
    }
    list [llength [dict get $figures arcs]] [file exists [file join $session_folder .spiceinit]] \
        [expr {[slurp [file join $session_folder .spiceinit]] eq [slurp [file join $root .spiceinit]]}]
} -result {2 1 1}

test char-5.2 {the deck includes the netlist unchanged, by its path from the run folder} -body {
    set deck [slurp [file join $session_folder deck.sp]]
    regexp {\.include "([^"]+)"} $deck -> included
    file normalize [file join $session_folder $included]
} -result [file normalize [case tinv_1.spice]]

test char-5.3 {rise and fall energy against C V^2 by hand} -body {
    set figures [char::read_figures [file join $session_folder figures.tcl]]
    set load [lindex [dict get $figures loads] end]
    set load_energy [expr {$load * 1.2 * 1.2}]
    set found {}
    foreach arc [dict get $figures arcs] {
        set internal [lindex [dict get $arc energy] 0 end]
        lappend found [dict get $arc edge] [expr {abs($internal) < 0.05 * $load_energy}]
    }
    list [format %.4g $load_energy] $found
} -result {4.32e-13 {rise 1 fall 1}}

test char-5.4 {the session prints its transients and its seconds per transient} -body {
    set session [dict get [char::read_figures [file join $session_folder figures.tcl]] session]
    list [expr {[dict get $session transients] >= 50}] [string is double -strict [dict get $session cpu_seconds]]
} -result {1 1}

test char-5.5 {a session without the netlist fails before ngspice} -body {
    outcome {char::session tinv_1 tt -spec [case tinv_1.spec.tcl] -netlist [case none.spice] \
        -folder [file join $scratch build char none tt]}
} -match glob -result {*no extracted netlist*}

file delete -force $scratch
cleanupTests
