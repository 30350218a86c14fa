source [file join [file dirname [file normalize [info script]]] tool.tcl]

namespace eval lvs {}

proc lvs::unread {message} {
    return -code error -errorcode {LVS UNREAD} $message
}

# READING THE REPORT

# netgen writes "Circuits match uniquely." as its final result even with
# property errors, so the whole report is searched for the other failures.
proc lvs::read {report} {
    if {![file isfile $report]} {
        unread "$report: no LVS report"
    }
    if {[catch {open $report r} chan]} {
        unread "$report: $chan"
    }
    set text [::read $chan]
    close $chan
    if {[string trim $text] eq {}} {
        unread "$report: empty LVS report"
    }

    set finals [regexp -all -inline -line {^Final result:([^\n]*)$} $text]
    if {[llength $finals] != 2} {
        unread "$report: [expr {[llength $finals] / 2}] final results, not one"
    }
    set final [string trim [lindex $finals 1]]
    if {$final eq {}} {
        unread "$report: the final result is empty"
    }

    set reasons {}
    if {$final ne "Circuits match uniquely."} {
        lappend reasons "final result: $final"
    }
    if {[regexp -line {^Netlists do not match} $text]} {
        lappend reasons "netlists do not match"
    }
    if {[regexp -line {^Number of (devices|nets): .*\*\*Mismatch\*\*} $text]} {
        lappend reasons "device or net counts differ"
    }
    set properties {}
    foreach {line name first second delta} [regexp -all -inline -line \
            {^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,%]+)%.*$} $text] {
        lappend properties [list $name $first $second $delta%]
    }
    if {[llength $properties]
        || [regexp -line {with property errors|^Property errors were found} $text]} {
        lappend reasons "property errors"
    }

    # A pin table row marked **Mismatch** or without a partner, outside the
    # device and net counts of the summary.
    set pins 0
    foreach line [split $text \n] {
        if {[regexp {failed pin matching|with port errors|\(no matching pin\)|\(no pin, node is } $line]
            || ([string match {*\*\*Mismatch\*\**} $line]
                && ![regexp {^Number of (devices|nets):} $line])} {
            set pins 1
        }
    }
    if {$pins} {
        lappend reasons "pin mismatch"
    }

    # A match needs the comparison and the top cell's pin list behind it.
    if {![llength $reasons]} {
        if {![regexp -line {^Netlists match uniquely\.[ \t\r]*$} $text]} {
            unread "$report: the final result is a match, but no netlist comparison says so"
        }
        set pinLists [regexp -all -inline -line {^Cell pin lists [^\n]*} $text]
        if {![string match "Cell pin lists are equivalent.*" [lindex $pinLists end]]} {
            unread "$report: the final result is a match, but the last pin list is not equivalent"
        }
    }

    dict create verdict [expr {[llength $reasons] ? "reject" : "pass"}] \
        final $final reasons $reasons properties $properties
}

# NETLISTS FOR NETGEN

# Magic writes each MOSFET as an X call of sg13_lv_nmos or sg13_lv_pmos, and
# the kit's setup names their pins by number (permute 1 3). The CDL's M lines
# would become netgen's own MOSFET class with named pins and never match, so
# every M line of both netlists is turned into an X call.
# netgen also reads the inline comment of Magic's "C41 a b 0.19f $ **FLOATING"
# as a model named $, so inline comments are cut.
proc lvs::for_netgen {source target} {
    set chan [open $source r]
    set text [::read $chan]
    close $chan
    set out [open $target w]
    puts $out "* Written by sizer/lvs.tcl from $source for netgen, M lines as X calls"
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^[Mm]} $line]} {
            set line X$line
        }
        regsub {\s+\$(\s.*)?$} $line {} line
        puts $out $line
    }
    close $out
}

# RUNNING NETGEN

proc lvs::run {layout cdl cell folder {watchdog 120}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        return -code error -errorcode {LVS KIT} "PDK_ROOT is not set"
    }
    set setup [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
    if {![file isfile $setup]} {
        return -code error -errorcode {LVS KIT} "no $setup"
    }
    foreach input [list $layout $cdl] {
        if {![file isfile $input]} {
            return -code error -errorcode {LVS INPUT} "no netlist $input"
        }
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set report [file join $folder $cell.lvs.rpt]
    file delete $report

    for_netgen $layout [file join $folder $cell.layout.spice]
    for_netgen $cdl [file join $folder $cell.schematic.spice]

    # Magic's coupling capacitors are kept in the layout netlist for the
    # loop's benches. The kit's setup leaves them in, so they are ignored here.
    set chan [open [file join $folder lvs.setup.tcl] w]
    puts $chan "# Written by sizer/lvs.tcl: the kit's setup, then the layout's capacitors ignored"
    puts $chan [list source $setup]
    puts $chan {ignore class "-circuit1 c"}
    close $chan

    set command [list netgen -batch lvs "$cell.layout.spice $cell" "$cell.schematic.spice $cell" \
        lvs.setup.tcl $cell.lvs.rpt]
    set result [tool::run $folder $command netgen.log $watchdog]

    if {![file isfile $report]} {
        unread "$report: netgen wrote no report (exit [dict get $result status], see [dict get $result log])"
    }

    # netgen reports an error in a setup file, ignores it and goes on.
    set chan [open [dict get $result log] r]
    set log [::read $chan]
    close $chan
    if {![string match "*Reading setup file lvs.setup.tcl*" $log]
        || [string match "*errors reading the setup file*" $log]} {
        return -code error -errorcode {LVS SETUP} \
            "netgen did not read the setup cleanly, see [dict get $result log]"
    }
    dict merge [read $report] [dict create report $report \
        cpu [dict get $result cpu] wall [dict get $result wall] log [dict get $result log]]
}

# COMMAND LINE

proc lvs::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh sizer/lvs.tcl LAYOUT_NETLIST CDL CELL FOLDER"
        exit 2
    }
    lassign $arguments layout cdl cell folder
    if {[catch {run $layout $cdl $cell $folder} result]} {
        puts stderr "lvs: $result"
        exit 2
    }
    if {[dict get $result verdict] eq "pass"} {
        puts "lvs: $cell matches"
    } else {
        puts "lvs: $cell rejected: [join [dict get $result reasons] {, }]"
        foreach property [dict get $result properties] {
            puts "lvs: $cell [join $property { }]"
        }
    }
    puts "lvs: $cell [format %.2f [dict get $result cpu]] s CPU"
    exit [expr {[dict get $result verdict] eq "pass" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lvs::main $argv
}
