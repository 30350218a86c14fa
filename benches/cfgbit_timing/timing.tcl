namespace eval timing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
}
source [file join $timing::root char measure.tcl]
source [file join $timing::root char corners.tcl]

# SETTINGS
namespace eval timing {
    variable cell dur_cfgbit_1
    variable copies {PA a_s PB b_s PC c_s}  ;# pulse pin and the storage node of its copy
    variable figures {setup_rise setup_fall hold_rise hold_fall width_high}
    variable corners {tt ss}
    variable resolution 0.25        ;# ps, widest bracket a bisection may end on
    variable coarse_points 8
    variable histories {held flipped}
    variable race_margin 300        ;# ps past both ramps, each side of the closing edge
    variable width_reach 700        ;# ps past the ramp time, widest coarse pulse
    variable write_time 300e-12     ;# pulse fully open on the old D before D may move
    variable reset_width 1e-9
    variable held_time 10e-9        ;# old value held before a held race's probe pulse
    variable settle 1.5e-9
    variable gap 100e-12
    variable quick_slew 50e-12
    variable load 1e-15
    variable band 0.1               ;# of vdd around the rail that a stored node must reach
    variable max_step 300e-12
    variable vdd 1.2
    variable levels {}
    variable stats {}

    # ngspice's default tolerances moved some thresholds by over 4 ps against
    # a run at reltol 1e-5 with 5 ps steps. The trapezoidal method took 40%
    # less time than gear. held-setup-pc repeats one figure with gear.
    variable options {reltol=1e-4 trtol=1}
}

# BISECTION
# A judge takes a list of values and returns a verdict for each, 1 where the
# cell passes. Passing values lie above failing ones.

proc timing::coarse {judge candidates} {
    set verdicts [{*}$judge $candidates]
    set first [lsearch -exact $verdicts 1]
    if {$first < 0} {
        error "every coarse point fails, up to [lindex $candidates end]"
    }
    if {$first == 0} {
        error "every coarse point passes, down to [lindex $candidates 0]"
    }
    if {0 in [lrange $verdicts $first end]} {
        error "the coarse verdicts [join $verdicts {}] over [lindex $candidates 0] to [lindex $candidates end] change more than once"
    }
    list [lindex $candidates [expr {$first - 1}]] [lindex $candidates $first]
}

# Halvings that bring a bracket to the resolution or below.
proc timing::steps {low high {resolution {}}} {
    if {$resolution eq {}} {
        set resolution $::timing::resolution
    }
    if {!($high > $low)} {
        error "$low to $high is no bracket"
    }
    set steps 0
    while {($high - $low) / (2.0 ** $steps) > $resolution} {
        incr steps
    }
    return $steps
}

