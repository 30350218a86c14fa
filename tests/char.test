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
    lmap run [char::quiet_runs $model [char::reachable $model] A {}] {lindex [dict get $run state] 0}
} -result {{0 0 0} {0 1 1}}

test char-2.9.1 {the latch's clock is P, open when high, and D is measured after a write of its level} -body {
    set model [plat_model]
    set arcs {}
    foreach arc {{D Q rise {P 1}} {D Q fall {P 1}} {P Q rise {D 1}} {P Q fall {D 0}}} {
        lassign $arc related outputs edge side
        lappend arcs [list $related $outputs $edge $side {*}[char::arc_start $model [char::reachable $model] $related $outputs $edge $side]]
    }
    set clocks [char::clocks $model $arcs]
    set run [lindex [char::quiet_runs $model [char::reachable $model] D $clocks] 0]
    list $clocks [dict get $run before_rise] [dict get $run rise_from] [dict get $run fall_from]
} -result {{P 1} {P 1} {{0 0} 0} {{1 0} 1}}

test char-2.9.2 {a C-element has no clock, and a quiet toggle comes back to where it started} -body {
    set model [char::model {function {X = (A & B) | (X & (A | B))} inputs {A B} outputs {X}}]
    set runs [char::quiet_runs $model [char::reachable $model] A {}]
    lmap run $runs {list [dict get $run state] [dict get $run fall_from] [dict get $run before_rise]}
} -result {{{{0 0} 0} {{1 0} 0} {}} {{{0 1} 1} {{1 1} 1} {}}}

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
    outcome {char::pulse_figures {cell tpgen_2 slews 1e-10 loads 1e-14} $model {vdd 1.2} [pulse_values $overrides] {1e-10} {1e-14}}
}

test char-5.1 {a pulse just over 80% of vdd is read, with the load's charge at its peak taken out} -body {
    set figures [char::pulse_figures {cell tpgen_2 slews 1e-10 loads 1e-14} {inputs CK outputs P nodes {} functions {} enables {}} \
        {vdd 1.2} [pulse_values {pulse.peak.0 0.97}] {1e-10} {1e-14}]
    format %.4g [lindex [dict get [lindex [dict get $figures arcs] 0] energy] 0 0]
} -result 8.36e-15

test char-5.2 {a pulse just short of 80% of vdd fails} -body {
    pulse_reading {pulse.peak.0 0.95}
} -match glob -result {*short of 80% of vdd*}

test char-5.3 {an output not back at rest before the input falls fails} -body {
    pulse_reading {pulse.rest.0 0.13}
} -match glob -result {*not back at rest*}

test char-5.3.1 {a pulse whose supply energy falls short of its load's charge fails} -body {
    pulse_reading {pulse.rise_energy.0 1e-14}
} -match glob -result {tpgen_2: the energy per cycle from CK on P is -4.4 fJ at slew 100 ps, load 10 fF}

test char-5.4 {a missing pulse value fails the session's reading, never read as zero} -body {
    outcome {char::read_values "pulse.delay.0 = \n" {pulse.delay.0}}
} -match glob -result {*pulse.delay.0 has no value*}

# SIGNS
# Canned values for every name that the deck of a three-state inverter prints,
# on a grid of two slews (20 and 100 ps) and two loads (1 and 10 fF), with the
# outputs where the plan expects them. A moves Y only while EN is low, so its
# quiet toggles float Y, and its energies come from them.

proc canned_plan {} {
    set spec [char::read_spec [case tinvz_1.spec.tcl]]
    char::plan tinvz_1 $spec $::scratch [case tinvz_1.spice] {slews {2e-11 1e-10} loads {1e-15 1e-14} constraint_slews {}}
}

