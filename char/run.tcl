set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

# POOL
# One ngspice session per cell and corner, at most the given number at once.
# Each session prints its own line; the pool adds the totals.

namespace eval pool {
    variable running 0
    variable failed {}
    variable queue {}
    variable finished 0
}

proc pool::start {cell corner} {
    variable running
    set script [file join $::here char.tcl]
    set chan [open |[list [info nameofexecutable] $script $cell $corner 2>@1] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list pool::collect $chan $cell $corner {}]
    incr running
}

proc pool::collect {chan cell corner text} {
    append text [read $chan]
    if {![eof $chan]} {
        fileevent $chan readable [list pool::collect $chan $cell $corner $text]
        return
    }
    variable running
    variable failed
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message]} {
        lappend failed "$cell $corner"
    }
    puts -nonewline $text
    flush stdout
    incr running -1
    next
}

proc pool::next {} {
    variable queue
    variable running
    variable workers
    while {$running < $workers && [llength $queue]} {
        set queue [lassign $queue job]
        start {*}$job
    }
    if {!$running && ![llength $queue]} {
        set ::pool::finished 1
    }
}

proc pool::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

set options [dict create -workers [pool::cores] -corners {tt ss}]
set cells {}
for {set at 0} {$at < [llength $argv]} {incr at} {
    set word [lindex $argv $at]
    if {[dict exists $options $word]} {
        dict set options $word [lindex $argv [incr at]]
    } elseif {[string match -* $word]} {
        puts stderr "usage: tclsh char/run.tcl ?-workers N? ?-corners {tt ss}? CELL ..."
        exit 2
    } else {
        lappend cells $word
    }
}
set pool::workers [dict get $options -workers]
if {![string is integer -strict $pool::workers] || $pool::workers < 1 || ![llength $cells]} {
    puts stderr "usage: tclsh char/run.tcl ?-workers N? ?-corners {tt ss}? CELL ..."
    exit 2
}

foreach cell $cells {
    foreach corner [dict get $options -corners] {
        lappend pool::queue [list $cell $corner]
    }
}
set sessions [llength $pool::queue]
set wall [clock milliseconds]
pool::next
vwait ::pool::finished
set wall [expr {([clock milliseconds] - $wall) / 1000.0}]

if {[llength $pool::failed]} {
    puts stderr "char: [llength $pool::failed] of $sessions sessions failed: [join $pool::failed {, }]"
    exit 1
}
set transients 0
set cpu 0
foreach cell $cells {
    foreach corner [dict get $options -corners] {
        set session [dict get [char::read_figures [file join $char::root build char $cell $corner figures.tcl]] session]
        incr transients [dict get $session transients]
        set cpu [expr {$cpu + [dict get $session cpu_seconds]}]
    }
}
puts [format "char: %d sessions, %d transients, %.3f s per transient, %.1f CPU minutes, %.1f s wall on %d workers" \
    $sessions $transients [expr {$cpu / max(1, $transients)}] [expr {$cpu / 60}] $wall $pool::workers]
