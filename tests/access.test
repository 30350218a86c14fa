package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set counter [file join $root access count.tcl]
set bench [file join $root access bench.tcl]
set cases [file join $root tests cases access]
set fixtures [file join $root tests fixtures access]
set tech [file join $fixtures sg13g2_tech.lef]

source $counter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] access-test-[pid]]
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

proc fresh_dir {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

proc kit_lef {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "cannot run, missing: PDK_ROOT"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef $name
}

# Counts one macro of a LEF; returns pin -> count.
proc counts {lef cell args} {
    set options [dict merge [dict create -tech $::tech -tracks {} -rows {}] $args]
    lassign [access::load $options $lef [list $cell]] rules tracks rows lef
    set result {}
    dict for {pin entry} [dict get [access::count_lef $rules $tracks $rows $lef] $cell] {
        lappend result $pin [dict get $entry count]
    }
    return $result
}

# Returns the whole count of one macro: pin -> {count placement tracks}.
proc counted {lef cell args} {
    set options [dict merge [dict create -tech $::tech -tracks {} -rows {}] $args]
    lassign [access::load $options $lef [list $cell]] rules tracks rows lef
    dict get [access::count_lef $rules $tracks $rows $lef] $cell
}

# Loads one macro; returns {rules tracks cell}.
proc loaded {lef cell {tracksFile {}} {techFile {}}} {
    if {$techFile eq {}} {
        set techFile $::tech
    }
    lassign [access::load [dict create -tech $techFile -tracks $tracksFile -rows {}] $lef [list $cell]] \
        rules tracks rows lef
    list $rules $tracks [dict get $lef macros $cell]
}

# Runs a script in a fresh tclsh from a folder; returns {exit_code stdout stderr}.
proc run_script {folder script args} {
    set here [pwd]
    cd $folder
    set status [catch {exec timeout 120 [info nameofexecutable] $script {*}$args 2> [file join $::scratch stderr.txt]} output details]
    cd $here
    set errors [string trim [slurp [file join $::scratch stderr.txt]]]
    if {!$status} {
        return [list 0 $output $errors]
    }
    set code [dict get $details -errorcode]
    regsub {\n?child process exited abnormally$} $output {} output
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output $errors]
    }
    return [list -1 $output $errors]
}

proc figure_lines {text} {
    lsearch -all -inline -regexp [split $text \n] {=}
}

# TECHNOLOGY

test access-0.1 {the technology LEF gives its tracks, the Metal2 spacing and the nine single-cut Via1} -body {
    set rules [access::read_tech $tech]
    list [access::tech_tracks $rules] [dict get $rules spacing] [dict keys [dict get $rules vias]] \
        [dict get $rules vias Via1_YY]
} -result {{m1_offset 0 m1_pitch 420 m2_offset 0 m2_pitch 480} 210 {Via1_XX Via1_XX_s Via1_XY Via1_XY_s Via1_YX Via1_YX_s Via1_YY Via1_YY_s Via1_s} {m1 {-105 -145 105 145} m2 {-100 -145 100 145}}}

test access-0.2 {shapes are shifted by the macro's ORIGIN} -body {
    dict map {pin entry} [counted [case origin.lef] acc_origin] {dict get $entry tracks}
} -result {P {480 960} Q 480}

# BLOCKING

test access-1.1 {OBS Metal2 beside one of two crossings leaves one track} -body {
    counts [case blocked.lef] acc_obs
} -result {A 1}

test access-1.2 {the same bar with nothing beside it has two tracks} -body {
    dict get [counts [case least.lef] acc_pq] P
} -result 2

test access-1.3 {another signal pin's Metal2 blocks, and that pin's own Metal2 does not block it} -body {
    counts [case blocked.lef] acc_pin
} -result {A 1 B 3}

test access-1.4 {a power pin's Metal2 blocks} -body {
    counts [case blocked.lef] acc_power
} -result {A 1}

test access-1.5 {a Via1 of another net blocks without any Metal2} -body {
    counts [case blocked.lef] acc_via
} -result {A 1}

test access-1.6 {the pin's own Metal2 over a landing does not block} -body {
    counts [case blocked.lef] acc_own
} -result {A 2}

test access-1.7 {the free track is the one away from the blocker} -body {
    dict get [counted [case blocked.lef] acc_obs] A tracks
} -result 480

# PHASES

