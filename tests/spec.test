package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases spec]
source [file join $root sizer spec.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spec-test-[pid]]
file delete -force $scratch
file mkdir $scratch

set committed {dur_maj3_1 dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1}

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

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# The limit is checked every few dozen commands, so the cases sit 1% either side.
proc long_file {name count last} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts -nonewline $chan [string repeat "set filler 0\n" $count]
    puts $chan $last
    close $chan
    return $path
}

proc namespaces {child namespace} {
    set found {}
    foreach inner [$child eval [list namespace children $namespace]] {
        lappend found $inner {*}[namespaces $child $inner]
    }
    return $found
}

# A plain safe interpreter with every safe command, for comparison.
proc plain_read {path name} {
    set child [interp create -safe]
    try {
        $child eval [slurp $path]
        $child eval [list set $name]
    } finally {
        interp delete $child
    }
}

# GOOD FILES

test spec-1.1 {a spec built with dict set is read} -body {
    spec::read_spec [case good.spec.tcl]
} -result {function {Y = !A} inputs A outputs Y grid {
    wn {0.52 0.74}
    wp {0.84 1.12}
} bounds {delay_ps 100 area_um2 5}}

test spec-1.2 {a point is read} -body {
    spec::read_point [case good.point.tcl]
} -result {wn 0.74 wp 1.12}

test spec-1.3 {a point built with list is read} -body {
    spec::read_point [case listed.point.tcl]
} -result {wn 0.74 wp 1.12 order ba}

test spec-1.4 {a spec holding every required key is read} -body {
    dict keys [spec::read_spec [case good.spec.tcl] {function inputs outputs grid}]
} -result {function inputs outputs grid bounds}

test spec-1.5 {a spec without a required key fails, whichever key is missing} -body {
    list [outcome {spec::read_spec [case good.spec.tcl] {function seed}}] \
        [outcome {spec::read_spec [case good.spec.tcl] {arcs function}}]
} -result [list "[case good.spec.tcl]: spec has no seed" "[case good.spec.tcl]: spec has no arcs"]

# The namespace commands are gone from the sandbox, so its namespaces are
# taken from a fresh safe interpreter.
test spec-1.6 {the sandbox keeps only the commands asked for} -body {
    set fresh [interp create -safe]
    set namespaces [namespaces $fresh ::]
    interp delete $fresh
    set child [spec::sandbox {set list dict}]
    set visible [lsort [$child invokehidden info commands]]
    set namespaced {}
    foreach namespace $namespaces {
        lappend namespaced {*}[$child invokehidden info commands ${namespace}::*]
    }
    interp delete $child
    set spared [lsort -unique [lmap command $namespaced {namespace qualifiers $command}]]
    list $visible $spared
} -result {{dict list set} {::tcl::dict ::tcl::info}}

# FILES THAT FAIL

test spec-2.1 {a missing file fails} -body {
    list [outcome {spec::read_spec [case absent.spec.tcl]}] \
        [outcome {spec::read_point [case absent.point.tcl]}]
} -result [list "[case absent.spec.tcl]: spec file not found" "[case absent.point.tcl]: point file not found"]

test spec-2.2 {a directory in place of the file fails} -body {
    outcome {spec::read_spec $cases}
} -result "$cases: spec file not found"

test spec-2.3 {a file that does not parse fails} -body {
    list [outcome {spec::read_spec [case garbled.spec.tcl]}] \
        [outcome {spec::read_point [case garbled.point.tcl]}]
} -result [list "[case garbled.spec.tcl]: missing close-brace" "[case garbled.point.tcl]: missing close-brace"]

test spec-2.4 {a script that fails as it runs fails} -body {
    list [outcome {spec::read_spec [case failing.spec.tcl]}] \
        [outcome {spec::read_point [case failing.point.tcl]}]
} -result [list "[case failing.spec.tcl]: key \"grid\" not known in dictionary" \
    "[case failing.point.tcl]: can't read \"wp\": no such variable"]

test spec-2.5 {a file that does not set its variable fails} -body {
    list [outcome {spec::read_spec [case no_spec.spec.tcl]}] \
        [outcome {spec::read_spec [case empty.spec.tcl]}] \
        [outcome {spec::read_point [case no_point.point.tcl]}]
} -result [list "[case no_spec.spec.tcl]: does not set spec" "[case empty.spec.tcl]: does not set spec" \
    "[case no_point.point.tcl]: does not set point"]

