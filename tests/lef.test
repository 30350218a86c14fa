package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set writer [file join $root views lef.tcl]
set cases [file join $root tests cases lef]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lef-test-[pid]]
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

proc python {} {
    expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne {} ? $::env(PYTHON_EXE) : "python3"}
}

# A missing Python or klayout module fails the test that needs it, with the tool named.
proc need_klayout {} {
    set python [python]
    if {[auto_execok $python] eq {}} {
        error "cannot run, missing: Python $python (set PYTHON_EXE)"
    }
    if {[catch {exec $python -c "import klayout.db"} message]} {
        error "cannot run, missing: the klayout module in $python ($message)"
    }
}

# Draws one of draw_case.py's cells into the scratch folder; returns its path.
proc gds {name} {
    need_klayout
    set path [file join $::scratch $name.gds]
    if {![file isfile $path]} {
        exec [python] [case draw_case.py] $name $path
    }
    return $path
}

# Variables set here reach the writer's environment only.
set extra_environment {}
proc environment {} {
    if {![llength $::extra_environment]} {
        return {}
    }
    list env {*}$::extra_environment
}

# Runs the writer in a fresh tclsh; returns {exit_code stderr}. A run past
# the watchdog comes back with timeout's status 124.
proc run_lef {args} {
    set status [catch {exec timeout 60 {*}[environment] [info nameofexecutable] $::writer {*}$args} output details]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $details -errorcode]
    regsub {\n?child process exited abnormally$} $output {} output
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

# Writes cell t of a drawn case with a ports file; returns {exit_code stderr lef_or_empty}.
proc write_case {name {ports two_pins.ports}} {
    set out [file join $::scratch $name.lef]
    file delete -force $out
    lassign [run_lef -gds [gds $name] -ports [case $ports] -out $out t] code message
    set text [expr {[file isfile $out] ? [slurp $out] : {}}]
    list $code $message $text
}

# A refusal leaves no LEF behind, so it is reported as {code message}.
proc refused {name {ports two_pins.ports}} {
    lassign [write_case $name $ports] code message text
    if {$text ne {}} {
        return "wrote a LEF: $text"
    }
    list $code $message
}

# Rectangles of one PIN as a list of um quadruples.
proc pin_rects {text name} {
    set inside 0
    set rects {}
    foreach line [split $text \n] {
        if {[regexp "^  PIN $name\$" $line]} {
            set inside 1
        } elseif {[regexp "^  END $name\$" $line]} {
            break
        } elseif {$inside && [regexp {RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x0 y0 x1 y1]} {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    return $rects
}

# Every PIN of a LEF text as name -> {direction .. use .. shape ..}.
proc lef_pins {text} {
    set pins {}
    set pin {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^PIN (\S+)$} $line -> pin]} {
            dict set pins $pin [dict create direction {} use {} shape {}]
        } elseif {$pin ne {} && [regexp {^(DIRECTION|USE|SHAPE) (.+) ;$} $line -> key value]} {
            dict set pins $pin [string tolower $key] $value
        } elseif {$pin ne {} && $line eq "END $pin"} {
            set pin {}
        }
    }
    return $pins
}

# Ports of the .subckt line, continuation lines included.
proc cdl_ports {path cell} {
    set ports {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\M(.*)\$" $line -> rest]} {
            set inside 1
            lappend ports {*}$rest
        } elseif {$inside && [regexp {^\s*\+(.*)$} $line -> rest]} {
            lappend ports {*}$rest
        } elseif {$inside} {
            break
        }
    }
    if {!$inside} {
        error "$path has no .subckt $cell line"
    }
    lsearch -all -inline -not -regexp $ports {=}
}

proc spec_value {cell key} {
    set path [file join $::root cells $cell spec.tcl]
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set child [interp create -safe]
    try {
        $child eval {set spec {}}
        $child eval [slurp $path]
        dict get [$child eval {set spec}] $key
    } finally {
        interp delete $child
    }
}

proc library_cells {} {
    set path [file join $::root signoff durable.toml]
    if {![regexp {(?n)^\s*cells\s*=\s*\[([^\]]*)\]} [slurp $path] -> body]} {
        error "$path has no cells list"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} $body]
    if {![llength $cells]} {
        error "$path lists no cell"
    }
    return $cells
}

