namespace eval char {}

# SPEC

# A spec runs in a safe interpreter with its loops hidden, because a compiled
# loop with an empty body counts no commands and would pass the command limit.
proc char::read_spec {path} {
    if {![file isfile $path]} {
        error "$path: spec not found"
    }
    set chan [open $path r]
    set script [read $chan]
    close $chan

    set child [interp create -safe]
    foreach command {while for foreach lmap after vwait update} {
        $child hide $command
    }
    interp limit $child command -value [expr {[$child eval {info cmdcount}] + 100000}]
    try {
        $child eval {set spec {}}
        if {[catch {$child eval $script} message]} {
            error "$path: $message"
        }
        if {[catch {$child eval {set spec}} spec]} {
            error "$path: spec is not a plain variable"
        }
    } finally {
        interp delete $child
    }
    if {![string is list $spec] || [llength $spec] % 2} {
        error "$path: spec is not a dict"
    }
    foreach key {function inputs outputs arcs load_ff slew_ps} {
        if {![dict exists $spec $key]} {
            error "$path: spec has no $key"
        }
    }
    return $spec
}

# The first comment of a spec names the cell's behaviour in one sentence.
proc char::spec_sentence {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    foreach line [split $text \n] {
        if {[regexp {^\s*#\s*(\S.*?)\s*$} $line -> sentence]} {
            return $sentence
        }
    }
    return {}
}

# FUNCTION

# Reads "X = expression" lines (or ;-separated) into a dict output -> expression.
proc char::parse_function {text inputs outputs} {
    set functions {}
    foreach part [split $text ";\n"] {
        if {[string trim $part] eq {}} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$} $part -> name body]} {
            error "function: cannot read '[string trim $part]'"
        }
        if {$name ni $outputs} {
            error "function: $name is not an output"
        }
        tokens $body [concat $inputs $outputs]
        dict set functions $name $body
    }
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            error "function: no expression for $output"
        }
    }
    return $functions
}

# Splits an expression into names, operators and parentheses; anything else fails.
proc char::tokens {text names} {
    set found {}
    set rest $text
    while {[set rest [string trimleft $rest]] ne {}} {
        if {[regexp {^([A-Za-z_]\w*)(.*)$} $rest -> word rest]} {
            if {$word ni $names} {
                error "expression '$text' names $word, which is no pin of the cell"
            }
            lappend found $word
        } elseif {[regexp {^([&|^!()])(.*)$} $rest -> symbol rest]} {
            lappend found $symbol
        } else {
            error "expression '$text' holds '[string index $rest 0]', which is not & | ^ ! ( ) or a pin"
        }
    }
    return $found
}

proc char::evaluate {text levels} {
    set words {}
    foreach token [tokens $text [dict keys $levels]] {
        if {[dict exists $levels $token]} {
            lappend words [dict get $levels $token]
        } else {
            lappend words $token
        }
    }
    expr [join $words " "]
}

# STATE MACHINE
# A state is a vector of input levels and a vector of output levels, each in
# the spec's order.

proc char::model {spec} {
    set inputs [dict get $spec inputs]
    set outputs [dict get $spec outputs]
    dict create inputs $inputs outputs $outputs \
        functions [parse_function [dict get $spec function] $inputs $outputs]
}

proc char::levels {model vector outputs} {
    set levels {}
    foreach name [dict get $model inputs] level $vector {
        dict set levels $name $level
    }
    foreach name [dict get $model outputs] level $outputs {
        dict set levels $name $level
    }
    return $levels
}

# The outputs that the vector leads to from the given outputs.
proc char::settle {model vector outputs} {
    for {set round 0} {$round < 8} {incr round} {
        set levels [levels $model $vector $outputs]
        set next [lmap name [dict get $model outputs] {
            evaluate [dict get $model functions $name] $levels
        }]
        if {$next eq $outputs} {
            return $outputs
        }
        set outputs $next
    }
    error "the function does not settle for inputs $vector"
}

proc char::all_vectors {count} {
    set vectors {{}}
    for {set bit 0} {$bit < $count} {incr bit} {
        set longer {}
        foreach vector $vectors {
            lappend longer [linsert $vector end 0] [linsert $vector end 1]
        }
        set vectors $longer
    }
    return $vectors
}

# Outputs that the inputs alone decide, or {} where they depend on the past.
proc char::decided {model vector} {
    set found {}
    foreach start [all_vectors [llength [dict get $model outputs]]] {
        if {[catch {settle $model $vector $start} outputs]} {
            return {}
        }
        dict set found $outputs 1
    }
    if {[dict size $found] != 1} {
        return {}
    }
    lindex [dict keys $found] 0
}

proc char::flip {model vector pins} {
    set flipped $vector
    foreach pin $pins {
        set at [lsearch -exact [dict get $model inputs] $pin]
        lset flipped $at [expr {1 - [lindex $vector $at]}]
    }
    return $flipped
}

