package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases benches]
source [file join $root benches cfgbit_timing timing.tcl]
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

# DECK RUNS
# A deck runs as signoff runs it: the kit's MOS models at the corner, its
# temperature and vdd, the extracted cells, $ROOT for the project, and the
# project's .spiceinit. Each pair in edits replaces text that must be there.

proc run_bench {deck tag {edits {}}} {
    global root scratch
    if {[auto_execok ngspice] eq ""} {
        error "cannot run, missing: ngspice on PATH"
    }
    set corner [char::corner tt]
    set text [slurp [file join $root benches $deck]]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "$deck holds no '$old' to replace"
        }
        set text [string map [list $old $new] $text]
    }
    set text [string map [list {$ROOT} $root] $text]
    set lines [split $text \n]
    set header [list [lindex $lines 0] \
        ".lib [file join [char::kit_root] libs.tech ngspice models cornerMOSlv.lib] [dict get $corner mos]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    foreach cell {dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1} {
        set netlist [file join $root build extracted $cell.spice]
        if {![file isfile $netlist]} {
            error "cannot run, missing: $netlist"
        }
        lappend header ".include $netlist"
    }

    set folder [file join $scratch $tag]
    file mkdir $folder
    file copy -force [file join $root .spiceinit] [file join $folder .spiceinit]
    set chan [open [file join $folder run.sp] w]
    puts $chan [join [concat $header [lrange $lines 1 end]] \n]
    close $chan
    catch {exec sh -c "cd '$folder' && HOME='$folder' ngspice -b run.sp > run.log 2>&1"}
    read_run [slurp [file join $folder run.log]]
}

# Figures, withheld lines and errors of one log.
proc read_run {log} {
    set figures {}
    set withheld {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [char::plain_number $value]} {
            dict set figures $name $value
        } elseif {[regexp {^(\w+) withheld: (.+)$} $line -> name reason]} {
            lappend withheld "$name: $reason"
        }
    }
    dict create figures $figures withheld $withheld errors [char::log_errors $log]
}

proc figure {run name} {
    if {![dict exists $run figures $name]} {
        error "no $name among [dict keys [dict get $run figures]]; withheld: [dict get $run withheld]; errors: [dict get $run errors]"
    }
    dict get $run figures $name
}

proc verdict {run name} {
    list [dict exists $run figures $name] [dict get $run withheld] [llength [dict get $run errors]]
}

# Linear interpolation of a width table at one slew, in seconds.
proc interpolated {slews widths slew} {
    for {set at 1} {$at < [llength $slews]} {incr at} {
        set low [lindex $slews [expr {$at - 1}]]
        set high [lindex $slews $at]
        if {$slew >= $low && $slew <= $high} {
            set below [lindex $widths [expr {$at - 1}]]
            return [expr {$below + ($slew - $low) / ($high - $low) * ([lindex $widths $at] - $below)}]
        }
    }
    error "slew $slew lies outside $slews"
}

set width_include {$ROOT/build/char/dur_cfgbit_1/width_high.sp}

# WIDTH_HIGH INCLUDE

set width_tables {
    tt {PA {width_high {80.0 219.5 319.3}} PB {width_high {78.3 219.5 319.3}}}
    ss {PA {width_high {125.6 313.5 463.3}}}
}

test benches-2.1 {the include gives PA's width_high per slew and corner in seconds, and each corner's vdd and temperature} -body {
    timing::width_include $width_tables {18.6 516.4 1263}
} -result {* Written by benches/cfgbit_timing/timing.tcl from build/extracted/dur_cfgbit_1.spice.
* width_high on PA in seconds, one value per pulse slew; each corner's vdd and temperature
.control
compose width_slews values 18.6e-12 516.4e-12 1263e-12
compose width_tt values 80.0e-12 219.5e-12 319.3e-12
compose width_at_tt values 1.2 25
compose width_ss values 125.6e-12 313.5e-12 463.3e-12
compose width_at_ss values 1.08 125
.endc}

