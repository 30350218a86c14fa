package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases views]
source [file join $root views liberty.tcl]
source [file join $root views verilog.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] views-test-[pid]]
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

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc small_table {edge} {
    set library [libread::read_file [case small.lib]]
    set timing [lindex [libread::children [libread::child [libread::child $library cell tcase_1] pin Y] timing] 0]
    libread::table $library [libread::child $timing cell_$edge]
}

proc point {slew load} {
    dict create input_net_transition $slew total_output_net_capacitance $load
}

# A project tree in the scratch folder with one characterised cell, for the
# writers; drive 2 doubles the loads as the characteriser would.
proc fake_tree {name cell drive} {
    set tree [file join $::scratch $name]
    file mkdir [file join $tree cells $cell] [file join $tree build lef] [file join $tree build char $cell tt]
    set spec [string map {tinv_1 CELL} [slurp [case tinv_1.spec.tcl]]]
    set chan [open [file join $tree cells $cell spec.tcl] w]
    puts -nonewline $chan $spec
    close $chan
    set chan [open [file join $tree build lef $cell.lef] w]
    puts -nonewline $chan [string map [list tinv_1 $cell] [slurp [case tinv_1.lef]]]
    close $chan
    set figures [char::read_figures [case tinv_1.figures.tcl]]
    dict set figures cell $cell
    dict set figures loads [lmap load [dict get $figures loads] {expr {$load * $drive}}]
    set chan [open [file join $tree build char $cell tt figures.tcl] w]
    puts $chan [char::figures_text $figures]
    close $chan
    return $tree
}

proc write_library {tree cells} {
    set saved $liberty::root
    set liberty::root $tree
    try {
        set out [file join $tree build lib test.lib]
        liberty::write tt $cells $out
    } finally {
        set liberty::root $saved
    }
    return $out
}

# Specify delays and limits of a generated model, in ns.
proc specify_lines {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:if \((.*)\) )?\((?:posedge |negedge )?(\w+) => \(?(\w+)[^)]*\)+ = \(([-\d.]+), ([-\d.]+)\);} \
                $line -> when related output rise fall]} {
            lappend found [list path $related $output $when $rise $fall]
        } elseif {[regexp {^\s*\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+), ([-\d.]+), ([-\d.]+), ([-\d.]+), ([-\d.]+)\);} \
                $line -> related output up down from_low up_again from_high down_again]} {
            lappend found [list three_state $related $output {} $up $down $from_low $up_again $from_high $down_again]
        } elseif {[regexp {^\s*\$setuphold\((posedge|negedge) (\w+), (posedge|negedge) (\w+), ([-\d.]+), ([-\d.]+)\);} \
                $line -> clock_edge clock data_edge data setup hold]} {
            lappend found [list check $clock $data $data_edge $setup $hold]
        }
    }
    return $found
}

# READER AND INTERPOLATION

test views-1.1 {an entry on the grid is the one of its row and column} -body {
    list [libread::at [small_table rise] [point 1 0.001]] [libread::at [small_table rise] [point 0.01 0.1]]
} -result {0.031 0.013}

test views-1.2 {halfway along both axes is the mean of the four entries} -body {
    format %.6g [libread::at [small_table rise] [point 0.55 0.055]]
} -result 0.03

test views-1.3 {past the last index the end pair is extended} -body {
    format %.6g [libread::at [small_table rise] [point 0.01 0.19]]
} -result 0.014

test views-1.4 {a table's own index comes before its template's} -body {
    list [libread::at [small_table fall] [point 0.2 0.001]] [libread::at [small_table fall] [point 2 0.001]]
} -result {0.4 0.7}

test views-1.5 {a missing template fails} -body {
    set library [libread::read_file [case no_template.lib]]
    set timing [lindex [libread::children [libread::child [libread::child $library cell tcase_1] pin Y] timing] 0]
    outcome {libread::table $library [libread::child $timing cell_rise]}
} -match glob -result {*uses template delay_2x2, which the library lacks*}

test views-1.6 {a table with a value short fails} -body {
    set library [libread::read_file [case short_values.lib]]
    set timing [lindex [libread::children [libread::child [libread::child $library cell tcase_1] pin Y] timing] 0]
    outcome {libread::table $library [libread::child $timing cell_rise]}
} -match glob -result {*holds 3 values for a table of 2 by 2*}

test views-1.7 {a one-axis table is read along its index} -body {
    set library [libread::read_file [case small.lib]]
    set timing [libread::child [libread::child [libread::child $library cell tcase_1] pin A] timing]
    set table [libread::table $library [libread::child $timing rise_constraint]]
    format %.6g [libread::at $table {constrained_pin_transition 0.55}]
} -result 0.07

test views-1.8 {an unbalanced file fails} -body {
    outcome {libread::parse "library (x) \{ cell (y) \{ area : 1;"}
} -match glob -result {*unexpected end of file*}

