set here [file dirname [file normalize [info script]]]
source [file join $here layout.tcl]
source [file join [file dirname $here] sizer spec.tcl]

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
    set point [spec::read_point $point_file]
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