test access-2.1 {a 0.26 um bar holds a landing at one of the eight phases of a 0.48 um Metal1 pitch} -body {
    lassign [loaded [case phase_bar.lef] acc_bar [file join $fixtures make_tracks.tcl]] rules tracks cell
    lmap step {0 1 2 3 4 5 6 7} {
        llength [access::free_crossings $rules $tracks $cell A [list N 0 [expr {60 * $step}]]]
    }
} -match regexp -result {^[1-9]\d* 0 0 0 0 0 0 0$}

test access-2.2 {the kit platform's make_tracks fails on the row height} -body {
    counts [case phase_bar.lef] acc_bar -tracks [file join $fixtures make_tracks.tcl]
} -returnCodes error -match glob -result {acc_bar: row height 3.780 um is not a whole number of Metal1 pitches (0.480 um)*}

test access-2.3 {Metal1 tracks are the y values of make_tracks and Metal2 the x values} -body {
    list [access::read_tracks [file join $fixtures make_tracks.tcl]] \
        [counts [case least.lef] acc_pq -tracks [case tracks_tech.tcl]] [counts [case least.lef] acc_pq]
} -result {{m1_offset 0 m1_pitch 480 m2_offset 0 m2_pitch 420} {P 2 Q 1} {P 2 Q 1}}

test access-2.4 {a row origin off the Metal1 grid fails} -body {
    counts [case site.lef] acc_core_site -rows [case rows_off_y.rows]
} -returnCodes error -match glob -result {row ROW_1: origin y 0.210 um is off the Metal1 track grid*}

test access-2.5 {a row origin off the Metal2 grid fails} -body {
    counts [case site.lef] acc_core_site -rows [case rows_off_x.rows]
} -returnCodes error -match glob -result {row ROW_0: origin x 0.240 um is off the Metal2 track grid*}

test access-2.6 {a stacked row that steps off the Metal1 grid fails} -body {
    counts [case site.lef] acc_core_site -rows [case rows_stacked_off.rows]
} -returnCodes error -match glob -result {row ROW_0: origin y 3.500 um is off the Metal1 track grid*}

test access-2.7 {the site width gives the x phases without rows} -body {
    list [counts [case site.lef] acc_narrow_site] [counts [case site.lef] acc_core_site]
} -result {{A 1} {A 2}}

test access-2.8 {rows give the x phases in place of the site width} -body {
    list \
        [counts [case site.lef] acc_narrow_site -rows [case rows_ok.rows]] \
        [counts [case site.lef] acc_core_site -rows [case rows_half_site.rows]] \
        [counts [case site.lef] acc_core_site -rows [case rows_stacked.rows]]
} -result {{A 2} {A 1} {A 2}}

test access-2.9 {without rows every orientation is placed at the origin, once per x phase} -body {
    lassign [loaded [case site.lef] acc_core_site] rules tracks cell
    set core [access::placements $tracks $cell {} 480]
    set narrow [access::placements $tracks $cell {} 240]
    list $core [llength $narrow]
} -result {{{N 0 0} {FN 0 0} {FS 0 0} {S 0 0}} 8}

test access-2.10 {rows place only their own orientations} -body {
    lassign [loaded [case site.lef] acc_core_site] rules tracks cell
    access::placements $tracks $cell [access::read_rows [case rows_stacked.rows]] 480
} -result {{FS 0 0} {S 0 0}}

# LEAST AND WORST

test access-3.1 {the smaller count is the least with the smaller pin second} -body {
    access::least [counted [case least.lef] acc_pq]
} -result {Q 1}

test access-3.2 {the smaller count is the least with the smaller pin first} -body {
    access::least [counted [case least.lef] acc_qp]
} -result {Q 1}

test access-3.3 {the worse orientation is taken when FN is worse} -body {
    set entry [dict get [counted [case orient.lef] acc_left] A]
    list [dict get $entry count] [lindex [dict get $entry placement] 0] [dict get $entry tracks]
} -result {1 FN {480 960}}

test access-3.4 {the worse orientation is taken when N is worse} -body {
    set entry [dict get [counted [case orient.lef] acc_right] A]
    list [dict get $entry count] [lindex [dict get $entry placement] 0] [dict get $entry tracks]
} -result {1 N 480}

test access-3.5 {the worse phase is taken in both orders} -body {
    lassign [loaded [case site.lef] acc_core_site] rules tracks cell
    list \
        [access::count_pin $rules $tracks $cell A {{N 0 0} {N 240 0}}] \
        [access::count_pin $rules $tracks $cell A {{N 240 0} {N 0 0}}]
} -result {{count 1 placement {N 240 0}} {count 1 placement {N 240 0}}}