proc timing::bisect {judge low high steps} {
    lassign [{*}$judge [list $low $high]] low_passes high_passes
    if {$low_passes || !$high_passes} {
        set ends [list [expr {$low_passes ? "passes" : "fails"}] [expr {$high_passes ? "passes" : "fails"}]]
        error "$low to $high is no bracket: the low end [lindex $ends 0] and the high end [lindex $ends 1]"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [{*}$judge [list $middle]] 0]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# JOBS
# Values are in ps. A race probe moves D at an offset from the 50% point of
# the falling pulse, so setup s is offset -s and hold h is offset h, and a
# setup and a hold job on the same grid point share their runs. Each race
# value runs with two histories of the copy: held, where an earlier pulse has
# written the old value and the copy has held it for held_time, and flipped,
# where the copy holds the new value until the probe pulse writes the old
# one. The floating stack nodes of the keeper start from different levels in
# the two, and a value passes only where it passes in both.

proc timing::jobs {slews} {
    variable copies
    set jobs {}
    foreach {pin node} $copies {
        foreach edge {rise fall} {
            for {set row 0} {$row < [llength $slews]} {incr row} {
                for {set column 0} {$column < [llength $slews]} {incr column} {
                    foreach kind {setup hold} {
                        lappend jobs [dict create kind $kind pin $pin node $node edge $edge row $row column $column \
                            data_slew [lindex $slews $row] pulse_slew [lindex $slews $column]]
                    }
                }
            }
            for {set column 0} {$column < [llength $slews]} {incr column} {
                lappend jobs [dict create kind width pin $pin node $node edge $edge row {} column $column \
                    data_slew {} pulse_slew [lindex $slews $column]]
            }
        }
    }
    return $jobs
}

proc timing::title {job} {
    set text "[dict get $job pin] [dict get $job kind]_[dict get $job edge]"
    if {[dict get $job kind] ne "width"} {
        append text ", D [picoseconds [dict get $job data_slew]] ps"
    }
    append text ", pulse [picoseconds [dict get $job pulse_slew]] ps"
}

proc timing::picoseconds {seconds} {
    format %.4g [expr {$seconds * 1e12}]
}

# A ramp time is a 20 to 80% slew over 0.6.
proc timing::ramp {slew} {
    expr {$slew / 0.6}
}

proc timing::race_span {job} {
    variable race_margin
    expr {([ramp [dict get $job data_slew]] + [ramp [dict get $job pulse_slew]]) / 2 * 1e12 + $race_margin}
}

proc timing::candidates {job} {
    variable coarse_points
    variable width_reach
    if {[dict get $job kind] eq "width"} {
        set low 0.0
        set high [expr {[ramp [dict get $job pulse_slew]] * 1e12 + $width_reach}]
    } else {
        set high [race_span $job]
        set low [expr {-$high}]
    }
    set points {}
    for {set at 0} {$at < $coarse_points} {incr at} {
        lappend points [expr {$low + ($high - $low) * $at / ($coarse_points - 1)}]
    }
    return $points
}

proc timing::probes {job value} {
    variable histories
    switch -- [dict get $job kind] {
        setup {set offset [expr {-$value}]}
        hold {set offset $value}
        width {
            return [list [dict create kind width pin [dict get $job pin] node [dict get $job node] \
                edge [dict get $job edge] pulse_slew [dict get $job pulse_slew] width $value]]
        }
    }
    lmap history $histories {
        dict create kind race pin [dict get $job pin] node [dict get $job node] edge [dict get $job edge] \
            data_slew [dict get $job data_slew] pulse_slew [dict get $job pulse_slew] offset $offset \
            span [race_span $job] history $history
    }
}

proc timing::key {probe} {
    set value [expr {[dict get $probe kind] eq "race" ? [dict get $probe offset] : [dict get $probe width]}]
    set slews [lmap name {data_slew pulse_slew} {
        expr {[dict exists $probe $name] ? [picoseconds [dict get $probe $name]] : "-"}
    }]
    set history [expr {[dict exists $probe history] ? [dict get $probe history] : "-"}]
    list [dict get $probe pin] [dict get $probe kind] [dict get $probe edge] {*}$slews $history [format %.4f $value]
}

# VERDICTS
# Levels are read when the probe pulse opens, when D moves and after the
# write. The copy must hold the old value when D moves (race) or when the
# probe pulse opens (width), and a race must start from its history: the old
# value where it was held, the new one where the probe pulse flips it.
# Otherwise the run proves nothing and stops.

proc timing::near {level value} {
    variable vdd
    variable band
    expr {abs($level - $value * $vdd) < $band * $vdd}
}

proc timing::verdict {job probe found} {
    lassign $found start before after
    set new [expr {[dict get $job edge] eq "rise" ? 1 : 0}]
    set old [expr {1 - $new}]
    if {[dict get $probe kind] eq "race"} {
        set history [dict get $probe history]
        set first [expr {$history eq "flipped" ? $new : $old}]
        if {![near $start $first]} {
            error "[dict get $job node] was at $start V when the $history probe pulse at [lindex [key $probe] end] ps opened, not at $first"
        }
    }
    if {![near $before $old]} {
        error "[dict get $job node] was at $before V before the probe at [lindex [key $probe] end] ps, not at the old value $old"
    }
    if {[dict get $job kind] eq "hold"} {
        return [near $after $old]
    }
    near $after $new
}

proc timing::judge {job values} {
    variable levels
    set missing {}
    foreach value $values {
        foreach probe [probes $job $value] {
            if {![dict exists $levels [key $probe]]} {
                lappend missing $probe
            }
        }
    }
    if {[llength $missing]} {
        yield [list need $missing]
    }
    lmap value $values {
        set passes 1
        foreach probe [probes $job $value] {
            if {![verdict $job $probe [dict get $levels [key $probe]]]} {
                set passes 0
            }
        }
        set passes
    }
}

proc timing::solve {job} {
    set judge [list [namespace current]::judge $job]
    lassign [coarse $judge [candidates $job]] low high
    list done [bisect $judge $low $high [steps $low $high]]
}

# SCHEDULER
# Every job is a coroutine that waits for its probes. Each round gathers the
# probes of all waiting jobs into one simulation, so the bisection steps
# cost a round each rather than a run per job and step.

proc timing::measure {jobs simulate} {
    variable levels
    set levels {}
    set waiting {}
    set values {}
    set failures {}
    set rounds 0
    set index 0
    foreach job $jobs {
        set name [namespace current]::job$index
        if {[catch {coroutine $name [namespace current]::solve $job} reply]} {
            lappend failures "[title $job]: $reply"
        } else {
            take $name $index $reply waiting values
        }
        incr index
    }

    while {![llength $failures] && [dict size $waiting]} {
        set probes {}
        set keys {}
        dict for {name entry} $waiting {
            foreach probe [lindex $entry 1] {
                set key [key $probe]
                if {![dict exists $keys $key]} {
                    dict set keys $key {}
                    lappend probes $probe
                }
            }
        }
        incr rounds
        set found [{*}$simulate $rounds $probes]
        foreach key [dict keys $keys] {
            if {![dict exists $found $key]} {
                error "round $rounds returned no levels for the probe {$key}"
            }
            dict set levels $key [dict get $found $key]
        }
        set resumed $waiting
        set waiting {}
        dict for {name entry} $resumed {
            set index [lindex $entry 0]
            if {[catch {$name} reply]} {
                lappend failures "[title [lindex $jobs $index]]: $reply"
            } else {
                take $name $index $reply waiting values
            }
        }
    }

    dict for {name entry} $waiting {
        rename $name {}
    }
    if {[llength $failures]} {
        set shown [lrange $failures 0 9]
        if {[llength $failures] > 10} {
            lappend shown "and [expr {[llength $failures] - 10}] more"
        }
        error "[llength $failures] of [llength $jobs] measurements failed:\n  [join $shown "\n  "]"
    }
    list values $values rounds $rounds
}

proc timing::take {name index reply waitingName valuesName} {
    upvar 1 $waitingName waiting $valuesName values
    switch -- [lindex $reply 0] {
        need {dict set waiting $name [list $index [lindex $reply 1]]}
        done {dict set values $index [lindex $reply 1]}
        default {error "job $index answered '$reply'"}
    }
}

# TABLES
# Setup and hold are a row per D slew and a column per pulse slew, as the
# kit's constraint templates are; width_high has a value per pulse slew, the
# larger of the widths that write 1 and 0.

proc timing::tables {jobs values size} {
    variable copies
    set result {}
    foreach {pin node} $copies {
        foreach figure {setup_rise setup_fall hold_rise hold_fall} {
            dict set result $pin $figure [lrepeat $size [lrepeat $size {}]]
        }
        dict set result $pin width_high [lrepeat $size {}]
    }
    set index 0
    foreach job $jobs {
        if {![dict exists $values $index]} {
            error "no value for [title $job]"
        }
        set value [dict get $values $index]
        set pin [dict get $job pin]
        set column [dict get $job column]
        if {[dict get $job kind] eq "width"} {
            set row [dict get $result $pin width_high]
            set old [lindex $row $column]
            lset row $column [expr {$old eq {} ? $value : max($old, $value)}]
            dict set result $pin width_high $row
        } else {
            set figure [dict get $job kind]_[dict get $job edge]
            set table [dict get $result $pin $figure]
            lset table [dict get $job row] $column $value
            dict set result $pin $figure $table
        }
        incr index
    }
    dict map {pin entry} $result {
        dict map {figure table} $entry {rounded $table}
    }
}

proc timing::rounded {table} {
    if {[llength $table] == 1 && [string is double -strict $table]} {
        return [format %.1f $table]
    }
    lmap item $table {rounded $item}
}

# Largest value at each place of equally shaped tables, one per copy.
proc timing::worst {tables} {
    if {![llength $tables]} {
        error "no tables to compare"
    }
    set first [lindex $tables 0]
    if {[llength $first] == 1 && [string is double -strict $first]} {
        foreach value $tables {
            if {![string is double -strict $value]} {
                error "'$value' is not a number"
            }
        }
        return [tcl::mathfunc::max {*}$tables]
    }
    foreach table $tables {
        if {[llength $table] != [llength $first]} {
            error "tables of [llength $first] and [llength $table] entries can't be compared"
        }
    }
    set result {}
    for {set at 0} {$at < [llength $first]} {incr at} {
        lappend result [worst [lmap table $tables {lindex $table $at}]]
    }
    return $result
}

# TRAIN
# One transient per round runs every probe in turn: the PA probes, then PB,
# then PC, with the other two pulses held low. A race probe first writes its
# history with a wide pulse, then opens the probe pulse on the old D, so the
# copy holds the old value before D moves. A width probe first writes the
# old value with a wide reset pulse.

proc timing::train {probes} {
    variable copies
    variable vdd
    set points [dict create d {0 0}]
    foreach {pin node} $copies {
        dict set points [string tolower $pin] {0 0}
    }
    set checks {}
    set time 200e-12
    set level 0
    foreach {pin node} $copies {
        foreach probe [alternated $pin $probes] {
            if {[dict get $probe kind] eq "race"} {
                lassign [race_event $probe $time $level points] start before after time
            } else {
                lassign [width_event $probe $time $level points] start before after time
            }
            set level [expr {[dict get $probe edge] eq "rise" ? 1 : 0}]
            lappend checks [list [key $probe] $node $start $before $after]
        }
    }
    dict create points $points checks $checks stop [expr {$time + 100e-12}]
}

# Rising and falling probes take turns, so D is already at the old value
# when each probe starts.
proc timing::alternated {pin probes} {
    set rising {}
    set falling {}
    foreach probe $probes {
        if {[dict get $probe pin] ne $pin} {
            continue
        }
        if {[dict get $probe edge] eq "rise"} {
            lappend rising $probe
        } else {
            lappend falling $probe
        }
    }
    set order {}
    foreach up $rising down $falling {
        lappend order {*}[expr {$up eq {} ? {} : [list $up]}] {*}[expr {$down eq {} ? {} : [list $down]}]
    }
    return $order
}

proc timing::slope {pointsName name start stop from to} {
    upvar 1 $pointsName points
    variable vdd
    dict lappend points $name $start [expr {$from * $vdd}] $stop [expr {$to * $vdd}]
}

proc timing::race_event {probe time level pointsName} {
    upvar 1 $pointsName points
    variable gap
    variable quick_slew
    variable write_time
    variable reset_width
    variable held_time
    variable settle
    set pin [string tolower [dict get $probe pin]]
    set data_ramp [ramp [dict get $probe data_slew]]
    set pulse_ramp [ramp [dict get $probe pulse_slew]]
    set quick [ramp $quick_slew]
    set old [expr {[dict get $probe edge] eq "rise" ? 0 : 1}]
    set span [dict get $probe span]
    set offset [dict get $probe offset]
    if {abs($offset) > $span + 1e-6} {
        error "offset $offset ps lies outside the race span of $span ps"
    }
    switch -- [dict get $probe history] {
        held {set first $old}
        flipped {set first [expr {1 - $old}]}
        default {error "unknown history '[dict get $probe history]'"}
    }

    # HISTORY
    if {$level != $first} {
        slope points d $time [expr {$time + $quick}] $level $first
        set time [expr {$time + $quick}]
    }
    set start [expr {$time + $gap}]
    slope points $pin $start [expr {$start + $quick}] 0 1
    set shut [expr {$start + $quick + $reset_width}]
    slope points $pin $shut [expr {$shut + $quick}] 1 0
    set time [expr {$shut + $quick}]
    if {$first == $old} {
        set time [expr {$time + $held_time - $gap}]
    } else {
        set back [expr {$time + $write_time}]
        slope points d $back [expr {$back + $quick}] $first $old
        set time [expr {$back + $quick}]
    }

    # PROBE
    set width [expr {$span * 1e-12 + ($data_ramp + $pulse_ramp) / 2 + $write_time}]
    set open [expr {$time + $gap + $pulse_ramp / 2}]
    set close [expr {$open + $width}]
    set move [expr {$close + $offset * 1e-12}]
    slope points $pin [expr {$open - $pulse_ramp / 2}] [expr {$open + $pulse_ramp / 2}] 0 1
    slope points $pin [expr {$close - $pulse_ramp / 2}] [expr {$close + $pulse_ramp / 2}] 1 0
    slope points d [expr {$move - $data_ramp / 2}] [expr {$move + $data_ramp / 2}] $old [expr {1 - $old}]
    set before [expr {$move - $data_ramp / 2}]
    set after [expr {max($close + $pulse_ramp / 2, $move + $data_ramp / 2) + $settle}]
    list [expr {$open - $pulse_ramp / 2}] $before $after $after
}

# The probe pulse keeps the slope of its slew. Below one ramp time the two
# ramps meet in a peak under vdd, and the width at 50% is still the width.
proc timing::width_event {probe time level pointsName} {
    upvar 1 $pointsName points
    variable gap
    variable quick_slew
    variable write_time
    variable reset_width
    variable settle
    variable vdd
    set pin [string tolower [dict get $probe pin]]
    set quick [ramp $quick_slew]
    set pulse_ramp [ramp [dict get $probe pulse_slew]]
    set width [expr {[dict get $probe width] * 1e-12}]
    if {$width < 0} {
        error "pulse width [dict get $probe width] ps is negative"
    }
    set new [expr {[dict get $probe edge] eq "rise" ? 1 : 0}]
    set old [expr {1 - $new}]
    if {$level != $old} {
        slope points d $time [expr {$time + $quick}] $level $old
        set time [expr {$time + $quick}]
    }

    set start [expr {$time + $gap}]
    slope points $pin $start [expr {$start + $quick}] 0 1
    set shut [expr {$start + $quick + $reset_width}]
    slope points $pin $shut [expr {$shut + $quick}] 1 0
    set move [expr {$shut + $quick + $write_time}]
    slope points d $move [expr {$move + $quick}] $old $new

    set rise [expr {$move + $quick + $write_time}]
    set fall [expr {$rise + $pulse_ramp + $width}]
    if {$width > $pulse_ramp} {
        slope points $pin $rise [expr {$rise + $pulse_ramp}] 0 1
        slope points $pin [expr {$rise + $width}] $fall 1 0
    } else {
        set peak [expr {($pulse_ramp + $width) / (2 * $pulse_ramp)}]
        slope points $pin $rise [expr {$rise + ($pulse_ramp + $width) / 2}] 0 $peak
        dict lappend points $pin $fall 0
    }
    set after [expr {$fall + $settle}]
    list $rise $rise $after $after
}

proc timing::pwl {name node points} {
    set lines {}
    set last -1
    set chunk {}
    foreach {time value} $points {
        if {$time <= $last} {
            error "the $name source goes back in time at [format %.6g $time] s"
        }
        set last $time
        lappend chunk [format %.12g $time] [format %.6g $value]
        if {[llength $chunk] >= 16} {
            lappend lines "+ [join $chunk { }]"
            set chunk {}
        }
    }
    if {[llength $chunk]} {
        lappend lines "+ [join $chunk { }]"
    }
    join [list "v$name $node 0 pwl(" {*}$lines "+ )"] \n
}

# DECK

proc timing::ports {netlist} {
    variable cell
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist has no .subckt $cell"
    }
    set ports [string trim $ports]
    if {[lsort [string toupper $ports]] ne [lsort {D PA PB PC NRM RE Q RB VDD VSS}]} {
        error "$netlist: $cell has ports {$ports}, not D PA PB PC NRM RE Q RB VDD VSS"
    }
    string tolower $ports
}

