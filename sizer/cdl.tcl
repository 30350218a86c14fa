source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval cdl {}

# NUMBERS

# Tcl also reads hex, Inf and NaN as doubles, and SPICE reads none of them, so a
# point value must be a plain decimal as well.
proc cdl::is_number {text} {
    expr {[string is double -strict $text]
          && [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]}
}

# Splits a default such as 0.74u into {0.74 u}; returns {} when it is not a number.
proc cdl::split_number {text} {
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> number suffix]} {
        return [list $number $suffix]
    }
    return {}
}

# SOURCE SCAN

# Returns the marker groups as a dict of name -> choices, and fails on an
# unbalanced or malformed marker.
proc cdl::scan_groups {lines source} {
    set groups {}
    set open {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*\*\.alt\M(.*)$} $line -> rest]} {
            if {![regexp {^\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $rest -> name choice]} {
                error "$source line $number: cannot read marker '[string trim $line]'"
            }
            if {$open ne {}} {
                error "$source line $number: *.alt $name=$choice opens inside *.alt [lindex $open 0]=[lindex $open 1] of line [lindex $open 2]"
            }
            if {[dict exists $groups $name] && $choice in [dict get $groups $name]} {
                error "$source line $number: alternative $name=$choice appears twice"
            }
            dict lappend groups $name $choice
            set open [list $name $choice $number]
        } elseif {[regexp {^\s*\*\.end\s*$} $line]} {
            if {$open eq {}} {
                error "$source line $number: *.end without *.alt"
            }
            set open {}
        }
    }
    if {$open ne {}} {
        error "$source line [lindex $open 2]: *.alt [lindex $open 0]=[lindex $open 1] has no *.end"
    }
    return $groups
}

# Returns a dict of line number -> {name valueStart valueEnd} list for every
# .param line and its + continuations. Comment and blank lines may sit between
# continuations, as SPICE allows.
proc cdl::scan_params {lines source} {
    set params {}
    set continued 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase -indices {^\s*\.param\M} $line keyword]} {
            set continued 1
        } elseif {!$continued || ![regexp -indices {^\s*\+} $line keyword]} {
            if {![regexp {^\s*(\*|$)} $line]} {
                set continued 0
            }
            continue
        }

        set start [expr {[lindex $keyword 1] + 1}]
        set body [string range $line $start end]
        set pattern {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|[^\s=']+)}
        if {[string trim [regsub -all $pattern $body {}]] ne {}} {
            error "$source line $number: cannot read .param line '[string trim $line]'"
        }
        set found {}
        foreach {whole name value} [regexp -all -inline -indices $pattern $body] {
            lappend found [list [string range $body {*}$name] \
                [expr {$start + [lindex $value 0]}] [expr {$start + [lindex $value 1]}]]
        }
        dict set params $number $found
    }
    return $params
}

# BUILD

proc cdl::build {text point {source source} {pointName point}} {
    set lines [split $text \n]
    set groups [scan_groups $lines $source]

    # alternative choices
    dict for {name choices} $groups {
        if {![dict exists $point $name]} {
            error "$pointName: no choice for alternative $name (one of [join $choices {, }] in $source)"
        }
        set choice [dict get $point $name]
        if {$choice ni $choices} {
            error "$pointName: $name=$choice is not an alternative in $source (one of [join $choices {, }])"
        }
    }

    # kept lines
    set kept {}
    set keep 1
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*\*\.alt\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name choice]} {
            set keep [expr {[dict get $point $name] eq $choice}]
        } elseif {[regexp {^\s*\*\.end\s*$} $line]} {
            set keep 1
        } elseif {$keep} {
            lappend kept [list $number $line]
        }
    }

    # every .param name, kept or not, so a point key in a dropped block is no typo
    set params [scan_params $lines $source]
    set names {}
    foreach found [dict values $params] {
        foreach assignment $found {
            dict set names [lindex $assignment 0] 1
        }
    }

    # point keys
    dict for {name value} $point {
        if {[dict exists $names $name] && [dict exists $groups $name]} {
            error "$source: $name is both a .param and an alternative"
        }
        if {![dict exists $names $name] && ![dict exists $groups $name]} {
            error "$pointName: $name is neither a .param nor an alternative of $source"
        }
    }

    # substitution
    set out {}
    foreach entry $kept {
        lassign $entry number line
        if {![dict exists $params $number]} {
            lappend out $line
            continue
        }
        foreach assignment [lreverse [dict get $params $number]] {
            lassign $assignment name first last
            if {![dict exists $point $name]} {
                error "$source line $number: .param $name has no value in $pointName"
            }
            set value [dict get $point $name]
            set default [string range $line $first $last]
            if {[split_number $default] ne {}} {
                if {![is_number $value]} {
                    error "$pointName: $name is '$value', not a number (the default in $source line $number is $default)"
                }
                append value [lindex [split_number $default] 1]
            }
            set line [string replace $line $first $last $value]
        }
        lappend out $line
    }
    return [join $out \n]
}

# COMMAND LINE

proc cdl::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh sizer/cdl.tcl SRC.cdl POINT.tcl OUT.cdl"
        exit 1
    }
    lassign $arguments source pointFile out

    try {
        set point [spec::read_point $pointFile]
        if {![file isfile $source]} {
            error "$source: source file not found"
        }
        set chan [open $source r]
        fconfigure $chan -translation binary
        set text [read $chan]
        close $chan

        set body [build $text $point $source $pointFile]

        # write beside the target and rename, so a failed run leaves no partial file
        file mkdir [file dirname $out]
        set temporary $out.[pid].tmp
        set chan [open $temporary w]
        fconfigure $chan -translation binary
        puts $chan "* Generated by sizer/cdl.tcl from $source and $pointFile; do not edit."
        puts -nonewline $chan $body
        close $chan
        file rename -force $temporary $out
    } on error message {
        if {[info exists temporary]} {
            catch {close $chan}
            file delete -force $temporary
        }
        puts stderr "sizer/cdl.tcl: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cdl::main $argv
}
