package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root sizer lvs.tcl]
set cases [file join $root tests cases lvs]
set layout [file join $root tests fixtures lvs dur_maj3_1.spice]

source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lvs-test-[pid]]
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

proc fresh_dir {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Returns {code errorcode message} of a call that must fail.
proc failure {args} {
    if {[catch {uplevel 1 $args} message options]} {
        return [list 1 [dict get $options -errorcode] $message]
    }
    list 0 {} $message
}

proc verdict {result} {
    list [dict get $result verdict] [dict get $result reasons] [dict get $result properties]
}

# Runs lvs.tcl in a fresh tclsh; returns {exit_code output}.
proc run_cli {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output details]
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

set pinFailure {{final result: Top level cell failed pin matching.} {pin mismatch}}

# CANNED REPORTS
# Each report is netgen's, from dur_maj3_1's layout netlist against an edited CDL.
set expected [dict create \
    clean     {pass {} {}} \
    reordered {pass {} {}} \
    within    {pass {} {}} \
    property  {reject {{property errors}} {{w 7.4e-07 8.4e-07 12.7%}}} \
    past      {reject {{property errors}} {{w 7.4e-07 7.48e-07 1.08%}}} \
    device    [list reject [list {final result: Top level cell failed pin matching.} \
                  {netlists do not match} {device or net counts differ} {pin mismatch}] {}] \
    swapped   [list reject $pinFailure {}] \
    port      [list reject $pinFailure {}]]

dict for {name result} $expected {
    test lvs-1.$name "$name.rpt gives its verdict" -body {
        verdict [lvs::read [case $name.rpt]]
    } -result $result
}

test lvs-1.final {the final result is returned as netgen wrote it} -body {
    lmap name {clean property swapped} {dict get [lvs::read [case $name.rpt]] final}
} -result {{Circuits match uniquely.} {Circuits match uniquely.} {Top level cell failed pin matching.}}

# Every marker rejects on its own, set into the clean report.
foreach {name line reason} {
    nomatch   {Netlists do not match.}                          {netlists do not match}
    count     {Number of devices: 12 **Mismatch**         |Number of devices: 11 **Mismatch**} {device or net counts differ}
    property  {Netlists match uniquely with property errors.}   {property errors}
    found     {Property errors were found.}                     {property errors}
    ports     {Netlists match uniquely with port errors.}       {pin mismatch}
    nopin     {VSS                                        |(no pin, node is VSS)} {pin mismatch}
    unmatched {(no matching pin)                          |drain} {pin mismatch}
    pinmark   {A                                          |B **Mismatch**} {pin mismatch}
} {
    test lvs-2.$name "'$line' in a clean report rejects" -body {
        set path [file join $scratch marker-$name.rpt]
        write_file $path [string map [list "\nFinal result:" "\n$line\nFinal result:"] [slurp [case clean.rpt]]]
        verdict [lvs::read $path]
    } -result [list reject [list $reason] {}]
}

test lvs-2.final {a final result other than a unique match rejects} -body {
    set path [file join $scratch correct.rpt]
    write_file $path [string map {"Final result: Circuits match uniquely." "Final result: Circuits match correctly."} \
        [slurp [case clean.rpt]]]
    verdict [lvs::read $path]
} -result {reject {{final result: Circuits match correctly.}} {}}

# UNREADABLE REPORTS

foreach {name message} {
    empty.rpt     {*empty.rpt: empty LVS report}
    missing.rpt   {*missing.rpt: no LVS report}
    truncated.rpt {*truncated.rpt: 0 final results, not one}
    doubled.rpt   {*doubled.rpt: 2 final results, not one}
} {
    test lvs-3.$name "$name stops with an error" -body {
        failure lvs::read [case $name]
    } -match glob -result [list 1 {LVS UNREAD} $message]
}

test lvs-3.blank {a report of blank lines stops with an error} -body {
    set path [file join $scratch blank.rpt]
    write_file $path "\n  \n\n"
    failure lvs::read $path
} -match glob -result {1 {LVS UNREAD} {*blank.rpt: empty LVS report}}

test lvs-3.emptyfinal {an empty final result stops with an error} -body {
    set path [file join $scratch emptyfinal.rpt]
    write_file $path [string map {"Final result: Circuits match uniquely." "Final result: "} [slurp [case clean.rpt]]]
    failure lvs::read $path
} -match glob -result {1 {LVS UNREAD} {*emptyfinal.rpt: the final result is empty}}

test lvs-3.bare {a final result without the comparison behind it stops with an error} -body {
    set path [file join $scratch bare.rpt]
    write_file $path "\nFinal result: Circuits match uniquely.\n"
    failure lvs::read $path
} -match glob -result {1 {LVS UNREAD} {*bare.rpt: the final result is a match, but no netlist comparison says so}}

test lvs-3.nopins {a match without the top cell's pin list stops with an error} -body {
    set path [file join $scratch nopins.rpt]
    set text [slurp [case clean.rpt]]
    set last [string last "Cell pin lists are equivalent." $text]
    write_file $path [string replace $text $last [expr {$last + 29}] "Cell pin lists were not read."]
    failure lvs::read $path
} -match glob -result {1 {LVS UNREAD} {*nopins.rpt: the final result is a match, but the last pin list is not equivalent}}

test lvs-3.unreadable {a folder in place of the report stops with an error} -body {
    failure lvs::read [fresh_dir folder.rpt]
} -match glob -result {1 {LVS UNREAD} {*folder.rpt: no LVS report}}

# NETLISTS FOR NETGEN

test lvs-4.1 {M lines become X calls and inline comments are cut} -body {
    set source [file join $scratch source.spice]
    write_file $source "* title\n.subckt inv A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=wn\n+ l=0.13u\nmp1 Y A VDD VDD sg13_lv_pmos\nX2 Y A VDD VDD sg13_lv_pmos w=1u\nC41 a_5# VSS 0.19f \$ **FLOATING\nC42 a\$1 VSS 0.2f\n.ends\n"
    set target [file join $scratch target.spice]
    lvs::for_netgen $source $target
    lrange [split [slurp $target] \n] 1 end
} -result {{* title} {.subckt inv A Y VDD VSS} {XMN1 Y A VSS VSS sg13_lv_nmos w=wn} {+ l=0.13u} {Xmp1 Y A VDD VDD sg13_lv_pmos} {X2 Y A VDD VDD sg13_lv_pmos w=1u} {C41 a_5# VSS 0.19f} {C42 a$1 VSS 0.2f} .ends {}}

# RUNS OF NETGEN

# netgen takes well under a second, so every canned report is checked against a fresh run.
dict for {name result} $expected {
    test lvs-5.$name "$name.cdl against the layout netlist gives its canned verdict" -body {
        verdict [lvs::run $layout [case $name.cdl] dur_maj3_1 [fresh_dir run-$name]]
    } -result $result
}

test lvs-5.files {a run leaves its netlists, setup, report and log in its folder} -body {
    set folder [fresh_dir files]
    set result [lvs::run $layout [case clean.cdl] dur_maj3_1 $folder]
    list [lsort [glob -tails -directory $folder *]] [file tail [dict get $result report]] \
        [string is double -strict [dict get $result cpu]] [string is double -strict [dict get $result wall]]
} -result {{dur_maj3_1.layout.spice dur_maj3_1.lvs.rpt dur_maj3_1.schematic.spice lvs.setup.tcl netgen.log} dur_maj3_1.lvs.rpt 1 1}

test lvs-5.nocell {a cell missing from the layout netlist stops with an error} -body {
    failure lvs::run $layout [case clean.cdl] dur_maj3_2 [fresh_dir nocell]
} -match glob -result {1 {LVS UNREAD} {*dur_maj3_2.lvs.rpt: netgen wrote no report (exit 0, see *netgen.log)}}

test lvs-5.stale {a report of an earlier run in the folder is not read} -body {
    set folder [fresh_dir stale]
    file copy [case clean.rpt] [file join $folder dur_maj3_2.lvs.rpt]
    failure lvs::run $layout [case clean.cdl] dur_maj3_2 $folder
} -match glob -result {1 {LVS UNREAD} {*netgen wrote no report*}}

test lvs-5.input {a missing netlist stops before the run} -body {
    failure lvs::run [file join $scratch absent.spice] [case clean.cdl] dur_maj3_1 [fresh_dir input]
} -match glob -result {1 {LVS INPUT} {no netlist *absent.spice}}

test lvs-5.kit {a kit without the netgen setup stops before the run} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [fresh_dir empty_kit]
} -body {
    failure lvs::run $layout [case clean.cdl] dur_maj3_1 [fresh_dir kit]
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 {LVS KIT} {no */empty_kit/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl}}

test lvs-5.setup {a setup that netgen reads with errors stops the run} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [fresh_dir broken_kit]
    write_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl] \
        "permute default\nno_such_command\n"
} -body {
    failure lvs::run $layout [case clean.cdl] dur_maj3_1 [fresh_dir setup]
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 {LVS SETUP} {netgen did not read the setup cleanly, see *netgen.log}}