proc canned_values {plan overrides} {
    lassign [char::deck tinvz_1 [char::corner tt] $plan [case tinvz_1.spice]] text names
    set model [dict get $plan model]
    set visits [lindex [dict get $plan tour] 1]
    set values {}
    foreach name $names {
        switch -regexp -matchvar parts -- $name {
            {^arc\.\d+\.energy\.} {set value 2e-14}
            {^arc\.\d+\.charge\.} {set value 2e-15}
            {^arc\.\d+\.\w+\.delay\.} {set value 5e-11}
            {^arc\.\d+\.\w+\.slew\.} {set value 3e-11}
            {^arc\.(\d+)\.\w+\.final\.} {
                set value [expr {[lindex [dict get $plan arcs] [lindex $parts 1] 2] eq "rise" ? 1.2 : 0}]
            }
            {^disable\.\d+\.delay\.} {set value 4e-11}
            {^disable\.\d+\.(ratio|driven)\.} {set value 1e-4}
            {^disable\.\d+\.charge\.} {set value 2e-15}
            {^floating\.} {set value 1e-15}
            {^quiet\.\d+\.rise_energy\.} {set value -1e-15}
            {^quiet\.\d+\.fall_energy\.} {set value 1.25e-15}
            {^quiet\.\d+\.\w+_(before|after)\.} {set value 1e-9}
            {^quiet\.\d+\.\w+_charge\.} {set value 2e-15}
            {^quiet\.(\d+)\.(rise|fall)_(top|bottom)_(\w+)\.} {
                lassign $parts - index edge - out
                set level [char::output_level $model [dict get [lindex [dict get $plan quiet] $index] ${edge}_from] [string toupper $out]]
                set value [expr {$level eq "z" ? 0.6 : 1.2 * $level}]
            }
            {^leak\.\d+\.power$} {set value 1e-10}
            {^leak\.(\d+)\.(\w+)$} {
                set level [char::output_level $model [lindex $visits [lindex $parts 1] 0] [string toupper [lindex $parts 2]]]
                set value [expr {$level eq "z" ? 0.6 : 1.2 * $level}]
            }
            {^session\.transients$} {set value 10}
            default {error "no canned value for $name"}
        }
        dict set values $name $value
    }
    dict merge $values $overrides
}

# Returns the figures, or the error message.
proc canned_figures {overrides} {
    set plan [canned_plan]
    catch {char::figures tinvz_1 [char::corner tt] $plan [canned_values $plan $overrides]} result
    return $result
}

# The rise energy that a canned arc energy of 20 fJ leaves, the load's
# C V^2 taken out, as the reading computes it.
proc canned_rise {load} {
    expr {2e-14 - $load * 1.2 * 1.2}
}

# Quiet toggles of A at 100 ps with the given fall energy, and windows of
# no length, so that no leakage is taken out.
proc quiet_fall {fall} {
    set plan [canned_plan]
    set overrides {}
    for {set index 0} {$index < [llength [dict get $plan quiet]]} {incr index} {
        dict set overrides quiet.$index.fall_energy.1 $fall
        foreach name {rise_before rise_after fall_before fall_after} {
            dict set overrides quiet.$index.$name.1 0
        }
    }
    return $overrides
}

test char-6.1 {canned values of a healthy run are accepted} -body {
    canned_figures {}
} -match glob -result {cell tinvz_1 *}

test char-6.2 {a delay just below zero stops the reading, naming the arc and the grid point} -body {
    canned_figures {arc.0.y.delay.1 -1e-16}
} -result {tinvz_1: A to Y rise has a delay of -0.0001 ps at slew 20 ps, load 10 fF}

test char-6.3 {a delay of zero is accepted} -body {
    canned_figures {arc.0.y.delay.1 0}
} -match glob -result {cell tinvz_1 *}

test char-6.4 {a transition just below zero stops the reading} -body {
    canned_figures {arc.3.y.slew.2 -1e-16}
} -result {tinvz_1: EN to Y fall has a slew of -0.0001 ps at slew 100 ps, load 1 fF}

test char-6.5 {a transition of zero stops the reading too, and one just above it is accepted} -body {
    list [canned_figures {arc.3.y.slew.2 0}] [lrange [canned_figures {arc.3.y.slew.2 1e-16}] 0 1]
} -result {{tinvz_1: EN to Y fall has a slew of 0 ps at slew 100 ps, load 1 fF} {cell tinvz_1}}

test char-6.6 {a disable delay just below zero stops the reading, naming the slew} -body {
    canned_figures {disable.0.delay.1 -1e-16}
} -match glob -result {tinvz_1: EN to Y disable from * has a delay of -0.0001 ps at slew 100 ps}

