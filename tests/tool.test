package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer tool.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tool-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc outcome {script} {
    if {[catch {uplevel 1 $script} message details]} {
        return [list [dict get $details -errorcode] $message]
    }
    return $message
}

# RUNS

test tool-1.1 {a run returns its exit status and writes its log in the folder} -body {
    set run [tool::run $scratch {sh -c {echo written; exit 3}} first.txt 30]
    set chan [open [file join $scratch first.txt]]
    set text [read $chan]
    close $chan
    list [dict get $run status] [string trim $text] [file tail [dict get $run log]]
} -result {3 written first.txt}

test tool-1.2 {the CPU seconds of a busy child are counted} -body {
    set run [tool::run $scratch {sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done}} busy.txt 60]
    expr {[dict get $run cpu] > 0.05 && [dict get $run cpu] <= [dict get $run wall] + 0.05}
} -result 1

test tool-1.3 {a run past its watchdog is an error, never a status} -body {
    outcome {tool::run $scratch {sleep 20} slow.txt 1}
} -match glob -result {{TOOL WATCHDOG} {sleep in * passed its watchdog of 1 s}}

test tool-1.4 {a tool that is not on PATH is an error} -body {
    outcome {tool::run $scratch {no_such_tool_here} none.txt 10}
} -result {{TOOL MISSING} {no_such_tool_here is not on PATH}}

test tool-1.5 {a missing folder is an error} -body {
    outcome {tool::run [file join $scratch absent] {true} none.txt 10}
} -match glob -result {{TOOL FOLDER} {no folder *absent}}

test tool-1.6 {words with quotes and spaces reach the tool unchanged} -body {
    tool::run $scratch [list sh -c {printf '%s|' "$@"} sh "a b" "it's"] quoted.txt 10
    set chan [open [file join $scratch quoted.txt]]
    set text [read $chan]
    close $chan
    set text
} -result {a b|it's|}

# TIMES

test tool-2.1 {the children's line of bash's times is summed} -body {
    tool::child_seconds "0m0.010s 0m0.002s\n1m2.500s 0m0.250s"
} -result 62.75

test tool-2.2 {output without both lines of times is an error} -body {
    outcome {tool::child_seconds "0m0.010s 0m0.002s"}
} -match glob -result {{TOOL TIMES} {no CPU times in *}}

test tool-2.3 {garbled times are an error} -body {
    outcome {tool::child_seconds "0m0.010s 0m0.002s\n1m2.5 0m0.250s"}
} -match glob -result {{TOOL TIMES} {no CPU times in *}}

file delete -force $scratch
cleanupTests
