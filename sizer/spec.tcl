namespace eval spec {
    variable command_limit 100000
}

# SANDBOX

proc spec::walk_commands {child namespace} {
    set commands [$child eval [list info commands ${namespace}::*]]
    foreach inner [$child eval [list namespace children $namespace]] {
        lappend commands {*}[walk_commands $child $inner]
    }
    return $commands
}

# Only the commands in keep stay callable. The command limit alone misses a
# compiled loop with an empty body (while 1 {}), which counts no commands, and
# namespaced commands such as ::tcl::unsupported::assemble reach past a hidden
# global, so every other command is hidden or removed.
proc spec::sandbox {keep} {
    variable command_limit
    set child [interp create -safe]

    # the hidden info ensemble still needs ::tcl::info
    set spared {::tcl::info}
    foreach command $keep {
        if {[$child eval [list namespace ensemble exists $command]]} {
            lappend spared [$child eval [list namespace ensemble configure $command -namespace]]
        }
    }

    set namespaced [walk_commands $child ::tcl]
    foreach namespace [$child eval {namespace children ::}] {
        if {$namespace ne "::tcl"} {
            $child eval [list namespace delete $namespace]
        }
    }
    foreach command $namespaced {
        if {[namespace qualifiers $command] ni $spared} {
            $child eval [list rename $command {}]
        }
    }
    foreach command [$child eval {info commands}] {
        if {$command ni $keep} {
            $child hide $command
        }
    }
    interp limit $child command -value [expr {[$child invokehidden info cmdcount] + $command_limit}]
    return $child
}

# READING

# Runs the file in a sandbox and returns the dict it leaves in the variable name.
proc spec::read_dict {path name keep} {
    if {![file isfile $path]} {
        error "$path: $name file not found"
    }
    set chan [open $path r]
    set script [read $chan]
    close $chan

    set child [sandbox $keep]
    try {
        if {[catch {$child eval $script} message]} {
            error "$path: $message"
        }
        if {![$child invokehidden info exists $name]} {
            error "$path: does not set $name"
        }
        if {[catch {$child eval [list set $name]} value]} {
            error "$path: $name is not a plain variable"
        }
    } finally {
        interp delete $child
    }

    if {![string is list $value] || [llength $value] % 2} {
        error "$path: $name is not a dict of even length"
    }
    set seen {}
    foreach {key -} $value {
        if {[dict exists $seen $key]} {
            error "$path: $name repeats the key $key"
        }
        dict set seen $key {}
    }
    return $value
}

proc spec::read_spec {path {required {}}} {
    set spec [read_dict $path spec {set list dict}]
    foreach key $required {
        if {![dict exists $spec $key]} {
            error "$path: spec has no $key"
        }
    }
    return $spec
}

proc spec::read_point {path} {
    read_dict $path point {set list}
}