test char-6.7 {a disable delay of zero is accepted, and its transition repeats it} -body {
    set figures [canned_figures {disable.0.delay.1 0}]
    set disable [lindex [dict get $figures disables] 0]
    list [dict get $disable delay] [dict get $disable slew]
} -result {{4e-11 0} {4e-11 0}}

test char-6.8 {an arc's rise plus fall just below zero at one grid point stops the reading} -body {
    canned_figures [list arc.1.energy.3 [expr {-[canned_rise 1e-14] - 1e-21}]]
} -result {tinvz_1: the energy per cycle from A on Y is -1e-06 fJ at slew 100 ps, load 10 fF}

test char-6.9 {an arc's rise plus fall of exactly zero is accepted} -body {
    canned_figures [list arc.1.energy.0 [expr {-[canned_rise 1e-15]}]]
} -match glob -result {cell tinvz_1 *}

test char-6.10 {an input pin's rise plus fall just below zero stops the reading, with the quiet load} -body {
    canned_figures [quiet_fall [expr {1e-15 - 1e-21}]]
} -result {tinvz_1: the energy per cycle of input pin A is -1e-06 fJ at slew 100 ps, load 1 fF}

test char-6.11 {an input pin's rise plus fall of zero is accepted} -body {
    set figures [canned_figures [quiet_fall 1e-15]]
    list [lindex [dict get $figures pins A rise_energy] 1] [lindex [dict get $figures pins A fall_energy] 1]
} -result {-1e-15 1e-15}

test char-6.12 {an input pin's energy takes out the leakage of the states before and after each edge} -body {
    set figures [canned_figures {}]
    format %.6g [lindex [dict get $figures pins A rise_energy] 0]
} -result -1.0002e-15

test char-6.13 {a missing value fails the reading} -body {
    set plan [canned_plan]
    outcome {char::figures tinvz_1 [char::corner tt] $plan [dict remove [canned_values $plan {}] disable.1.delay.0]}
} -match glob -result {*disable.1.delay.0*not known*}

test char-6.14 {a value that is no number fails the reading} -body {
    canned_figures {disable.1.delay.0 fast}
} -result {'fast' is not a number}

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

test char-9.1 {a session runs in a build subfolder with an empty HOME} -body {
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

test char-9.2 {the deck includes the netlist unchanged, by its path from the run folder} -body {
    set deck [slurp [file join $session_folder deck.sp]]
    regexp {\.include "([^"]+)"} $deck -> included
    file normalize [file join $session_folder $included]
} -result [file normalize [case tinv_1.spice]]