# COMMAND LINE

test lvs-6.1 {wrong argument count} -body {
    run_cli one two three
} -result {2 {usage: tclsh sizer/lvs.tcl LAYOUT_NETLIST CDL CELL FOLDER}}

test lvs-6.2 {a match prints the verdict and CPU time and exits 0} -body {
    lassign [run_cli $layout [case clean.cdl] dur_maj3_1 [fresh_dir cli_clean]] code output
    list $code [regexp {^lvs: dur_maj3_1 matches\nlvs: dur_maj3_1 \d+\.\d\d s CPU$} $output] $output
} -match glob -result {0 1 *}

test lvs-6.3 {a property error prints the device property and exits 1} -body {
    lassign [run_cli $layout [case property.cdl] dur_maj3_1 [fresh_dir cli_property]] code output
    list $code [regexp {^lvs: dur_maj3_1 rejected: property errors\nlvs: dur_maj3_1 w 7.4e-07 8.4e-07 12.7%\nlvs: dur_maj3_1 \d+\.\d\d s CPU$} $output] $output
} -match glob -result {1 1 *}

test lvs-6.4 {a run without a report exits 2} -body {
    run_cli $layout [case clean.cdl] dur_maj3_2 [fresh_dir cli_nocell]
} -match glob -result {2 {lvs: *dur_maj3_2.lvs.rpt: netgen wrote no report*}}