test access-3.6 {a pin counted at no placement fails} -body {
    lassign [loaded [case site.lef] acc_core_site] rules tracks cell
    access::count_pin $rules $tracks $cell A {}
} -returnCodes error -result {acc_core_site: no placement to count A at}

# FAILURES

test access-4.1 {an unparsed line inside a PIN fails} -body {
    counts [case garbled_pin.lef] acc_pq
} -returnCodes error -match glob -result {*garbled_pin.lef line 10: unparsed statement 'DIRECTON INPUT' in PIN P}

test access-4.2 {an unparsed line inside an OBS fails} -body {
    counts [case garbled_obs.lef] acc_obs
} -returnCodes error -match glob -result {*garbled_obs.lef line 34: unparsed statement 'LAYR Metal2' in OBS}

test access-4.3 {a RECT with three numbers fails} -body {
    counts [case rect_three.lef] acc_rect
} -returnCodes error -match glob -result {*rect_three.lef line 14: RECT needs four numbers*}

test access-4.4 {a statement without its semicolon fails} -body {
    counts [case no_semicolon.lef] acc_pq
} -returnCodes error -match glob -result {*no_semicolon.lef line 11: cannot read 'USE SIGNAL PORT LAYER Metal1'}

test access-4.5 {a LEF that ends inside a macro fails} -body {
    counts [case truncated.lef] acc_pq
} -returnCodes error -match glob -result {*truncated.lef*}

test access-4.6 {a signal pin without Metal1 fails} -body {
    counts [case no_metal1.lef] acc_m2
} -returnCodes error -result {acc_m2: pin A has no Metal1}

test access-4.7 {a missing technology LEF fails} -body {
    counts [case least.lef] acc_pq -tech [case absent_tech.lef]
} -returnCodes error -match glob -result {*absent_tech.lef: file not found}

test access-4.8 {a missing cell LEF fails} -body {
    counts [case absent.lef] acc_pq
} -returnCodes error -match glob -result {*absent.lef: file not found}

test access-4.9 {a macro missing from the LEF fails} -body {
    counts [case least.lef] acc_absent
} -returnCodes error -match glob -result {*least.lef: no macro acc_absent}

test access-4.10 {a technology LEF without Metal2 spacing fails} -body {
    counts [case least.lef] acc_pq -tech [case tech_no_spacing.lef]
} -returnCodes error -match glob -result {*tech_no_spacing.lef: LAYER Metal2 has no SPACING}

test access-4.11 {a technology LEF with only double-cut Via1 fails} -body {
    counts [case least.lef] acc_pq -tech [case tech_no_single_cut.lef]
} -returnCodes error -match glob -result {*tech_no_single_cut.lef: no single-cut Via1 definition}

test access-4.12 {a make_tracks line without a pitch fails} -body {
    counts [case least.lef] acc_pq -tracks [case tracks_garbled.tcl]
} -returnCodes error -match glob -result {*tracks_garbled.tcl line 2: unparsed line*}

test access-4.13 {tracks without Metal2 fail} -body {
    counts [case least.lef] acc_pq -tracks [case tracks_no_metal2.tcl]
} -returnCodes error -match glob -result {*tracks_no_metal2.tcl: no make_tracks for Metal2}

test access-4.14 {a missing tracks file fails} -body {
    counts [case least.lef] acc_pq -tracks [case absent_tracks.tcl]
} -returnCodes error -match glob -result {*absent_tracks.tcl: file not found}

test access-4.15 {a ROW with one STEP value fails} -body {
    counts [case least.lef] acc_pq -rows [case rows_garbled.rows]
} -returnCodes error -match glob -result {*rows_garbled.rows line 7: cannot read 'ROW ROW_0 CoreSite 0 0 N DO 20 BY 1 STEP 960'}

test access-4.16 {a DEF without ROW fails} -body {
    counts [case least.lef] acc_pq -rows [case rows_none.rows]
} -returnCodes error -match glob -result {*rows_none.rows: no ROW}

test access-4.17 {a DEF without UNITS fails} -body {
    counts [case least.lef] acc_pq -rows [case rows_no_units.rows]
} -returnCodes error -match glob -result {*rows_no_units.rows line 6: ROW before UNITS DISTANCE MICRONS}

test access-4.18 {a missing DEF fails} -body {
    counts [case least.lef] acc_pq -rows [case absent.rows]
} -returnCodes error -match glob -result {*absent.rows: file not found}

