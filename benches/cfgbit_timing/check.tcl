source [file join [file dirname [file normalize [info script]]] timing.tcl]

# SETTINGS
# The check runs single writes in a deck of its own, with the characteriser's
# tolerances and gear integration, so it shares neither the pulse train nor
# the solver settings with the bench.
namespace eval check {
    variable corner tt
    variable pin PA
    variable node a_s
    variable share 0.1               ;# how far past the measured value each probe lies
    variable options {method=gear reltol=1e-4 chgtol=1e-16 trtol=1}
    variable max_step 20e-12
    variable close 2e-9
    variable stop 5e-9
}

# CASES
# Each figure at the fastest slews, once longer and once shorter by the
# share. Longer must pass and shorter must fail. width_high is the larger of
# the widths that write 1 and 0, so shorter must fail to write at least one.

proc check::cases {measured} {
    variable share
    set cases {}
    foreach figure {setup_rise setup_fall hold_rise hold_fall} {
        set value [lindex [dict get $measured $figure] 0 0]
        set edge [lindex [split $figure _] 1]
        set kind [lindex [split $figure _] 0]
        foreach side {longer shorter} {
            set probe [expr {$value + ($side eq "longer" ? 1 : -1) * $share * abs($value)}]
            set offset [expr {$kind eq "setup" ? -$probe : $probe}]
            lappend cases [dict create figure $figure measured $value side $side probe $probe \
                kind race edge $edge offset $offset expect [expr {$side eq "longer"}]]
        }
    }
    set value [lindex [dict get $measured width_high] 0]
    foreach side {longer shorter} {
        set probe [expr {$value * (1 + ($side eq "longer" ? 1 : -1) * $share)}]
        foreach edge {rise fall} {
            lappend cases [dict create figure width_high measured $value side $side probe $probe \
                kind width edge $edge width $probe expect [expr {$side eq "longer"}]]
        }
    }
    return $cases
}

# One write from a settled start. A race opens PA on the old D for a
# nanosecond; a width write first stores the old value with a wide pulse.
proc check::sources {case vdd slew} {
    variable close
    set ramp [timing::ramp $slew]
    set quick [timing::ramp 50e-12]
    set new [expr {[dict get $case edge] eq "rise" ? $vdd : 0}]
    set old [expr {$vdd - $new}]
    if {[dict get $case kind] eq "race"} {
        set move [expr {$close + [dict get $case offset] * 1e-12}]
        set data [list 0 $old [expr {$move - $ramp / 2}] $old [expr {$move + $ramp / 2}] $new]
        set pulse [list 0 0 [expr {$close - 1e-9 - $ramp / 2}] 0 [expr {$close - 1e-9 + $ramp / 2}] $vdd \
            [expr {$close - $ramp / 2}] $vdd [expr {$close + $ramp / 2}] 0]
        return [list $data $pulse [expr {$move - $ramp / 2}]]
    }
    set width [expr {[dict get $case width] * 1e-12}]
    set data [list 0 $old 2e-9 $old [expr {2e-9 + $quick}] $new]
    set start 2.5e-9
    set pulse [list 0 0 0.5e-9 0 [expr {0.5e-9 + $quick}] $vdd 1.5e-9 $vdd [expr {1.5e-9 + $quick}] 0 \
        $start 0 [expr {$start + $ramp}] $vdd [expr {$start + $width}] $vdd [expr {$start + $width + $ramp}] 0]
    list $data $pulse $start
}

