package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loop]
set script [file join $root sizer loop.tcl]
set stand_in [file join $cases stand_in.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# A copy of the toy tree, so that every run writes its own log and choice.
proc toy_tree {name} {
    set tree [file join $::scratch $name]
    file delete -force $tree
    file mkdir $tree
    file copy [file join $::cases cells] $tree
    return $tree
}

# Runs the loop on the toy cell; returns {exit_code output}.
proc run_loop {tree args} {
    set status [catch {
        exec [info nameofexecutable] $::script -cell toy -root $tree -evaluator $::stand_in \
            -cache none -workers 2 {*}$args 2>@1
    } output details]
    if {!$status} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set code [dict get $details -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc last_line {text} {
    lindex [split [string trimright $text \n] \n] end
}

# GRID

test loop-1.1 {grid points run the first variable slowest} -body {
    loop::grid_points {a {1 2} b {x y}}
} -result {{a 1 b x} {a 1 b y} {a 2 b x} {a 2 b y}}

test loop-1.2 {a variable without values fails} -body {
    list [catch {loop::grid_points {a {1 2} b {}}} message] $message
} -result {1 {grid variable b has no value}}

test loop-1.3 {points are named from p0001} -body {
    list [loop::point_name 0] [loop::point_name 11]
} -result {p0001 p0012}

# SWEEP
# The toy figures: delay 12/a, energy a*b, area a+b, access 2 except 3 at
# a=3 b=2, and a=1 b=2 rejected. p0004 (6 ps, 4 fJ, 4 um2) is dominated by
# p0003 (6 ps, 2 fJ, 3 um2). p0006 is worse than p0005 in energy and area but
# has more access, so both stay. The products are 24, 36, 48 and 120.

test loop-2.1 {a sweep logs every point, keeps the front and writes the choice} -body {
    set tree [toy_tree sweep]
    lassign [run_loop $tree] code output
    set log [loop::read_log [file join $tree cells toy loop.log]]
    list $code [last_line $output] [dict keys [dict get $log points]] \
        [lmap name [dict keys [dict get $log points]] {dict get $log points $name verdict}] \
        [dict get $log front] [dict get $log chosen] \
        [lindex [split [slurp [file join $tree cells toy chosen.tcl]] \n] 1]
} -result {0 {loop: chose p0001 a 1 b 1} {p0001 p0002 p0003 p0004 p0005 p0006} {accepted rejected accepted accepted accepted accepted} {p0001 p0003 p0005 p0006} p0001 {set point {a 1 b 1}}}

test loop-2.2 {the log starts with the commit, the grid and the seed, and says what wrote it} -body {
    set tree [toy_tree header]
    run_loop $tree
    set lines [split [slurp [file join $tree cells toy loop.log]] \n]
    list [string match "# Written by sizer/loop.tcl*" [lindex $lines 0]] \
        [lindex [lindex $lines 1] 0] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5]
} -result {1 commit {mode sweep} {seed 1} {grid {a {1 2 3} b {1 2}}}}

test loop-2.3 {a rejected point keeps its reason in the log} -body {
    set tree [toy_tree reason]
    run_loop $tree
    dict get [loop::read_log [file join $tree cells toy loop.log]] points p0002 reason
} -result {delay_ps over its bound at ss}

test loop-2.4 {the run prints points done, the front's size and CPU seconds} -body {
    set tree [toy_tree printout]
    lassign [run_loop $tree] code output
    lsearch -inline -regexp [split $output \n] {points done}
} -result {loop: 6 of 6 points done, front of 4, 9.0 CPU seconds in 6 evaluations}

# NO CHOICE

test loop-3.1 {with no feasible point the run fails and chosen.tcl is left as it was} -body {
    set tree [toy_tree infeasible]
    set env(LOOP_REJECT_ALL) 1
    lassign [run_loop $tree] code output
    unset env(LOOP_REJECT_ALL)
    set log [loop::read_log [file join $tree cells toy loop.log]]
    list $code [last_line $output] [slurp [file join $tree cells toy chosen.tcl]] \
        [dict size [dict get $log points]] [dict get $log front] [dict get $log chosen]
} -match glob -result {1 {loop: no point of toy is feasible, so */chosen.tcl is left as it was} {set point {a 2 b 2}
} 6 {} {}}

test loop-3.2 {a tool error stops the run and leaves the log and the choice alone} -body {
    set tree [toy_tree crash]
    spill [file join $tree cells toy spec.tcl] \
        [string map {{b {1 2}} {b {1 crash}}} [slurp [file join $cases cells toy spec.tcl]]]
    lassign [run_loop $tree] code output
    list $code [string match "*stopped by a tool error*magic passed its watchdog*" $output] \
        [file exists [file join $tree cells toy loop.log]] [slurp [file join $tree cells toy chosen.tcl]]
} -result {1 1 0 {set point {a 2 b 2}
}}

test loop-3.3 {an evaluation that writes no record stops the run} -body {
    set tree [toy_tree no-record]
    set silent [file join $scratch silent.tcl]
    spill $silent "puts quiet\n"
    set status [catch {
        exec [info nameofexecutable] $script -cell toy -root $tree -evaluator $silent -cache none 2>@1
    } output]
    list $status [string match "*wrote no record*" $output]
} -result {1 1}

test loop-3.4 {an unknown mode and a bad worker count fail} -body {
    set tree [toy_tree options]
    list [lindex [run_loop $tree -mode random] 0] [last_line [lindex [run_loop $tree -mode random] 1]] \
        [last_line [lindex [run_loop $tree -workers 0] 1]]
} -result {1 {loop: mode random is not known (sweep)} {loop: -workers must be a whole number of at least 1}}

# LOG READER

test loop-4.1 {a missing log fails} -body {
    list [catch {loop::read_log [file join $scratch absent.log]} message] $message
} -match glob -result {1 {*absent.log: file not found}}

test loop-4.2 {an unknown line fails} -body {
    set tree [toy_tree garbled]
    run_loop $tree
    set path [file join $tree cells toy loop.log]
    spill $path "[slurp $path]mystery 1\n"
    list [catch {loop::read_log $path} message] $message
} -match glob -result {1 {*loop.log line 17: unknown line 'mystery'}}

test loop-4.3 {a verdict other than accepted or rejected fails} -body {
    set tree [toy_tree verdict]
    run_loop $tree
    set path [file join $tree cells toy loop.log]
    spill $path [string map {" rejected " " maybe "} [slurp $path]]
    list [catch {loop::read_log $path} message] $message
} -match glob -result {1 {*loop.log line 10: verdict 'maybe' is neither accepted nor rejected}}

test loop-4.4 {a log without its chosen line fails} -body {
    set tree [toy_tree no-chosen]
    run_loop $tree
    set path [file join $tree cells toy loop.log]
    set lines [split [string trimright [slurp $path] \n] \n]
    spill $path [join [lrange $lines 0 end-1] \n]\n
    list [catch {loop::read_log $path} message] $message
} -match glob -result {1 {*loop.log: no chosen line}}

# COMMITTED LOGS
# Each committed loop.log must hold its own front and choice, recomputed here
# from its point lines, and the committed chosen.tcl must be that choice.

proc committed_choice {cell} {
    set directory [file join $::root cells $cell]
    set log [loop::read_log [file join $directory loop.log]]
    set members {}
    dict for {name entry} [dict get $log points] {
        if {[dict get $entry verdict] eq "accepted"} {
            lappend members [loop::archive_point $name $entry]
        }
    }
    set front [pareto::front $members]
    set chosen [pareto::choose $front [dict get $log choice]]
    set point [spec::read_point [file join $directory chosen.tcl]]
    list [expr {[lmap member $front {dict get $member name}] eq [dict get $log front]}] \
        [expr {[dict get $chosen name] eq [dict get $log chosen]}] \
        [expr {[dict get $chosen point] eq $point}] \
        [dict size [dict get $log points]] [llength [loop::grid_points [dict get $log grid]]]
}

set number 0
foreach path [lsort [glob -nocomplain -directory [file join $root cells] */loop.log]] {
    set cell [file tail [file dirname $path]]
    test loop-5.[incr number] "$cell: the committed chosen.tcl is the choice rule over the front of its loop.log" -body {
        lassign [committed_choice $cell] front chosen point points grid
        list $front $chosen $point [expr {$points == $grid}]
    } -result {1 1 1 1}
}

file delete -force $scratch
cleanupTests
