set here [file dirname [file normalize [info script]]]
source [file join $here layout.tcl]

# Reads the sizing point from a chosen.tcl in a safe interpreter.
proc layout::read_point {file} {
    if {![file readable $file]} {
        error "layout: no sizing point $file"
    }
    set child [interp create -safe]

    # The loops are hidden because a compiled loop with an empty body runs
    # no commands, so the command limit alone would not stop it.
    foreach command {while for after vwait update} {
        $child hide $command
    }
    interp limit $child command -value [expr {[$child eval {info cmdcount}] + 100000}]
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "layout: $file does not parse: $message"
    }
    if {![$child eval {info exists point}]} {
        interp delete $child
        error "layout: $file sets no point"
    }
    set point [$child eval {set point}]
    interp delete $child
    if {[llength $point] % 2} {
        error "layout: the point in $file is not a list of names and values"
    }
    return $point
}

# Value of a sizing variable, which the cell's layout must name exactly.
proc layout::var {name} {
    variable point
    if {![dict exists $point $name]} {
        error "layout: the sizing point has no value for '$name'"
    }
    set value [dict get $point $name]
    if {![string is double -strict $value]} {
        error "layout: '$name' is '$value', not a number"
    }
    return $value
}

proc layout::generate {cell_dir template_file point_file out_file} {
    variable point
    namespace eval :: [list source $template_file]
    set point [read_point $point_file]
    set cell [file tail [file normalize $cell_dir]]
    namespace eval ::cell {}
    namespace eval ::cell [list source [file join $cell_dir layout.tcl]]
    write $out_file "cells/$cell/layout.tcl and [file tail $point_file]"
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh layout/emit.tcl CELL_DIR TEMPLATE POINT OUT"
        exit 2
    }
    if {[catch {layout::generate {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
