set here [file dirname [file normalize [info script]]]

# OPTIONS
set options [dict create \
    -dir $here \
    -pending [file join [file dirname $here] signoff pending] \
    -match *.test \
    -timeout 600]
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh tests/all.tcl ?-dir DIR? ?-pending FILE? ?-match GLOB? ?-timeout SECONDS?"
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "all.tcl: unknown option '$option'"
        exit 2
    }
    dict set options $option $value
}
if {![string is integer -strict [dict get $options -timeout]] || [dict get $options -timeout] <= 0} {
    puts stderr "all.tcl: -timeout must be a whole number of seconds"
    exit 2
}

set passed 0
set failures {}

proc fail {message {detail {}}} {
    lappend ::failures $message
    puts "failed: $message"
    set detail [string trim $detail \n]
    if {[string trim $detail] ne {}} {
        foreach line [split [string trimright $detail] \n] {
            puts "    $line"
        }
    }
}

# PENDING LIST
# Every row must parse, including the rows for checks other than tests.
proc read_pending {path} {
    set listed {}
    if {![file isfile $path]} {
        fail "$path: pending list not found"
        return $listed
    }
    set chan [open $path r]
    set number 0
    while {[gets $chan line] >= 0} {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+:\S*)\s+(\S.*)$} $line -> key reason]} {
            fail "$path line $number: cannot read '$line'"
            continue
        }
        if {![string match tests:* $key]} {
            continue
        }
        if {![regexp {^tests:([^:]+):(.+)$} $key -> file test]} {
            fail "$path line $number: $key is not tests:FILE:TEST"
            continue
        }
        if {[dict exists $listed $key]} {
            fail "$path line $number: $key is listed twice"
            continue
        }
        dict set listed $key [list $file $test [string trim $reason]]
    }
    close $chan
    return $listed
}

# RUNNING ONE FILE

proc collect {chan} {
    append ::output [read $chan]
    if {[eof $chan]} {
        fileevent $chan readable {}
        set ::finished eof
    }
}

# Each file runs in its own session, so a hung file can be killed with every
# process it started. The watchdog only guards against a hang and always fails.
proc run_file {path limit} {
    close [file tempfile errorFile]
    set ::env(TCLTEST_OPTIONS) {-verbose {pass skip body error}}
    set command [list setsid [info nameofexecutable] $path < /dev/null 2> $errorFile]
    if {[catch {open |$command r} chan]} {
        file delete $errorFile
        return [list "could not start: $chan" {} {}]
    }
    set group [pid $chan]
    fconfigure $chan -blocking 0
    set ::output {}
    set ::finished {}
    fileevent $chan readable [list collect $chan]
    set timer [after [expr {$limit * 1000}] {set ::finished timeout}]
    vwait ::finished
    after cancel $timer

    set status 0
    if {$::finished eq "timeout"} {
        catch {exec kill -KILL -- -$group}
        catch {close $chan}
        set status "timed out after $limit s"
    } else {
        fconfigure $chan -blocking 1
        if {[catch {close $chan} message details]} {
            set code [dict get $details -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS {set status "exited with status [lindex $code 2]"}
                CHILDKILLED {set status "killed by [lindex $code 2]"}
                default {set status "could not run: $message"}
            }
        }
    }

    set chan [open $errorFile r]
    set errors [read $chan]
    close $chan
    file delete $errorFile
    list $status $::output $errors
}

# tcltest prints one line per test at this verbosity, and the counts must
# agree with its own summary line or the output is not trusted.
proc parse_output {file output} {
    set results {}
    set details {}
    set block {}
    set summaries {}
    set counts [dict create pass 0 skip 0 fail 0]
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend results $name pass
            dict incr counts pass
            set block {}
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name reason]} {
            lappend results $name [list skip $reason]
            dict incr counts skip
            set block {}
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend results $name fail
            dict set details $name [join $block \n]
            dict incr counts fail
            set block {}
        } elseif {[string first "$file:\t" $line] == 0
                  && [regexp {^\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                         [string range $line [string length $file:] end] -> total pass skip failed]} {
            lappend summaries [list $total $pass $skip $failed]
        } else {
            lappend block $line
        }
    }

    if {[llength $summaries] != 1} {
        return [list "printed [llength $summaries] tcltest summaries, not one" $results $details]
    }
    lassign [lindex $summaries 0] total pass skip failed
    if {$pass != [dict get $counts pass] || $skip != [dict get $counts skip]
        || $failed != [dict get $counts fail] || $total != $pass + $skip + $failed} {
        return [list "summary (Total $total Passed $pass Skipped $skip Failed $failed) does not match\
            [dict get $counts pass] passed, [dict get $counts skip] skipped and\
            [dict get $counts fail] failed test lines" $results $details]
    }
    list {} $results $details
}

# RUN

if {[auto_execok setsid] eq {}} {
    fail "setsid is not on PATH, so a hung test file could not be stopped"
    puts "$passed passed, [llength $failures] failed"
    exit 1
}

set listed [read_pending [dict get $options -pending]]
set every [lsort [glob -nocomplain -directory [dict get $options -dir] *.test]]
set files [lmap path $every {
    if {![string match [dict get $options -match] [file tail $path]]} continue
    set path
}]
if {![llength $files]} {
    fail "no .test files matching [dict get $options -match] in [dict get $options -dir]"
}

set seen {}
set misses 0
foreach path $files {
    set file [file tail $path]
    set stem [file rootname $file]
    lassign [run_file $path [dict get $options -timeout]] status output errors
    lassign [parse_output $file $output] problem results details

    set counts [dict create pass 0 fail 0 listed 0]
    foreach {name result} $results {
        set key tests:$stem:$name
        dict set seen $key $result
        set isListed [dict exists $listed $key]
        switch -- [lindex $result 0] {
            pass {
                if {$isListed} {
                    fail "$key passes but is still listed in the pending list"
                    dict incr counts fail
                } else {
                    incr passed
                    dict incr counts pass
                }
            }
            skip - fail {
                if {$isListed} {
                    puts "listed miss: $key   [lindex [dict get $listed $key] 2]"
                    incr misses
                    dict incr counts listed
                } elseif {[lindex $result 0] eq "skip"} {
                    fail "$key was skipped ([lindex $result 1])"
                    dict incr counts fail
                } else {
                    fail $key [dict get $details $name]
                    dict incr counts fail
                }
            }
        }
    }

    if {$status ne "0"} {
        fail "$file $status" [join [lrange [split [string trimright $errors] \n] end-19 end] \n]
        dict incr counts fail
    } elseif {$problem ne {}} {
        fail "$file $problem" [join [lrange [split [string trimright $errors] \n] end-19 end] \n]
        dict incr counts fail
    }
    puts "$file: [dict get $counts pass] passed, [dict get $counts fail] failed,\
        [dict get $counts listed] listed"
}

# Listed keys that named no test that ran are stale rows. Rows of files
# left out by -match are not judged.
set stems [lmap path $every {file rootname [file tail $path]}]
set chosen [lmap path $files {file rootname [file tail $path]}]
dict for {key entry} $listed {
    lassign $entry stem test
    if {[dict exists $seen $key]} {
        continue
    }
    if {$stem in $stems && $stem ni $chosen} {
        continue
    }
    if {$stem ni $stems} {
        fail "$key is listed but there is no $stem.test"
    } else {
        fail "$key is listed but $stem.test reported no test $test"
    }
}

if {$misses} {
    puts "listed misses: $misses"
}
puts "$passed passed, [llength $failures] failed"
exit [expr {[llength $failures] > 0}]
