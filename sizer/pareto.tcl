namespace eval pareto {
    variable lower {delay_ps energy_fj area_um2}
    variable higher {access}
}

# FIGURES
# An empty value passes a plain `string is double` and NaN passes the strict
# form, and either would then compare as text or never compare at all. Every
# figure is read through here and comes back as a finite double.
proc pareto::figure {point name} {
    if {![string is list $point] || [llength $point] % 2 || ![dict exists $point figures]} {
        return -code error -errorcode {PARETO POINT} "not a point with figures: '$point'"
    }
    set label [label $point]
    set figures [dict get $point figures]
    if {![string is list $figures] || [llength $figures] % 2} {
        return -code error -errorcode {PARETO POINT} "$label: figures are not a dict: '$figures'"
    }
    if {![dict exists $figures $name]} {
        return -code error -errorcode {PARETO FIGURE} "$label has no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || ![finite $value]} {
        return -code error -errorcode {PARETO FIGURE} "$label: $name is '$value', not a number"
    }
    expr {double($value)}
}

proc pareto::label {point} {
    expr {[dict exists $point name] ? [dict get $point name] : "a point"}
}

# Tcl refuses to convert NaN at all, so a failed conversion is not finite.
proc pareto::finite {value} {
    if {[catch {expr {double($value)}} value]} {
        return 0
    }
    expr {abs($value) != Inf}
}

proc pareto::figures {point} {
    variable lower
    variable higher
    lmap name [concat $lower $higher] {figure $point $name}
}

# DOMINANCE

proc pareto::dominates {a b} {
    variable lower
    variable higher
    set first [figures $a]
    set second [figures $b]
    set better 0
    foreach name [concat $lower $higher] x $first y $second {
        if {$name in $higher} {
            set x [expr {-$x}]
            set y [expr {-$y}]
        }
        if {$x > $y} {
            return 0
        }
        if {$x < $y} {
            set better 1
        }
    }
    return $better
}

# FRONT AND ARCHIVE

proc pareto::front {points} {
    foreach point $points {
        figures $point
    }
    set kept {}
    foreach candidate $points {
        set beaten 0
        foreach other $points {
            if {[dominates $other $candidate]} {
                set beaten 1
                break
            }
        }
        if {!$beaten} {
            lappend kept $candidate
        }
    }
    return $kept
}

# Members leave only when the new point dominates them, and dominance is
# transitive, so the archive after any order of arrival equals the front of
# every point seen.
proc pareto::archive {archive point} {
    figures $point
    foreach member $archive {
        if {[dominates $member $point]} {
            return $archive
        }
    }
    set kept {}
    foreach member $archive {
        if {![dominates $point $member]} {
            lappend kept $member
        }
    }
    lappend kept $point
    return $kept
}

# CHOICE
# The rule is rebuilt from checked tokens before expr sees it, so no command,
# variable or function in a spec can run. Figures and numbers enter as
# doubles, so that a quotient is never an integer division, and a number is
# read as decimal (expr would take 08 for a bad octal).
proc pareto::rule_tokens {rule} {
    set tokens {}
    set at 0
    set length [string length $rule]
    while {$at < $length} {
        if {[regexp -start $at {\A\s+} $rule match]} {
        } elseif {[regexp -start $at {\A(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $rule match]} {
            lappend tokens number $match
        } elseif {[regexp -start $at {\A[A-Za-z_][A-Za-z_0-9]*} $rule match]} {
            lappend tokens name $match
        } elseif {[regexp -start $at {\A(?:\*\*|[-+*/()])} $rule match]} {
            lappend tokens operator $match
        } else {
            return -code error -errorcode {PARETO RULE} \
                "choice rule '$rule': '[string index $rule $at]' is not a figure, number, operator or parenthesis"
        }
        incr at [string length $match]
    }
    if {![llength $tokens]} {
        return -code error -errorcode {PARETO RULE} "choice rule is empty"
    }
    return $tokens
}

proc pareto::score {point tokens rule} {
    set text {}
    foreach {kind token} $tokens {
        switch -- $kind {
            number {append text " [scan $token %g]"}
            name {append text " [figure $point $token]"}
            operator {append text " $token"}
        }
    }
    if {[catch {expr $text} value]} {
        return -code error -errorcode {PARETO RULE} "choice rule '$rule' on [label $point]: $value"
    }
    if {![finite $value]} {
        return -code error -errorcode {PARETO RULE} "choice rule '$rule' on [label $point] gives $value"
    }
    return $value
}

proc pareto::choose {front rule} {
    if {![llength $front]} {
        return -code error -errorcode {PARETO EMPTY} "no point to choose from"
    }
    set tokens [rule_tokens $rule]
    set best {}
    foreach point $front {
        figures $point
        set value [score $point $tokens $rule]
        set access [figure $point access]
        if {$best eq {} || $value < $bestValue || ($value == $bestValue && $access > $bestAccess)} {
            lassign [list $point $value $access] best bestValue bestAccess
        }
    }
    return $best
}
