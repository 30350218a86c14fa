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

# Rectangles of one PIN, or of OBS when name is OBS, as layer -> list of
# integer nm quadruples.
proc layer_rects {text name} {
    set start [expr {$name eq "OBS" ? "^  OBS\$" : "^  PIN $name\$"}]
    set finish [expr {$name eq "OBS" ? "^  END\$" : "^  END $name\$"}]
    set inside 0
    set found {}
    set layer {}
    foreach line [split $text \n] {
        if {[regexp $start $line]} {
            set inside 1
        } elseif {$inside && [regexp $finish $line]} {
            break
        } elseif {$inside && [regexp {LAYER (\S+) ;} $line -> layer_name]} {
            set layer $layer_name
        } elseif {$inside && [regexp {RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x0 y0 x1 y1]} {
            dict lappend found $layer [lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * 1000)}}]
        }
    }
    return $found
}

# Two rectangles share area or a length of edge.
proc joined {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set y [expr {min($ay1, $by1) - max($ay0, $by0)}]
    expr {$x >= 0 && $y >= 0 && ($x > 0 || $y > 0)}
}

# Shapes of OBS that a pin's own shapes reach: same layer side by side, or
# through a Via1 of either.
proc reached_obstructions {text pin} {
    set own [layer_rects $text $pin]
    set obs [layer_rects $text OBS]
    set reached {}
    foreach layer {Metal1 Metal2} {
        foreach box [expr {[dict exists $obs $layer] ? [dict get $obs $layer] : {}}] {
            foreach mine [expr {[dict exists $own $layer] ? [dict get $own $layer] : {}}] {
                if {[joined $box $mine]} {
                    lappend reached "$layer $box"
                }
            }
            foreach via [expr {[dict exists $own Via1] ? [dict get $own Via1] : {}}] {
                if {[joined $box $via]} {
                    lappend reached "$layer $box"
                }
            }
        }
    }
    foreach via [expr {[dict exists $obs Via1] ? [dict get $obs Via1] : {}}] {
        foreach layer {Metal1 Metal2} {
            foreach mine [expr {[dict exists $own $layer] ? [dict get $own $layer] : {}}] {
                if {[joined $via $mine]} {
                    lappend reached "Via1 $via"
                }
            }
        }
    }
    lsort -unique $reached
}

# ANTENNA statements of every PIN as name -> {GATE area DIFF area}.
proc antenna_areas {text} {
    set found {}
    set pin {}
    foreach line [split $text \n] {
        if {[regexp {^  PIN (\S+)$} $line -> pin]} {
            dict set found $pin {}
        } elseif {$pin ne {} && [regexp {ANTENNA(GATE|DIFF)AREA (\S+) LAYER Metal1 ;} $line -> kind value]} {
            dict set found $pin $kind $value
        } elseif {$pin ne {} && $line eq "  END $pin"} {
            set pin {}
        }
    }
    return $found
}

# Gate area (w times l) per gate net and diffusion area (ad and as) per
# drain or source net of an extracted netlist's MOS devices, in um2.
proc netlist_areas {path} {
    set text [string map [list "\n+" " "] [slurp $path]]
    set gate {}
    set diffusion {}
    set devices 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*[xm]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s+(.*)$} $line -> drain gate_net source rest]} {
            continue
        }
        incr devices
        set values {m 1}
        foreach pair $rest {
            if {[regexp {^(\w+)=(\S+)$} $pair -> key value]} {
                dict set values [string tolower $key] [spice_number $value]
            }
        }
        foreach key {w l ad as} {
            if {![dict exists $values $key]} {
                error "$path: a device has no $key in '$line'"
            }
        }
        set m [dict get $values m]
        set before [expr {[dict exists $gate $gate_net] ? [dict get $gate $gate_net] : 0}]
        dict set gate $gate_net [expr {$before + [dict get $values w] * [dict get $values l] * 1e12 * $m}]
        foreach {net key} [list $drain ad $source as] {
            set before [expr {[dict exists $diffusion $net] ? [dict get $diffusion $net] : 0}]
            dict set diffusion $net [expr {$before + [dict get $values $key] * 1e12 * $m}]
        }
    }
    if {!$devices} {
        error "$path holds no sg13_lv MOS device"
    }
    dict create gate $gate diffusion $diffusion
}

proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?\S*$} $text -> number unit]} {
        error "'$text' is not a SPICE number"
    }
    set scale [dict get {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $unit]]
    expr {$number * $scale}
}

