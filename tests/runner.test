package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] runner-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

set header "package require tcltest\nnamespace import ::tcltest::*\n"
set pass_and_fail "${header}test fake-1 {passes} {set x 1} 1\ntest fake-2 {fails} {set x 1} 2\ncleanupTests\n"
set two_passes "${header}test fake-1 {passes} {set x 1} 1\ntest fake-2 {passes too} {set x 2} 2\ncleanupTests\n"

proc write_file {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Runs all.tcl over fake test files; returns {exit_code output}. A pending of
# "none" leaves the pending file out.
proc run_all {name files pending args} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    dict for {file text} $files {
        write_file [file join $directory $file] $text
    }
    set pendingFile [file join $directory pending]
    if {$pending ne "none"} {
        write_file $pendingFile $pending
    }
    set status [catch {
        exec [info nameofexecutable] $::runner -dir $directory -pending $pendingFile {*}$args 2>@1
    } output details]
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

# A killed process may stay a zombie until its new parent reaps it.
proc running {pid} {
    if {[catch {open /proc/$pid/stat r} chan]} {
        return 0
    }
    set state [lindex [read $chan] 2]
    close $chan
    expr {$state ne "Z"}
}

proc last_line {output} {
    lindex [split [string trimright $output \n] \n] end
}

# Returns {exit_code last_line lines_matching_pattern}.
proc outcome {result pattern} {
    lassign $result code output
    list $code [last_line $output] [lsearch -all -inline -glob [split $output \n] $pattern]
}

# PASSES AND FAILURES

test runner-1.1 {every test passing ends with the count and exit 0} -body {
    outcome [run_all clean [dict create fake.test $two_passes] "# nothing pending\n"] failed:*
} -result {0 {2 passed, 0 failed} {}}

test runner-1.2 {an unlisted failure fails the run} -body {
    outcome [run_all unlisted [dict create fake.test $pass_and_fail] ""] failed:*
} -result {1 {1 passed, 1 failed} {{failed: tests:fake:fake-2}}}

test runner-1.3 {a listed failure is printed and not counted} -body {
    outcome [run_all listed [dict create fake.test $pass_and_fail] \
        "tests:fake:fake-2   kept as a miss\n"] listed*
} -result {0 {1 passed, 0 failed} {{listed miss: tests:fake:fake-2   kept as a miss} {listed misses: 1}}}

test runner-1.4 {a listed test that passes fails the run} -body {
    outcome [run_all stale [dict create fake.test $two_passes] \
        "tests:fake:fake-1   fixed since\n"] failed:*
} -result {1 {1 passed, 1 failed} {{failed: tests:fake:fake-1 passes but is still listed in the pending list}}}

test runner-1.5 {an unlisted skip fails the run} -body {
    outcome [run_all skipped [dict create fake.test \
        "${header}test fake-1 {skipped} -constraints noSuchThing -body {set x 1} -result 1\ncleanupTests\n"] ""] failed:*
} -result {1 {0 passed, 1 failed} {{failed: tests:fake:fake-1 was skipped (noSuchThing)}}}

test runner-1.6 {a listed skip is a listed miss} -body {
    outcome [run_all listed-skip [dict create fake.test \
        "${header}test fake-1 {skipped} -constraints noSuchThing -body {set x 1} -result 1\ncleanupTests\n"] \
        "tests:fake:fake-1   needs a tool not installed\n"] listed*
} -result {0 {0 passed, 0 failed} {{listed miss: tests:fake:fake-1   needs a tool not installed} {listed misses: 1}}}

# BROKEN FILES

test runner-2.1 {a file that crashes fails, and its error is shown} -body {
    lassign [run_all crash [dict create fake.test "${header}test fake-1 {passes} {set x 1} 1\nerror boom\n"] ""] code output
    list $code [last_line $output] [string match "*failed: fake.test exited with status 1*boom*" $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-2.2 {a file that prints no summary fails} -body {
    outcome [run_all no-summary [dict create fake.test "${header}test fake-1 {passes} {set x 1} 1\n"] ""] failed:*
} -result {1 {1 passed, 1 failed} {{failed: fake.test printed 0 tcltest summaries, not one}}}

test runner-2.3 {a file that exits early fails and the next file still runs} -body {
    outcome [run_all early-exit [dict create \
        a.test "${header}test a-1 {passes} {set x 1} 1\nexit 0\ntest a-2 {never runs} {set x 1} 1\ncleanupTests\n" \
        b.test $two_passes] ""] failed:*
} -result {1 {3 passed, 1 failed} {{failed: a.test printed 0 tcltest summaries, not one}}}

test runner-2.4 {a file that exits non-zero after its summary fails} -body {
    outcome [run_all exit-status [dict create fake.test "${two_passes}exit 3\n"] ""] failed:*
} -result {1 {2 passed, 1 failed} {{failed: fake.test exited with status 3}}}

test runner-2.5 {a summary that disagrees with the test lines fails} -body {
    outcome [run_all forged [dict create fake.test \
        "${header}test fake-1 {prints a pass line} {puts {++++ fake-9 PASSED}; set x 1} 1\ncleanupTests\n"] ""] failed:*
} -match glob -result {1 {2 passed, 1 failed} {{failed: fake.test summary (Total 1 Passed 1 Skipped 0 Failed 0) does not match 2 passed*}}}

# The watchdog must take down what the file started, not only the file.
test runner-2.6 {a hung file is stopped with its children and fails} -body {
    set pidFile [file join $scratch sleeper.pid]
    file delete $pidFile
    set started [clock seconds]
    set result [outcome [run_all hang [dict create fake.test \
        "${header}test fake-1 {hangs} {set f \[open [list $pidFile] w\]; puts \$f \[exec sleep 300 &\]; close \$f; after 300000} {}\ncleanupTests\n"] \
        "" -timeout 2] failed:*]
    set chan [open $pidFile r]
    set sleeper [string trim [read $chan]]
    close $chan
    after 200
    list $result [expr {[clock seconds] - $started < 60}] [running $sleeper]
} -result {{1 {0 passed, 1 failed} {{failed: fake.test timed out after 2 s}}} 1 0}

test runner-2.7 {a folder without test files fails} -body {
    outcome [run_all empty [dict create] ""] failed:*
} -match glob -result {1 {0 passed, 1 failed} {{failed: no .test files matching *.test in *}}}

# PENDING LIST

test runner-3.1 {a listed key that names no test fails} -body {
    outcome [run_all no-test [dict create fake.test $two_passes] "tests:fake:fake-7   not written\n"] failed:*
} -result {1 {2 passed, 1 failed} {{failed: tests:fake:fake-7 is listed but fake.test reported no test fake-7}}}

test runner-3.2 {a listed key that names no file fails} -body {
    outcome [run_all no-file [dict create fake.test $two_passes] "tests:other:other-1   not written\n"] failed:*
} -result {1 {2 passed, 1 failed} {{failed: tests:other:other-1 is listed but there is no other.test}}}

test runner-3.3 {a missing pending list fails} -body {
    outcome [run_all no-pending [dict create fake.test $two_passes] none] failed:*
} -match glob -result {1 {2 passed, 1 failed} {{failed: */no-pending/pending: pending list not found}}}

test runner-3.4 {a row without a reason fails} -body {
    outcome [run_all no-reason [dict create fake.test $pass_and_fail] "# misses\ntests:fake:fake-2\n"] failed:*
} -match glob -result {1 {1 passed, 2 failed} {{failed: */pending line 2: cannot read 'tests:fake:fake-2'} {failed: tests:fake:fake-2}}}

test runner-3.5 {a key without a colon fails} -body {
    outcome [run_all no-colon [dict create fake.test $two_passes] "routed   not yet\n"] failed:*
} -match glob -result {1 {2 passed, 1 failed} {{failed: */pending line 1: cannot read 'routed   not yet'}}}

test runner-3.6 {a test key without its test name fails} -body {
    outcome [run_all short-key [dict create fake.test $two_passes] "tests:fake   not yet\n"] failed:*
} -match glob -result {1 {2 passed, 1 failed} {{failed: */pending line 1: tests:fake is not tests:FILE:TEST}}}

test runner-3.7 {a key listed twice fails} -body {
    outcome [run_all twice [dict create fake.test $pass_and_fail] \
        "tests:fake:fake-2   one\ntests:fake:fake-2   two\n"] failed:*
} -match glob -result {1 {1 passed, 1 failed} {{failed: */pending line 2: tests:fake:fake-2 is listed twice}}}

test runner-3.8 {rows for other checks are left alone} -body {
    outcome [run_all other-rows [dict create fake.test $two_passes] \
        "# SIGN-OFF\ndurable:routed   not routed\n\nlibrary:dur_pgen_2   not drawn\n"] failed:*
} -result {0 {2 passed, 0 failed} {}}

# OPTIONS

test runner-4.1 {an unknown option fails} -body {
    lassign [run_all option [dict create fake.test $two_passes] "" -verbose 1] code output
    list $code $output
} -result {2 {all.tcl: unknown option '-verbose'}}

test runner-4.2 {a timeout that is not a whole number fails} -body {
    lassign [run_all bad-timeout [dict create fake.test $two_passes] "" -timeout 1.5] code output
    list $code $output
} -result {2 {all.tcl: -timeout must be a whole number of seconds}}

test runner-4.3 {-match runs only the files it names} -body {
    outcome [run_all match [dict create fake.test $two_passes other.test $pass_and_fail] "" -match fake.test] failed:*
} -result {0 {2 passed, 0 failed} {}}

test runner-4.4 {-match still fails a failure in the file it names} -body {
    outcome [run_all match-fail [dict create fake.test $two_passes other.test $pass_and_fail] "" -match other.test] failed:*
} -match glob -result {1 {1 passed, 1 failed} {{failed: tests:other:fake-2}}}

test runner-4.5 {rows of files left out by -match are not judged, rows of no file still fail} -body {
    outcome [run_all match-rows [dict create fake.test $two_passes other.test $pass_and_fail] \
        "tests:other:fake-2   listed\ntests:gone:gone-1   listed\n" -match fake.test] failed:*
} -result {1 {2 passed, 1 failed} {{failed: tests:gone:gone-1 is listed but there is no gone.test}}}

test runner-4.6 {a -match that names no file fails} -body {
    outcome [run_all match-none [dict create fake.test $two_passes] "" -match nothing.test] failed:*
} -match glob -result {1 {0 passed, 1 failed} {{failed: no .test files matching nothing.test in *}}}

file delete -force $scratch
cleanupTests