test char-9.3 {rise and fall energy against C V^2 by hand} -body {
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

test char-9.4 {the session prints its transients and its seconds per transient} -body {
    set session [dict get [char::read_figures [file join $session_folder figures.tcl]] session]
    list [expr {[dict get $session transients] >= 50}] [string is double -strict [dict get $session cpu_seconds]]
} -result {1 1}

test char-9.5 {a session without the netlist fails before ngspice} -body {
    outcome {char::session tinv_1 tt -spec [case tinv_1.spec.tcl] -netlist [case none.spice] \
        -folder [file join $scratch build char none tt]}
} -match glob -result {*no extracted netlist*}

# THREE-STATE DELAYS
# The kit's sg13g2_ebufn_2, from its schematic netlist, against the disable
# tables of its typical Liberty at 1.263 ns: 181.0 ps from a low output and
# 59.0 ps from a high one, three times apart, so 20% catches a swapped edge
# as well as a factor of 2. Its enable from a high output is compared at the
# table's first load (8.4 fF), where the kit's values still grow with slew.

proc kit_netlist {} {
    file join [char::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice
}

# One table of the kit's typical Liberty for a pin of a cell, at a slew and
# load, in seconds.
proc kit_delay {cell pin type kind slew load} {
    set library [libread::read_file [file join [char::kit_root] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set output [libread::child [libread::child $library cell $cell] pin $pin]
    set found {}
    foreach timing [libread::children $output timing] {
        if {[libread::attribute $timing timing_type] eq $type} {
            lappend found [libread::table $library [libread::child $timing $kind]]
        }
    }
    if {[llength $found] != 1} {
        error "$cell $pin has [llength $found] $type groups, not one"
    }
    expr {[libread::at [lindex $found 0] [list input_net_transition [expr {$slew * 1e9}] \
        total_output_net_capacitance [expr {$load * 1e12}]]] * 1e-9}
}

proc within {value reference share} {
    expr {abs($value / $reference - 1) <= $share}
}

# At 1 fF the enable of tinvz_1 from a low output runs ahead of a 2.5 ns
# edge (-108 ps), as the kit's ebufn_2 does before its tables are made
# monotonic, so it is loaded with 10 and 30 fF, which the disable ignores.

test char-7.1 {a driver that turns off gives a positive disable delay at every slew, and its transition repeats it} -body {
    set figures [char::session tinvz_1 tt -spec [case tinvz_1.spec.tcl] -netlist [case tinvz_1.spice] \
        -folder [file join $scratch build char tinvz_1 tt] -grid {loads {1e-14 3e-14}}]
    set found {}
    foreach disable [dict get $figures disables] {
        lappend found [dict get $disable from] [llength [dict get $disable delay]] \
            [llength [lmap delay [dict get $disable delay] {expr {$delay > 0 ? $delay : [continue]}}]] \
            [expr {[dict get $disable slew] eq [dict get $disable delay]}]
    }
    return $found
} -result {1 5 5 1 0 5 5 1}

test char-7.2 {the kit's three-state buffer: disable delays within 20% of its Liberty at 1.263 ns, and its enable} -body {
    set slew 1.263e-9
    set load 8.40361e-15
    set figures [char::session sg13g2_ebufn_2 tt -spec [case sg13g2_ebufn_2.spec.tcl] -netlist [kit_netlist] \
        -folder [file join $scratch build char sg13g2_ebufn_2 tt] -grid [list slews [list $slew $slew] loads [list $load]]]
    set found {}
    foreach disable [dict get $figures disables] {
        set kind [expr {[dict get $disable from] ? "cell_fall" : "cell_rise"}]
        set kit [kit_delay sg13g2_ebufn_2 Z three_state_disable $kind $slew $load]
        lappend found $kind [format %.1f [expr {$kit * 1e12}]] [within [lindex [dict get $disable delay] 0] $kit 0.2]
    }
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc enable] && [dict get $arc edge] eq "fall"} {
            set kit [kit_delay sg13g2_ebufn_2 Z three_state_enable cell_fall $slew $load]
            lappend found enable [format %.1f [expr {$kit * 1e12}]] [within [lindex [dict get $arc delay] 0 0] $kit 0.2]
        }
    }
    return $found
} -result {cell_fall 59.0 1 cell_rise 181.0 1 enable 210.8 1}

# dur_cfgbit_1 from the build outputs of make char: every RE to RB enable and
# disable delay positive, at tt and ss.

test char-7.3 {dur_cfgbit_1's RE to RB three-state delays are positive at every slew at tt and ss} -body {
    set found {}
    foreach corner {tt ss} {
        set figures [char::read_figures [file join $root build char dur_cfgbit_1 $corner figures.tcl]]
        foreach disable [dict get $figures disables] {
            if {[dict get $disable related] eq "RE"} {
                lappend found [llength [lmap delay [dict get $disable delay] {expr {$delay > 0 ? [continue] : $delay}}]]
            }
        }
        foreach arc [dict get $figures arcs] {
            if {[dict get $arc related] eq "RE"} {
                lappend found [llength [lmap delay [concat {*}[dict get $arc delay]] {expr {$delay > 0 ? [continue] : $delay}}]]
            }
        }
    }
    return $found
} -result {0 0 0 0 0 0 0 0}

# INPUT PIN ENERGY
# A on tcap_1 drives an inverter onto 20 fF and nothing else moves, so a
# cycle of A takes that capacitor's C V^2 (28.8 fJ at 1.2 V) from the supply,
# plus the inverter's own drain and overlap capacitance and a little
# crossover current at 18.6 ps. The figure must lie between C V^2 and 25%
# above it, which catches an edge lost, counted twice or halved.

test char-8.1 {an input pin's energy per cycle against the C V^2 of the node it switches, by hand} -body {
    set figures [char::session tcap_1 tt -spec [case tcap_1.spec.tcl] -netlist [case tcap_1.spice] \
        -folder [file join $scratch build char tcap_1 tt] -grid {slews {1.86e-11 1.86e-11} loads {1e-15}}]
    set pin [dict get $figures pins A]
    set cycle [expr {[lindex [dict get $pin rise_energy] 0] + [lindex [dict get $pin fall_energy] 0]}]
    set hand [expr {20e-15 * 1.2 * 1.2}]
    list [format %.4g $hand] [expr {$cycle >= $hand && $cycle <= 1.25 * $hand}]
} -result {2.88e-14 1}

# PULSE WIDTH
# A pulse narrower than its ramp is a triangle of the same slope. A deck of
# sources alone runs the bisection's pulse at a gap of 200 ps on a ramp of
# 860 ps (516 ps of slew) and at a gap wider than the ramp.

proc pulse_shape {gap} {
    set model [plat_model]
    set race [dict create name pulse.0 kind pulse data P clock P level high state {{0 0} 0} path {{0 0}} \
        after {{0 0} 0} standing {Q} data_slew 5.1636e-10 clock_slew 5.1636e-10 load 1e-15]
    set lines [char::race_lines $model [char::corner tt] $race hi]
    set lines [linsert $lines end-1 \
        "meas tran up when v(p)=0.6 rise=1" \
        "meas tran down when v(p)=0.6 fall=1" \
        "meas tran top max v(p)" \
        "let width = down - up" \
        "echo \"shape = \$&width \$&top\""]
    set deck [join [list "* pulse shape" "vp p 0 pwl(0 0 1 0)" "vd d 0 pwl(0 0 1 0)" "rq q 0 1k" \
        ".control" "let rc = [expr {5.1636e-10 / 0.6}]" "let rd = rc" "let rmax = rc" "let base = 2e-9" \
        "let gap = $gap" "let transients = 0" {*}$lines "quit" ".endc" ".end"] \n]
    set folder [file join $::scratch shape]
    file mkdir $folder
    set chan [open [file join $folder shape.sp] w]
    puts $chan $deck
    close $chan
    set log [exec ngspice -b [file join $folder shape.sp] 2>@1]
    if {![regexp -line {^shape = (\S+) (\S+)$} $log -> width top]} {
        error "no shape in the log: $log"
    }
    list [format %.1f [expr {$width * 1e12}]] [format %.4f $top]
}

test char-10.1 {a pulse narrower than its ramp is a triangle, as wide as the gap at 50%} -body {
    list [pulse_shape 2e-10] [format %.4f [expr {1.2 * (5.1636e-10 / 0.6 + 2e-10) / (2 * 5.1636e-10 / 0.6)}]]
} -result {{200.0 0.7394} 0.7394}

test char-10.2 {a pulse wider than its ramp reaches the rail, as wide as the gap at 50%} -body {
    pulse_shape 1.2e-9
} -result {1200.0 1.2000}

# dur_plat_1's narrowest pulse against the cfgbit_timing bench, which finds
# it on the same latch as a copy inside dur_cfgbit_1, from the build outputs
# of make char and make timing, at 516 ps of slew. They must agree within
# 10%: the bisections' last steps are 0.5 and 3.5 ps, the verdicts differ
# (Q within 30% of its rail against the storage node within 10%), and each
# copy has its own layout. A plateau pulse that never reaches 50% gave 457 ps
# against 220, far outside.

test char-10.3 {dur_plat_1's pulse width agrees with the cfgbit_timing bench at 516 ps} -body {
    set figures [char::read_figures [file join $root build char dur_plat_1 tt figures.tcl]]
    set at [lsearch -exact [dict get $figures constraint_slews] 5.163600000000001e-10]
    if {$at < 0} {
        error "dur_plat_1's constraint slews [dict get $figures constraint_slews] lack 516 ps"
    }
    set width [lindex [dict get $figures pulses] 1 $at]
    set path [file join $root build char dur_cfgbit_1 timing.tcl]
    if {![file isfile $path]} {
        error "$path is missing (make timing)"
    }
    set chan [open $path r]
    set timing [join [lsearch -all -inline -not -regexp [split [read $chan] \n] {^\s*#}] \n]
    close $chan
    set bench [expr {[lindex [dict get $timing tt PA width_high] $at] * 1e-12}]
    list [within $width $bench 0.1] [expr {$width < 5.1636e-10 / 0.6}]
} -result {1 1}

file delete -force $scratch
cleanupTests