proc near {value reference} {
    expr {abs($value - $reference) <= 0.005 * abs($reference) + 0.0001}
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

test lef-2.2 {a port labelled on two pieces of Metal1 that Via1 and Metal2 do not join fails} -body {
    refused split_port
} -result {1 {lef: t: port X is labelled on 2 pieces of Metal1 that Via1 and Metal2 do not join}}

test lef-2.3 {two ports labelled on one piece of Metal1 fail} -body {
    refused shared_piece
} -result {1 {lef: t: ports A and X are on one net}}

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

# A stand-in for Python that prints a fixed helper output, for the reader's
# refusals of output it cannot trust.
proc fake_helper {name lines} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts $chan "#!/bin/sh"
    foreach line $lines {
        puts $chan "echo '$line'"
    }
    close $chan
    file attributes $path -permissions 0755
    return $path
}

set fake_start {
    {boundary 0 0 960 3780}
    {metal1 1 100 1000 260 2000}
    {metal1 2 700 500 860 3000}
    {label {A} 180.000 1400.000 {1}}
    {label {X} 780.000 1000.000 {2}}
    {wire 1 {1} {} {}}
}

test lef-4.3 {a node line with a garbled area from the helper fails} -body {
    gds two_pins
    set helper [fake_helper garbled_node [concat $fake_start {{wire 2 {2} {} {}} {node 1 x 0 {1}} {node 2 0 171000 {2}}}]]
    set ::extra_environment [list PYTHON_EXE=$helper]
    try {
        refused two_pins
    } finally {
        set ::extra_environment {}
    }
} -result {1 {lef: gds_shapes.py wrote a garbled line 'node 1 x 0 {1}'}}

test lef-4.4 {a wire on no node from the helper fails} -body {
    gds two_pins
    set helper [fake_helper lost_wire [concat $fake_start {{wire 2 {2} {} {}} {node 1 39000 0 {1}}}]]
    set ::extra_environment [list PYTHON_EXE=$helper]
    try {
        refused two_pins
    } finally {
        set ::extra_environment {}
    }
} -result {1 {lef: gds_shapes.py put wire 2 on no node}}

test lef-4.5 {a Metal1 piece on no wire from the helper fails} -body {
    gds two_pins
    set helper [fake_helper lost_piece [concat $fake_start {{node 1 39000 0 {1}}}]]
    set ::extra_environment [list PYTHON_EXE=$helper]
    try {
        refused two_pins
    } finally {
        set ::extra_environment {}
    }
} -result {1 {lef: gds_shapes.py put metal1 piece 2 on no wire}}

# NETS
# A pin holds the whole wire its label is on: Metal1 joined through Via1 and
# Metal2. In the joined cases X is two bars with a Metal2 bridge.

test lef-6.1 {a pin holds both Metal1 bars its Metal2 joins, and another net stays in OBS} -body {
    lassign [write_case joined] code message text
    list $code $message [layer_rects $text X] [layer_rects $text OBS]
} -result {0 {} {Metal1 {{700 500 860 1500} {700 2300 860 3600}} Via1 {{700 1320 860 1480} {700 2320 860 2480}} Metal2 {{690 1300 870 2500}}} {Metal1 {{380 300 540 1500} {380 2300 540 3200}} Via1 {{365 1300 555 1490} {365 2400 555 2590}} Metal2 {{360 300 560 3300}}}}

test lef-6.2 {a second label on the joined bar gives the same LEF} -body {
    set once [lrange [split [lindex [write_case joined] 2] \n] 1 end]
    set twice [lrange [split [lindex [write_case joined_twice] 2] \n] 1 end]
    expr {[llength $once] > 10 && $once eq $twice}
} -result 1

test lef-6.3 {two ports on bars joined through Metal2 fail} -body {
    refused shared_net
} -result {1 {lef: t: ports A and X are on one net}}

test lef-6.4 {the pin's own shapes reach nothing in OBS, and the old single-bar pin did} -body {
    set text [lindex [write_case joined] 2]
    set single [string map [list \
        "        RECT 0.700 2.300 0.860 3.600 ;\n" {} \
        "  OBS\n      LAYER Metal1 ;\n" "  OBS\n      LAYER Metal1 ;\n        RECT 0.700 2.300 0.860 3.600 ;\n"] $text]
    list [reached_obstructions $text X] [reached_obstructions $single X]
} -result {{} {{Metal1 700 2300 860 3600}}}

