set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here measure.tcl]

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable watchdog 1800  ;# seconds; only stops a hung ngspice, never bounds the work
}

# PLAN
# What one session measures, from the spec's function, arcs and constraints.

proc char::plan {cell spec run_folder netlist {grid_override {}}} {
    set relative [relative_path $netlist $run_folder]
    if {[dict exists $spec pulse]} {
        return [pulse_plan $cell $spec $relative $grid_override]
    }
    set model [model $spec]
    set paths [reachable $model]
    set grid [grid $cell 0 $grid_override]

    set arcs {}
    foreach arc [dict get $spec arcs] {
        lassign $arc related outputs edge side
        if {$edge ni {rise fall}} {
            error "$cell: arc '$arc' has edge $edge, not rise or fall"
        }
        lassign [arc_start $model $paths $related $outputs $edge $side] state path
        lappend arcs [list $related $outputs $edge $side $state $path]
    }

    # A three-state output is disabled again from where each enable arc ends.
    set disables {}
    foreach arc $arcs {
        lassign $arc related outputs edge side state path
        set after [step $model $state $related]
        foreach output $outputs {
            if {[output_level $model $state $output] eq "z"} {
                lappend disables [list $related $output [output_level $model $after $output] $after \
                    [linsert $path end [lindex $after 0]]]
            }
        }
    }
    set floating {}
    foreach output [dict keys [dict get $model enables]] {
        set found [shortest $model $paths [list char::floats $output]]
        if {$found eq {}} {
            error "$cell: $output never floats"
        }
        lappend floating [list $output {*}$found]
    }

    # Quiet toggles: the shortest few of each pin, since a cell with
    # redundant copies has dozens that differ only inside it.
    set clocks [clocks $model $arcs]
    set quiet {}
    foreach pin [dict get $model inputs] {
        set kept {}
        foreach run [lsort -command [list char::by_path_length] [quiet_runs $model $paths $pin $clocks]] {
            set key [dict get $run rise_from],[dict get $run fall_from]
            if {[dict size $kept] < 4 && ![dict exists $kept $key]} {
                dict set kept $key [dict merge $run [dict create pin $pin]]
            }
        }
        lappend quiet {*}[dict values $kept]
    }

    set races [races $model $paths $spec $grid]
    dict create model $model grid $grid arcs $arcs disables $disables floating $floating quiet $quiet \
        tour [tour $model $paths] races $races netlist_path $relative
}

proc char::by_path_length {one other} {
    expr {[llength [dict get $one path]] - [llength [dict get $other path]]}
}

proc char::floats {output model state} {
    expr {[output_level $model $state $output] eq "z"}
}

# A pulse generator has no static function: CK rises from rest and P pulses.
proc char::pulse_plan {cell spec relative {grid_override {}}} {
    set inputs [dict get $spec inputs]
    set outputs [dict get $spec outputs]
    set arcs [dict get $spec arcs]
    if {[llength $inputs] != 1 || [llength $outputs] != 1 || [llength $arcs] != 1
            || [lrange [lindex $arcs 0] 0 2] ne [list $inputs $outputs rise]} {
        error "$cell: a pulse generator has one input, one output and one rising arc from the input"
    }
    set model [dict create inputs $inputs outputs $outputs nodes {} functions {} enables {}]
    dict create model $model grid [grid $cell 1 $grid_override] pulse 1 netlist_path $relative
}

proc char::relative_path {path folder} {
    set target [file split [file normalize $path]]
    set base [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $base] && [lindex $target $common] eq [lindex $base $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $base] - $common}] ..]
    file join {*}$parts {*}[lrange $target $common end]
}

proc char::shortest {model paths test} {
    set best {}
    dict for {state path} $paths {
        if {[{*}$test $model $state] && ($best eq {} || [llength $path] < [llength [lindex $best 1]])} {
            set best [list $state $path]
        }
    }
    return $best
}

proc char::pins_at {levels model state} {
    dict for {pin level} $levels {
        if {[input_level $model $state $pin] != $level} {
            return 0
        }
    }
    return 1
}