# Title, models, the cell and its fixed sources, up to .control. D and the
# probed pulse pin are PWL sources that each transient alters.
proc check::deck_head {title corner netlist pin} {
    variable options
    set lines [list \
        "* $title, [dict get $corner name] corner" \
        ".lib [file join [char::kit_root] libs.tech ngspice models cornerMOSlv.lib] [dict get $corner mos]" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" \
        ".option $options" \
        "xdut [timing::ports $netlist] dur_cfgbit_1" \
        "vvdd vdd 0 [dict get $corner vdd]" \
        "vvss vss 0 0" \
        "vd d 0 pwl(0 0 1 0)"]
    foreach other {pa pb pc} {
        lappend lines [expr {$other eq [string tolower $pin] ? "v$other $other 0 pwl(0 0 1 0)" : "v$other $other 0 0"}]
    }
    lappend lines "vnrm nrm 0 0" "vre re 0 0" "cq q 0 1f" "crb rb 0 1f" ".control"
}

proc check::deck {corner netlist cases slew} {
    variable node
    variable max_step
    variable stop
    set vdd [dict get $corner vdd]
    set lines [deck_head "dur_cfgbit_1 PA single writes against the timing bench" $corner $netlist PA]
    set names {}
    set index 0
    foreach case $cases {
        lassign [sources $case $vdd $slew] data pulse before
        lappend lines \
            "alter @vd\[pwl\] = \[ [lmap value $data {format %.6g $value}] \]" \
            "alter @vpa\[pwl\] = \[ [lmap value $pulse {format %.6g $value}] \]" \
            "tran 1e-12 [format %.6g $stop] 0 [format %.6g $max_step]" \
            "meas tran early find v(xdut.$node) at=[format %.6g $before]" \
            "meas tran late find v(xdut.$node) at=[format %.6g [expr {$stop - 1e-10}]]" \
            "echo \"case.$index.before = \$&early\"" \
            "echo \"case.$index.after = \$&late\"" \
            "destroy all"
        lappend names case.$index.before case.$index.after
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    list [join $lines \n]\n $names
}

# A fresh run folder with the project's .spiceinit.
proc check::folder {name} {
    set folder [file join [timing::folder] $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $timing::root .spiceinit] [file join $folder .spiceinit]
    return $folder
}

# One ngspice session of a deck's text; the values of the names it prints.
proc check::session {folder name text names} {
    set chan [open [file join $folder $name.sp] w]
    puts -nonewline $chan $text
    close $chan
    if {[catch {exec -ignorestderr bash -c "cd [list $folder] && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice failed: $message; see [file join $folder $name.log]"
    }
    set chan [open [file join $folder $name.log] r]
    set log [read $chan]
    close $chan
    set errors [char::log_errors $log]
    if {[llength $errors]} {
        error "ngspice reported [llength $errors] errors, first: [lindex $errors 0]"
    }
    char::read_values $log $names
}

proc check::run {} {
    variable corner
    variable pin
    set measured [dict get [timing::read_result [file join [file dirname [timing::folder]] timing.tcl]] $corner $pin]
    set corner_data [char::corner $corner]
    set timing::vdd [dict get $corner_data vdd]
    set slew [lindex [dict get [char::grid $timing::cell] constraint_slews] 0]
    set netlist [file join $timing::root build extracted $timing::cell.spice]
    set folder [folder check]

    set cases [cases $measured]
    lassign [deck $corner_data $netlist $cases $slew] text names
    set values [session $folder check $text $names]

    # VERDICTS
    puts [format "%-11s %9s %-8s %9s %5s %9s  %s" figure measured side probe D "a_s (V)" verdict]
    set wrong 0
    set misses {}
    set index 0
    foreach case $cases {
        set new [expr {[dict get $case edge] eq "rise" ? 1 : 0}]
        set before [dict get $values case.$index.before]
        set after [dict get $values case.$index.after]
        if {![timing::near $before [expr {1 - $new}]]} {
            error "case $index: a_s was at $before V before the write, not at the old value"
        }
        set kept [expr {[dict get $case kind] eq "race" && [string match hold* [dict get $case figure]]}]
        set passes [timing::near $after [expr {$kept ? 1 - $new : $new}]]
        set text [expr {$passes ? "passes" : "fails"}]
        if {[dict get $case figure] eq "width_high" && [dict get $case side] eq "shorter"} {
            lappend misses [expr {!$passes}]
            set ok 1
        } else {
            set ok [expr {$passes == [dict get $case expect]}]
        }
        if {!$ok} {
            incr wrong
            append text ", expected the opposite"
        }
        puts [format "%-11s %9.1f %-8s %9.1f %5s %9.3f  %s" [dict get $case figure] [dict get $case measured] \
            [dict get $case side] [dict get $case probe] [dict get $case edge] $after $text]
        incr index
    }
    if {1 ni $misses} {
        puts "width_high 10% shorter still writes both values"
        incr wrong
    }
    if {$wrong} {
        error "$wrong of the checks disagree with the bench"
    }
    puts "every check agrees with the bench at $corner on $pin"
}

# HELD COPY
# Setup from a copy that has held the old value for long, as a configuration
# bit does between frames. An earlier pulse writes the old value, the copy
# holds it for held_time, and the probe pulse then opens on the old D.
# Each judge call is one ngspice session with a transient per value.
namespace eval check {
    variable held_time 100e-9
    variable held_max_step 100e-12
    variable held_resolution 0.1     ;# ps
    variable held_coarse 8
    variable allowed_share 0.05      ;# of the table value
    variable allowed_floor 2.0       ;# ps
}

proc check::held_sources {edge setup vdd slew} {
    variable held_time
    set ramp [timing::ramp $slew]
    set quick [timing::ramp 50e-12]
    set new [expr {$edge eq "rise" ? $vdd : 0}]
    set old [expr {$vdd - $new}]
    set span [timing::race_span [dict create data_slew $slew pulse_slew $slew]]
    if {$setup < 0 || $setup > $span} {
        error "setup $setup ps lies outside 0 to $span ps"
    }

    set first 0.2e-9
    set shut [expr {$first + $quick + 1e-9}]
    set open [expr {$shut + $quick + $held_time + $ramp / 2}]
    set close [expr {$open + $span * 1e-12 + $ramp + $timing::write_time}]
    set move [expr {$close - $setup * 1e-12}]
    set pulse [list 0 0 $first 0 [expr {$first + $quick}] $vdd $shut $vdd [expr {$shut + $quick}] 0 \
        [expr {$open - $ramp / 2}] 0 [expr {$open + $ramp / 2}] $vdd \
        [expr {$close - $ramp / 2}] $vdd [expr {$close + $ramp / 2}] 0]
    set data [list 0 $old [expr {$move - $ramp / 2}] $old [expr {$move + $ramp / 2}] $new]
    dict create data $data pulse $pulse start [expr {$open - $ramp / 2}] before [expr {$move - $ramp / 2}] \
        after [expr {$close + $ramp / 2 + $timing::settle}]
}

proc check::held_deck {corner netlist pin node edge slew setups} {
    variable held_max_step
    set vdd [dict get $corner vdd]
    set lines [deck_head "dur_cfgbit_1 setup on $pin from a copy that has held the old value" $corner $netlist $pin]
    set source v[string tolower $pin]
    set names {}
    set index 0
    foreach setup $setups {
        set sources [held_sources $edge $setup $vdd $slew]
        set stop [expr {[dict get $sources after] + 100e-12}]
        lappend lines \
            "alter @vd\[pwl\] = \[ [lmap value [dict get $sources data] {format %.12g $value}] \]" \
            "alter @$source\[pwl\] = \[ [lmap value [dict get $sources pulse] {format %.12g $value}] \]" \
            "tran 1e-12 [format %.12g $stop] 0 [format %.6g $held_max_step]"
        foreach moment {start before after} {
            lappend lines "meas tran $moment find v(xdut.$node) at=[format %.12g [dict get $sources $moment]]" \
                "echo \"held.$index.$moment = \$&$moment\""
            lappend names held.$index.$moment
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    list [join $lines \n]\n $names
}

# The copy must hold the old value when the probe pulse opens and when D
# moves; a run where it does not proves nothing and stops.
proc check::held_verdicts {edge values count} {
    set new [expr {$edge eq "rise" ? 1 : 0}]
    set verdicts {}
    for {set index 0} {$index < $count} {incr index} {
        foreach moment {start before} {
            set level [dict get $values held.$index.$moment]
            if {![timing::near $level [expr {1 - $new}]]} {
                error "run $index: the copy was at $level V at the $moment of the probe, not at the old value"
            }
        }
        lappend verdicts [timing::near [dict get $values held.$index.after] $new]
    }
    return $verdicts
}

proc check::held_judge {corner netlist pin node edge slew folder setups} {
    lassign [held_deck $corner $netlist $pin $node $edge $slew $setups] text names
    set values [session $folder held[incr ::check::held_sessions] $text $names]
    held_verdicts $edge $values [llength $setups]
}

# Least setup in ps, to within held_resolution.
proc check::held_setup {corner_name pin node edge slew} {
    variable held_resolution
    variable held_coarse
    set corner [char::corner $corner_name]
    set timing::vdd [dict get $corner vdd]
    set netlist [file join $timing::root build extracted $timing::cell.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist"
    }
    set folder [folder [file join held $corner_name-$pin-$edge]]
    set ::check::held_sessions 0

    set judge [list [namespace current]::held_judge $corner $netlist $pin $node $edge $slew $folder]
    set span [timing::race_span [dict create data_slew $slew pulse_slew $slew]]
    set candidates {}
    for {set at 0} {$at < $held_coarse} {incr at} {
        lappend candidates [expr {$span * $at / ($held_coarse - 1)}]
    }
    lassign [timing::coarse $judge $candidates] low high
    timing::bisect $judge $low $high [timing::steps $low $high $held_resolution]
}

# LIBERTY
# One constraint of a cell from a Liberty file, in ps, at a D slew and a
# pulse slew given in seconds.
proc check::liberty_constraint {path cell data clock type edge data_slew clock_slew} {
    set library [libread::read_file $path]
    set pin [libread::child [libread::child $library cell $cell] pin $data]
    set found {}
    foreach group [libread::children $pin timing] {
        if {[dict exists $group attributes related_pin] && [libread::attribute $group related_pin] eq $clock
                && [dict exists $group attributes timing_type] && [libread::attribute $group timing_type] eq $type} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$cell pin $data has [llength $found] $type groups on $clock, not one"
    }
    set table [libread::table $library [libread::child [lindex $found 0] ${edge}_constraint]]
    set point [list constrained_pin_transition [expr {$data_slew * 1e9}] related_pin_transition [expr {$clock_slew * 1e9}]]
    expr {[libread::at $table $point] * 1e3}
}

# A table value re-simulates when it lies within 5% of itself or 2 ps of
# the simulated one, whichever is wider.
proc check::within {simulated table} {
    variable allowed_share
    variable allowed_floor
    foreach value [list $simulated $table] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    expr {abs($simulated - $table) <= max($allowed_share * abs($table), $allowed_floor)}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch check::run message]} {
        puts stderr "cfgbit_timing check: $message"
        exit 1
    }
}