# WRITTEN GEOMETRY

test lef-1.1 {two labelled pins and two wires give the expected PIN and OBS rectangles} -body {
    lassign [write_case two_pins] code message text
    set lines [split $text \n]
    list $code $message \
        [string match "# Generated by views/lef.tcl from *; do not edit." [lindex $lines 0]] \
        [expr {[join [lrange $lines 1 end] \n] eq [slurp [case two_pins.lef]]}]
} -result {0 {} 1 1}

test lef-1.2 {a ring pin is cut into four rectangles covering it} -body {
    lassign [write_case ring] code message text
    list $code $message [pin_rects $text A]
} -result {0 {} {{0.100 1.000 0.340 1.200} {0.100 1.200 0.180 1.800} {0.260 1.200 0.340 1.800} {0.100 1.800 0.340 2.000}}}

test lef-1.3 {the same inputs give the same bytes} -body {
    set before [lindex [write_case two_pins] 2]
    set after [lindex [write_case two_pins] 2]
    expr {$before ne {} && $before eq $after}
} -result 1

# LABELS AND PORTS

test lef-2.1 {a port label on no Metal1 fails} -body {
    refused floating_label
} -result {1 {lef: t: label X at (0.600, 3.500) um is on no Metal1}}

test lef-2.2 {a port labelled on two pieces of Metal1 fails} -body {
    refused split_port
} -result {1 {lef: t: port X is labelled on 2 separate pieces of Metal1}}

test lef-2.3 {two ports labelled on one piece of Metal1 fail} -body {
    refused shared_piece
} -result {1 {lef: t: ports A and X are labelled on one piece of Metal1}}

test lef-2.4 {a port without a label fails} -body {
    refused unlabelled_port
} -result {1 {lef: t: port A has no label on Metal1}}

test lef-2.5 {a port named twice fails} -body {
    gds two_pins
    refused two_pins doubled.ports
} -match glob -result {1 {lef: *doubled.ports line 10: port A is declared twice}}

test lef-2.6 {two ports with one order number fail} -body {
    gds two_pins
    refused two_pins shared_order.ports
} -match glob -result {1 {lef: *shared_order.ports line 6: ports A and X share order 1}}

test lef-2.7 {an unknown port class fails} -body {
    gds two_pins
    refused two_pins unknown_class.ports
} -match glob -result {1 {lef: *unknown_class.ports line 3: port A has unknown class 'sideways'}}

test lef-2.8 {a port without a use fails} -body {
    gds two_pins
    refused two_pins no_use.ports
} -match glob -result {1 {lef: *no_use.ports: port A has no use}}

test lef-2.9 {a missing ports file fails} -body {
    refused two_pins absent.ports
} -match glob -result {1 {lef: no Magic script at *absent.ports}}

# GDS AND BOUNDARY

test lef-3.1 {a missing GDS fails} -body {
    set out [file join $::scratch absent.lef]
    lassign [run_lef -gds [file join $::scratch absent.gds] -ports [case two_pins.ports] -out $out t] code message
    list $code $message [file exists $out]
} -match glob -result {1 {lef: no GDS at *absent.gds} 0}

test lef-3.2 {a GDS without the cell fails} -body {
    refused other_cell
} -match glob -result {1 {lef: gds_shapes: *other_cell.gds holds no cell t}}

test lef-3.3 {a GDS without prBoundary fails} -body {
    refused no_boundary
} -match glob -result {1 {lef: gds_shapes: t in *no_boundary.gds has no prBoundary (189/4)}}

test lef-3.4 {two prBoundary rectangles fail} -body {
    refused two_boundaries
} -match glob -result {1 {lef: gds_shapes: t in *two_boundaries.gds has a prBoundary that is not one rectangle}}

test lef-3.5 {a width of no whole number of sites fails} -body {
    refused narrow
} -result {1 {lef: t: width 0.900 um is not a whole number of 0.480 um sites}}

test lef-3.6 {a height other than the row height fails} -body {
    refused short
} -result {1 {lef: t: height 3.700 um differs from the row height 3.780 um}}