# Setup and hold of each data edge against the closing clock edge, then the
# pulse width of the clock's open level, for either value at stake.
proc char::races {model paths spec grid} {
    set races {}
    set slews [dict get $grid constraint_slews]
    set load [lindex [dict get $grid loads] 0]
    set clocks {}
    set counts {setup 0 hold 0 pulse 0}
    set constraints [expr {[dict exists $spec constraints] ? [dict get $spec constraints] : {}}]
    foreach constraint $constraints {
        lassign $constraint data clock clock_edge kind
        if {$kind ni {setup hold} || $clock_edge ni {rise fall}} {
            error "constraint '$constraint' is not {DATA CLOCK rise|fall setup|hold}"
        }
        set open [expr {$clock_edge eq "fall"}]
        dict set clocks $clock $open
        foreach data_edge {rise fall} {
            set levels [dict create $clock $open $data [expr {$data_edge eq "fall"}]]
            set found [shortest $model $paths [list char::pins_at $levels]]
            if {$found eq {}} {
                error "no state holds $clock open with $data ready to $data_edge"
            }
            lassign $found state path
            if {$kind eq "setup"} {
                set between [step $model $state $data]
                set after [step $model $between $clock]
            } else {
                set between [step $model $state $clock]
                set after [step $model $between $data]
            }
            set standing [standing $model $state $between $after]
            foreach data_slew $slews {
                foreach clock_slew $slews {
                    set index [dict get $counts $kind]
                    dict incr counts $kind
                    lappend races [dict create name $kind.$index kind $kind data $data clock $clock \
                        clock_edge $clock_edge data_edge $data_edge state $state path $path after $after \
                        standing $standing data_slew $data_slew clock_slew $clock_slew load $load \
                        title "$data [expr {$data_edge eq {rise} ? {rises} : {falls}}] against $clock [expr {$clock_edge eq {rise} ? {rising} : {falling}}]; $data [picoseconds $data_slew] ps, $clock [picoseconds $clock_slew] ps"]
                }
            }
        }
    }

    dict for {clock open} $clocks {
        set closed [expr {1 - $open}]
        set stakes {}
        dict for {state path} $paths {
            if {[input_level $model $state $clock] != $closed} {
                continue
            }
            set between [step $model $state $clock]
            set after [step $model $between $clock]
            if {[lindex $after 1] eq [lindex $state 1]} {
                continue
            }
            set key [lindex $after 1]
            if {![dict exists $stakes $key] || [llength $path] < [llength [lindex [dict get $stakes $key] 1]]} {
                dict set stakes $key [list $state $path $after [standing $model $state $between $after]]
            }
        }
        if {![dict size $stakes]} {
            error "no state lets a pulse on $clock change an output"
        }
        dict for {key entry} $stakes {
            lassign $entry state path after standing
            foreach slew $slews {
                set index [dict get $counts pulse]
                dict incr counts pulse
                lappend races [dict create name pulse.$index kind pulse data $clock clock $clock \
                    level [expr {$open ? "high" : "low"}] state $state path $path after $after standing $standing \
                    data_slew $slew clock_slew $slew load $load \
                    title "$clock [expr {$open ? {high} : {low}}] pulse writes [join $key { }]; $clock [picoseconds $slew] ps"]
            }
        }
    }
    return $races
}

proc char::standing {model before between after} {
    set found {}
    foreach output [dict get $model outputs] {
        set levels [lmap state [list $before $between $after] {output_level $model $state $output}]
        if {[llength [lsort -unique $levels]] == 1} {
            lappend found $output
        }
    }
    return $found
}

proc char::picoseconds {seconds} {
    format %.4g [expr {$seconds * 1e12}]
}

# SESSION