test access-4.19 {numbers off the 5 nm grid or not numbers fail} -body {
    lmap text {0.3 -0.145 0.302 0.0025 abc Inf 0x10} {
        catch {access::nm $text test} result
        set result
    }
} -result {300 -145 {test: 0.302 is off the 5 nm grid} {test: 0.0025 is off the 5 nm grid} {test: 'abc' is not a number} {test: 'Inf' is not a number} {test: '0x10' is not a number}}

test access-4.20 {a SITE that no LEF defines fails} -body {
    counts [case site_undefined.lef] acc_pq
} -returnCodes error -result {acc_pq: SITE acc_absent is not defined}

# LIMITS

test access-5.1 {a Metal2 blocker exactly 0.21 um from the landing leaves it free} -body {
    counts [case limits.lef] acc_space_ok
} -result {A 1}

test access-5.2 {a Metal2 blocker 0.205 um from the landing blocks it} -body {
    counts [case limits.lef] acc_space_bad
} -result {A 0}

test access-5.3 {a Metal1 landing on the pin's edges is inside} -body {
    counts [case limits.lef] acc_touch
} -result {A 1}

test access-5.4 {a pin 5 nm short of the landing in x has none} -body {
    counts [case limits.lef] acc_short
} -result {A 0}

test access-5.5 {a pin 5 nm short of the landing in y has none} -body {
    counts [case limits.lef] acc_low
} -result {A 0}

test access-5.6 {a landing across two abutting pin rectangles is inside} -body {
    counts [case limits.lef] acc_split
} -result {A 1}

test access-5.7 {spacing is Euclidean from corner to corner, and overlap or contact blocks} -body {
    set landing {0 0 200 290}
    lmap blocker {
        {410 0 600 100} {405 0 600 100}
        {350 440 500 600} {345 440 500 600} {350 435 500 600}
        {100 100 300 300} {200 0 400 100}
    } {
        access::clear $landing [list $blocker] 210
    }
} -result {1 0 1 0 0 0 0}

test access-5.8 {a landing over a gap between pin rectangles is outside} -body {
    set pin {{0 0 100 300} {105 0 300 300}}
    list [access::covered {0 0 300 300} $pin] [access::covered {0 0 100 300} $pin] \
        [access::covered {0 0 300 300} {{0 0 300 150} {0 150 300 300}}] \
        [access::covered {0 0 300 300} {{0 0 300 150} {0 155 300 300}}]
} -result {0 1 1 0}

# KIT CELLS

test access-6.1 {the kit's sg13g2_mux2_1 S has one free crossing at (0.96, 1.68) in N at the origin} -body {
    lassign [loaded [kit_lef sg13g2_stdcell.lef] sg13g2_mux2_1 {} [kit_lef sg13g2_tech.lef]] rules tracks cell
    access::free_crossings $rules $tracks $cell S {N 0 0}
} -result {{960 1680}}

test access-6.2 {sg13g2_mux2_1 S has one track at every phase and orientation} -body {
    lassign [loaded [kit_lef sg13g2_stdcell.lef] sg13g2_mux2_1 {} [kit_lef sg13g2_tech.lef]] rules tracks cell
    set placements [access::placements $tracks $cell {} 480]
    list [llength $placements] [lmap placement $placements {
        llength [access::tracks_of [access::free_crossings $rules $tracks $cell S $placement]]
    }] [dict get [counts [kit_lef sg13g2_stdcell.lef] sg13g2_mux2_1 -tech [kit_lef sg13g2_tech.lef]] S]
} -result {4 {1 1 1 1} 1}

test access-6.3 {of the kit's 283 signal pins 262 have fewer than two tracks and 38 have none} -body {
    lassign [access::load [dict create -tech [kit_lef sg13g2_tech.lef] -tracks {} -rows {}] \
        [kit_lef sg13g2_stdcell.lef]] rules tracks rows lef
    set pins 0
    set under 0
    set none 0
    dict for {cell result} [access::count_lef $rules $tracks $rows $lef] {
        dict for {pin entry} $result {
            incr pins
            incr under [expr {[dict get $entry count] < 2}]
            incr none [expr {[dict get $entry count] == 0}]
        }
    }
    list $pins $under $none
} -result {283 262 38}

# BUILT CELLS

proc signal_pins_of {lef cell} {
    access::signal_pins [dict get [access::read_lef $lef [list $cell]] macros $cell]
}