# ANTENNA
# The device under A's gate is 0.13 um long and 0.30 um wide, and its drain
# to X is 0.57 um long, so A carries 0.13 x 0.30 = 0.0390 um2 of gate and X
# 0.57 x 0.30 = 0.1710 um2 of diffusion.

test lef-7.1 {gate and diffusion areas of the drawn case equal the hand calculation} -body {
    lassign [write_case two_pins] code message text
    list $code $message [antenna_areas $text]
} -result {0 {} {A {GATE 0.0390} X {DIFF 0.1710}}}

test lef-7.2 {an input joined through Metal2 to a source carries its 0.10 x 0.30 um diffusion too} -body {
    lassign [write_case pass_input] code message text
    list $code $message [dict get [antenna_areas $text] A] [dict keys [layer_rects $text A]]
} -result {0 {} {DIFF 0.0300 GATE 0.0390} {Metal1 Via1 Metal2}}

test lef-7.3 {an input that reaches no gate and no diffusion fails} -body {
    refused floating_gate
} -result {1 {lef: t: input A reaches no gate and no diffusion}}

test lef-7.4 {an output that reaches no diffusion fails} -body {
    refused no_drain
} -result {1 {lef: t: output X reaches no diffusion}}

test lef-7.7 {a signal pin that is neither input nor output fails} -body {
    gds two_pins
    refused two_pins feedthrough.ports
} -result {1 {lef: t: pin X of direction FEEDTHRU has no antenna rule here}}

test lef-7.8 {a Via1 under no Metal2 fails} -body {
    refused stray_via
} -result {1 {lef: gds_shapes: Via1 piece 3 at (700, 3000) nm lands on no Metal2}}

# The helper run on the kit's GDS must give the figures of the kit's LEF.
test lef-7.5 {the kit's inv_1, mux2_1 and dfrbp_1 get the kit's own antenna areas} -body {
    need_klayout
    if {![info exists ::env(PDK_ROOT)]} {
        error "cannot run, missing: PDK_ROOT"
    }
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set kit_lef [slurp [file join $library lef sg13g2_stdcell.lef]]
    set wrong {}
    set compared 0
    foreach cell {sg13g2_inv_1 sg13g2_mux2_1 sg13g2_dfrbp_1} {
        if {![regexp "\nMACRO $cell\n(.*?)\nEND $cell\n" $kit_lef -> macro]} {
            error "the kit's LEF has no macro $cell"
        }
        set output [exec [python] [file join $::root views gds_shapes.py] [file join $library gds sg13g2_stdcell.gds] $cell]
        set wires {}
        set nodes {}
        set labels {}
        foreach line [split $output \n] {
            switch -- [lindex $line 0] {
                label {dict set labels [lindex $line 1] [lindex $line 4 0]}
                wire {foreach piece [lindex $line 2] {dict set wires $piece [lindex $line 1]}}
                node {foreach wire [lindex $line 4] {dict set nodes $wire [lrange $line 2 3]}}
            }
        }
        dict for {pin figures} [antenna_areas "\n$macro\n"] {
            dict for {kind value} $figures {
                lassign [dict get $nodes [dict get $wires [dict get $labels $pin]]] gate diffusion
                set mine [expr {($kind eq "GATE" ? $gate : $diffusion) / 1.0e6}]
                incr compared
                if {abs($mine - $value) > 0.0001} {
                    lappend wrong "$cell $pin $kind $mine, kit $value"
                }
            }
        }
    }
    list $compared $wrong
} -result {11 {}}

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

    # Magic's extraction is the second route: w times l of every device
    # whose gate is on the pin, and the ad and as of its terminals there.
    test lef-5.$number.4 "$cell: antenna areas agree with the extracted netlist" -body {
        set text [slurp $lef]
        set areas [antenna_areas $text]
        set reference [netlist_areas [file join $::root build extracted $cell.spice]]
        set wrong {}
        dict for {name pin} [lef_pins $text] {
            if {[dict get $pin use] in {POWER GROUND}} {
                continue
            }
            set wanted [expr {[dict get $pin direction] eq "INPUT" ? "GATE" : "DIFF"}]
            if {![dict exists $areas $name $wanted]} {
                lappend wrong "$name has no ANTENNA${wanted}AREA"
            }
            dict for {kind value} [dict get $areas $name] {
                set table [expr {$kind eq "GATE" ? "gate" : "diffusion"}]
                set expected [expr {[dict exists $reference $table $name] ? [dict get $reference $table $name] : 0}]
                if {![near $value $expected]} {
                    lappend wrong "$name $kind $value, netlist [format %.4f $expected]"
                }
            }
        }
        return $wrong
    } -result {}

    test lef-5.$number.5 "$cell: no pin reaches a shape left in OBS" -body {
        set text [slurp $lef]
        set wrong {}
        foreach name [dict keys [lef_pins $text]] {
            foreach shape [reached_obstructions $text $name] {
                lappend wrong "$name reaches $shape"
            }
        }
        return $wrong
    } -result {}
}