# Options name other files than the project's, for tests: -spec, -netlist,
# -folder (the run folder) and -init (the .spiceinit to copy). -grid replaces
# parts of the kit's grid (see char::grid), as the sizing loop does to
# measure at one slew and load.
proc char::session {cell corner_name args} {
    variable root
    variable watchdog
    set options [dict merge [dict create \
        -spec [file join $root cells $cell spec.tcl] \
        -netlist [file join $root build extracted $cell.spice] \
        -folder [file join $root build char $cell $corner_name] \
        -init [file join $root .spiceinit] \
        -grid {}] $args]
    set corner [corner $corner_name]
    set spec [read_spec [dict get $options -spec]]
    set netlist [dict get $options -netlist]
    if {![file isfile $netlist]} {
        error "$cell: no extracted netlist $netlist (make extract)"
    }
    set folder [dict get $options -folder]
    file delete -force $folder
    file mkdir $folder
    set init [dict get $options -init]
    if {![file isfile $init]} {
        error "$init is missing"
    }
    file copy $init [file join $folder .spiceinit]

    set plan [plan $cell $spec $folder $netlist [dict get $options -grid]]
    lassign [deck $cell $corner $plan $netlist] text names
    set chan [open [file join $folder deck.sp] w]
    puts -nonewline $chan $text
    close $chan

    set wall [clock milliseconds]
    set script "ngspice -b deck.sp > ngspice.log 2>&1; status=\$?; times; exit \$status"
    set status [catch {exec -ignorestderr timeout $watchdog bash -c "cd [list $folder] && $script"} output details]
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]

    # Error codes tell the sizing loop a tool failure, which stops it, from
    # a measurement that failed on the point, which rejects the point.
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
            return -code error -errorcode {TOOL WATCHDOG} \
                "$cell $corner_name: ngspice passed its watchdog of $watchdog s; see [file join $folder ngspice.log]"
        }
        return -code error -errorcode {TOOL CRASH} \
            "$cell $corner_name: ngspice failed ([lindex [split $output \n] end]); see [file join $folder ngspice.log]"
    }
    set cpu [child_seconds $output]
    set chan [open [file join $folder ngspice.log] r]
    set log [read $chan]
    close $chan
    set errors [log_errors $log]
    if {[llength $errors]} {
        # A failed measure leaves its dependent lets and prints without a
        # value too, so those errors go with it. An abort or a setup error
        # is the tool's.
        set hard [lsearch -all -inline -regexp -nocase $errors \
            {^fatal|timestep too small|aborted|no such command|unable to open|undefined parameter|valid modelname}]
        set measures [lsearch -all -inline -regexp -nocase $errors {^error:\s*measure\y|^meas .* failed!$}]
        set code [expr {[llength $measures] && ![llength $hard] ? {CHAR MEASURE} : {TOOL FAILED ngspice}}]
        return -code error -errorcode $code \
            "$cell $corner_name: ngspice reported [llength $errors] errors, first: [lindex $errors 0]"
    }
    if {[catch {read_values $log $names} values]} {
        return -code error -errorcode {CHAR MEASURE} "$cell $corner_name: $values"
    }
    set figures [figures $cell $corner $plan $values]
    set transients [dict get $values session.transients]
    dict set figures session [dict create transients [expr {int($transients)}] cpu_seconds $cpu wall_seconds $wall]

    set chan [open [file join $folder figures.tcl] w]
    puts $chan [figures_text $figures]
    close $chan
    puts [format "char: %s %s: %d transients, %.3f s per transient, %.1f s CPU, %.1f s wall" \
        $cell $corner_name [expr {int($transients)}] [expr {$cpu / max(1, $transients)}] $cpu $wall]
    return $figures
}