proc timing::deck {corner round netlist train} {
    variable here
    variable copies
    variable options
    variable max_step
    variable load
    set chan [open [file join $here deck.sp] r]
    set template [read $chan]
    close $chan

    set sources {}
    dict for {name points} [dict get $train points] {
        lappend sources [pwl $name $name $points]
    }
    set saves [lmap {pin node} $copies {string cat "v(xdut.$node)"}]
    set measures {}
    set index 0
    foreach check [dict get $train checks] {
        lassign $check key node start before after
        foreach moment {start before after} {
            lappend measures \
                "meas tran $moment$index find v(xdut.$node) at=[format %.12g [set $moment]]" \
                "echo \"probe.$index.$moment = \$&$moment$index\""
        }
        incr index
    }
    string map [list \
        @CORNER@ [dict get $corner name] \
        @ROUND@ $round \
        @MODELS@ [file join [char::kit_root] libs.tech ngspice models] \
        @MOS@ [dict get $corner mos] \
        @NETLIST@ $netlist \
        @TEMP@ [dict get $corner temp] \
        @OPTIONS@ $options \
        @PORTS@ [ports $netlist] \
        @VDD@ [dict get $corner vdd] \
        @LOAD@ [format %.6g $load] \
        @SOURCES@ [join $sources \n] \
        @SAVES@ [join $saves { }] \
        @STEP@ 1e-12 \
        @STOP@ [format %.12g [dict get $train stop]] \
        @MAX_STEP@ [format %.6g $max_step] \
        @MEASURES@ [join $measures \n]] $template
}

