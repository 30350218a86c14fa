package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases synthesis]
source [file join $root views synthesis.tcl]

set scratch [file join /tmp synthesis-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc case {name} {
    file join $::cases $name
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# The build's Liberty files and the kit's of the same corner, which the
# platform lists beside ours.
proc ours {corner} {
    file join $::root build lib [dict get {tt durable_tt_1p20V_25C.lib ss durable_ss_1p08V_125C.lib} $corner]
}

proc kit {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        [dict get {tt sg13g2_stdcell_typ_1p20V_25C.lib ss sg13g2_stdcell_slow_1p08V_125C.lib} $corner]
}

# Whether each instance of our cells in the block is still in the netlist.
proc kept {netlist} {
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    lmap {cell name} {dur_pgen_2 pulse dur_cfgbit_1 copy dur_plat_1 hold dur_celem_1 both} {
        regexp -line "^\\s*$cell $name \\($" $text
    }
}

# OUR LIBERTY IN THE FLOW

test synthesis-1.1 {yosys takes a block through ORFS's synthesis with the kit's and our tt Liberty, with no warning or error} -body {
    set netlist [file join $scratch block_tt.v]
    list [synthesis::flow [kit tt] [list [ours tt]] [case block.v] block $netlist] [kept $netlist]
} -result {{} {1 1 1 1}}

test synthesis-1.2 {the same with the ss Liberty} -body {
    set netlist [file join $scratch block_ss.v]
    list [synthesis::flow [kit ss] [list [ours ss]] [case block.v] block $netlist] [kept $netlist]
} -result {{} {1 1 1 1}}

test synthesis-2.1 {yosys's plain read_liberty reads our tt Liberty with no warning or error} -body {
    synthesis::plain [ours tt]
} -result {}

test synthesis-2.2 {yosys's plain read_liberty reads our ss Liberty with no warning or error} -body {
    synthesis::plain [ours ss]
} -result {}

test synthesis-3.1 {OpenSTA reads our tt Liberty with no warning or error} -body {
    synthesis::opensta [ours tt]
} -result {}

test synthesis-3.2 {OpenSTA reads our ss Liberty with no warning or error} -body {
    synthesis::opensta [ours ss]
} -result {}

# A latch whose data pin also enables has its arc from that pin timed at
# zero by OpenSTA, so both arcs must stay combinational with a delay.
test synthesis-3.3 {OpenSTA times dur_celem_1's arcs from A and B in the mapped block as combinational} -body {
    set netlist [file join $scratch block_edges.v]
    set mapped [synthesis::flow [kit tt] [list [ours tt]] [case block.v] block $netlist]
    lassign [synthesis::sta [list [kit tt] [ours tt]] [list \
        "read_verilog $netlist" "link_design block" \
        "report_edges -from both/A" "report_edges -from both/B"]] status output
    set found {}
    foreach pin {A B} {
        set role [lindex [regexp -inline "$pin -> X \\S+" $output] 0]
        set delays [regexp -all -inline "\\m$pin -> X combinational\\n  \\^ -> \\^ (\[0-9.\]+):\[0-9.\]+\\n  v -> v (\[0-9.\]+)" $output]
        lappend found $role [expr {[llength $delays] == 3 && [lindex $delays 1] > 0 && [lindex $delays 2] > 0}]
    }
    list $mapped $status $found
} -result {{} 0 {{A -> X combinational} 1 {B -> X combinational} 1}}

# SMALL CASES

test synthesis-4.1 {a C-element written as a latch with its next state as function passes every reader} -body {
    list [synthesis::plain [case next_state.lib]] [synthesis::opensta [case next_state.lib]] \
        [synthesis::flow [kit tt] [list [case next_state.lib]] [case celem_top.v] celem_top]
} -result {{} {} {}}

test synthesis-4.2 {a statetable stops yosys's plain read_liberty} -body {
    synthesis::plain [case statetable.lib]
} -result {{ERROR: Can't resolve wire name IQ in case_celem.} {exit 1}}

test synthesis-4.3 {a statetable stops the flow} -body {
    synthesis::flow [kit tt] [list [case statetable.lib]] [case celem_top.v] celem_top
} -match glob -result {*IQ in case_celem.\} \{exit 1\}}

test synthesis-4.4 {OpenSTA's one warning on a latch whose data pin also enables fails} -body {
    synthesis::opensta [case shared_latch.lib]
} -result {{Warning 1121: cell synthesis_case/case_celem no latch enable found for A -> X.}}

test synthesis-4.5 {a missing file fails each reader} -body {
    set missing [case missing.lib]
    list [outcome {synthesis::plain $missing}] [outcome {synthesis::opensta $missing}] \
        [outcome {synthesis::flow [kit tt] [list $missing] [case celem_top.v] celem_top}]
} -match glob -result {*missing.lib: not found\} \{*missing.lib: not found\} \{*missing.lib: not found\}}

test synthesis-4.6 {a file cut off fails each reader} -body {
    set garbled [case garbled.lib]
    list [llength [synthesis::plain $garbled]] [llength [synthesis::opensta $garbled]] \
        [llength [synthesis::flow [kit tt] [list $garbled] [case celem_top.v] celem_top]]
} -match regexp -result {^[1-9]\d* [1-9]\d* [1-9]\d*$}

# COMPLAINTS AND RUNS

test synthesis-5.1 {a line naming a warning or an error is a complaint, and so is a non-zero exit} -body {
    list [synthesis::complaints [list 0 "read\nWarning: one\nABC: Error: two\ndone"]] \
        [synthesis::complaints {3 quiet}] [synthesis::complaints [list 0 "read_liberty\nmapped 5 cells"]]
} -result {{{Warning: one} {ABC: Error: two}} {{exit 3}} {}}

test synthesis-5.2 {a tool that is not installed fails} -body {
    synthesis::complaints [synthesis::run $scratch none.log no_such_tool]
} -result {{exit 127}}

test synthesis-5.3 {a run past its watchdog fails} -body {
    set synthesis::watchdog 1
    outcome {synthesis::run $scratch sleep.log sleep 3}
} -cleanup {
    set synthesis::watchdog 300
} -result {sleep ran past its watchdog of 1 s}

file delete -force $scratch
cleanupTests