test benches-2.2 {a corner without PA's width_high fails} -body {
    timing::width_include [dict remove $width_tables ss] {18.6 516.4 1263}
} -returnCodes error -result {no width_high on PA at ss}

test benches-2.3 {a width that is not a number fails} -body {
    set tables $width_tables
    dict set tables ss PA width_high {125.6 - 463.3}
    timing::width_include $tables {18.6 516.4 1263}
} -returnCodes error -result {width_high on PA at ss is '-'}

test benches-2.4 {a width count unlike the slew count fails} -body {
    timing::width_include $width_tables {18.6 516.4}
} -returnCodes error -result {width_high on PA at tt has 3 values for 2 slews}

test benches-2.5 {slews that do not rise fail} -body {
    timing::width_include $width_tables {18.6 1263 516.4}
} -returnCodes error -result {pulse slews {18.6 1263 516.4} do not rise from above zero}

# PULSE BENCH
# One run from the built width_high and one from a start far too wide; the
# other cases stop before the train.

test benches-3.1 {a train from just below width_high brackets the threshold and gives the margin} -body {
    set run [run_bench pulse.sp pulse_tt]
    set include [slurp [file join $root build char dur_cfgbit_1 width_high.sp]]
    regexp -line {^compose width_slews values (.+)$} $include -> slews
    regexp -line {^compose width_tt values (.+)$} $include -> widths
    set checks {}
    foreach load {cfg mode} {
        set slew [expr {([figure $run ${load}_rise_ps] + [figure $run ${load}_fall_ps]) / 2 * 1e-12}]
        set expected [expr {[interpolated $slews $widths $slew] * 1e12}]
        lappend checks [within [figure $run ${load}_width_high_ps] $expected 0.1]
        lappend checks [within [figure $run ${load}_start_ps] [expr {0.9 * $expected}] 0.1]
        lappend checks [expr {[figure $run ${load}_narrowest_ps] > [figure $run ${load}_start_ps]}]
    }
    set least [expr {min([figure $run cfg_width_ps] - [figure $run cfg_narrowest_ps], \
        [figure $run mode_width_ps] - [figure $run mode_narrowest_ps])}]
    lappend checks [within [figure $run margin_ps] $least 0.1]
    list $checks [verdict $run margin_ps]
} -result {{1 1 1 1 1 1 1} {1 {} 0}}

test benches-3.2 {a train started far above the threshold withholds the margin} -body {
    set run [run_bench pulse.sp pulse_wide [list $width_include [file join $cases width_high_wide.sp]]]
    list [expr {round([figure $run cfg_start_ps])}] [verdict $run margin_ps]
} -result {253 {0 {{margin: the first pulse of each value already wrote every latch, so the train started too wide}} 0}}

test benches-3.3 {width_high with no entry at the run's vdd and temperature withholds the margin} -body {
    set run [run_bench pulse.sp pulse_other [list $width_include [file join $cases width_high_other_corner.sp]]]
    verdict $run margin_ps
} -result {0 {{margin: width_high of the timing testbench holds no corner at this vdd and temperature}} 0}

test benches-3.4 {a generated slew beyond the slews of width_high withholds the margin} -body {
    set run [run_bench pulse.sp pulse_fast [list $width_include [file join $cases width_high_fast_slews.sp]]]
    verdict $run margin_ps
} -result {0 {{margin: the generated slew lies outside the slews of width_high}} 0}

test benches-3.5 {a width_high without the tt lines fails the run at tt} -body {
    set run [run_bench pulse.sp pulse_no_tt [list $width_include [file join $cases width_high_no_tt.sp]]]
    list [dict exists $run figures margin_ps] [expr {[llength [dict get $run errors]] > 0}]
} -result {0 1}