# Every state reached from power-up, one input moving at a time, with the
# shortest run of input vectors that leads there (breadth first).
proc char::reachable {model} {
    set paths {}
    set queue {}
    foreach vector [all_vectors [llength [dict get $model inputs]]] {
        set outputs [decided $model $vector]
        if {$outputs ne {}} {
            set state [list $vector $outputs]
            dict set paths $state [list $vector]
            lappend queue $state
        }
    }
    if {![llength $queue]} {
        error "no input vector decides the outputs, so no state can be reached"
    }
    while {[llength $queue]} {
        set queue [lassign $queue state]
        lassign $state vector outputs
        foreach pin [dict get $model inputs] {
            set next [flip $model $vector $pin]
            set after [list $next [settle $model $next $outputs]]
            if {![dict exists $paths $after]} {
                dict set paths $after [linsert [dict get $paths $state] end $next]
                lappend queue $after
            }
        }
    }
    return $paths
}

proc char::output_level {model state pin} {
    lindex $state 1 [lsearch -exact [dict get $model outputs] $pin]
}

proc char::input_level {model state pin} {
    lindex $state 0 [lsearch -exact [dict get $model inputs] $pin]
}

proc char::step {model state pins} {
    set vector [flip $model [lindex $state 0] $pins]
    list $vector [settle $model $vector [lindex $state 1]]
}

# The state and path from which moving the related pin makes the output's
# edge with the side pins at their stated levels. The shortest path wins.
proc char::arc_start {model paths related output edge side} {
    set level [expr {$edge eq "rise"}]
    set best {}
    dict for {state path} $paths {
        if {[output_level $model $state $output] == $level} {
            continue
        }
        set fits 1
        dict for {pin wanted} $side {
            if {[input_level $model $state $pin] != $wanted} {
                set fits 0
            }
        }
        if {!$fits} {
            continue
        }
        set after [step $model $state $related]
        if {[output_level $model $after $output] != $level} {
            continue
        }
        if {$best eq {} || [llength $path] < [llength [lindex $best 1]]} {
            set best [list $state $path]
        }
    }
    if {$best eq {}} {
        error "no state lets $related make $output $edge with [join [lmap {pin level} $side {string cat $pin = $level}] { }]"
    }
    return $best
}

# Pairs of states between which the pin toggles with no output moving, each
# given from the end where the pin is low.
proc char::quiet_pairs {model paths pin} {
    set pairs {}
    set seen {}
    dict for {state path} $paths {
        if {[input_level $model $state $pin] != 0} {
            continue
        }
        set high [step $model $state $pin]
        set back [step $model $high $pin]
        if {[lindex $high 1] ne [lindex $state 1] || $back ne $state} {
            continue
        }
        lappend pairs [list $state $path]
    }
    return $pairs
}

# A run of vectors from power-up through every reachable state, taking the
# nearest unvisited state next; returns the vectors and the index of the
# vector at which each state is first held.
proc char::tour {model paths} {
    set states [dict keys $paths]
    set first [lindex $states 0]
    set vectors [dict get $paths $first]
    set visits [list [list $first [expr {[llength $vectors] - 1}]]]
    set done [dict create $first 1]
    set state $first
    while {[dict size $done] < [llength $states]} {
        set route [nearest $model $state $done]
        if {$route eq {}} {
            break
        }
        foreach {moved next} $route {
            lappend vectors [lindex $next 0]
            set state $next
            if {![dict exists $done $state]} {
                dict set done $state 1
                lappend visits [list $state [expr {[llength $vectors] - 1}]]
            }
        }
    }
    list $vectors $visits
}

proc char::nearest {model start done} {
    set routes [dict create $start {}]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue state]
        foreach pin [dict get $model inputs] {
            set next [step $model $state $pin]
            if {[dict exists $routes $next]} {
                continue
            }
            set route [concat [dict get $routes $state] [list $pin $next]]
            if {![dict exists $done $next]} {
                return $route
            }
            dict set routes $next $route
            lappend queue $next
        }
    }
    return {}
}

# LATCHES

# An output that its own function reads is a latch: enabled where the inputs
# alone decide it, with the decided value as its data. Returns {} for a
# combinational output.
proc char::latch_form {model output} {
    set inputs [dict get $model inputs]
    set others [lsearch -all -inline -not -exact [dict get $model outputs] $output]
    set enable {}
    set data {}
    set stored 0
    foreach vector [all_vectors [llength $inputs]] {
        set values {}
        foreach level {0 1} {
            set levels [levels $model $vector [lmap name [dict get $model outputs] {expr {$name eq $output ? $level : 0}}]]
            lappend values [evaluate [dict get $model functions $output] $levels]
        }
        if {[lindex $values 0] == [lindex $values 1]} {
            lappend enable 1
            lappend data [lindex $values 0]
        } else {
            if {$values ne {0 1}} {
                error "$output inverts its own stored value, which is no latch"
            }
            set stored 1
            lappend enable 0
            lappend data -
        }
    }
    if {!$stored} {
        return {}
    }
    dict create enable $enable data $data
}

