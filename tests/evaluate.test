package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases evaluate]
source [file join $root sizer evaluate.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] evaluate-test-[pid]]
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

proc write_file {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Returns {errorcode message} of a call that fails, or its result.
proc outcome {script} {
    if {[catch {uplevel 1 $script} message details]} {
        return [list [dict get $details -errorcode] $message]
    }
    return $message
}

# An ngspice on PATH that prints a canned log, sleeps or crashes instead.
proc stand_in {name body} {
    set bin [file join $::scratch bin $name]
    write_file [file join $bin ngspice] "#!/bin/sh\n$body\n"
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

proc with_ngspice {bin script} {
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

proc inv_session {name bin {watchdog 60}} {
    with_ngspice $bin {
        evaluate::simulate inv_1 tt [case inv_1.spec.tcl] [case inv_1.spice] \
            [file join $::scratch sessions $name tt] $watchdog
    }
}

# One arc entry as char::figures gives it, at two equal slews and one load.
proc arc {related edge delay energy} {
    dict create related $related related_edge rise pin X edge $edge side {} enable 0 \
        delay [list [list $delay] [list $delay]] slew {{5e-11} {5e-11}} \
        energy [list [list $energy] [list $energy]]
}

proc char_figures {arcs} {
    dict create slews {1e-10 1e-10} loads {1e-14} arcs $arcs
}

set two_arcs {arcs {{A X rise {}} {A X fall {}}}}

proc spec_with {bounds} {
    dict create bounds $bounds
}

set maj3 [dict create bounds {delay_ps 180 energy_fj 20 area_um2 18.2} \
    grid {wn {0.52 0.74 0.94} wp {0.84 1.12} nf {1 2}}]

# READING CHAR'S FIGURES

test evaluate-1.1 {the worst delay is taken, in either order of the arcs} -body {
    list \
        [evaluate::corner_figures $two_arcs [char_figures [list [arc A rise 100e-12 2e-15] [arc A fall 200e-12 4e-15]]] 1e-10 1e-14] \
        [evaluate::corner_figures $two_arcs [char_figures [list [arc A rise 200e-12 4e-15] [arc A fall 100e-12 2e-15]]] 1e-10 1e-14]
} -result {{delay_ps 200 energy_fj 3} {delay_ps 200 energy_fj 3}}

test evaluate-1.2 {an arc with no delay fails} -body {
    outcome {evaluate::corner_figures $two_arcs [char_figures [list [arc A rise {} 2e-15] [arc A fall 200e-12 4e-15]]] 1e-10 1e-14}
} -result {NONE {A to X rise has no delay}}

test evaluate-1.3 {a garbled energy fails} -body {
    outcome {evaluate::corner_figures $two_arcs [char_figures [list [arc A rise 1e-10 2e-15] [arc A fall 2e-10 4fJ]]] 1e-10 1e-14}
} -result {NONE {A to X fall has energy '4fJ', not a number}}

test evaluate-1.4 {a session at another load fails} -body {
    set figures [dict replace [char_figures [list [arc A rise 1e-10 2e-15] [arc A fall 2e-10 4e-15]]] loads {3e-13}]
    outcome {evaluate::corner_figures $two_arcs $figures 1e-10 1e-14}
} -result {NONE {the session ran loads 3e-13, not 1e-14}}

test evaluate-1.5 {a session with an arc short of the spec fails} -body {
    outcome {evaluate::corner_figures $two_arcs [char_figures [list [arc A rise 1e-10 2e-15]]] 1e-10 1e-14}
} -result {NONE {1 arcs measured, the spec names 2 output transitions}}

# CANNED NGSPICE LOGS
# Each case runs the real session code with an ngspice that prints the log.

test evaluate-2.1 {a complete log gives the worst delay and the mean energy} -body {
    inv_session complete [stand_in complete "cat '[case complete.out]'"]
} -match glob -result {figures {delay_ps 77.7481 energy_fj 1.29077} cpu *}

test evaluate-2.2 {an empty value rejects the point with its reason} -body {
    dict get [inv_session empty [stand_in empty "cat '[case empty.out]'"]] reason
} -result {inv_1 tt: 1 of 25 measurements unread: arc.0.y.delay.0 has no value}

test evaluate-2.3 {a failed measurement rejects the point with its reason} -body {
    dict get [inv_session failed [stand_in failed "cat '[case failed_meas.out]'"]] reason
} -result {inv_1 tt: ngspice reported 40 errors, first: Error: measure  y_mid  when(WHEN) : out of interval}

test evaluate-2.4 {a corner whose log stops before its measurements rejects the point} -body {
    dict get [inv_session truncated [stand_in truncated "cat '[case truncated.out]'"]] reason
} -match glob -result {inv_1 tt: 25 of 25 measurements unread: arc.0.energy.0 is missing;*}

test evaluate-2.5 {an ngspice past its watchdog stops the evaluation with an error} -body {
    outcome {inv_session sleeping [stand_in sleeping "exec sleep 20"] 1}
} -match glob -result {{TOOL WATCHDOG} {tt: inv_1 tt: ngspice passed its watchdog of 1 s; see */sessions/sleeping/tt/ngspice.log}}

test evaluate-2.6 {an ngspice that crashes stops the evaluation with an error} -body {
    lindex [outcome {inv_session crashing [stand_in crashing "exit 3"]}] 0
} -result {TOOL CRASH}

test evaluate-2.9 {an aborted simulation stops the evaluation, even beside failed measures} -body {
    outcome {inv_session aborted [stand_in aborted \
        "echo 'doAnalyses: TRAN:  Timestep too small'; echo ' meas tran y_mid when v(y)=0.6 rise=1 failed!'; echo 'simulation(s) aborted'"]}
} -match glob -result {{TOOL FAILED ngspice} {tt: inv_1 tt: ngspice reported * errors, first: *}}

test evaluate-2.7 {a session that can't be set up is an error, never a rejection} -body {
    outcome {
        evaluate::simulate inv_1 tt [case inv_1.spec.tcl] [case none.spice] \
            [file join $::scratch sessions none tt] 60
    }
} -match glob -result {{TOOL FAILED simulate} {tt: inv_1: no extracted netlist *none.spice*}}

test evaluate-2.8 {a step whose script exits non-zero stops the evaluation with an error} -body {
    file mkdir [file join $::scratch step]
    outcome {evaluate::run_script draw [file join $::scratch step] draw.out 60 {layout draw.tcl}}
} -match glob -result {{TOOL FAILED draw} {draw: draw.tcl exited 2: usage: tclsh layout/draw.tcl * (see *draw.out)}}

# VERDICTS ON THE FIGURES

test evaluate-3.1 {a missing corner rejects the point} -body {
    evaluate::check_figures $maj3 {tt {delay_ps 150 energy_fj 10}} {tt ss}
} -result {{no figures at ss}}

test evaluate-3.2 {an empty figure rejects the point, and is never compared as text} -body {
    evaluate::check_figures $maj3 {tt {delay_ps {} energy_fj 10} ss {delay_ps 150 energy_fj 10}} {tt ss}
} -result {{tt delay_ps is empty}}

test evaluate-3.3 {NaN and padded text are no figures, although Tcl reads them as doubles} -body {
    evaluate::check_figures $maj3 {tt {delay_ps NaN energy_fj { 5}} ss {delay_ps 150 energy_fj 10}} {tt ss}
} -result {{tt delay_ps is 'NaN', not a number} {tt energy_fj is ' 5', not a number}}

test evaluate-3.4 {a garbled or missing figure rejects the point} -body {
    evaluate::check_figures $maj3 {tt {delay_ps 150 energy_fj 12fJ} ss {delay_ps 150}} {tt ss}
} -result {{tt energy_fj is '12fJ', not a number} {ss energy_fj is missing}}

foreach {number corner key inside past} {
    4.1 tt delay_ps 179.99 180.01
    4.2 ss delay_ps 179.99 180.01
    4.3 tt energy_fj 19.999 20.001
    4.4 ss energy_fj 19.999 20.001
} {
    test evaluate-$number "$corner $key just inside its bound passes and just past it rejects" -body {
        set figures {tt {delay_ps 150 energy_fj 10} ss {delay_ps 150 energy_fj 10}}
        list [evaluate::check_figures $maj3 [dict replace $figures $corner [dict replace [dict get $figures $corner] $key $inside]] {tt ss}] \
            [evaluate::check_figures $maj3 [dict replace $figures $corner [dict replace [dict get $figures $corner] $key $past]] {tt ss}]
    } -result [list {} [list "$corner $key $past is over its bound of [dict get $maj3 bounds $key]"]]
}

test evaluate-4.5 {a bound given per corner holds each corner to its own value} -body {
    set spec [spec_with {delay_ps {tt 180 ss 260}}]
    list [evaluate::check_figures $spec {tt {delay_ps 179 energy_fj 1} ss {delay_ps 259 energy_fj 1}} {tt ss}] \
        [evaluate::check_figures $spec {tt {delay_ps 181 energy_fj 1} ss {delay_ps 261 energy_fj 1}} {tt ss}]
} -result {{} {{tt delay_ps 181 is over its bound of 180} {ss delay_ps 261 is over its bound of 260}}}

test evaluate-4.6 {a per-corner bound without the corner fails} -body {
    outcome {evaluate::bound [spec_with {delay_ps {tt 180}}] delay_ps ss}
} -result {{EVALUATE INPUT} {bound delay_ps 'tt 180' gives no value at ss}}

test evaluate-4.7 {a garbled or unknown bound fails} -body {
    list [outcome {evaluate::bound [spec_with {delay_ps fast}] delay_ps tt}] \
        [outcome {evaluate::bound [spec_with {slew_ps 10}] delay_ps tt}]
} -result {{{EVALUATE INPUT} {bound delay_ps is 'fast', not a positive number}} {{EVALUATE INPUT} {unknown bound slew_ps (delay_ps, energy_fj or area_um2)}}}

# VERDICTS ON THE LAYOUT

test evaluate-5.1 {area just inside its bound passes and just past it rejects} -body {
    list [evaluate::check_layout $maj3 18.19 {A 2 B 3}] [evaluate::check_layout $maj3 18.21 {A 2 B 3}]
} -result {{} {{area_um2 18.21 is over its bound of 18.2}}}

test evaluate-5.2 {a pin with one crossing rejects the point} -body {
    evaluate::check_layout $maj3 16 {A 3 B 1 C 2}
} -result {{pin B has 1 Metal2 tracks with a free crossing, fewer than 2}}

test evaluate-5.3 {no pin or a garbled count rejects the point} -body {
    list [evaluate::check_layout $maj3 16 {}] [evaluate::check_layout $maj3 16 {A two}]
} -result {{{no signal pin was counted for access}} {{pin A has access 'two', not a count}}}

test evaluate-5.4 {access is the least count, in either order of the pins} -body {
    list [evaluate::least_access {A 3 B 2}] [evaluate::least_access {A 2 B 3}]
} -result {2 2}

# INPUTS

test evaluate-6.1 {a point off the grid, short of a variable or with an unknown one fails} -body {
    list [outcome {evaluate::check_point $maj3 {wn 0.8 wp 1.12 nf 1}}] \
        [outcome {evaluate::check_point $maj3 {wn 0.74 wp 1.12}}] \
        [outcome {evaluate::check_point $maj3 {wn 0.74 wp 1.12 nf 1 lk 0.2}}]
} -result {{{EVALUATE INPUT} {wn=0.8 is not on the grid (0.52, 0.74, 0.94)}} {{EVALUATE INPUT} {the point has no value for nf}} {{EVALUATE INPUT} {the grid has no variable lk (it has wn, wp, nf)}}}

test evaluate-6.2 {a value written another way is the same grid value} -body {
    evaluate::check_point $maj3 {wn .74 wp 1.120 nf 1}
} -result {}

test evaluate-6.3 {cells with loop bounds that no evaluation measures fail} -body {
    list [lindex [outcome {evaluate::point dur_celem_1 {} [file join $::scratch celem]}] 0] \
        [lindex [outcome {evaluate::point dur_pgen_2 {} [file join $::scratch pgen]}] 0]
} -result {{EVALUATE UNSUPPORTED} {EVALUATE UNSUPPORTED}}

test evaluate-6.4 {a folder holding other files is never cleared} -body {
    set folder [file join $::scratch foreign]
    write_file [file join $folder keep.txt] kept
    list [outcome {evaluate::prepare $folder}] [file exists [file join $folder keep.txt]]
} -match glob -result {{{EVALUATE INPUT} {* holds files that no evaluation wrote, so it is not cleared}} 1}

test evaluate-6.5 {a folder of an earlier evaluation is cleared and gets the .spiceinit} -body {
    set folder [file join $::scratch earlier]
    evaluate::prepare $folder
    write_file [file join $folder stale.txt] stale
    evaluate::prepare $folder
    list [file exists [file join $folder stale.txt]] \
        [expr {[slurp [file join $folder .spiceinit]] eq [slurp [file join $::root .spiceinit]]}]
} -result {0 1}

test evaluate-6.6 {a grid override must name known keys and positive numbers} -body {
    list [outcome {char::grid_override {slews {}}}] [outcome {char::grid_override {loads -1e-15}}] \
        [outcome {char::grid_override {load 1e-15}}]
} -result {{NONE {grid override: slews is empty}} {NONE {grid override: loads holds '-1e-15', not a positive number}} {NONE {grid override: unknown key 'load' (slews, loads or constraint_slews)}}}

test evaluate-6.7 {an override replaces only what it names} -body {
    set grid [char::grid dur_maj3_1 0 {slews {1e-10 1e-10} loads 1e-14 constraint_slews {}}]
    list [dict get $grid slews] [dict get $grid loads] [dict get $grid constraint_slews] \
        [expr {[dict get $grid max_slew] == [dict get [char::grid dur_maj3_1] max_slew]}]
} -result {{1e-10 1e-10} 1e-14 {} 1}

test evaluate-6.8 {every kit MOS line of the simulated netlist gets pre_layout=0 once} -body {
    evaluate::post_layout [case magic.spice] [file join $::scratch magic.spice]
    slurp [file join $::scratch magic.spice]
} -result [slurp [case magic.expected.spice]]

# RECORD

test evaluate-7.1 {a record reads back unchanged} -body {
    set record [dict create cell dur_maj3_1 point {wn 0.74 wp 1.12 nf 1} verdict rejected \
        reason "drc: M1.b 2; a \{brace and a \\ backslash" figures {tt {delay_ps 158.5 energy_fj 8.6}} \
        cpu {draw 0.40 drc 9.70}]
    evaluate::write_record [file join $::scratch record.tcl] $record
    list [expr {[evaluate::read_record [file join $::scratch record.tcl]] eq $record}] \
        [string match "# Generated by sizer/evaluate.tcl*" [lindex [split [slurp [file join $::scratch record.tcl]] \n] 0]]
} -result {1 1}

# COMMAND LINE

proc run_cli {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root sizer evaluate.tcl] {*}$args 2>@1} output details]
    if {!$status} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list [lindex [dict get $details -errorcode] 2] $output
}