# bash's times prints the shell's own times, then its children's.
proc char::child_seconds {text} {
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

# FIGURES
# Everything in SI units: seconds, farads, joules, watts.

proc char::figures {cell corner plan values} {
    set model [dict get $plan model]
    set grid [dict get $plan grid]
    set vdd [dict get $corner vdd]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set count [expr {[llength $slews] * [llength $loads]}]
    set figures [dict create cell $cell corner [dict get $corner name] vdd $vdd temp [dict get $corner temp] \
        library [dict get $corner library] slews $slews loads $loads \
        constraint_slews [dict get $grid constraint_slews] max_slew [dict get $grid max_slew]]

    if {[dict exists $plan pulse]} {
        return [pulse_figures $figures $model $corner $values $slews $loads]
    }

    set arcs {}
    set charges {}
    set index 0
    foreach arc [dict get $plan arcs] {
        lassign $arc related outputs edge side state path
        set target [expr {$edge eq "rise" ? $vdd : 0}]
        set first [lindex $related 0]
        set related_edge [expr {[input_level $model $state $first] ? "fall" : "rise"}]
        set rows {}
        for {set n 0} {$n < $count} {incr n} {
            set load [lindex $loads [expr {$n % [llength $loads]}]]
            set energy [dict get $values arc.$index.energy.$n]
            foreach output $outputs {
                set out [node $output]
                set final [dict get $values arc.$index.$out.final.$n]
                if {abs($final - $target) > 0.02 * $vdd} {
                    error "$cell: arc $index ([join $related +] to $output $edge) ends at $final V at point $n, not settled"
                }
                dict lappend rows $output,delay [dict get $values arc.$index.$out.delay.$n]
                dict lappend rows $output,slew [dict get $values arc.$index.$out.slew.$n]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
            }
            # Outputs that switch together share the run's energy.
            foreach output $outputs {
                dict lappend rows $output,energy [expr {$energy / [llength $outputs]}]
            }
            if {$n % [llength $loads] == 0 && [llength $related] == 1} {
                dict lappend charges $first,$related_edge [expr {abs([dict get $values arc.$index.charge.$n])}]
            }
        }
        foreach output $outputs {
            set entry [dict create related $related related_edge $related_edge pin $output edge $edge side $side \
                enable [expr {[output_level $model $state $output] eq "z"}]]
            foreach kind {delay slew energy} {
                dict set entry $kind [rows [dict get $rows $output,$kind] [llength $loads]]
            }
            lappend arcs $entry
        }
        incr index
    }
    dict set figures arcs $arcs

    set disables {}
    set index 0
    foreach disable [dict get $plan disables] {
        lassign $disable related output level state path
        set related_edge [expr {[input_level $model $state $related] ? "fall" : "rise"}]
        set delays {}
        for {set n 0} {$n < [llength $slews]} {incr n} {
            if {[dict get $values disable.$index.ratio.$n] > 0.01} {
                error "$cell: $output still drives after $related moves (disable run $index, slew [picoseconds [lindex $slews $n]] ps)"
            }
            lappend delays [dict get $values disable.$index.delay.$n]
            if {$n <= 1} {
                dict lappend charges $related,$related_edge [expr {abs([dict get $values disable.$index.charge.$n])}]
            }
        }
        lappend disables [dict create related $related related_edge $related_edge pin $output from $level delay $delays slew $delays]
        incr index
    }
    dict set figures disables $disables

    set floating {}
    set index 0
    foreach entry [dict get $plan floating] {
        set output [lindex $entry 0]
        foreach edge {rise fall} {
            set charge [mean [lmap n {0 1} {expr {abs([dict get $values floating.$index.${edge}_charge.$n])}}]]
            dict set floating $output ${edge}_capacitance [expr {$charge / $vdd}]
        }
        dict set floating $output capacitance [expr {([dict get $floating $output rise_capacitance] + [dict get $floating $output fall_capacitance]) / 2}]
        incr index
    }
    dict set figures floating $floating

    set standing {}
    set index 0
    foreach visit [lindex [dict get $plan tour] 1] {
        dict set standing [pin_state $model [lindex $visit 0]] [dict get $values leak.$index.power]
        incr index
    }
    set pins {}
    foreach pin [dict get $model inputs] {
        dict set pins $pin {rise_energy {} fall_energy {}}
    }
    set index 0
    set energies {}
    foreach quiet [dict get $plan quiet] {
        set pin [dict get $quiet pin]
        for {set n 0} {$n < [llength $slews]} {incr n} {
            foreach edge {rise fall} {
                set from [dict get $quiet ${edge}_from]
                foreach output [dict get $model outputs] {
                    if {[output_level $model $from $output] eq "z"} {
                        continue
                    }
                    set level [expr {[output_level $model $from $output] ? $vdd : 0}]
                    set out [node $output]
                    foreach name [list ${edge}_top_$out ${edge}_bottom_$out] {
                        if {abs([dict get $values quiet.$index.$name.$n] - $level) > 0.1 * $vdd} {
                            error "$cell: $output moves while $pin makes its quiet $edge (quiet run $index)"
                        }
                    }
                }
            }
            foreach edge {rise fall} {
                set from [dict get $quiet ${edge}_from]
                set leak [expr {[state_leakage $model $standing $from] * [dict get $values quiet.$index.${edge}_before.$n]
                    + [state_leakage $model $standing [step $model $from $pin]] * [dict get $values quiet.$index.${edge}_after.$n]}]
                dict lappend energies $pin,$edge,$n [expr {[dict get $values quiet.$index.${edge}_energy.$n] - $leak}]
                if {$n <= 1} {
                    dict lappend charges $pin,$edge [expr {abs([dict get $values quiet.$index.${edge}_charge.$n])}]
                }
            }
        }
        incr index
    }
    foreach pin [dict get $model inputs] {
        foreach edge {rise fall} {
            if {![dict exists $charges $pin,$edge]} {
                error "$cell: no run moves $pin to $edge, so its capacitance is unknown"
            }
            dict set pins $pin ${edge}_capacitance [expr {[mean [dict get $charges $pin,$edge]] / $vdd}]
            set table {}
            for {set n 0} {$n < [llength $slews]} {incr n} {
                if {![dict exists $energies $pin,$edge,$n]} {
                    set table {}
                    break
                }
                lappend table [mean [dict get $energies $pin,$edge,$n]]
            }
            dict set pins $pin ${edge}_energy $table
        }
        dict set pins $pin capacitance [expr {([dict get $pins $pin rise_capacitance] + [dict get $pins $pin fall_capacitance]) / 2}]
    }
    dict set figures pins $pins

    set leakage {}
    set index 0
    foreach visit [lindex [dict get $plan tour] 1] {
        lassign $visit state step
        set power [dict get $values leak.$index.power]
        if {$power <= 0} {
            error "$cell: leakage state $index draws $power W"
        }
        foreach output [dict get $model outputs] {
            if {[output_level $model $state $output] eq "z"} {
                continue
            }
            set level [expr {[output_level $model $state $output] ? $vdd : 0}]
            if {abs([dict get $values leak.$index.[node $output]] - $level) > 0.1 * $vdd} {
                error "$cell: $output is not at its level in leakage state $index"
            }
        }
        lappend leakage [dict create levels [dict filter [levels $model {*}$state] script {pin level} {
            expr {$level ne "z" && $pin ni [dict get $model nodes]}
        }] power $power]
        incr index
    }
    dict set figures leakage $leakage

    set constraints {}
    set pulses {}
    foreach race [dict get $plan races] {
        set value [bisect $model $corner $race $values]
        if {[dict get $race kind] eq "pulse"} {
            set key [list [dict get $race clock] [dict get $race level]]
            set at [lsearch -exact [dict get $grid constraint_slews] [dict get $race clock_slew]]
            set current [expr {[dict exists $pulses $key] ? [dict get $pulses $key] : {}}]
            dict set pulses $key [widest $current $at $value]
        } else {
            set key [list [dict get $race kind] [dict get $race data] [dict get $race clock] [dict get $race clock_edge] [dict get $race data_edge]]
            dict lappend constraints $key $value
        }
    }
    set size [llength [dict get $grid constraint_slews]]
    dict set figures constraints [dict map {key values} $constraints {rows $values $size}]
    dict set figures pulses $pulses
    signs $figures
    return $figures
}

proc char::pulse_figures {figures model corner values slews loads} {
    set cell [dict get $figures cell]
    set vdd [dict get $corner vdd]
    set input [lindex [dict get $model inputs] 0]
    set output [lindex [dict get $model outputs] 0]
    set count [expr {[llength $slews] * [llength $loads]}]
    set rows {}
    set charges {}
    set falls {}
    for {set n 0} {$n < $count} {incr n} {
        set load [lindex $loads [expr {$n % [llength $loads]}]]
        if {[dict get $values pulse.peak.$n] < 0.8 * $vdd} {
            error "$cell: the pulse reaches [dict get $values pulse.peak.$n] V at point $n, short of 80% of vdd"
        }
        foreach name {rest after} {
            if {[dict get $values pulse.$name.$n] > 0.1 * $vdd} {
                error "$cell: $output is not back at rest ($name) at point $n"
            }
        }
        dict lappend rows delay [dict get $values pulse.delay.$n]
        dict lappend rows slew [dict get $values pulse.slew_out.$n]
        dict lappend rows width [dict get $values pulse.width.$n]
        dict lappend rows peak [dict get $values pulse.peak.$n]
        dict lappend rows energy [expr {[dict get $values pulse.rise_energy.$n] - $load * [dict get $values pulse.peak.$n] * $vdd}]
        if {$n % [llength $loads] == 0} {
            foreach edge {rise fall} {
                dict lappend charges $edge [expr {abs([dict get $values pulse.${edge}_charge.$n])}]
            }
            lappend falls [dict get $values pulse.fall_energy.$n]
        }
    }
    set entry [dict create related $input related_edge rise pin $output edge rise side {} enable 0]
    foreach kind {delay slew energy} {
        dict set entry $kind [rows [dict get $rows $kind] [llength $loads]]
    }
    dict set figures arcs [list $entry]
    dict set figures disables {}
    dict set figures floating {}
    dict set figures shape [dict create width [rows [dict get $rows width] [llength $loads]] \
        peak [rows [dict get $rows peak] [llength $loads]]]
    set pin [dict create rise_energy {} fall_energy $falls]
    foreach edge {rise fall} {
        dict set pin ${edge}_capacitance [expr {[mean [dict get $charges $edge]] / $vdd}]
    }
    dict set pin capacitance [expr {([dict get $pin rise_capacitance] + [dict get $pin fall_capacitance]) / 2}]
    dict set figures pins [dict create $input $pin]
    set leakage {}
    foreach index {0 1} {
        set power [dict get $values leak.$index.power]
        if {$power <= 0} {
            error "$cell: leakage state $index draws $power W"
        }
        if {[dict get $values leak.$index.[node $output]] > 0.1 * $vdd} {
            error "$cell: $output is not low in leakage state $index"
        }
        lappend leakage [dict create levels [dict create $input $index] power $power]
    }
    dict set figures leakage $leakage
    dict set figures constraints {}
    dict set figures pulses {}
    signs $figures
    return $figures
}

# SIGNS
# A negative delay, transition or energy per cycle means a measurement gone
# wrong, and the session stops rather than write it. The energy per cycle is
# the rise and fall that Liberty holds together: an output's arcs from one
# related pin at one grid point (the mean over arcs of each edge, as the
# writer takes it), or an input pin's at one slew.
proc char::signs {figures} {
    set cell [dict get $figures cell]
    set slews [dict get $figures slews]
    set loads [dict get $figures loads]
    set energies {}
    foreach arc [dict get $figures arcs] {
        set name "[join [dict get $arc related] +] to [dict get $arc pin] [dict get $arc edge]"
        foreach kind {delay slew} {
            for_points [dict get $arc $kind] $slews $loads {
                if {$value < 0 || ($kind eq "slew" && $value == 0)} {
                    error "$cell: $name has a $kind of [picoseconds $value] ps at $point"
                }
            }
        }
        dict lappend energies [list [dict get $arc pin] [dict get $arc related]] [dict get $arc edge] [dict get $arc energy]
    }
    dict for {key tables} $energies {
        lassign $key pin related
        set cycle [cycle_table $tables]
        for_points $cycle $slews $loads {
            if {$value < 0} {
                error "$cell: the energy per cycle from [join $related +] on $pin is [femtojoules $value] fJ at $point"
            }
        }
    }
    foreach disable [dict get $figures disables] {
        set name "[dict get $disable related] to [dict get $disable pin] disable from [dict get $disable from]"
        foreach kind {delay slew} {
            for_points [list [dict get $disable $kind]] $slews {} {
                if {$value < 0} {
                    error "$cell: $name has a $kind of [picoseconds $value] ps at $point"
                }
            }
        }
    }
    dict for {pin entry} [dict get $figures pins] {
        set tables {}
        foreach edge {rise fall} {
            if {[llength [dict get $entry ${edge}_energy]]} {
                lappend tables $edge [lmap value [dict get $entry ${edge}_energy] {list $value}]
            }
        }
        if {![llength $tables]} {
            continue
        }
        set cycle [cycle_table $tables]
        for_points $cycle $slews [lrange $loads 0 0] {
            if {$value < 0} {
                error "$cell: the energy per cycle of input pin $pin is [femtojoules $value] fJ at $point"
            }
        }
    }
}

# Rise plus fall of tables given as edge, table, edge, table, ..., each
# edge the mean of its tables.
proc char::cycle_table {tables} {
    set means {}
    foreach {edge table} $tables {
        dict lappend means $edge $table
    }
    set sum {}
    dict for {edge members} $means {
        set first [lindex $members 0]
        set rows {}
        for {set row 0} {$row < [llength $first]} {incr row} {
            set values {}
            for {set column 0} {$column < [llength [lindex $first $row]]} {incr column} {
                set mean [mean [lmap table $members {lindex $table $row $column}]]
                if {[llength $sum]} {
                    set mean [expr {$mean + [lindex $sum $row $column]}]
                }
                lappend values $mean
            }
            lappend rows $values
        }
        set sum $rows
    }
    return $sum
}

# Runs the body for each entry of a table with a row per slew and a column
# per load (a load of {} for a table without that axis), with value and
# point set.
proc char::for_points {table slews loads body} {
    upvar 1 value value point point
    for {set row 0} {$row < [llength $table]} {incr row} {
        for {set column 0} {$column < [llength [lindex $table $row]]} {incr column} {
            set value [lindex $table $row $column]
            if {![string is double -strict $value]} {
                error "'$value' is not a number"
            }
            if {[llength $loads]} {
                set point "slew [picoseconds [lindex $slews $row]] ps, load [format %.4g [expr {[lindex $loads $column] * 1e15}]] fF"
            } else {
                set point "slew [picoseconds [lindex $slews $column]] ps"
            }
            uplevel 1 $body
        }
    }
}

proc char::femtojoules {joules} {
    format %.4g [expr {$joules * 1e15}]
}

# A state's leakage power, from the leakage run.
proc char::state_leakage {model standing state} {
    set key [pin_state $model $state]
    if {![dict exists $standing $key]} {
        error "the leakage run has no state with inputs [lindex $key 0] and outputs [lindex $key 1]"
    }
    dict get $standing $key
}

# The pulse must write either value, so each slew keeps the wider width.
proc char::widest {widths at value} {
    while {[llength $widths] <= $at} {
        lappend widths {}
    }
    set old [lindex $widths $at]
    lset widths $at [expr {$old eq {} ? $value : max($old, $value)}]
    return $widths
}

proc char::rows {values width} {
    set rows {}
    for {set at 0} {$at < [llength $values]} {incr at $width} {
        lappend rows [lrange $values $at [expr {$at + $width - 1}]]
    }
    return $rows
}

proc char::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Replays a bisection from its printed runs: each gap must be the midpoint
# that the verdicts so far give, both ends must hold, and the value is the
# last gap at which the cell worked.
proc char::bisect {model corner race values} {
    variable bisections
    set stem [dict get $race name]
    set vdd [dict get $corner vdd]
    if {![works $model $vdd $race $values hi]} {
        error "[dict get $race name] ([dict get $race title]): the cell fails even at the long end of the bracket"
    }
    set high [dict get $values $stem.gap.hi]
    if {[dict get $race kind] eq "pulse"} {
        set low 0.0
    } else {
        if {[works $model $vdd $race $values lo]} {
            error "[dict get $race name] ([dict get $race title]): the cell works even at the short end of the bracket"
        }
        set low [dict get $values $stem.gap.lo]
    }
    set span [expr {$high - $low}]
    for {set step 1} {$step <= $bisections} {incr step} {
        set gap [dict get $values $stem.gap.$step]
        if {abs($gap - ($low + $high) / 2) > 1e-5 * $span} {
            error "$stem: step $step ran at $gap s, not at the midpoint [expr {($low + $high) / 2}] s"
        }
        if {[works $model $vdd $race $values $step]} {
            set high $gap
        } else {
            set low $gap
        }
    }
    if {abs([dict get $values $stem.value] - $high) > 1e-5 * $span} {
        error "$stem: ngspice ended at [dict get $values $stem.value] s, the replay at $high s"
    }
    return $high
}

proc char::works {model vdd race values label} {
    set stem [dict get $race name]
    foreach output [dict get $model outputs] {
        set out [node $output]
        set final [output_level $model [dict get $race after] $output]
        set end [dict get $values $stem.end_$out.$label]
        if {$final ? $end <= 0.7 * $vdd : $end >= 0.3 * $vdd} {
            return 0
        }
        if {$output in [dict get $race standing]} {
            if {$final ? [dict get $values $stem.bottom_$out.$label] <= 0.5 * $vdd
                    : [dict get $values $stem.top_$out.$label] >= 0.5 * $vdd} {
                return 0
            }
        }
    }
    return 1
}

proc char::figures_text {figures} {
    set lines [list "# Generated by char/char.tcl: [dict get $figures cell] at [dict get $figures corner], in SI units"]
    dict for {key value} $figures {
        lappend lines [list dict set figures $key $value]
    }
    join $lines \n
}

proc char::read_figures {path} {
    if {![file isfile $path]} {
        error "$path: no figures (make char)"
    }
    set chan [open $path r]
    set script [read $chan]
    close $chan
    set child [interp create -safe]
    try {
        $child eval {set figures {}}
        $child eval $script
        set figures [$child eval {set figures}]
    } finally {
        interp delete $child
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/char.tcl CELL CORNER"
        exit 2
    }
    if {[catch {char::session {*}$argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
