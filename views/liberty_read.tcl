namespace eval libread {}

# A group is a dict: kind, names, attributes (simple, key -> value), complex
# (key -> list of argument lists, since keys such as voltage_map repeat) and
# groups (a list of groups).

proc libread::read_file {path} {
    if {![file isfile $path]} {
        error "$path: Liberty file not found"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {[catch {parse $text} result]} {
        error "$path: $result"
    }
    return $result
}

proc libread::parse {text} {
    variable tokens [tokenize $text]
    variable at 0
    set top [statement]
    if {[lindex $top 0] ne "group"} {
        error "the file does not start with a group"
    }
    if {$at < [llength $tokens]} {
        error "text after the end of group [dict get [lindex $top 1] kind]"
    }
    lindex $top 1
}

# Strings keep their quotes so that the parser can tell them from words.
proc libread::tokenize {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set tokens {}
    set pattern {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+}
    foreach token [regexp -all -inline $pattern $text] {
        lappend tokens $token
    }
    return $tokens
}

proc libread::peek {} {
    variable tokens
    variable at
    lindex $tokens $at
}

proc libread::next {} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        error "unexpected end of file"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc libread::expect {wanted} {
    set token [next]
    if {$token ne $wanted} {
        error "expected '$wanted', found '$token'"
    }
}

proc libread::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Returns {attribute KEY VALUE}, {complex KEY ARGS} or {group GROUP}.
proc libread::statement {} {
    set key [next]
    if {[regexp {^[(){}:;,]$} $key]} {
        error "expected a name, found '$key'"
    }
    set token [next]
    if {$token eq ":"} {
        set value {}
        while {[set token [next]] ne ";"} {
            if {$token eq "\}"} {
                error "attribute $key has no ';'"
            }
            lappend value [unquote $token]
        }
        return [list attribute $key [join $value " "]]
    }
    if {$token ne "("} {
        error "expected ':' or '(' after $key, found '$token'"
    }
    set arguments {}
    while {[set token [next]] ne ")"} {
        if {$token ne ","} {
            lappend arguments [unquote $token]
        }
    }
    if {[peek] eq "\{"} {
        next
        set group [dict create kind $key names $arguments attributes {} complex {} groups {}]
        while {[peek] ne "\}"} {
            lassign [statement] type name value
            switch -- $type {
                attribute {dict set group attributes $name $value}
                complex {
                    set repeats {}
                    if {[dict exists $group complex $name]} {
                        set repeats [dict get $group complex $name]
                    }
                    dict set group complex $name [lappend repeats $value]
                }
                group {dict lappend group groups $name}
            }
        }
        next
        return [list group $group]
    }
    if {[peek] eq ";"} {
        next
    }
    return [list complex $key $arguments]
}

# QUERIES

proc libread::children {group kind {name *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind && [string match $name [lindex [dict get $child names] 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc libread::child {group kind {name *}} {
    set found [children $group $kind $name]
    if {[llength $found] != 1} {
        set where [lindex [dict get $group names] 0]
        error "[dict get $group kind] $where has [llength $found] $kind groups named '$name', not one"
    }
    lindex $found 0
}

proc libread::attribute {group key} {
    if {![dict exists $group attributes $key]} {
        error "[dict get $group kind] [lindex [dict get $group names] 0] has no $key"
    }
    dict get $group attributes $key
}

proc libread::numbers {text} {
    set values [regexp -all -inline {[^\s,]+} $text]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    return $values
}

# TABLES

# A table as {axes {variable index ...} values {rows}}, with the template's
# indices where the table gives none.
proc libread::table {library group} {
    set template_name [lindex [dict get $group names] 0]
    set axes {}
    set template {}
    if {$template_name ne "scalar"} {
        foreach kind {lu_table_template power_lut_template} {
            set found [children $library $kind $template_name]
            if {[llength $found]} {
                set template [lindex $found 0]
                break
            }
        }
        if {$template eq {}} {
            error "[dict get $group kind] uses template $template_name, which the library lacks"
        }
    }
    set shape {}
    foreach at {1 2 3} {
        if {$template eq {} || ![dict exists $template attributes variable_$at]} {
            continue
        }
        set variable [dict get $template attributes variable_$at]
        if {[dict exists $group complex index_$at]} {
            set index [lindex [dict get $group complex index_$at] 0]
        } elseif {[dict exists $template complex index_$at]} {
            set index [lindex [dict get $template complex index_$at] 0]
        } else {
            error "[dict get $group kind] has no index_$at"
        }
        set index [numbers [join $index ,]]
        lappend axes $variable $index
        lappend shape [llength $index]
    }
    if {![dict exists $group complex values]} {
        error "[dict get $group kind] has no values"
    }
    set rows [lmap row [lindex [dict get $group complex values] 0] {numbers $row}]
    set count [llength [concat {*}$rows]]
    set wanted 1
    foreach size $shape {
        set wanted [expr {$wanted * $size}]
    }
    if {$count != $wanted} {
        error "[dict get $group kind] holds $count values for a table of [join $shape { by }]"
    }
    if {[llength $shape] == 2 && [llength $rows] != [lindex $shape 0]} {
        error "[dict get $group kind] has [llength $rows] rows, not [lindex $shape 0]"
    }
    dict create axes $axes values $rows
}

# Linear interpolation in one or two axes, given by variable name; a point
# outside the index is extrapolated from the end pair, as STA tools do.
proc libread::at {table point} {
    set axes [dict get $table axes]
    set rows [dict get $table values]
    set variables [dict keys $axes]
    foreach variable $variables {
        if {![dict exists $point $variable]} {
            error "no value given for $variable"
        }
    }
    switch -- [llength $variables] {
        0 {return [lindex $rows 0 0]}
        1 {
            set variable [lindex $variables 0]
            return [interpolate [dict get $axes $variable] [concat {*}$rows] [dict get $point $variable]]
        }
        2 {
            lassign $variables first second
            set column [lmap row $rows {interpolate [dict get $axes $second] $row [dict get $point $second]}]
            return [interpolate [dict get $axes $first] $column [dict get $point $first]]
        }
    }
    error "tables of three axes are not read here"
}

proc libread::interpolate {index values x} {
    set count [llength $index]
    if {$count == 1} {
        return [lindex $values 0]
    }
    set low 0
    while {$low < $count - 2 && $x > [lindex $index [expr {$low + 1}]]} {
        incr low
    }
    set x0 [lindex $index $low]
    set x1 [lindex $index [expr {$low + 1}]]
    set y0 [lindex $values $low]
    set y1 [lindex $values [expr {$low + 1}]]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}
