namespace eval reader {
    variable scales {
        t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15 a -18
    }
    variable sizes {w l nf ng m ad as pd ps}
}

proc reader::fail {message} {
    return -code error -errorcode {READER FAILED} $message
}

# NUMBERS
# The scale moves the decimal exponent before the text is read as a double,
# so 0.00448f is the nearest double to 4.48e-18 and not a product of two
# rounded numbers. Letters past the scale are refused, although SPICE ignores
# them, so that 1.2x or 3fF stops the read instead of being taken as 1.2 or 3f.
proc reader::value {text} {
    variable scales
    if {![regexp {^([-+]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?([A-Za-z]*)$} \
            $text -> sign mantissa exponent suffix]} {
        fail "'$text' is not a number"
    }
    if {$exponent eq {}} {
        set exponent 0
    }
    scan $exponent %d exponent
    set suffix [string tolower $suffix]
    if {$suffix ne {}} {
        if {![dict exists $scales $suffix]} {
            fail "'$text' has an unknown unit '$suffix'"
        }
        incr exponent [dict get $scales $suffix]
    }
    set number [expr {double("$sign${mantissa}e$exponent")}]
    if {abs($number) > 1e300 || ($number != 0 && abs($number) < 1e-300)} {
        fail "'$text' is out of range"
    }
    return $number
}

# LOGICAL LINES
# Joins continuation lines and drops comments; returns {number text} pairs,
# each numbered by its first physical line.
proc reader::logical_lines {path text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {\s(\$|;).*$} $line {} line
        if {[string trim $line] eq {}} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {![llength $lines]} {
                fail "$path line $number: continuation line without a line to continue"
            }
            lset lines end 1 "[lindex $lines end 1] $rest"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# ELEMENTS

proc reader::words {path number text} {
    set words [split [regsub -all {\s+} [string trim $text] { }] { }]
    foreach word $words {
        if {[regexp {[{}\"'()]} $word]} {
            fail "$path line $number: cannot read '$word' in '$text'"
        }
    }
    return $words
}

# An X line is a device only when its model is a kit device, and a
# hierarchical instance is refused, because its devices and capacitors would
# be missing from the totals.
proc reader::device {path number words} {
    variable sizes
    set name [lindex $words 0]
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key text]} {
            set key [string tolower $key]
            if {[dict exists $params $key]} {
                fail "$path line $number: $name sets $key twice"
            }
            if {[catch {value $text} parsed]} {
                fail "$path line $number: $name $key: $parsed"
            }
            dict set params $key $parsed
        } elseif {[dict size $params]} {
            fail "$path line $number: $name has '$word' after its parameters"
        } else {
            lappend positional $word
        }
    }
    set model [lindex $positional end]
    set terminals [lrange $positional 0 end-1]
    if {![regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} $model]} {
        fail "$path line $number: $name is an instance of '$model', not a kit MOS device"
    }
    if {[llength $terminals] != 4} {
        fail "$path line $number: $name has [llength $terminals] terminals, not 4"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            fail "$path line $number: $name has no $key"
        }
    }
    set device [dict create name $name model $model terminals $terminals line $number params $params]
    foreach key $sizes {
        if {[dict exists $params $key]} {
            dict set device $key [dict get $params $key]
        }
    }
    return $device
}

proc reader::capacitor {path number words} {
    if {[llength $words] != 4} {
        fail "$path line $number: [lindex $words 0] has [expr {[llength $words] - 1}] fields, not two nets and a value"
    }
    lassign $words name first second text
    if {[catch {value $text} farads]} {
        fail "$path line $number: $name: $farads"
    }
    if {$farads < 0} {
        fail "$path line $number: $name is negative ($text)"
    }
    if {$first eq $second} {
        fail "$path line $number: $name has both ends on $first"
    }
    dict create name $name nets [list $first $second] value $farads line $number
}

