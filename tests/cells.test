package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer spec.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cells-test-[pid]]
file delete -force $scratch
file mkdir $scratch

set spec_keys {function inputs outputs state load_ff slew_ps bounds grid arcs choice evaluations seed}
set optional_keys {constraints pulse}  ;# sequential cells, pulse generators

# CHECKS

proc missing_files {directory files} {
    set missing {}
    foreach file $files {
        if {![file isfile [file join $directory $file]]} {
            lappend missing $file
        }
    }
    return $missing
}

proc key_problems {spec} {
    set problems {}
    foreach key $::spec_keys {
        if {![dict exists $spec $key]} {
            lappend problems "no $key"
        }
    }
    foreach key [dict keys $spec] {
        if {$key ni $::spec_keys && $key ni $::optional_keys} {
            lappend problems "unknown key $key"
        }
    }
    return $problems
}

proc grid_problems {spec point} {
    if {![dict exists $spec grid]} {
        return {{no grid}}
    }
    set grid [dict get $spec grid]
    if {![string is list $grid] || [llength $grid] % 2} {
        return {{grid is not a dict}}
    }
    set problems {}
    dict for {name values} $grid {
        if {![string is list $values] || [llength $values] == 0} {
            lappend problems "$name has no values"
        }
        if {![dict exists $point $name]} {
            lappend problems "$name is not chosen"
        }
    }
    foreach name [dict keys $point] {
        if {![dict exists $grid $name]} {
            lappend problems "$name is not on the grid"
        }
    }
    return $problems
}

proc same_value {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a == $b}]
    }
    string equal $a $b
}

proc off_grid {spec point} {
    set grid [dict get $spec grid]
    set off {}
    dict for {name value} $point {
        if {![dict exists $grid $name]} {
            continue
        }
        set found 0
        foreach candidate [dict get $grid $name] {
            if {[same_value $value $candidate]} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend off "$name=$value"
        }
    }
    return $off
}

# SCRATCH CELLS