set number 0
foreach cell {dur_maj3_1 dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1} {
    test access-7.[incr number] "every signal pin of $cell has at least two tracks" -body {
        set lef [file join $root build lef $cell.lef]
        set under {}
        dict for {pin count} [counts $lef $cell -tech [kit_lef sg13g2_tech.lef]] {
            if {$count < 2} {
                lappend under $pin $count
            }
        }
        list [llength [signal_pins_of $lef $cell]] $under
    } -match regexp -result {^[1-9]\d* \{\}$}
}

# COMMAND LINE

test access-8.1 {the command line prints each pin, the least and its CPU seconds} -body {
    lassign [run_script $root $counter -tech $tech [case least.lef] acc_qp] code output errors
    list $code [regexp {^(.*)\naccess: \d+\.\d\d s CPU$} $output -> counts] $counts $errors
} -result [list 0 1 "acc_qp: Metal2 tracks with a free Via1 crossing, listed for N at the first row origin
  Q          1  0.480
  P          2  0.480 0.960
acc_qp: least 1 at pin Q" {}]

test access-8.2 {the command line exits non-zero on the kit platform's tracks} -body {
    run_script $root $counter -tech $tech -tracks [file join $fixtures make_tracks.tcl] [case least.lef]
} -match glob -result {1 {} {access/count.tcl: acc_pq: row height 3.780 um is not a whole number*}}

test access-8.3 {the command line exits non-zero on a missing LEF} -body {
    run_script $root $counter -tech $tech [case absent.lef]
} -match glob -result {1 {} {access/count.tcl: *absent.lef: file not found}}

test access-8.4 {an unknown option fails} -body {
    run_script $root $counter -tecnology $tech [case least.lef]
} -match glob -result {1 {} {access/count.tcl: unknown option or missing value: -tecnology}}

# BENCH

set netlist [case cells.spice]

test access-9.1 {the bench writes every count and prints the least once} -body {
    set folder [fresh_dir bench]
    lassign [run_script $folder $bench -tech $tech -netlist $netlist [case least.lef] [case blocked.lef]] code output errors
    set counts [source [file join $folder build access counts.tcl]]
    set first [lindex [split [slurp [file join $folder build access counts.tcl]] \n] 0]
    list $code $errors [figure_lines $output] \
        [lsearch -inline -regexp [split $output \n] {^least at }] \
        [regexp -line {^cpu [0-9.]+ s$} $output] \
        [string match "# Generated by access/bench.tcl from *; do not edit." $first] \
        $counts
} -result {0 {} {{min_crossings = 1}} {least at acc_pq pin Q} 1 1 {acc_pq {P 2 Q 1} acc_qp {Q 1 P 2} acc_obs {A 1} acc_pin {A 1 B 3} acc_power {A 1} acc_via {A 1} acc_own {A 2}}}

test access-9.2 {the least is found with the smaller file first or second} -body {
    set folder [fresh_dir bench-order]
    lassign [run_script $folder $bench -tech $tech -netlist $netlist [case least.lef] [case limits.lef]] first output
    set one [list $first [figure_lines $output] [lsearch -inline -regexp [split $output \n] {^least at }]]
    lassign [run_script $folder $bench -tech $tech -netlist $netlist [case limits.lef] [case least.lef]] second output
    list $one [list $second [figure_lines $output] [lsearch -inline -regexp [split $output \n] {^least at }]]
} -result {{0 {{min_crossings = 0}} {least at acc_space_bad pin A}} {0 {{min_crossings = 0}} {least at acc_space_bad pin A}}}

test access-9.3 {a missing LEF fails the bench and removes old counts} -body {
    set folder [fresh_dir bench-missing]
    file mkdir [file join $folder build access]
    close [open [file join $folder build access counts.tcl] w]
    lassign [run_script $folder $bench -tech $tech -netlist $netlist [case least.lef] [case absent.lef]] code output errors
    list $code [figure_lines $output] [file exists [file join $folder build access counts.tcl]] $errors
} -match glob -result {1 {} 0 {access/bench.tcl: *absent.lef: file not found}}

test access-9.4 {a garbled LEF fails the bench} -body {
    set folder [fresh_dir bench-garbled]
    lassign [run_script $folder $bench -tech $tech -netlist $netlist [case least.lef] [case garbled_obs.lef]] code output errors
    list $code [figure_lines $output] [file exists [file join $folder build access counts.tcl]] $errors
} -match glob -result {1 {} 0 {access/bench.tcl: *garbled_obs.lef line 34: unparsed statement 'LAYR Metal2' in OBS}}

test access-9.5 {the kit platform's tracks fail the bench} -body {
    set folder [fresh_dir bench-tracks]
    lassign [run_script $folder $bench -tech $tech -netlist $netlist -tracks [file join $fixtures make_tracks.tcl] [case least.lef]] \
        code output errors
    list $code [figure_lines $output] $errors
} -match glob -result {1 {} {access/bench.tcl: acc_pq: row height*}}

test access-9.6 {the bench expands a pattern that no shell has expanded} -body {
    set folder [fresh_dir bench-pattern]
    lassign [run_script $folder $bench -tech $tech -netlist $netlist [file join $cases l*.lef]] code output errors
    list $code [figure_lines $output] [dict keys [source [file join $folder build access counts.tcl]]] $errors
} -result {0 {{min_crossings = 0}} {acc_pq acc_qp acc_space_ok acc_space_bad acc_touch acc_short acc_low acc_split} {}}

test access-9.7 {a pattern that matches no LEF fails the bench} -body {
    set folder [fresh_dir bench-no-match]
    lassign [run_script $folder $bench -tech $tech -netlist $netlist [file join $cases absent_*.lef]] code output errors
    list $code [figure_lines $output] $errors
} -match glob -result {1 {} {access/bench.tcl: *absent_*.lef: no file matches}}

test access-9.8 {a LEF pin that is no port of the netlist fails the bench} -body {
    set folder [fresh_dir bench-extra-pin]
    lassign [run_script $folder $bench -tech $tech -netlist [case missing_pin.spice] [case least.lef]] code output errors
    list $code [figure_lines $output] $errors
} -match glob -result {1 {} {access/bench.tcl: *least.lef: acc_pq has LEF pins {P Q VDD VSS} where its netlist has ports {P VDD VSS}}}

test access-9.9 {a netlist port that the LEF leaves out fails the bench} -body {
    set folder [fresh_dir bench-missing-pin]
    lassign [run_script $folder $bench -tech $tech -netlist [case missing_port.spice] [case least.lef]] code output errors
    list $code [figure_lines $output] $errors
} -match glob -result {1 {} {access/bench.tcl: *least.lef: acc_pq has LEF pins {P Q VDD VSS} where its netlist has ports {P Q R VDD VSS}}}

test access-9.10 {a cell with no subcircuit in any netlist fails the bench} -body {
    set folder [fresh_dir bench-no-subcircuit]
    lassign [run_script $folder $bench -tech $tech -netlist [case other_cells.spice] [case least.lef]] code output errors
    list $code [figure_lines $output] $errors
} -match glob -result {1 {} {access/bench.tcl: *least.lef: no netlist given holds a subcircuit acc_qp}}

test access-9.11 {a subcircuit in two netlists counts once, and fails where their ports differ} -body {
    set folder [fresh_dir bench-two-netlists]
    lassign [run_script $folder $bench -tech $tech -netlist [case other_cells.spice] -netlist $netlist \
        [case least.lef]] same output
    lassign [run_script $folder $bench -tech $tech -netlist [case missing_port.spice] -netlist $netlist \
        [case least.lef]] code - errors
    list $same [figure_lines $output] $code $errors
} -match glob -result {0 {{min_crossings = 1}} 1 {access/bench.tcl: *cells.spice: subcircuit acc_pq has ports {P Q VDD VSS} here and {P Q R VDD VSS} before}}

test access-9.12 {a missing netlist and no netlist at all fail the bench} -body {
    set folder [fresh_dir bench-no-netlist]
    lassign [run_script $folder $bench -tech $tech -netlist [case absent.spice] [case least.lef]] code output errors
    lassign [run_script $folder $bench -tech $tech [case least.lef]] none - usage
    list $code [figure_lines $output] $errors $none $usage
} -match glob -result {1 {} {access/bench.tcl: *absent.spice: file not found} 1 {access/bench.tcl: usage: *-netlist SPICE*}}

test access-9.13 {every built cell's LEF pins are the ports of its extracted netlist} -body {
    set folder [fresh_dir bench-built]
    set lefs [lmap cell {dur_maj3_1 dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1} {file join $root build lef $cell.lef}]
    set spices [lmap cell {dur_maj3_1 dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1} {
        file join $root build extracted $cell.spice
    }]
    set arguments {}
    foreach path $spices {
        lappend arguments -netlist $path
    }
    lassign [run_script $folder $bench -tech $tech {*}$arguments {*}$lefs] code output errors
    list $code [figure_lines $output] $errors
} -result {0 {{min_crossings = 2}} {}}

file delete -force $scratch
cleanupTests
