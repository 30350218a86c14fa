source [file join [file dirname [file dirname [file normalize [info script]]]] sizer spec.tcl]

namespace eval char {}

# SPEC

proc char::read_spec {path} {
    spec::read_spec $path {function inputs outputs arcs load_ff slew_ps}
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

# Reads "X = expression" lines (or ;-separated) into a dict name -> expression.
# A name that is no pin is a node inside the cell, such as one copy of a
# redundant latch, and "X = E ? F : Z" is a three-state output driving F
# while E is true.
proc char::parse_function {text inputs outputs} {
    set functions {}
    set enables {}
    foreach part [split $text ";\n"] {
        if {[string trim $part] eq {}} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$} $part -> name body]} {
            error "function: cannot read '[string trim $part]'"
        }
        if {$name in $inputs} {
            error "function: $name is an input"
        }
        if {[regexp {^(.+?)\?(.+?):\s*Z$} $body -> enable driven]} {
            if {$name ni $outputs} {
                error "function: the three-state $name is not an output"
            }
            dict set enables $name [string trim $enable]
            set body [string trim $driven]
        }
        dict set functions $name $body
    }
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            error "function: no expression for $output"
        }
    }
    set nodes [lmap name [dict keys $functions] {expr {$name in $outputs ? [continue] : $name}}]
    set names [concat $inputs $outputs $nodes]
    dict for {name body} $functions {
        tokens $body $names
    }
    dict for {name body} $enables {
        tokens $body $inputs
    }
    dict create functions $functions enables $enables nodes $nodes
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
    variable evaluated
    set key [list $text $levels]
    if {[info exists evaluated($key)]} {
        return $evaluated($key)
    }
    set words {}
    foreach token [tokens $text [dict keys $levels]] {
        if {[dict exists $levels $token]} {
            lappend words [dict get $levels $token]
        } else {
            lappend words $token
        }
    }
    set evaluated($key) [expr [join $words " "]]
}

# STATE MACHINE
# A state is a vector of input levels and a vector of output levels, each in
# the spec's order.

proc char::model {spec} {
    set inputs [dict get $spec inputs]
    set outputs [dict get $spec outputs]
    set parsed [parse_function [dict get $spec function] $inputs $outputs]
    dict create inputs $inputs outputs $outputs nodes [dict get $parsed nodes] \
        functions [dict get $parsed functions] enables [dict get $parsed enables]
}

# The inputs an output's level can depend on, through nodes and other
# outputs, and through its enable where it is three-state.
proc char::reads {model name} {
    set inputs [dict get $model inputs]
    set found {}
    set seen {}
    set queue [list $name]
    while {[llength $queue]} {
        set queue [lassign $queue next]
        if {[dict exists $seen $next]} {
            continue
        }
        dict set seen $next 1
        set texts [list [dict get $model functions $next]]
        if {[dict exists $model enables $next]} {
            lappend texts [dict get $model enables $next]
        }
        set names [concat $inputs [stored $model]]
        foreach text $texts {
            foreach token [tokens $text $names] {
                if {$token in $inputs} {
                    dict set found $token 1
                } elseif {$token in $names} {
                    lappend queue $token
                }
            }
        }
    }
    lmap pin $inputs {expr {[dict exists $found $pin] ? $pin : [continue]}}
}

# Outputs first, then nodes: a state's stored levels are in this order.
proc char::stored {model} {
    concat [dict get $model outputs] [dict get $model nodes]
}

proc char::levels {model vector outputs} {
    set levels {}
    foreach name [dict get $model inputs] level $vector {
        dict set levels $name $level
    }
    foreach name [stored $model] level $outputs {
        if {$name ne {}} {
            dict set levels $name $level
        }
    }
    return $levels
}

# A three-state output reads z while its enable is false.
proc char::value_of {model name levels} {
    if {[dict exists $model enables $name] && ![evaluate [dict get $model enables $name] $levels]} {
        return z
    }
    evaluate [dict get $model functions $name] $levels
}