set good_spec {
dict set spec function {X = A}
dict set spec inputs {A}
dict set spec outputs {X}
dict set spec state {}
dict set spec load_ff 10
dict set spec slew_ps 100
dict set spec bounds {delay_ps 100 energy_fj 10 area_um2 10}
dict set spec grid {
    wn {0.52 0.74}
    order {ab ba}
}
dict set spec arcs {{A X rise {}}}
dict set spec choice {delay_ps * energy_fj * area_um2}
dict set spec evaluations 4
dict set spec seed 1
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

proc scratch_spec {name text} {
    write_file [file join $::scratch $name spec.tcl] $text
}

# CHECKS ON SCRATCH CELLS

test cells-1.1 {a spec with every key and a point on its grid passes} -body {
    set spec [spec::read_spec [scratch_spec good $good_spec]]
    set point {wn 0.74 order ba}
    list [key_problems $spec] [grid_problems $spec $point] [off_grid $spec $point]
} -result {{} {} {}}

test cells-1.2 {a spec without one key fails} -body {
    key_problems [spec::read_spec [scratch_spec no-seed [string map {{dict set spec seed 1} {}} $good_spec]]]
} -result {{no seed}}

test cells-1.3 {a spec with a key of no meaning fails} -body {
    key_problems [spec::read_spec [scratch_spec extra "$good_spec\ndict set spec evaluation 4\n"]]
} -result {{unknown key evaluation}}

test cells-1.3.1 {an optional key such as constraints is accepted} -body {
    key_problems [spec::read_spec [scratch_spec optional "$good_spec\ndict set spec constraints {{D P fall setup}}\n"]]
} -result {}

test cells-1.4 {a spec file that does not run fails} -body {
    spec::read_spec [scratch_spec garbled "dict set spec grid \{wn \{0.52\}\n"]
} -returnCodes error -match glob -result {*garbled/spec.tcl: missing close-brace}

test cells-1.5 {a missing spec file fails} -body {
    spec::read_spec [file join $scratch absent spec.tcl]
} -returnCodes error -match glob -result {*absent/spec.tcl: spec file not found}

test cells-1.6 {an endless loop in a spec fails at once} -body {
    spec::read_spec [scratch_spec endless "$good_spec\nwhile 1 {}\n"]
} -returnCodes error -match glob -result {*endless/spec.tcl: invalid command name "while"}

test cells-1.7 {a spec past the command limit fails} -body {
    set filler [string repeat "set filler 0\n" [expr {$spec::command_limit * 101 / 100}]]
    spec::read_spec [scratch_spec long "$good_spec\n$filler"]
} -returnCodes error -match glob -result {*long/spec.tcl: command count limit exceeded}

test cells-1.7.1 {a spec that recurses without end fails} -body {
    spec::read_spec [scratch_spec recursive "$good_spec\nproc again {} {tailcall again}\nagain\n"]
} -returnCodes error -match glob -result {*recursive/spec.tcl: invalid command name "proc"}

test cells-1.8 {a chosen variable missing from the grid fails} -body {
    set spec [spec::read_spec [scratch_spec good $good_spec]]
    grid_problems $spec {wn 0.74 order ba nf 1}
} -result {{nf is not on the grid}}

test cells-1.9 {a grid variable missing from the point fails} -body {
    set spec [spec::read_spec [scratch_spec good $good_spec]]
    grid_problems $spec {wn 0.74}
} -result {{order is not chosen}}

test cells-1.10 {a grid of odd length fails} -body {
    grid_problems {grid {wn {0.52 0.74} order}} {wn 0.74 order ba}
} -result {{grid is not a dict}}

test cells-1.11 {a variable with no values fails} -body {
    grid_problems {grid {wn {} order {ab ba}}} {wn 0.74 order ba}
} -result {{wn has no values}}

test cells-1.12 {a value just off the grid fails, on either side} -body {
    set spec [spec::read_spec [scratch_spec good $good_spec]]
    list [off_grid $spec {wn 0.7400001 order ba}] [off_grid $spec {wn 0.7399999 order ba}]
} -result {wn=0.7400001 wn=0.7399999}

test cells-1.13 {a value written with another number of digits is on the grid} -body {
    set spec [spec::read_spec [scratch_spec good $good_spec]]
    off_grid $spec {wn 0.740 order ba}
} -result {}

test cells-1.14 {an order that is not an alternative fails} -body {
    set spec [spec::read_spec [scratch_spec good $good_spec]]
    off_grid $spec {wn 0.74 order abc}
} -result {order=abc}

test cells-1.15 {missing files are named} -body {
    set directory [file join $scratch dur_none_1]
    write_file [file join $directory spec.tcl] $good_spec
    missing_files $directory {dur_none_1.cdl spec.tcl layout.tcl loop.log}
} -result {dur_none_1.cdl layout.tcl loop.log}

test cells-1.16 {a spec that is not a dict fails} -body {
    spec::read_spec [scratch_spec odd "set spec {function}\n"]
} -returnCodes error -match glob -result {*odd/spec.tcl: spec is not a dict of even length}

test cells-1.17 {a spec held in an array fails} -body {
    spec::read_spec [scratch_spec array "set spec(grid) {wn 0.74}\n"]
} -returnCodes error -match glob -result {*array/spec.tcl: spec is not a plain variable}

test cells-1.18 {a spec file that sets no spec fails} -body {
    spec::read_spec [scratch_spec no-spec "set grid {wn 0.74}\n"]
} -returnCodes error -match glob -result {*no-spec/spec.tcl: does not set spec}

test cells-1.19 {a spec file that unsets spec fails} -body {
    spec::read_spec [scratch_spec unset "unset spec\n"]
} -returnCodes error -match glob -result {*unset/spec.tcl: invalid command name "unset"}

# REAL CELLS

set chosen [lsort [glob -nocomplain -directory [file join $root cells] */chosen.tcl]]

test cells-2.0 {cells with a chosen point exist} -body {
    expr {[llength $chosen] > 0}
} -result 1

foreach path $chosen {
    set directory [file dirname $path]
    set name [file tail $directory]

    test cells-2.$name "$name: the schematic, spec and floorplan sit beside chosen.tcl" -body {
        missing_files $directory [list $name.cdl spec.tcl layout.tcl]
    } -result {}

    test cells-3.$name "$name: the sizing loop's log sits beside chosen.tcl" -body {
        missing_files $directory loop.log
    } -result {}

    test cells-4.$name "$name: spec.tcl holds every key and no other" -body {
        key_problems [spec::read_spec [file join $directory spec.tcl]]
    } -result {}

    test cells-5.$name "$name: the grid names exactly the chosen variables" -body {
        grid_problems [spec::read_spec [file join $directory spec.tcl]] [spec::read_point $path]
    } -result {}

    test cells-6.$name "$name: every chosen value lies on the grid" -body {
        off_grid [spec::read_spec [file join $directory spec.tcl]] [spec::read_point $path]
    } -result {}
}

file delete -force $scratch
cleanupTests