# READING A ROUND
# Each probe must print its three levels as numbers, with no error in the log.

proc timing::read_round {log checks} {
    set errors [char::log_errors $log]
    if {[llength $errors]} {
        error "ngspice reported [llength $errors] errors, first: [lindex $errors 0]"
    }
    set names {session.transients}
    for {set index 0} {$index < [llength $checks]} {incr index} {
        lappend names probe.$index.start probe.$index.before probe.$index.after
    }
    set values [char::read_values $log $names]
    set found {}
    set index 0
    foreach check $checks {
        dict set found [lindex $check 0] [lmap moment {start before after} {dict get $values probe.$index.$moment}]
        incr index
    }
    list $found [dict get $values session.transients]
}

# SESSIONS

proc timing::simulate {corner folder netlist round probes} {
    variable stats
    set train [train $probes]
    set name round$round
    set chan [open [file join $folder $name.sp] w]
    puts -nonewline $chan [deck $corner $round $netlist $train]
    close $chan

    set wall [clock milliseconds]
    set script "ngspice -b $name.sp > $name.log 2>&1; status=\$?; times; exit \$status"
    set status [catch {exec -ignorestderr bash -c "cd [list $folder] && $script"} output]
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    if {$status} {
        error "ngspice failed in round $round ([lindex [split $output \n] end]); see [file join $folder $name.log]"
    }
    set cpu [child_seconds $output]
    set chan [open [file join $folder $name.log] r]
    set log [read $chan]
    close $chan
    if {[catch {read_round $log [dict get $train checks]} reply]} {
        error "round $round: $reply; see [file join $folder $name.log]"
    }
    lassign $reply found transients
    set transients [expr {int($transients)}]
    dict incr stats sessions
    dict incr stats transients $transients
    dict incr stats probes [llength $probes]
    dict set stats cpu [expr {[dict get $stats cpu] + $cpu}]
    puts [format "cfgbit_timing %s round %d: %d transient, %d probes, %.1f s per transient, %.1f s wall" \
        [dict get $corner name] $round $transients [llength $probes] [expr {$cpu / max(1, $transients)}] $wall]
    flush stdout
    return $found
}