# A hand calculation for dur_maj3_1 from its sizing point. A and B each
# drive two nMOS and two pMOS gates, C one of each, all 0.13 um long. X
# drains through one column each side, 0.40 um long with one output finger
# and 0.38 um shared between two fingers.
test lef-7.6 {dur_maj3_1: A, C and X equal the hand calculation from its widths} -body {
    set child [interp create -safe]
    try {
        $child eval [slurp [file join $root cells dur_maj3_1 chosen.tcl]]
        set point [$child eval {set point}]
    } finally {
        interp delete $child
    }
    set width [expr {[dict get $point wn] + [dict get $point wp]}]
    set drain [dict get {1 0.40 2 0.38} [dict get $point nf]]
    set areas [antenna_areas [slurp [file join $root build lef dur_maj3_1.lef]]]
    list [near [dict get $areas A GATE] [expr {2 * $width * 0.13}]] \
        [near [dict get $areas C GATE] [expr {$width * 0.13}]] \
        [near [dict get $areas X DIFF] [expr {$width * $drain}]]
} -result {1 1 1}

# COMMITTED LEF
# Sign-off's rebuilt check runs on a copy of the committed views and their
# build copies, first as they are and then with one figure of
# lef/dur_maj3_1.lef doubled.
proc rebuilt_pairs {} {
    set text [slurp [file join $::root signoff durable.toml]]
    set pairs [regexp -all -inline {\[\[rebuilt\]\]\s*committed\s*=\s*"([^"]+)"\s*built\s*=\s*"([^"]+)"} $text]
    if {![llength $pairs]} {
        error "signoff/durable.toml has no rebuilt pair"
    }
    lmap {- committed built} $pairs {list $committed $built}
}

proc run_signoff {folder} {
    if {[auto_execok signoff] eq {}} {
        error "cannot run, missing: signoff"
    }
    set status [catch {exec sh -c {cd "$1" && exec timeout 300 signoff run signoff/durable.toml --only rebuilt} sh $folder} output details]
    set code 0
    if {$status} {
        set code [lindex [dict get $details -errorcode] 2]
    }
    list $code $output
}

test lef-8.1 {the rebuilt pairs name lef/*.lef with build/lef/*.lef} -body {
    expr {{lef/*.lef build/lef/*.lef} in [rebuilt_pairs]}
} -result 1

test lef-8.2 {sign-off's rebuilt check fails when one line of a committed LEF changes} -body {
    set copy [file join $::scratch rebuilt]
    file delete -force $copy
    set copied 0
    foreach path [list signoff/durable.toml signoff/durable.limits.toml {*}[concat {*}[rebuilt_pairs]]] {
        foreach file [glob -nocomplain -directory $::root $path] {
            set relative [string range $file [string length $::root/] end]
            file mkdir [file dirname [file join $copy $relative]]
            file copy $file [file join $copy $relative]
            incr copied
        }
    }
    lassign [run_signoff $copy] before_code before
    set path [file join $copy lef dur_maj3_1.lef]
    set text [slurp $path]
    if {![regexp {ANTENNAGATEAREA (\S+)} $text -> value]} {
        error "lef/dur_maj3_1.lef has no ANTENNAGATEAREA"
    }
    regsub {ANTENNAGATEAREA \S+} $text "ANTENNAGATEAREA [format %.4f [expr {2 * $value}]]" text
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    lassign [run_signoff $copy] after_code after
    list [expr {$copied > 10}] $before_code [regexp {(?n)^PASS\s+rebuilt} $before] \
        $after_code [regexp -inline {(?n)fail lef/\S+: .*$} $after]
} -result {1 0 1 1 {{fail lef/dur_maj3_1.lef: differs from build/lef/dur_maj3_1.lef}}}

file delete -force $scratch
cleanupTests