test lef-3.7 {a boundary away from the origin fails} -body {
    refused shifted
} -result {1 {lef: t: prBoundary starts at (0.480, 0.000) um, not at the origin}}

test lef-3.8 {a coordinate 2 nm off the grid fails} -body {
    refused off_grid
} -result {1 {lef: gds_shapes: Metal1 piece 1 has a coordinate of 382 nm, off the 5 nm grid}}

test lef-3.9 {a slanted edge fails} -body {
    refused slanted
} -result {1 {lef: gds_shapes: Metal1 piece 1 has a slanted edge from (380, 1340) to (540, 1500) nm}}

test lef-3.10 {a stale LEF is removed when the writer fails} -body {
    set out [file join $::scratch stale.lef]
    set chan [open $out w]
    puts $chan "old"
    close $chan
    lassign [run_lef -gds [gds no_boundary] -ports [case two_pins.ports] -out $out t] code
    list $code [file exists $out]
} -result {1 0}

# TOOLS

test lef-4.1 {a Python that is not there fails} -body {
    gds two_pins
    set ::extra_environment [list PYTHON_EXE=[file join $::scratch no_python]]
    try {
        refused two_pins
    } finally {
        set ::extra_environment {}
    }
} -match glob -result {1 {lef: Python *no_python is not there (set PYTHON_EXE to a Python with the klayout module)}}

# A klayout package without db shadows the installed one, as a Python
# without the module would behave.
test lef-4.2 {a Python without the klayout module fails} -body {
    gds two_pins
    set fake [file join $::scratch fake_site klayout]
    file mkdir $fake
    close [open [file join $fake __init__.py] w]
    set ::extra_environment [list PYTHONPATH=[file dirname $fake]]
    try {
        refused two_pins
    } finally {
        set ::extra_environment {}
    }
} -match glob -result {1 {lef: gds_shapes: no klayout module in *}}

# BUILT CELLS
# The cells come from the sign-off configuration, and a cell that was not
# built fails here rather than being passed over.

test lef-5.1 {the sign-off configuration lists the library cells} -body {
    expr {[llength [library_cells]] > 0}
} -result 1

if {[catch {library_cells} built_cells]} {
    set built_cells {}
}
set number 0
foreach cell $built_cells {
    incr number
    set lef [file join $root build lef $cell.lef]
    set cdl [file join $root build cdl $cell.cdl]

    test lef-5.$number.1 "$cell: the LEF holds every port of the CDL subckt line and no other" -body {
        set pins [dict keys [lef_pins [slurp $lef]]]
        set ports [cdl_ports $cdl $cell]
        list [lsort $pins] [expr {[lsort $pins] eq [lsort $ports]}]
    } -match glob -result [list * 1]

    test lef-5.$number.2 "$cell: directions and uses follow the spec and the rails" -body {
        set pins [lef_pins [slurp $lef]]
        set outputs [spec_value $cell outputs]
        set inputs [spec_value $cell inputs]
        set wrong {}
        dict for {name pin} $pins {
            switch -- $name {
                VDD {set want {INOUT POWER ABUTMENT}}
                VSS {set want {INOUT GROUND ABUTMENT}}
                default {
                    if {$name in $outputs} {
                        set want {OUTPUT SIGNAL {}}
                    } elseif {$name in $inputs} {
                        set want {INPUT SIGNAL {}}
                    } else {
                        set want {{not in the spec}}
                    }
                }
            }
            set have [list [dict get $pin direction] [dict get $pin use] [dict get $pin shape]]
            if {[lindex $have 0] eq "OUTPUT TRISTATE"} {
                lset have 0 OUTPUT
            }
            if {$have ne $want} {
                lappend wrong "$name has {$have}, not {$want}"
            }
        }
        return $wrong
    } -result {}

    test lef-5.$number.3 "$cell: a rerun of the writer gives the same file" -body {
        set out [file join $::scratch built_$cell.lef]
        lassign [run_lef -out $out $cell] code message
        list $code $message [expr {[slurp $out] eq [slurp $lef]}]
    } -result {0 {} 1}
}

file delete -force $scratch
cleanupTests