# bash's times prints its own times, then its children's.
proc timing::child_seconds {text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^\d+m[\d.]+s \d+m[\d.]+s$}]
    if {[llength $lines] < 2} {
        error "no CPU times in '$text'"
    }
    set total 0
    foreach part [lindex $lines end] {
        regexp {^(\d+)m([\d.]+)s$} $part -> minutes seconds
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# CORNER

proc timing::folder {} {
    variable root
    variable cell
    file join $root build char $cell timing
}

proc timing::measure_corner {name} {
    variable root
    variable cell
    variable vdd
    variable stats
    set corner [char::corner $name]
    set vdd [dict get $corner vdd]
    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist (signoff extract signoff/durable.toml $cell)"
    }
    set init [file join $root .spiceinit]
    if {![file isfile $init]} {
        error "the project's .spiceinit is missing"
    }
    set folder [file join [folder] $name]
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]

    set slews [dict get [char::grid $cell] constraint_slews]
    set jobs [jobs $slews]
    set stats {sessions 0 transients 0 probes 0 cpu 0.0}
    set wall [clock milliseconds]
    set outcome [measure $jobs [list [namespace current]::simulate $corner $folder $netlist]]
    dict set stats wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    set result [dict create slews [lmap slew $slews {picoseconds $slew}] \
        tables [tables $jobs [dict get $outcome values] [llength $slews]] stats $stats]

    set chan [open [file join $folder result.tcl] w]
    puts $chan $result
    close $chan
    puts [format "cfgbit_timing %s: %d sessions, %d transients, %d probes, %.1f s per transient, %.1f CPU minutes" \
        $name [dict get $stats sessions] [dict get $stats transients] [dict get $stats probes] \
        [expr {[dict get $stats cpu] / max(1, [dict get $stats transients])}] [expr {[dict get $stats cpu] / 60}]]
    return $result
}

