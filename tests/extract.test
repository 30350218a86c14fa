package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root extract extract.tcl]
set cases [file join $root tests cases extract]

source $script
source [file join $root extract reader.tcl]
source [file join $root extract compare.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] extract-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc case {name} {
    file join $::cases $name
}

proc fresh_dir {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

proc contents {directory} {
    lsort [glob -nocomplain -tails -directory $directory *]
}

# Equal to a part in 1e9, enough for sums of a dozen doubles.
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

proc near_all {totals expected} {
    if {[lsort [dict keys $totals]] ne [lsort [dict keys $expected]]} {
        return [list nets [lsort [dict keys $totals]]]
    }
    set wrong {}
    dict for {net value} $expected {
        if {![near [dict get $totals $net] $value]} {
            lappend wrong $net [dict get $totals $net]
        }
    }
    return $wrong
}

proc read_fails {name args} {
    list [catch {reader::read [case $name] {*}$args} message] $message
}

# Runs extract.tcl in a fresh tclsh; returns {exit_code output}.
proc run_extract {args} {
    set status [catch {exec timeout 120 [info nameofexecutable] $::script {*}$args} output details]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $details -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

# NUMBERS

test extract-1.1 {each scale moves the exponent exactly} -body {
    lmap text {0.00448f 25a 0.13u 1.5e-16 .5p 3n 2k 1meg 1MEG 1M 1m 4g 1t 7 1e08u +2.5e+3n} {
        reader::value $text
    }
} -result {4.48e-18 2.5e-17 1.3e-7 1.5e-16 5e-13 3e-9 2000.0 1000000.0 1000000.0 0.001 0.001 4000000000.0 1000000000000.0 7.0 100.0 2.5e-6}

test extract-1.2 {F is femto, as in SPICE} -body {
    reader::value 2F
} -result 2e-15

test extract-1.3 {a unit after the scale is refused} -body {
    list [catch {reader::value 0.41fF} message] $message
} -result {1 {'0.41fF' has an unknown unit 'ff'}}

test extract-1.4 {an unknown scale is refused} -body {
    list [catch {reader::value 1.2x} message] $message
} -result {1 {'1.2x' has an unknown unit 'x'}}

test extract-1.5 {text that is no number is refused} -body {
    lmap text {abc 1.2.3 {} 0x10 Inf - e5} {catch {reader::value $text}}
} -result {1 1 1 1 1 1 1}

test extract-1.6 {a value past the range of a double is refused} -body {
    lmap text {1e-285f 1e-286f 1e285t 1e289t} {catch {reader::value $text}}
} -result {0 1 0 1}

# HAND-SUMMED FIXTURE
# Terms in fF, from buffer.spice (VSS and 0 are ground):
#   A          C0 0.0125 + C2 0.1034 + C5 0.32 (0.00032p) + C6 0 + C7 0.2107 = 0.6466
#   a_120_64#  C0 0.0125 + C1 0.025 (25a) + C4 0.0731 + C6 0 + C8 0.3352   = 0.4458
#   X          C1 0.025 + C3 0.15 (1.5e-16) + C5 0.32 + C9 0.41            = 0.905
#   VDD        C2 0.1034 + C3 0.15 + C4 0.0731 + C10 0.175                 = 0.5015
# With only 0 as ground, VSS also has a total:
#   VSS        C7 0.2107 + C8 0.3352 + C9 0.41 + C10 0.175                 = 1.1309

test extract-2.1 {per-net totals equal the hand sums} -body {
    near_all [reader::totals [reader::read [case buffer.spice]]] \
        {A 0.6466e-15 a_120_64# 0.4458e-15 X 0.905e-15 VDD 0.5015e-15}
} -result {}

test extract-2.2 {with only 0 as ground, VSS is totalled as well} -body {
    near_all [reader::totals [reader::read [case buffer.spice] -ground 0]] \
        {A 0.6466e-15 a_120_64# 0.4458e-15 X 0.905e-15 VDD 0.5015e-15 VSS 1.1309e-15}
} -result {}

test extract-2.3 {capacitors sorted into grounded and coupling} -body {
    set netlist [reader::read [case buffer.spice]]
    list [lmap capacitor [dict get $netlist grounded] {dict get $capacitor name}] \
        [lmap capacitor [dict get $netlist coupling] {dict get $capacitor name}]
} -result {{C7 C8 C9 C10} {C0 C1 C2 C3 C4 C5 C6}}

test extract-2.4 {cell, ports and nets} -body {
    set netlist [reader::read [case buffer.spice]]
    list [dict get $netlist cell] [dict get $netlist ports] [reader::nets $netlist]
} -result {buffer {A X VDD VSS} {A X VDD VSS a_120_64#}}

test extract-2.5 {devices keep terminals, sizes and fingers across continuation lines} -body {
    set netlist [reader::read [case buffer.spice]]
    lmap device [dict get $netlist devices] {
        set row [list [dict get $device name] [dict get $device model] [dict get $device terminals]]
        foreach key {w l nf ng ad as pd ps} {
            if {[dict exists $device $key]} {
                lappend row $key [dict get $device $key]
            }
        }
        set row
    }
} -result {{X0 sg13_lv_nmos {a_120_64# A VSS VSS} w 7.4e-7 l 1.3e-7 ad 1.628e-13 as 2.96e-13 pd 1.18e-6 ps 2.28e-6} {X1 sg13_lv_pmos {a_120_64# A VDD VDD} w 1.12e-6 l 1.3e-7 ad 2.464e-13 as 4.48e-13 pd 1.56e-6 ps 3.04e-6} {X2 sg13_lv_nmos {X a_120_64# VSS VSS} w 1.48e-6 l 1.3e-7 nf 2.0 ad 2.516e-13 as 4.144e-13 pd 2.16e-6 ps 3.32e-6} {X3 sg13_lv_pmos {X a_120_64# VDD VDD} w 2.24e-6 l 1.3e-7 ng 2.0 ad 3.808e-13 as 6.272e-13 pd 2.92e-6 ps 4.48e-6}}

test extract-2.6 {signoff's form reads to the same totals} -body {
    near_all [reader::totals [reader::read [case buffer_fingers.spice]]] \
        {A 0.6466e-15 mid 0.4458e-15 X 0.905e-15 VDD 0.5015e-15}
} -result {}

# BROKEN NETLISTS

test extract-3.1 {missing file} -body {
    read_fails absent.spice
} -match glob -result {1 {*absent.spice: netlist not found}}

test extract-3.2 {a capacitor without a net} -body {
    read_fails garbled_capacitor.spice
} -match glob -result {1 {*garbled_capacitor.spice line 16: C4 has 2 fields, not two nets and a value}}

test extract-3.3 {a line of no known element} -body {
    read_fails garbled_line.spice
} -match glob -result {1 {*garbled_line.spice line 15: cannot read '%% stray text'}}

test extract-3.4 {a capacitance with an unknown unit} -body {
    read_fails unknown_unit.spice
} -match glob -result {1 {*unknown_unit.spice line 22: C9: '0.41x' has an unknown unit 'x'}}

test extract-3.5 {a width with an unknown unit, on a continuation line} -body {
    read_fails unknown_unit_width.spice
} -match glob -result {1 {*unknown_unit_width.spice line 8: X3 w: '2.24q' has an unknown unit 'q'}}

test extract-3.6 {no .subckt at all} -body {
    read_fails empty.spice
} -match glob -result {1 {*empty.spice: no .subckt}}

test extract-3.7 {elements outside a .subckt} -body {
    read_fails no_subckt.spice
} -match glob -result {1 {*no_subckt.spice line 3: 'X0 * is outside a .subckt}}

test extract-3.8 {a .subckt with capacitors only} -body {
    read_fails no_device.spice
} -match glob -result {1 {*no_device.spice: .subckt buffer has no device}}

test extract-3.9 {a .subckt left open} -body {
    read_fails no_ends.spice
} -match glob -result {1 {*no_ends.spice: .subckt buffer has no .ends}}

test extract-3.10 {a continuation with nothing to continue} -body {
    read_fails orphan_continuation.spice
} -match glob -result {1 {*orphan_continuation.spice line 3: continuation line without a line to continue}}

test extract-3.11 {an instance of a subcircuit, whose parasitics would be missed} -body {
    read_fails hierarchical.spice
} -match glob -result {1 {*hierarchical.spice line 8: X9 is an instance of 'inverter_core', not a kit MOS device}}

test extract-3.12 {an element name used twice} -body {
    read_fails duplicate.spice
} -match glob -result {1 {*duplicate.spice line 20: C3 appears again (first on line 15)}}

test extract-3.13 {an unknown option} -body {
    read_fails buffer.spice -gnd VSS
} -result {1 {reader::read: unknown option '-gnd'}}

# NET CORRESPONDENCE AND DEVICES

test extract-4.1 {positional and schematic names correspond, parallel fingers merged} -body {
    set first [reader::read [case buffer.spice] -ground 0]
    set second [reader::read [case buffer_fingers.spice] -ground 0]
    set mapping [compare::correspond $first $second]
    list [lsort -stride 2 $mapping] [compare::devices $first $second $mapping]
} -result {{A A VDD VDD VSS VSS X X a_120_64# mid} {}}

test extract-4.2 {the same correspondence either way round} -body {
    set first [reader::read [case buffer_fingers.spice]]
    set second [reader::read [case buffer.spice]]
    set mapping [compare::correspond $first $second]
    list [dict get $mapping mid] [compare::devices $first $second $mapping]
} -result {a_120_64# {}}

test extract-4.3 {a width that differs is reported, in both orders} -body {
    set wide [reader::read [case buffer_wide.spice]]
    set narrow [reader::read [case buffer_fingers.spice]]
    list [compare::devices $wide $narrow [compare::correspond $wide $narrow]] \
        [compare::devices $narrow $wide [compare::correspond $narrow $wide]]
} -result {{{X1 has w 1.2e-6 against 1.12e-6 of X1}} {{X1 has w 1.12e-6 against 1.2e-6 of X1}}}

test extract-4.4 {nets that only the layout tells apart fail} -body {
    set first [reader::read [case twin.spice]]
    set second [reader::read [case twin_renamed.spice]]
    list [catch {compare::correspond $first $second} message] $message
} -match glob -result {1 {nets a_100_64#, a_580_64# of *twin.spice and n1, n2 of *twin_renamed.spice can't be told apart}}

test extract-4.5 {a net with no counterpart fails, in both orders} -body {
    set stub [reader::read [case buffer_stub.spice]]
    set plain [reader::read [case buffer_fingers.spice]]
    list [catch {compare::correspond $stub $plain} first] $first \
        [catch {compare::correspond $plain $stub} second] $second
} -match glob -result {1 {a_400_300# of *buffer_stub.spice has no counterpart} 1 {a_400_300# of *buffer_stub.spice has no counterpart}}

test extract-4.6 {different ports fail} -body {
    set first [reader::read [case buffer.spice]]
    set second [reader::read [case twin.spice]]
    list [catch {compare::correspond $first $second} message] $message
} -match glob -result {1 {ports differ: *buffer.spice has A X VDD VSS, *twin.spice has A VDD VSS}}

# CAPACITANCE LIMIT
# One capacitor between A and VSS, the second netlist being the reference.
proc one_capacitor {value} {
    dict create file f cell c ports {A VSS} ground 0 devices {} grounded {} \
        coupling [list [dict create name C0 nets {A VSS} value $value line 1]]
}

proc past_limit {value reference} {
    lindex [compare::capacitance [one_capacitor $value] [one_capacitor $reference] {A A VSS VSS}] 1
}

test extract-5.1 {20% of the reference is the limit, from above and below} -body {
    list [past_limit 1.19e-15 1e-15] [past_limit 1.21e-15 1e-15] \
        [past_limit 0.81e-15 1e-15] [past_limit 0.79e-15 1e-15]
} -result {{} {A VSS} {} {A VSS}}

test extract-5.2 {the reference is the second netlist} -body {
    list [past_limit 1e-15 1.21e-15] [past_limit 1e-15 0.79e-15]
} -result {{} {A VSS}}

test extract-5.3 {a total where the reference has none is past the limit} -body {
    list [past_limit 1e-18 0] [past_limit 0 0]
} -result {{A VSS} {}}

# MAGIC

test extract-6.1 {a missing GDS fails before Magic runs} -body {
    set directory [fresh_dir no-gds]
    list [catch {extract::magic [file join $directory absent.gds] dur_maj3_1 $directory} message] \
        $message [contents $directory]
} -match glob -result {1 {dur_maj3_1: no GDS */absent.gds} {}}

test extract-6.2 {a cell not in the GDS fails and leaves no netlist from an earlier run} -body {
    set directory [fresh_dir no-cell]
    close [open [file join $directory nosuch.spice] w]
    close [open [file join $directory nosuch.mag] w]
    list [catch {extract::magic [file join $root build gds dur_maj3_1.gds] nosuch $directory} message] \
        $message [contents $directory]
} -match glob -result {1 {nosuch: Error parsing *no cell nosuch in *dur_maj3_1.gds (transcript in *)} {nosuch.extract.out nosuch.extract.tcl}}

test extract-6.3 {magic not on PATH} -body {
    set directory [fresh_dir no-magic]
    set status [catch {
        exec env PATH=/nonexistent [info nameofexecutable] $script \
            [file join $root build gds dur_maj3_1.gds] dur_maj3_1 $directory
    } message]
    list $status $message
} -result {1 {extract: magic is not on PATH}}

test extract-6.4 {PDK_ROOT not set} -body {
    set directory [fresh_dir no-pdk]
    set status [catch {
        exec env -u PDK_ROOT [info nameofexecutable] $script \
            [file join $root build gds dur_maj3_1.gds] dur_maj3_1 $directory
    } message]
    list $status $message
} -result {1 {extract: PDK_ROOT is not set}}

test extract-6.5 {wrong argument count} -body {
    run_extract a b
} -result {2 {usage: tclsh extract/extract.tcl GDS CELL FOLDER ?PORT ...?}}

proc subcircuit_line {netlist} {
    set chan [open $netlist]
    set text [read $chan]
    close $chan
    lsearch -inline -regexp [split $text \n] {^\.subckt }
}

test extract-6.6 {without a port list the internal labels of dur_plat_1 come back as ports} -body {
    set run [extract::magic [file join $root build gds dur_plat_1.gds] dur_plat_1 [fresh_dir plat-labels]]
    subcircuit_line [dict get $run netlist]
} -result {.subckt dur_plat_1 sb s D P Q VDD VSS}

test extract-6.7 {with a port list only those ports are kept, in its order} -body {
    set run [extract::magic [file join $root build gds dur_plat_1.gds] dur_plat_1 [fresh_dir plat-ports] 120 \
        {Q P D VSS VDD}]
    subcircuit_line [dict get $run netlist]
} -result {.subckt dur_plat_1 Q P D VSS VDD}

test extract-6.8 {a port with no label in the layout fails} -body {
    set directory [fresh_dir plat-no-label]
    list [catch {extract::magic [file join $root build gds dur_plat_1.gds] dur_plat_1 $directory 120 \
        {D P Q QN VDD VSS}} message] $message
} -match glob -result {1 {dur_plat_1: *no label for port QN in dur_plat_1*}}

# DUR_MAJ3_1 AGAINST SIGNOFF
# Both files come from make; a missing one fails here rather than skipping.

test extract-7.1 {the command line extracts dur_maj3_1 and clears a stale .mag} -body {
    set gds [file join $root build gds dur_maj3_1.gds]
    if {![file isfile $gds]} {
        error "no $gds, run make first"
    }
    set directory [fresh_dir command-line]
    set chan [open [file join $directory dur_maj3_1.mag] w]
    puts $chan "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 4000 4000\n<< end >>"
    close $chan
    lassign [run_extract $gds dur_maj3_1 $directory] code output
    set netlist [reader::read [file join $directory dur_maj3_1.spice]]
    list $code $output [llength [dict get $netlist devices]] [contents $directory]
} -match regexp -result {^0 {extract: dur_maj3_1 \d+\.\d\d s CPU} 12 {dur_maj3_1.ext dur_maj3_1.extract.out dur_maj3_1.extract.tcl dur_maj3_1.spice}$}

test extract-7.2 {dur_maj3_1 from Magic against signoff's netlist} -body {
    set gds [file join $root build gds dur_maj3_1.gds]
    set reference [file join $root build extracted dur_maj3_1.spice]
    foreach path [list $gds $reference] {
        if {![file isfile $path]} {
            error "no $path, run make first"
        }
    }
    set run [extract::magic $gds dur_maj3_1 [fresh_dir maj3]]
    set result [compare::netlists [dict get $run netlist] $reference]
    set coupling [llength [dict get [reader::read [dict get $run netlist]] coupling]]
    list [expr {[dict get $run cpu] > 0}] [expr {$coupling > 0}] [dict size [dict get $result mapping]] \
        [dict get $result devices] [dict get $result past]
} -result {1 1 11 {} {}}

file delete -force $scratch
cleanupTests