# VERILOG

test views-2.1 {a timing group without a delay table fails} -body {
    set library [libread::read_file [case missing_table.lib]]
    outcome {verilog::paths $library [libread::child $library cell tcase_1] Y 0.1 0.01}
} -match glob -result {*has no delay table*}

test views-2.1.1 {a rising arc alone (a pulse) gives its delay to both edges} -body {
    set library [libread::read_file [case small.lib]]
    set cell [libread::child $library cell tcase_1]
    lassign [lindex [verilog::paths $library $cell Y 0.1 0.01] 0] related when type rise fall
    verilog::delays $rise {}
} -match regexp -result {^\(([\d.]+), \1\)$}

test views-2.2 {a path delay is its tables' entry at the spec's slew and load} -body {
    set library [libread::read_file [case small.lib]]
    lassign [lindex [verilog::paths $library [libread::child $library cell tcase_1] Y 0.1 0.01] 0] related when type rise fall
    list $related $type $rise [format %.6g $fall]
} -result {A combinational 0.022 0.333333}

test views-2.3 {the model says in its first line what generated it, then what the cell does} -body {
    set library [libread::read_file [case small.lib]]
    set spec [string map {tinv_1 tcase_1} [char::read_spec [case tinv_1.spec.tcl]]]
    set text [verilog::module_text tcase_1 $spec "Y is the inverse of A" $library]
    lrange [split $text \n] 0 1
} -result {{// Generated by views/verilog.tcl from cells/tcase_1/spec.tcl and the tt Liberty; do not edit.} {// Y is the inverse of A.}}

# Every characterised cell: each specify delay and limit is its tt Liberty
# entry at the spec's slew and load, to the 0.1 ps that the model prints.
test views-2.4 {each built specify delay and limit equals its Liberty entry} -body {
    set library_path [file join $root build lib durable_tt_1p20V_25C.lib]
    set library [libread::read_file $library_path]
    set checked 0
    set wrong {}
    foreach cell_group [libread::children $library cell] {
        set cell [lindex [dict get $cell_group names] 0]
        set spec [char::read_spec [file join $root cells $cell spec.tcl]]
        set slew [expr {[dict get $spec slew_ps] * 1e-3}]
        set load [expr {[dict get $spec load_ff] * 1e-3}]
        set entries {}
        foreach output [dict get $spec outputs] {
            set switched {}
            foreach path [verilog::paths $library $cell_group $output $slew $load] {
                lassign $path related when type rise fall
                if {$rise eq {}} {
                    set rise $fall
                }
                if {$fall eq {}} {
                    set fall $rise
                }
                foreach pin $related {
                    if {[string match three_state_* $type]} {
                        dict set switched $pin $type [list $rise $fall]
                    } else {
                        dict set entries [list path $pin $output [verilog::expression $when]] [list $rise $fall]
                    }
                }
            }
            dict for {pin types} $switched {
                lassign [dict get $types three_state_enable] up down
                lassign [dict get $types three_state_disable] from_low from_high
                dict set entries [list three_state $pin $output {}] [list $up $down $from_low $up $from_high $down]
            }
        }
        foreach limit [verilog::limits $library $cell_group $slew] {
            lassign $limit kind data clock clock_edge edge value
            dict set entries [list check $clock $data [expr {$edge eq "rise" ? "posedge" : "negedge"}]] $kind $value
        }
        set lines [specify_lines [slurp [file join $root build verilog $cell.v]]]
        if {[llength $lines] != [dict size $entries]} {
            lappend wrong "$cell has [llength $lines] specify lines for [dict size $entries] Liberty entries"
        }
        foreach line $lines {
            set key [lrange $line 0 3]
            if {![dict exists $entries $key]} {
                lappend wrong "$cell: no Liberty entry for $key"
                continue
            }
            set entry [dict get $entries $key]
            set stated [expr {[lindex $line 0] ne "check" ? $entry : [list [dict get $entry setup] [dict get $entry hold]]}]
            foreach printed [lrange $line 4 end] value $stated {
                incr checked
                if {abs($printed - $value) > 0.00005} {
                    lappend wrong "$cell $key: $printed ns in Verilog, $value ns in Liberty"
                }
            }
        }
    }
    list [expr {$checked >= 20}] $wrong
} -result {1 {}}

# LIBERTY

test views-3.1 {the area is the LEF's width times its height} -body {
    set tree [fake_tree area tinv_1 1]
    set library [libread::read_file [write_library $tree tinv_1]]
    libread::attribute [libread::child $library cell tinv_1] area
} -result 5.4432

test views-3.2 {loads end at 300 fF for drive 1 and 600 fF for drive 2} -body {
    set library [libread::read_file [write_library [fake_tree drives tinv_1 1] tinv_1]]
    set one [libread::child $library lu_table_template delay_5x5_drive1]
    set library [libread::read_file [write_library [fake_tree drives2 tinv_2 2] tinv_2]]
    set two [libread::child $library lu_table_template delay_5x5_drive2]
    lmap template [list $one $two] {lindex [libread::numbers [join [lindex [dict get $template complex index_2] 0] ,]] end}
} -result {0.3 0.6}

test views-3.3 {the header states the kit's thresholds and units} -body {
    set library [libread::read_file [write_library [fake_tree header tinv_1 1] tinv_1]]
    lmap key {slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall input_threshold_pct_rise
              slew_derate_from_library time_unit nom_voltage nom_temperature} {
        libread::attribute $library $key
    }
} -result {20 80 50 1 1ns 1.2 25}

test views-3.4 {the inverter's arcs are negative unate, with both tables of each edge} -body {
    set library [libread::read_file [write_library [fake_tree senses tinv_1 1] tinv_1]]
    set timing [libread::child [libread::child [libread::child $library cell tinv_1] pin Y] timing]
    list [libread::attribute $timing timing_sense] [lsort [lmap group [dict get $timing groups] {dict get $group kind}]]
} -result {negative_unate {cell_fall cell_rise fall_transition rise_transition}}

test views-3.5 {a LEF without SIZE fails} -body {
    outcome {liberty::lef_size [case no_size.lef] tinv_1}
} -match glob -result {*no SIZE*}

test views-3.6 {a LEF of another cell fails} -body {
    outcome {liberty::lef_size [case tinv_1.lef] tinv_2}
} -match glob -result {*has no MACRO tinv_2*}

test views-3.7 {a cell with no figures fails} -body {
    set tree [fake_tree unmeasured tinv_1 1]
    file delete [file join $tree build char tinv_1 tt figures.tcl]
    outcome {write_library $tree tinv_1}
} -match glob -result {*no figures*}

test views-3.8 {a latch group either way, with IQ as the output where the data pin does not enable} -body {
    set plat [char::model {function {Q = (P & D) | (!P & Q)} inputs {D P} outputs {Q}}]
    set celem [char::model {function {X = (A & B) | (X & (A | B))} inputs {A B} outputs {X}}]
    list [join [lmap line [liberty::storage_lines {D P} [char::latch_form $plat Q]] {string trim $line}]] \
        [liberty::latch_function {D P} [char::latch_form $plat Q]] \
        [join [lmap line [liberty::storage_lines {A B} [char::latch_form $celem X]] {string trim $line}]]
} -result {{latch (IQ,IQN) { data_in : "D"; enable : "P"; }} IQ {latch (IQ,IQN) { data_in : "A"; enable : "(!A&!B)|(A&B)"; }}}

# The C-element's output function is checked against its spec function with
# IQ for X, at all eight levels of A, B and the held value.
test views-3.14 {where the data pin also enables, the output is the next state over the inputs and IQ} -body {
    set celem [char::model {function {X = (A & B) | (X & (A | B))} inputs {A B} outputs {X}}]
    set text [liberty::latch_function {A B} [char::latch_form $celem X]]
    set differ {}
    foreach vector [char::all_vectors 3] {
        lassign $vector a b held
        set levels [dict create A $a B $b IQ $held]
        if {[char::evaluate $text $levels] != [char::evaluate {(A & B) | (IQ & (A | B))} $levels]} {
            lappend differ $vector
        }
    }
    list $text $differ
} -result {(A&B)|(A&IQ)|(B&IQ) {}}

test views-3.9 {senses from the measured edges, either way round} -body {
    list [liberty::sense {{related_edge rise edge rise} {related_edge fall edge fall}}] \
        [liberty::sense {{related_edge rise edge fall} {related_edge fall edge rise}}] \
        [liberty::sense {{related_edge rise edge rise} {related_edge rise edge fall}}] \
        [liberty::sense {{related_edge rise edge fall} {related_edge rise edge rise}}]
} -result {positive_unate negative_unate non_unate non_unate}

test views-3.10 {a three-state enable is negated for Liberty, plain or in parentheses} -body {
    list [liberty::negation RE] [liberty::negation !OE] [liberty::negation {A & B}]
} -result {!RE OE !(A&B)}

test views-3.11 {a disable arc has one-axis tables from either level, and a missing level fails} -body {
    set members {{related RE related_edge fall pin RB from 0 delay {1e-11 2e-11} slew {3e-11 4e-11}}
        {related RE related_edge fall pin RB from 1 delay {5e-11 6e-11} slew {7e-11 8e-11}}}
    set lines [liberty::disable_group RE $members {1e-11 1e-10}]
    list [lsearch -inline -glob $lines {*timing_type*}] [lsearch -inline -glob $lines {*timing_sense*}] \
        [llength [lsearch -all -glob $lines {*(disable_2)*}]] \
        [outcome {liberty::disable_group RE [lrange $members 0 0] {1e-11 1e-10}}]
} -result {{        timing_type : three_state_disable;} {        timing_sense : negative_unate;} 4 {RE has 0 disables from 1, not one}}

# Arcs of one output in the form char/char.tcl writes them, with delay and
# slew tables of one entry.
proc arc_entry {related edge side} {
    dict create related $related related_edge rise pin Q edge $edge side $side enable 0 \
        delay {{1e-10}} slew {{2e-11}} energy {{1e-15}}
}

test views-3.12 {a pin related in two groups gets a when in each, naming only the pins that tell them apart} -body {
    set arcs [list [arc_entry {PA PB PC} rise {D 1 NRM 0 RE 1}] [arc_entry {PA PB PC} fall {D 0 NRM 0 RE 1}] \
        [arc_entry PA rise {D 1 PB 0 PC 0 NRM 1 RE 1}] [arc_entry PA fall {D 0 PB 0 PC 0 NRM 1 RE 1}] \
        [arc_entry D rise {PA 1 PB 1 PC 1 NRM 0 RE 1}] [arc_entry D fall {PA 1 PB 1 PC 1 NRM 0 RE 1}]]
    set lines [liberty::timing_groups $arcs {} delay_1x1 {{1e-10} 1e9 {1e-15} 1e12}]
    list [llength [lsearch -all -glob $lines {*timing () *}]] [lmap line [lsearch -all -inline -glob $lines {*when*}] {string trim $line}]
} -result {3 {{when : "NRM";} {when : "!NRM";}}}

test views-3.13 {the data pin stays out of the when, so a rise and a fall share a group} -body {
    set arcs [list [arc_entry NRM rise {D 1 PA 1 PB 0 PC 0}] [arc_entry NRM fall {D 0 PA 1 PB 0 PC 0}] \
        [arc_entry NRM rise {D 1 PA 0 PB 1 PC 1}] [arc_entry NRM fall {D 0 PA 0 PB 1 PC 1}]]
    set lines [liberty::timing_groups $arcs {} delay_1x1 {{1e-10} 1e9 {1e-15} 1e12}]
    list [llength [lsearch -all -glob $lines {*cell_rise*}]] [lmap line [lsearch -all -inline -glob $lines {*when*}] {string trim $line}]
} -result {2 {{when : "PA&!PB&!PC";} {when : "!PA&PB&PC";}}}

# LIMITS FROM A TESTBENCH

proc limits_figures {} {
    dict create cell tcfg_1 corner tt constraint_slews {1.86e-11 5.1636e-10 1.263e-9} constraints {} pulses {}
}

proc limits_spec {} {
    dict create function {Q = (P & D) | (!P & Q)} inputs {D P} outputs {Q}
}

test views-4.1 {a testbench's limits become setup, hold and width on the falling pulse, in seconds} -body {
    set figures [liberty::measured_limits [limits_figures] [limits_spec] [case timing.tcl]]
    list [dict keys [dict get $figures constraints]] \
        [format %.4g [lindex [dict get $figures constraints {hold D PA fall fall}] 2 2]] [dict get $figures pulses]
} -result {{{setup D PA fall rise} {setup D PA fall fall} {hold D PA fall rise} {hold D PA fall fall}} -1.61e-10 {{PA high} {8e-11 2.19e-10 3.19e-10}}}

test views-4.2 {without the testbench's file the figures are left as they are} -body {
    expr {[liberty::measured_limits [limits_figures] [limits_spec] [case no_such_timing.tcl]] eq [limits_figures]}
} -result 1

test views-4.3 {a table a row short fails} -body {
    outcome {liberty::measured_limits [limits_figures] [limits_spec] [case timing_short.tcl]}
} -match glob -result {*hold_fall of PA at tt is not 3 by 3*}

test views-4.4 {a corner the file lacks fails} -body {
    outcome {liberty::measured_limits [dict replace [limits_figures] corner ss] [limits_spec] [case timing.tcl]}
} -match glob -result {*has no corner ss*}

# VERILOG OF REDUNDANT COPIES

test views-2.5 {copies are latches of their own, and a three-state output drives z while disabled} -body {
    set model [char::model {function {
        a = (PA & D) | (!PA & a)
        b = (PB & D) | (!PB & b)
        Q = a & b
        RB = RE ? Q : Z
    } inputs {D PA PB RE} outputs {Q RB}}]
    set lines [verilog::node_body $model]
    list [lindex $lines 0] [string trim [lindex $lines 3]] [string trim [lindex $lines end]]
} -result {{    reg a, b;} {if (PA)} {assign RB = RE ? Q : 1'bz;}}


file delete -force $scratch
cleanupTests