# The outputs that the vector leads to from the given outputs.
proc char::settle {model vector outputs} {
    for {set round 0} {$round < 8} {incr round} {
        set levels [levels $model $vector $outputs]
        set next [lmap name [stored $model] {value_of $model $name $levels}]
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
    foreach start [all_vectors [llength [stored $model]]] {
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

# The state and path from which moving the related pins makes each output's
# edge with the side pins at their stated levels. The shortest path wins.
proc char::arc_start {model paths related outputs edge side} {
    set level [expr {$edge eq "rise"}]
    set best {}
    dict for {state path} $paths {
        set fits 1
        foreach output $outputs {
            if {[output_level $model $state $output] eq $level} {
                set fits 0
            }
        }
        dict for {pin wanted} $side {
            if {[input_level $model $state $pin] != $wanted} {
                set fits 0
            }
        }
        if {!$fits} {
            continue
        }
        set after [step $model $state $related]
        foreach output $outputs {
            if {[output_level $model $after $output] ne $level} {
                set fits 0
            }
        }
        set rank [expr {[disagreeing $model $state] * 1000000 + [llength $path]}]
        if {$fits && ($best eq {} || $rank < [lindex $best 2])} {
            set best [list $state $path $rank]
        }
    }
    if {$best eq {}} {
        error "no state lets [join $related +] make [join $outputs +] $edge with [join [lmap {pin level} $side {string cat $pin = $level}] { }]"
    }
    lrange $best 0 1
}

# Whether a state's nodes (redundant copies) hold different levels. Arcs
# start where the copies agree if any such state fits, since a copy that
# disagrees opens a second path through the voter and makes Q faster.
proc char::disagreeing {model state} {
    set nodes [lrange [lindex $state 1] [llength [dict get $model outputs]] end]
    expr {[llength [lsort -unique $nodes]] > 1}
}

# CLOCKS AND QUIET TOGGLES

# Clock pins, as the Liberty writer finds them: pins of a latch's enable
# whose arcs all start on one edge and move the outputs both ways. Returns
# each clock with its open level.
proc char::clocks {model arcs} {
    set enables {}
    foreach output [dict get $model outputs] {
        set form [latch_form $model $output]
        if {$form ne {}} {
            lappend enables {*}[dict get [latch_pins $model $form] enable]
        }
    }
    set clocks {}
    foreach key [lsort -unique [lmap arc $arcs {lindex $arc 0}]] {
        set edges {}
        set senses {}
        foreach arc $arcs {
            lassign $arc related outputs edge side state
            if {$related ne $key} {
                continue
            }
            set related_edge [expr {[input_level $model $state [lindex $related 0]] ? "fall" : "rise"}]
            lappend edges $related_edge
            lappend senses [expr {$related_edge eq $edge}]
        }
        set outside [lmap pin $key {expr {$pin in $enables ? [continue] : $pin}}]
        if {![llength $outside] && [llength [lsort -unique $edges]] == 1 && [llength [lsort -unique $senses]] == 2} {
            foreach pin $key {
                dict set clocks $pin [expr {[lindex $edges 0] eq "rise"}]
            }
        }
    }
    return $clocks
}

# A write: every clock that is closed opens, then closes again. Returns the
# state after it and the clocks it moved, each with its open level.
proc char::write {model state clocks} {
    set moved {}
    dict for {pin open} $clocks {
        if {[input_level $model $state $pin] != $open} {
            dict set moved $pin $open
        }
    }
    if {![dict size $moved]} {
        return [list $state {}]
    }
    set opened [step $model $state [dict keys $moved]]
    list [step $model $opened [dict keys $moved]] $moved
}

# States from which the pin rises and falls again with no output or node
# moving, each given from the end where the pin is low. With clocks, a write
# comes before each edge and may move outputs; only the edges must be quiet.
# Without clocks the pin must come back to the state it left.
proc char::quiet_runs {model paths pin clocks} {
    set runs {}
    dict for {state path} $paths {
        if {[input_level $model $state $pin] != 0} {
            continue
        }
        lassign [write $model $state $clocks] rise_from before_rise
        set high [step $model $rise_from $pin]
        lassign [write $model $high [dict remove $clocks $pin]] fall_from before_fall
        set back [step $model $fall_from $pin]
        if {[lindex $high 1] ne [lindex $rise_from 1] || [lindex $back 1] ne [lindex $fall_from 1]} {
            continue
        }
        if {![dict size $clocks] && $back ne $state} {
            continue
        }
        lappend runs [dict create state $state path $path before_rise $before_rise rise_from $rise_from \
            before_fall $before_fall fall_from $fall_from]
    }
    return $runs
}

# A run of vectors from power-up through every reachable state of the pins,
# taking the nearest unvisited one next; returns the vectors and the index of
# the vector at which each is first held. States that differ only inside the
# cell count as one, since nothing outside can tell them apart.
proc char::tour {model paths} {
    set states [lsort -unique [lmap state [dict keys $paths] {pin_state $model $state}]]
    set first [lindex [dict keys $paths] 0]
    set vectors [dict get $paths $first]
    set visits [list [list $first [expr {[llength $vectors] - 1}]]]
    set done [dict create [pin_state $model $first] 1]
    set state $first
    while {[dict size $done] < [llength $states]} {
        set route [nearest $model $state $done]
        if {$route eq {}} {
            break
        }
        foreach {moved next} $route {
            lappend vectors [lindex $next 0]
            set state $next
            if {![dict exists $done [pin_state $model $state]]} {
                dict set done [pin_state $model $state] 1
                lappend visits [list $state [expr {[llength $vectors] - 1}]]
            }
        }
    }
    list $vectors $visits
}

proc char::pin_state {model state} {
    list [lindex $state 0] [lrange [lindex $state 1] 0 [expr {[llength [dict get $model outputs]] - 1}]]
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
            if {![dict exists $done [pin_state $model $next]]} {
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
    if {[llength [dict get $model nodes]]} {
        return [agreeing_form $model $output]
    }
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

# A cell whose nodes are redundant copies of one value, read as a single
# latch for the case where the copies agree: enabled where the output takes
# the same level from either agreeing start. A three-state output is read
# as driven.
proc char::agreeing_form {model output} {
    set count [llength [stored $model]]
    set enable {}
    set data {}
    set stored 0
    foreach vector [all_vectors [llength [dict get $model inputs]]] {
        set values {}
        foreach level {0 1} {
            set after [settle $model $vector [lrepeat $count $level]]
            lappend values [evaluate [dict get $model functions $output] [levels $model $vector $after]]
        }
        if {[lindex $values 0] == [lindex $values 1]} {
            lappend enable 1
            lappend data [lindex $values 0]
        } elseif {$values eq {0 1}} {
            set stored 1
            lappend enable 0
            lappend data -
        } else {
            error "$output inverts the agreeing copies, which is no latch"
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