# NETLIST
# Options: -ground NETS (default 0 VSS) names the nets whose capacitors are
# grounded. The cell's own VSS is Magic's substrate node.
proc reader::read {path args} {
    if {[llength $args] % 2} {
        fail "reader::read: option [lindex $args end] has no value"
    }
    set options [dict create -ground {0 VSS}]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            fail "reader::read: unknown option '$option'"
        }
        dict set options $option $value
    }
    set ground [dict get $options -ground]

    if {![file isfile $path]} {
        fail "$path: netlist not found"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan

    set cell {}
    set ports {}
    set open 0
    set devices {}
    set grounded {}
    set coupling {}
    set names {}
    foreach pair [logical_lines $path $text] {
        lassign $pair number line
        set words [words $path $number $line]
        set first [string tolower [lindex $words 0]]

        # structure
        if {[string index $first 0] eq "."} {
            switch -- $first {
                .subckt {
                    if {$cell ne {}} {
                        fail "$path line $number: a second .subckt, the reader takes one flat cell"
                    }
                    if {[llength $words] < 2} {
                        fail "$path line $number: .subckt without a name"
                    }
                    set cell [lindex $words 1]
                    set ports [lrange $words 2 end]
                    foreach port $ports {
                        if {[string first = $port] >= 0} {
                            fail "$path line $number: .subckt parameters are not read ('$port')"
                        }
                    }
                    set open 1
                }
                .ends {
                    if {!$open} {
                        fail "$path line $number: .ends without .subckt"
                    }
                    if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $cell)} {
                        fail "$path line $number: '$line' does not close $cell"
                    }
                    set open 0
                }
                .end {
                    if {$open} {
                        fail "$path line $number: .end inside .subckt $cell"
                    }
                }
                default {
                    fail "$path line $number: cannot read '$line'"
                }
            }
            continue
        }

        # elements
        if {!$open} {
            fail "$path line $number: '$line' is outside a .subckt"
        }
        set name [lindex $words 0]
        if {[dict exists $names $name]} {
            fail "$path line $number: $name appears again (first on line [dict get $names $name])"
        }
        dict set names $name $number
        switch -- [string index $first 0] {
            x - m {
                lappend devices [device $path $number $words]
            }
            c {
                set capacitor [capacitor $path $number $words]
                lassign [dict get $capacitor nets] one other
                if {$one in $ground || $other in $ground} {
                    lappend grounded $capacitor
                } else {
                    lappend coupling $capacitor
                }
            }
            default {
                fail "$path line $number: cannot read '$line'"
            }
        }
    }

    if {$cell eq {}} {
        fail "$path: no .subckt"
    }
    if {$open} {
        fail "$path: .subckt $cell has no .ends"
    }
    if {![llength $devices]} {
        fail "$path: .subckt $cell has no device"
    }
    dict create file $path cell $cell ports $ports ground $ground \
        devices $devices grounded $grounded coupling $coupling
}

# TOTALS
# A grounded capacitor counts on its other net, a coupling capacitor on both.
proc reader::totals {netlist} {
    set totals {}
    foreach net [nets $netlist] {
        if {$net ni [dict get $netlist ground]} {
            dict set totals $net 0.0
        }
    }
    foreach capacitor [concat [dict get $netlist grounded] [dict get $netlist coupling]] {
        foreach net [dict get $capacitor nets] {
            if {$net ni [dict get $netlist ground]} {
                dict set totals $net [expr {[dict get $totals $net] + [dict get $capacitor value]}]
            }
        }
    }
    return $totals
}

# Ports first in their order, then every other net sorted.
proc reader::nets {netlist} {
    set others {}
    foreach device [dict get $netlist devices] {
        foreach net [dict get $device terminals] {
            dict set others $net {}
        }
    }
    foreach capacitor [concat [dict get $netlist grounded] [dict get $netlist coupling]] {
        foreach net [dict get $capacitor nets] {
            dict set others $net {}
        }
    }
    set ports [dict get $netlist ports]
    concat $ports [lsort [lmap net [dict keys $others] {
        if {$net in $ports} continue
        set net
    }]]
}