test spec-2.6 {an array fails} -body {
    list [outcome {spec::read_spec [case array.spec.tcl]}] \
        [outcome {spec::read_point [case array.point.tcl]}]
} -result [list "[case array.spec.tcl]: spec is not a plain variable" "[case array.point.tcl]: point is not a plain variable"]

test spec-2.7 {a value of odd length fails} -body {
    list [outcome {spec::read_spec [case odd.spec.tcl]}] \
        [outcome {spec::read_point [case odd.point.tcl]}]
} -result [list "[case odd.spec.tcl]: spec is not a dict of even length" "[case odd.point.tcl]: point is not a dict of even length"]

test spec-2.8 {a value that is no list fails} -body {
    outcome {spec::read_point [case garbled_value.point.tcl]}
} -result "[case garbled_value.point.tcl]: point is not a dict of even length"

test spec-2.9 {a repeated key fails} -body {
    list [outcome {spec::read_spec [case repeated.spec.tcl]}] \
        [outcome {spec::read_point [case repeated.point.tcl]}]
} -result [list "[case repeated.spec.tcl]: spec repeats the key seed" "[case repeated.point.tcl]: point repeats the key wn"]

test spec-2.10 {an endless loop fails at once} -body {
    list [outcome {spec::read_spec [case endless.spec.tcl]}] \
        [outcome {spec::read_point [case endless.point.tcl]}]
} -result [list "[case endless.spec.tcl]: invalid command name \"while\"" "[case endless.point.tcl]: invalid command name \"for\""]

test spec-2.11 {endless recursion fails at once} -body {
    list [outcome {spec::read_spec [case recursive.spec.tcl]}] \
        [outcome {spec::read_point [case recursive.point.tcl]}]
} -result [list "[case recursive.spec.tcl]: invalid command name \"proc\"" "[case recursive.point.tcl]: invalid command name \"apply\""]

test spec-2.12 {a bytecode loop through a namespaced command fails} -body {
    outcome {spec::read_spec [case assembled.spec.tcl]}
} -result "[case assembled.spec.tcl]: invalid command name \"::tcl::unsupported::assemble\""

test spec-2.13 {a spec that runs a program fails and writes nothing} -setup {
    set here [pwd]
    cd $scratch
} -body {
    list [outcome {spec::read_spec [case unsafe.spec.tcl]}] [file exists written_by_spec]
} -cleanup {
    cd $here
} -result [list "[case unsafe.spec.tcl]: invalid command name \"exec\"" 0]

test spec-2.14 {a point may not use dict} -body {
    outcome {spec::read_point [case dict.point.tcl]}
} -result "[case dict.point.tcl]: invalid command name \"dict\""

# COMMAND LIMIT

test spec-3.1 {files under the command limit are read} -body {
    set count [expr {$spec::command_limit * 99 / 100}]
    list [spec::read_spec [long_file under.spec.tcl $count {dict set spec seed 1}]] \
        [spec::read_point [long_file under.point.tcl $count {set point {wn 0.74}}]]
} -result {{seed 1} {wn 0.74}}

test spec-3.2 {files past the command limit fail} -body {
    set count [expr {$spec::command_limit * 101 / 100}]
    set spec_path [long_file past.spec.tcl $count {dict set spec seed 1}]
    set point_path [long_file past.point.tcl $count {set point {wn 0.74}}]
    list [outcome {spec::read_spec $spec_path}] [outcome {spec::read_point $point_path}]
} -result [list "[file join $scratch past.spec.tcl]: command count limit exceeded" \
    "[file join $scratch past.point.tcl]: command count limit exceeded"]

# COMMITTED CELLS

foreach cell $committed {
    set directory [file join $root cells $cell]

    test spec-4.$cell "$cell: the spec reads as in a plain safe interpreter" -body {
        set path [file join $directory spec.tcl]
        set spec [spec::read_spec $path]
        list [expr {[dict size $spec] > 0}] [string equal $spec [plain_read $path spec]]
    } -result {1 1}

    test spec-4.$cell.point "$cell: the point reads as in a plain safe interpreter" -body {
        set path [file join $directory chosen.tcl]
        set point [spec::read_point $path]
        list [expr {[dict size $point] > 0}] [string equal $point [plain_read $path point]]
    } -result {1 1}
}

file delete -force $scratch
cleanupTests