# Clock and data pins of a latch form: pins that the enable reads and the
# data does not are clocks.
proc char::latch_pins {model form} {
    set inputs [dict get $model inputs]
    set enable [support $inputs [dict get $form enable]]
    set data [support $inputs [dict get $form data]]
    set clocks [lmap pin $enable {expr {$pin in $data ? [continue] : $pin}}]
    dict create clocks $clocks data $data enable $enable
}

# Pins on which a truth table (over all input vectors, - for don't care) depends.
proc char::support {inputs table} {
    set vectors [all_vectors [llength $inputs]]
    set found {}
    foreach pin $inputs {
        set at [lsearch -exact $inputs $pin]
        foreach vector $vectors value $table {
            if {$value eq "-" || [lindex $vector $at] == 1} {
                continue
            }
            set other [lindex $table [lsearch -exact $vectors [lreplace $vector $at $at 1]]]
            if {$other ne "-" && $other != $value} {
                lappend found $pin
                break
            }
        }
    }
    return $found
}

# SUM OF PRODUCTS

# A short sum of products for a truth table with don't cares: every prime
# implicant is found by brute force (cells have few inputs), then a greedy
# cover takes the prime that covers most, fewest literals first.
proc char::cover {inputs table} {
    set count [llength $inputs]
    set vectors [all_vectors $count]
    set on {}
    set allowed {}
    foreach vector $vectors value $table {
        if {$value eq "1"} {
            lappend on $vector
        }
        if {$value ne "0"} {
            dict set allowed $vector 1
        }
    }
    if {![llength $on]} {
        return {}
    }

    set cubes {{}}
    for {set bit 0} {$bit < $count} {incr bit} {
        set longer {}
        foreach cube $cubes {
            foreach symbol {0 1 -} {
                lappend longer [linsert $cube end $symbol]
            }
        }
        set cubes $longer
    }
    set implicants {}
    foreach cube $cubes {
        set inside 1
        foreach vector $vectors {
            if {[within $cube $vector] && ![dict exists $allowed $vector]} {
                set inside 0
                break
            }
        }
        if {$inside} {
            lappend implicants $cube
        }
    }
    set primes {}
    foreach cube $implicants {
        set prime 1
        foreach other $implicants {
            if {$other ne $cube && [contains $other $cube]} {
                set prime 0
                break
            }
        }
        if {$prime} {
            lappend primes $cube
        }
    }

    set left $on
    set chosen {}
    while {[llength $left]} {
        set best {}
        set best_count 0
        foreach cube $primes {
            set covered [llength [lmap vector $left {expr {[within $cube $vector] ? 1 : [continue]}}]]
            set literals [llength [lsearch -all -not -exact $cube -]]
            if {$covered > $best_count || ($covered == $best_count && $covered > 0
                    && $literals < [llength [lsearch -all -not -exact $best -]])} {
                set best $cube
                set best_count $covered
            }
        }
        lappend chosen $best
        set left [lmap vector $left {expr {[within $best $vector] ? [continue] : $vector}}]
    }
    return $chosen
}

proc char::within {cube vector} {
    foreach symbol $cube level $vector {
        if {$symbol ne "-" && $symbol != $level} {
            return 0
        }
    }
    return 1
}

proc char::contains {outer inner} {
    foreach a $outer b $inner {
        if {$a ne "-" && $a ne $b} {
            return 0
        }
    }
    return 1
}

# Writes a cover as text; style is liberty (A&!B) or verilog (A & !B).
proc char::cover_text {inputs cubes style} {
    set and [expr {$style eq "verilog" ? " & " : "&"}]
    set or [expr {$style eq "verilog" ? " | " : "|"}]
    if {![llength $cubes]} {
        return [expr {$style eq "verilog" ? "1'b0" : "0"}]
    }
    set terms {}
    foreach cube $cubes {
        set literals {}
        foreach pin $inputs symbol $cube {
            switch -- $symbol {
                0 {lappend literals !$pin}
                1 {lappend literals $pin}
            }
        }
        if {![llength $literals]} {
            return [expr {$style eq "verilog" ? "1'b1" : "1"}]
        }
        lappend terms $literals
    }
    set wrap [expr {[llength $terms] > 1}]
    join [lmap literals $terms {
        expr {$wrap && [llength $literals] > 1 ? "([join $literals $and])" : [join $literals $and]}
    }] $or
}

# Conditions over pins as text, for Liberty's when (A&!B) or Verilog's if.
proc char::condition {levels style} {
    set and [expr {$style eq "verilog" ? " & " : "&"}]
    join [lmap {pin level} $levels {expr {$level ? $pin : "!$pin"}}] $and
}