# RESULT FILE

proc timing::result_text {tables slews} {
    set lines [list \
        "# Written by benches/cfgbit_timing/timing.tcl from build/extracted/dur_cfgbit_1.spice." \
        "# Values in ps. Setup and hold tables have a row per D slew and a column per pulse slew," \
        "# both [join $slews {, }] ps; width_high has a value per pulse slew."]
    dict for {corner pins} $tables {
        lappend lines "$corner \{"
        dict for {pin entry} $pins {
            lappend lines "    $pin \{"
            dict for {figure table} $entry {
                lappend lines "        $figure [list $table]"
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
    }
    join $lines \n
}

proc timing::read_result {path} {
    variable corners
    variable copies
    variable figures
    if {![file isfile $path]} {
        error "$path: no timing (make timing)"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}]} {
        error "$path is not a dict"
    }
    foreach corner $corners {
        foreach {pin node} $copies {
            foreach figure $figures {
                if {![dict exists $body $corner $pin $figure]} {
                    error "$path has no $corner $pin $figure"
                }
            }
        }
    }
    return $body
}

# PULSE BENCH INCLUDE
# benches/pulse.sp starts its pulse train from width_high on PA. It finds its
# corner by vdd and temperature and interpolates at its own slew.

proc timing::width_include {tables slews} {
    variable corners
    if {![llength $slews]} {
        error "no pulse slews to write"
    }
    set last 0
    foreach slew $slews {
        if {![string is double -strict $slew] || $slew <= $last} {
            error "pulse slews {$slews} do not rise from above zero"
        }
        set last $slew
    }
    set lines [list \
        "* Written by benches/cfgbit_timing/timing.tcl from build/extracted/dur_cfgbit_1.spice." \
        "* width_high on PA in seconds, one value per pulse slew; each corner's vdd and temperature" \
        ".control" \
        "compose width_slews values [lmap slew $slews {string cat $slew e-12}]"]
    foreach name $corners {
        if {![dict exists $tables $name PA width_high]} {
            error "no width_high on PA at $name"
        }
        set widths [dict get $tables $name PA width_high]
        if {[llength $widths] != [llength $slews]} {
            error "width_high on PA at $name has [llength $widths] values for [llength $slews] slews"
        }
        foreach width $widths {
            if {![string is double -strict $width] || $width <= 0} {
                error "width_high on PA at $name is '$width'"
            }
        }
        set corner [char::corner $name]
        lappend lines \
            "compose width_$name values [lmap width $widths {string cat $width e-12}]" \
            "compose width_at_$name values [dict get $corner vdd] [dict get $corner temp]"
    }
    lappend lines ".endc"
    join $lines \n
}

