package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
source [file join $root views datasheet.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc slurp {path} {
    set chan [open $path r]
    fconfigure $chan -encoding utf-8
    set text [read $chan]
    close $chan
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    fconfigure $chan -encoding utf-8
    puts -nonewline $chan $text
    close $chan
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# A copy of a cell's spec in the scratch tree with its slew and load replaced.
proc spec_tree {name cell slew_ps load_ff} {
    set text [slurp [file join $::root cells $cell spec.tcl]]
    foreach key {slew_ps load_ff} value [list $slew_ps $load_ff] {
        if {![regsub "dict set spec $key \[^\n\]*" $text "dict set spec $key [list $value]" text]} {
            error "the spec of $cell sets no $key"
        }
    }
    set tree [file join $::scratch $name]
    spill [file join $tree $cell spec.tcl] $text
    return $tree
}

proc within {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# Each {key expected} of a figure dict, listing those that differ.
proc compare {figures expected} {
    set wrong {}
    foreach {key value} $expected {
        set found [dict get $figures {*}$key]
        if {![within $found $value]} {
            lappend wrong "$key: $found, not $value"
        }
    }
    return $wrong
}

# The cells of a Markdown table row, without the label.
proc table_row {text label} {
    foreach line [split $text \n] {
        if {[string first "| $label |" $line] == 0} {
            return [lmap cell [lrange [split $line |] 2 end-1] {string trim $cell}]
        }
    }
    error "no row '$label'"
}

proc pair_library {{map {}}} {
    libread::parse [string map $map [slurp [file join $::cases pair.lib]]]
}

set grid_point {input_net_transition 0.05 input_transition_time 0.05 total_output_net_capacitance 0.005}
set swap_inputs {{related_pin : "A0"} {related_pin : "A1"} {related_pin : "A1"} {related_pin : "A0"}}

# KIT FIGURES AT A GRID POINT
# Expected values are the entries of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/
# lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_dlhq_1, output pin Q, at
# index_1 = 0.0966 ns (second entry) and index_2 = 0.0234 pF (second entry) of
# TIMING_DELAY_7x7ds1 and POWER_7x7ds1. The spec is given that slew and load,
# so no interpolation takes part. Rise and fall differ in every pair.
set kit_d_to_q {
    delay_rise 0.276844
    delay_fall 0.246215
    slew_rise 0.102812
    slew_fall 0.0784754
    energy_rise 0.0148312
    energy_fall 0.015702
}
set kit_gate_to_q {
    delay_rise 0.250949
    delay_fall 0.251575
    slew_rise 0.102787
    slew_fall 0.0784589
    energy_rise 0.0126592
    energy_fall 0.0139852
}

test datasheet-1.1 {the kit's D to Q and GATE to Q figures at tt are the kit's Liberty entries at that point} -body {
    set tree [spec_tree kit_point dur_plat_1 96.6 23.4]
    set spec_path [file join $tree dur_plat_1 spec.tcl]
    set figures [datasheet::figures dur_plat_1 [char::read_spec $spec_path] $spec_path [datasheet::libraries]]
    set kit [dict get $figures tt kit]
    set expected {}
    foreach {key value} $kit_d_to_q {
        lappend expected [list arcs 0 $key] $value
    }
    foreach {key value} $kit_gate_to_q {
        lappend expected [list arcs 1 $key] $value
    }
    # cell sg13g2_dlhq_1: area, cell_leakage_power and pin capacitance
    lappend expected area 30.8448 leakage 368.537 {capacitance D} 0.00228262 {capacitance GATE} 0.00228336
    set wrong {}
    foreach {key value} $expected {
        if {[lindex $key 0] eq "arcs"} {
            set found [dict get [lindex [dict get $kit arcs] [lindex $key 1]] [lindex $key 2]]
        } else {
            set found [dict get $kit {*}$key]
        }
        if {![within $found $value]} {
            lappend wrong "$key: $found, not $value"
        }
    }
    list [lmap arc [dict get $kit arcs] {dict get $arc name}] $wrong
} -result {{{D to Q} {GATE rising to Q}} {}}

test datasheet-1.2 {the page prints those figures in the kit tt column in ps and fJ} -body {
    set tree [spec_tree kit_page dur_plat_1 96.6 23.4]
    datasheet::write -cells dur_plat_1 -specs $tree -out [file join $scratch kit_page out]
    set text [slurp [file join $scratch kit_page out dur_plat_1.md]]
    set wrong {}
    foreach {name figures} [list "D to Q" $kit_d_to_q "Enable to Q" $kit_gate_to_q] {
        foreach {key value} $figures {
            lassign [split $key _] kind edge
            set label "$name $kind, $edge ([expr {$kind eq {energy} ? {fJ} : {ps}}])"
            set digits [expr {$kind eq "energy" ? 2 : 1}]
            set printed [lindex [table_row $text $label] 1]
            if {$printed ne [format %.${digits}f [expr {$value * 1000}]]} {
                lappend wrong "$label: $printed"
            }
        }
    }
    list [table_row $text "Figure"] $wrong
} -result {{{Ours tt} {Kit tt} {Ours ss} {Kit ss}} {}}

# ARC CHOICE

test datasheet-2.1 {the slower of two arcs is shown with its own slews and energy} -body {
    set library [pair_library]
    set arc [datasheet::slowest_arc $library [libread::child $library cell tcase_mux2] {A0 A1} X $grid_point]
    list [dict get $arc name] [compare $arc {delay_rise 0.20 delay_fall 0.15 slew_rise 0.06 slew_fall 0.07 energy_rise 0.003 energy_fall 0.004}]
} -result {{A1 to X} {}}

test datasheet-2.2 {with the inputs swapped the other arc is the slower} -body {
    set library [pair_library $swap_inputs]
    set arc [datasheet::slowest_arc $library [libread::child $library cell tcase_mux2] {A0 A1} X $grid_point]
    list [dict get $arc name] [compare $arc {delay_rise 0.20 delay_fall 0.15 energy_rise 0.003 energy_fall 0.004}]
} -result {{A0 to X} {}}

test datasheet-2.3 {an arc with a condition takes the internal power of the same condition} -body {
    set library [pair_library]
    set arc [datasheet::slowest_arc $library [libread::child $library cell tcase_mux2] S X $grid_point]
    list [dict get $arc name] [compare $arc {energy_rise 0.005 energy_fall 0.006}]
} -result {{S to X with `!A0&A1`} {}}

test datasheet-2.4 {a listed pin with no arc fails} -body {
    set library [pair_library]
    outcome {datasheet::slowest_arc $library [libread::child $library cell tcase_mux2] {A0 B} X $grid_point}
} -result {tcase_mux2 has no arc from B to X}

test datasheet-2.5 {an arc without internal power fails} -body {
    set library [pair_library {{related_pin : "A1";
        rise_power} {related_pin : "A9";
        rise_power}}]
    outcome {datasheet::slowest_arc $library [libread::child $library cell tcase_mux2] {A0 A1} X $grid_point}
} -match glob -result {0 internal_power groups of X relate to A1*}

test datasheet-2.6 {without a stated leakage the mean of the states is shown} -body {
    datasheet::leakage [libread::child [pair_library] cell tcase_mux2]
} -result {200.0 mean}

# INPUTS THAT MUST FAIL

test datasheet-3.1 {a missing Liberty file fails} -body {
    outcome {datasheet::write -out [file join $scratch missing] \
        -ours [list tt [file join $scratch none.lib] ss [file join $root lib durable_ss_1p08V_125C.lib]]}
} -match glob -result {*none.lib: Liberty file not found}

test datasheet-3.2 {a cell absent from the Liberty fails} -body {
    outcome {datasheet::write -cells {dur_maj3_1 dur_rmux2_1} -out [file join $scratch absent]}
} -result {dur_rmux2_1 is not in lib/durable_tt_1p20V_25C.lib}

test datasheet-3.3 {a spec that does not parse fails} -body {
    set tree [file join $scratch garbled]
    spill [file join $tree dur_maj3_1 spec.tcl] "# X is the majority of A, B and C\ndict set spec load_ff \{10\n"
    outcome {datasheet::write -cells dur_maj3_1 -specs $tree -out [file join $tree out]}
} -match glob -result {*spec.tcl*missing close-brace*}

test datasheet-3.4 {a load that is not a number fails} -body {
    set tree [spec_tree wordy dur_maj3_1 100 ten]
    outcome {datasheet::write -cells dur_maj3_1 -specs $tree -out [file join $tree out]}
} -match glob -result {*spec.tcl: load_ff is 'ten', not a positive number}

test datasheet-3.5 {a slew of zero fails} -body {
    set tree [spec_tree zero dur_maj3_1 0 10]
    outcome {datasheet::write -cells dur_maj3_1 -specs $tree -out [file join $tree out]}
} -match glob -result {*spec.tcl: slew_ps is '0', not a positive number}

test datasheet-3.6 {a Liberty file in other units fails} -body {
    set path [file join $scratch units.lib]
    spill $path [string map {{time_unit : "1ns"} {time_unit : "1ps"}} [slurp [file join $cases pair.lib]]]
    outcome {datasheet::read_library $path}
} -match glob -result {*units.lib: time_unit is 1ps, not 1ns}

test datasheet-3.7 {a Liberty file that states no unit fails} -body {
    set path [file join $scratch no_unit.lib]
    spill $path [string map {{leakage_power_unit : "1pW";} {}} [slurp [file join $cases pair.lib]]]
    outcome {datasheet::read_library $path}
} -match glob -result {*no_unit.lib states no leakage_power_unit}

# COMMITTED PAGES

test datasheet-4.1 {the committed pages are those written from the committed Liberty, one per cell} -body {
    set out [file join $scratch current]
    datasheet::write -out $out
    set committed [file join $root doc datasheets]
    set names [lsort [lmap path [glob -nocomplain -directory $committed *.md] {file tail $path}]]
    set wrong {}
    foreach path [glob -directory $out *.md] {
        set name [file tail $path]
        if {$name ni $names} {
            lappend wrong "$name is not committed"
        } elseif {[slurp $path] ne [slurp [file join $committed $name]]} {
            lappend wrong "$name is stale"
        }
    }
    foreach name $names {
        if {![file exists [file join $out $name]]} {
            lappend wrong "$name names no cell of the Liberty"
        }
    }
    list $names $wrong
} -result {{dur_celem_1.md dur_cfgbit_1.md dur_maj3_1.md dur_plat_1.md} {}}

test datasheet-4.2 {a page says first that it is generated and names its sources and commit} -body {
    set text [slurp [file join $root doc datasheets dur_maj3_1.md]]
    set commit [exec git -C $root log -1 --format=%h -- lib/durable_tt_1p20V_25C.lib lib/durable_ss_1p08V_125C.lib]
    list [string match "<!-- Generated by views/datasheet.tcl *" [lindex [split $text \n] 0]] \
        [string match "*lib/durable_tt_1p20V_25C.lib and lib/durable_ss_1p08V_125C.lib at commit $commit.*" $text] \
        [string match "*sg13g2_stdcell_typ_1p20V_25C.lib and *sg13g2_stdcell_slow_1p08V_125C.lib*" $text] \
        [string match "*Pin access was counted by access/count.tcl on build/lef/dur_maj3_1.lef,*" $text]
} -result {1 1 1 1}

# PIN ACCESS

test datasheet-5.1 {the page's pin access rows are the counter's counts for both cells} -body {
    set text [slurp [file join $root doc datasheets dur_maj3_1.md]]
    set page_rows [lsearch -all -inline -regexp [split $text \n] {^\| (dur|sg13g2)_\S+ \| \S+ \| \d+ \|$}]
    set options [dict create -tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
        -tracks {} -rows {}]
    set expected {}
    foreach {cell path} [list dur_maj3_1 [file join $root build lef dur_maj3_1.lef] \
                             sg13g2_mux2_1 [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]] {
        lassign [access::load $options $path [list $cell]] rules tracks rows lef
        dict for {pin entry} [dict get [access::count_lef $rules $tracks $rows $lef] $cell] {
            lappend expected "| $cell | $pin | [dict get $entry count] |"
        }
    }
    expr {$page_rows eq $expected ? "equal" : "page $page_rows, counter $expected"}
} -result equal

test datasheet-5.2 {a missing LEF of our cell fails} -body {
    outcome {datasheet::access_counts dur_maj3_1 [file join $scratch no-lef] \
        [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
        [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]}
} -match glob -result {*no-lef/dur_maj3_1.lef*}

file delete -force $scratch
cleanupTests