test benches-3.6 {a missing width_high fails the run} -body {
    set run [run_bench pulse.sp pulse_missing [list $width_include [file join $scratch absent.sp]]]
    list [dict exists $run figures margin_ps] [expr {[llength [dict get $run errors]] > 0}]
} -result {0 1}

test benches-3.7 {a log line is a figure only with a number} -body {
    set run [read_run "margin_ps = 12.5\nwidth_ps = \npeak_pct = nan\nmargin withheld: a reason"]
    list [dict get $run figures] [dict get $run withheld]
} -result {{margin_ps 12.5} {{margin: a reason}}}

# STRIKES

test benches-4.1 {strikes of the stated charge flip every struck copy, and the figure is given} -body {
    set run [run_bench seu_masked.sp seu_stated]
    list [figure $run strikes] [figure $run flipped_copies] [figure $run unwritten_runs] [verdict $run unmasked_strikes]
} -result {24 24 0 {1 {} 0}}

test benches-4.2 {strikes too weak to flip a copy withhold the figure} -body {
    set run [run_bench seu_masked.sp seu_weak {{.csparam charge=1p} {.csparam charge=10f} {foreach mode 250p 0} {foreach mode 250p}}]
    list [figure $run strikes] [figure $run flipped_copies] [verdict $run unmasked_strikes]
} -result {12 0 {0 {{unmasked_strikes: a strike did not flip the copy it struck}} 0}}

# MODES

test benches-5.1 {both stored values run with agreeing copies and with copy A upset} -body {
    set run [run_bench cfgbit_modes.sp modes_stated]
    list [figure $run windows] [figure $run unupset_runs] [figure $run unwritten_runs] [verdict $run stale_q_events]
} -result {96 0 0 {1 {} 0}}

test benches-5.2 {an upset too weak to flip copy A withholds the figure} -body {
    set run [run_bench cfgbit_modes.sp modes_weak {{* 1p)} {* 1f)} {foreach step 0 250p 500p 750p} {foreach step 250p}}]
    list [figure $run windows] [figure $run unupset_runs] [verdict $run stale_q_events]
} -result {24 2 {0 {{stale_q_events: an upset run kept copy A at the stored value before the entry}} 0}}

# HOLD

test benches-6.1 {both disagreements hold both values, and the figure is the worst window} -body {
    set run [run_bench celem_hold.sp celem_stated]
    set windows [lmap name {low_a1b0 low_a0b1 high_a1b0 high_a0b1} {figure $run hold_droop_${name}_pct}]
    list [expr {[figure $run hold_droop_pct] == [tcl::mathfunc::max {*}$windows]}] \
        [expr {[lindex $windows 2] > [lindex $windows 0]}] [verdict $run hold_droop_pct]
} -result {1 1 {1 {} 0}}

test benches-6.2 {a stronger pull on the low holds makes a low window the worst} -body {
    set run [run_bench celem_hold.sp celem_low_worst {{5.15n 100n 49n 100n 49.1n 0 60.05n 0 60.15n 100n 104n 100n} {5.15n 1u 49n 1u 49.1n 0 60.05n 0 60.15n 1u 104n 1u}}]
    set windows [lmap name {low_a1b0 low_a0b1 high_a1b0 high_a0b1} {figure $run hold_droop_${name}_pct}]
    list [expr {[figure $run hold_droop_pct] == [tcl::mathfunc::max {*}$windows]}] \
        [expr {[lindex $windows 0] > [lindex $windows 2]}] [verdict $run hold_droop_pct]
} -result {1 1 {1 {} 0}}

test benches-6.3 {a disturbance toward the held rail withholds the figure} -body {
    set run [run_bench celem_hold.sp celem_reversed {{ilow vdd xdut.state} {ilow xdut.state vss} {ihigh xdut.state vss} {ihigh vdd xdut.state}}]
    verdict $run hold_droop_pct
} -result {0 {{hold_droop_pct: the disturbance did not move the state toward the other rail}} 0}

file delete -force $scratch
cleanupTests