# SUMMARY
# Each figure at the fastest D and pulse slews, and the largest anywhere on
# the grid over the three copies.

proc timing::summary {tables slews} {
    variable copies
    variable figures
    set pins [dict keys $copies]
    set lines [list [format "%-6s %-11s %8s %8s %8s %8s %12s" corner figure {*}$pins worst "grid worst"]]
    dict for {corner entry} $tables {
        foreach figure $figures {
            set each [lmap pin $pins {dict get $entry $pin $figure}]
            set first [lmap table $each {
                expr {$figure eq "width_high" ? [lindex $table 0] : [lindex $table 0 0]}
            }]
            set largest [tcl::mathfunc::max {*}[concat {*}[concat {*}$each]]]
            lappend lines [format "%-6s %-11s %8s %8s %8s %8s %12s" $corner $figure {*}$first [worst $first] $largest]
        }
    }
    lappend lines "ps; the first columns at D and pulse slews of [lindex $slews 0] ps"
    join $lines \n
}

# RUN
# The corners run as two processes at once, each ngspice on one thread.

proc timing::run {} {
    variable corners
    variable cell
    variable here
    set output [file join [file dirname [folder]] timing.tcl]
    set include [file join [file dirname $output] width_high.sp]
    file delete $output $include
    set wall [clock milliseconds]
    set channels {}
    foreach corner $corners {
        set chan [open |[list [info nameofexecutable] [file join $here timing.tcl] -corner $corner 2>@1] r]
        dict set channels $corner $chan
    }
    set failed {}
    dict for {corner chan} $channels {
        while {[gets $chan line] >= 0} {
            puts $line
            flush stdout
        }
        if {[catch {close $chan}]} {
            lappend failed $corner
        }
    }
    if {[llength $failed]} {
        error "the [join $failed { and }] corner failed"
    }

    set tables {}
    set totals {sessions 0 transients 0 probes 0 cpu 0.0}
    foreach corner $corners {
        set chan [open [file join [folder] $corner result.tcl] r]
        set result [read $chan]
        close $chan
        set slews [dict get $result slews]
        dict set tables $corner [dict get $result tables]
        foreach name {sessions transients probes} {
            dict incr totals $name [dict get $result stats $name]
        }
        dict set totals cpu [expr {[dict get $totals cpu] + [dict get $result stats cpu]}]
    }
    set widths [width_include $tables $slews]
    set chan [open $include w]
    puts $chan $widths
    close $chan
    set chan [open $output w]
    puts $chan [result_text $tables $slews]
    close $chan

    puts [summary $tables $slews]
    foreach corner $corners {
        puts [format "narrowest writing pulse on PA at %s: %s ps (pulse slew %s ps)" \
            $corner [dict get $tables $corner PA width_high] [join $slews {, }]]
    }
    puts [format "cfgbit_timing: %d sessions, %d transients, %d probes, %.1f s per transient, %.1f CPU minutes, %.1f s wall" \
        [dict get $totals sessions] [dict get $totals transients] [dict get $totals probes] \
        [expr {[dict get $totals cpu] / max(1, [dict get $totals transients])}] \
        [expr {[dict get $totals cpu] / 60}] [expr {([clock milliseconds] - $wall) / 1000.0}]]
    puts "wrote $output and $include"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        set command timing::run
    } elseif {[llength $argv] == 2 && [lindex $argv 0] eq "-corner"} {
        set command [list timing::measure_corner [lindex $argv 1]]
    } else {
        puts stderr "usage: tclsh benches/cfgbit_timing/timing.tcl ?-corner tt|ss?"
        exit 2
    }
    if {[catch $command message]} {
        puts stderr "cfgbit_timing: $message"
        exit 1
    }
}