test evaluate-8.1 {a word that is not NAME=VALUE is a usage error} -body {
    run_cli dur_maj3_1 [file join $::scratch cli] wn:0.74
} -result {2 {evaluate: 'wn:0.74' is not NAME=VALUE}}

test evaluate-8.2 {an evaluation that stops exits 1 with its error code} -body {
    run_cli dur_pgen_2 [file join $::scratch cli] wn=1
} -match glob -result {1 {evaluate: EVALUATE UNSUPPORTED: dur_pgen_2: *}}

# LIVE EVALUATION
# One evaluation of dur_maj3_1 at its committed point, compared with the
# committed Liberty at the spec's slew and load.

set chosen [spec::read_point [file join $root cells dur_maj3_1 chosen.tcl]]
set live_folder [file join $scratch live]
set live [outcome {evaluate::point dur_maj3_1 $chosen $live_folder}]

proc liberty_delay {path cell spec} {
    set library [libread::read_file $path]
    if {[libread::attribute $library time_unit] ne "1ns"
            || [lindex [dict get $library complex capacitive_load_unit] 0] ne {1 pf}} {
        error "$path: units are not ns and pF"
    }
    set point [dict create input_net_transition [expr {[dict get $spec slew_ps] / 1000.0}] \
        total_output_net_capacitance [expr {[dict get $spec load_ff] / 1000.0}]]
    set worst {}
    foreach output [dict get $spec outputs] {
        foreach timing [libread::children [libread::child [libread::child $library cell $cell] pin $output] timing] {
            set type [expr {[dict exists $timing attributes timing_type] ? [libread::attribute $timing timing_type] : "combinational"}]
            if {$type ni {combinational rising_edge falling_edge}} {
                continue
            }
            foreach kind {cell_rise cell_fall} {
                set delay [libread::at [libread::table $library [libread::child $timing $kind]] $point]
                if {$worst eq {} || $delay > $worst} {
                    set worst $delay
                }
            }
        }
    }
    expr {$worst * 1000}
}

test evaluate-9.1 {the committed point of dur_maj3_1 is accepted} -body {
    list [dict get $live verdict] [dict get $live reason] [dict get $live lvs] [dict get $live drc]
} -result {accepted {} match clean}

test evaluate-9.2 {its tt delay agrees with the committed Liberty within 10%} -body {
    set spec [evaluate::read_spec [file join $root cells dur_maj3_1 spec.tcl]]
    set expected [liberty_delay [file join $root lib durable_tt_1p20V_25C.lib] dur_maj3_1 $spec]
    set found [dict get $live figures tt delay_ps]
    expr {abs($found - $expected) <= 0.1 * $expected ? "agrees" : "$found ps against $expected ps"}
} -result agrees

test evaluate-9.3 {the record holds every figure, count and step} -body {
    set record [evaluate::read_record [file join $live_folder record.tcl]]
    list [expr {$record eq $live}] [dict keys [dict get $record cpu]] [dict keys [dict get $record pins]] \
        [string is double -strict [dict get $record area_um2]] [dict exists $record wiring_ff X] \
        [file exists [file join $live_folder simulate tt .spiceinit]]
} -result {1 {draw extract lvs simulate access drc} {A B C X} 1 1 1}

file delete -force $scratch
cleanupTests