# MAGIC EXTRACTION OF THE BUILT CELL

test lvs-7.1 {dur_maj3_1 extracted by Magic matches its built CDL} -body {
    set gds [file join $root build gds dur_maj3_1.gds]
    set cdl [file join $root build cdl dur_maj3_1.cdl]
    foreach path [list $gds $cdl] {
        if {![file isfile $path]} {
            error "$path is missing: build the cells first"
        }
    }
    source [file join $root extract extract.tcl]
    set extracted [extract::magic $gds dur_maj3_1 [fresh_dir extract]]
    verdict [lvs::run [dict get $extracted netlist] $cdl dur_maj3_1 [fresh_dir live]]
} -result {pass {} {}}

proc schematic_ports {cdl cell} {
    set chan [open $cdl]
    set text [read $chan]
    close $chan
    set line [lsearch -inline -regexp -nocase [split $text \n] "^\\.subckt $cell "]
    if {$line eq {}} {
        error "$cdl has no subcircuit $cell"
    }
    lrange $line 2 end
}

set number 1
foreach cell {dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1} {
    test lvs-7.[incr number] "$cell extracted by Magic with the schematic's ports matches its built CDL" -body {
        set gds [file join $root build gds $cell.gds]
        set cdl [file join $root build cdl $cell.cdl]
        foreach path [list $gds $cdl] {
            if {![file isfile $path]} {
                error "$path is missing: build the cells first"
            }
        }
        source [file join $root extract extract.tcl]
        set extracted [extract::magic $gds $cell [fresh_dir extract-$cell] 120 [schematic_ports $cdl $cell]]
        verdict [lvs::run [dict get $extracted netlist] $cdl $cell [fresh_dir live-$cell]]
    } -result {pass {} {}}
}

file delete -force $scratch
cleanupTests
