namespace eval char {}

set here [file dirname [file normalize [info script]]]
source [file join $here cell.tcl]
source [file join $here corners.tcl]

# SETTINGS
namespace eval char {
    variable quick_slew 50e-12  ;# edges that only lead up to a measurement
    variable spacing 2e-9       ;# between the vectors of a path
    variable settle_floor 1e-9  ;# after an input edge, before any load
    variable settle_per_farad 1e5  ;# 100 kohm: several time constants of the weakest output (RB of dur_cfgbit_1) at ss
    variable window 2e-9        ;# after a constraint run's last edge, as long as signoff waits
    variable bisections 12
    variable dwell 2e-4         ;# leakage: time held in each state
    variable options "method=gear reltol=1e-4 chgtol=1e-16 trtol=1"
}

# NETLIST

proc char::ports {netlist cell} {
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist has no .subckt $cell"
    }
    return $ports
}

proc char::node {port} {
    string tolower [regsub -all {\W} $port _]
}

proc char::supply {port} {
    if {[regexp -nocase {^(VDD|VPWR)$} $port]} {
        return power
    }
    if {[regexp -nocase {^(VSS|VGND|GND)$} $port]} {
        return ground
    }
    return {}
}

# NUMBERS

proc char::number {value} {
    format %.10g $value
}

proc char::volts {corner level} {
    expr {$level ? [dict get $corner vdd] : 0}
}

# PATHS
# A path's first vector holds from time 0 (the operating point), and each
# later vector follows after the spacing, with quick edges.

proc char::path_points {model corner path pin} {
    variable quick_slew
    variable spacing
    set at [lsearch -exact [dict get $model inputs] $pin]
    set ramp [expr {$quick_slew / 0.6}]
    set level [lindex $path 0 $at]
    set points [list 0 [volts $corner $level]]
    for {set step 1} {$step < [llength $path]} {incr step} {
        set next [lindex $path $step $at]
        if {$next != $level} {
            set time [expr {$step * $spacing}]
            lappend points [number [expr {$time - $ramp / 2}]] [volts $corner $level] \
                [number [expr {$time + $ramp / 2}]] [volts $corner $next]
            set level $next
        }
    }
    return $points
}

# When the first measured edge may start.
proc char::path_end {path} {
    variable spacing
    if {[llength $path] == 1} {
        return 1e-10
    }
    expr {[llength $path] * $spacing}
}

proc char::static_sources {model corner path skip} {
    set lines {}
    foreach pin [dict get $model inputs] {
        if {$pin ni $skip} {
            lappend lines "alter @v[node $pin]\[pwl\] = \[ [path_points $model $corner $path $pin] \]"
        }
    }
    return $lines
}

# Lines that give tend, tlast and tmax from tw (the start of the window).
proc char::run_lines {} {
    list \
        "let tlast = tend - 1e-12" \
        "let tmax = (tend - tw) / 100" \
        "tran 1e-12 \$&tend 0 \$&tmax" \
        "let transients = transients + 1"
}

# ARCS
# Delay, output slew, supply energy and the related pin's charge on the
# 5 by 5 grid. Energy is the supply's charge times vdd less the standing
# current over the window, so leakage is taken out here. Related pins that
# move together share one edge, and outputs that switch together are loaded
# and measured in the same run. Other outputs carry the lightest load. A
# three-state output that starts floating is first pulled to the other rail,
# and the pull lets go before the edge.

proc char::arc_block {model corner index arc count loads_name slews_name light} {
    variable settle_floor
    variable settle_per_farad
    lassign $arc related outputs edge side state path
    set vdd [dict get $corner vdd]
    set first [lindex $related 0]
    set before [input_level $model $state $first]
    set side_text [join [lmap {pin level} $side {string cat $pin = $level}] " "]

    set lines [list "* ARC $index: [join $related +] [expr {$before ? "falls" : "rises"}], [join $outputs +] [expr {$edge eq "rise" ? "rises" : "falls"}] ($side_text)"]
    lappend lines {*}[static_sources $model $corner $path $related]
    lappend lines "foreach n [indices $count]"
    lappend lines \
        "  let slew = ${slews_name}\[\$n\]" \
        "  let load = ${loads_name}\[\$n\]" \
        "  let ramp = slew / 0.6" \
        "  let t0 = [number [path_end $path]]" \
        "  let t1 = t0 + ramp" \
        "  let te = t0 + ramp / 2" \
        "  let tw = t0 - 1e-11" \
        "  let tend = t1 + [number $settle_floor] + [number $settle_per_farad] * load"
    foreach output [dict get $model outputs] {
        if {$output in $outputs} {
            lappend lines "  alter cload_[node $output] = \$&load"
        } else {
            lappend lines "  alter cload_[node $output] = [number $light]"
        }
    }
    foreach pin $related {
        lappend lines "  alter @v[node $pin]\[pwl\] = \[ [path_points $model $corner $path $pin] \$&t0 [volts $corner $before] \$&t1 [volts $corner [expr {1 - $before}]] \]"
    }
    set pulled {}
    foreach output $outputs {
        if {[output_level $model $state $output] eq "z"} {
            set out [node $output]
            lappend pulled $out
            lappend lines \
                "  let p0 = t0 - 3e-11" \
                "  let p1 = t0 - 2e-11" \
                "  alter @vpull_$out\[pwl\] = \[ 0 [volts $corner [expr {$edge ne "rise"}]] 1 [volts $corner [expr {$edge ne "rise"}]] \]" \
                "  alter @vpullon_$out\[pwl\] = \[ 0 1 \$&p0 1 \$&p1 0 \]"
        }
    }
    lappend lines {*}[lmap line [run_lines] {string cat "  " $line}]
    set in [node $first]
    lappend lines \
        "  meas tran supply integ i(vvdd) from=\$&tw to=\$&tend" \
        "  meas tran standing find i(vvdd) at=\$&tlast" \
        "  meas tran input integ i(v$in) from=\$&tw to=\$&tend" \
        "  meas tran input_standing find i(v$in) at=\$&tlast" \
        "  let energy = -[number $vdd] * (supply - standing * (tend - tw))" \
        "  let charge = -(input - input_standing * (tend - tw))"
    set names {}
    foreach {name vector} {energy energy charge charge} {
        lappend lines "  echo \"arc.$index.$name.\$n = \$&$vector\""
        lappend names arc.$index.$name
    }
    foreach output $outputs {
        set out [node $output]
        foreach {name share} {mid 0.5 low 0.2 high 0.8} {
            lappend lines "  meas tran ${out}_$name when v($out)=[number [expr {$share * $vdd}]] $edge=1 td=\$&tw"
        }
        lappend lines \
            "  meas tran ${out}_final find v($out) at=\$&tlast" \
            "  let ${out}_delay = ${out}_mid - te" \
            "  let ${out}_slew = abs(${out}_high - ${out}_low)"
        foreach name {delay slew final} {
            lappend lines "  echo \"arc.$index.$out.$name.\$n = \$&${out}_$name\""
            lappend names arc.$index.$out.$name
        }
    }
    foreach out $pulled {
        lappend lines "  alter @vpullon_$out\[pwl\] = \[ 0 0 1 0 \]"
    }
    lappend lines "  destroy all" "end"
    list $lines $names
}

# THREE-STATE OUTPUTS
# A disable is timed as the kit's Liberty times it (checked against
# sg13g2_ebufn_2): the output is held at the other rail by a source, and the
# delay runs from the related pin's 50% crossing until the current into that
# source has fallen to 10% of its value before the edge. The load does not
# enter, so the table has the slew as its one axis, and the transition table
# repeats the delay. A source at mid rail instead lets the current halve long
# before a slow edge reaches 50%, which gave delays of -1 ns. Every output
# gets the lightest load first, because an arc run before this one leaves
# its own load behind the pull and slows the current's fall.
namespace eval char {
    variable release_share 0.1  ;# of the driven current, where the output counts as floating
}

proc char::disable_block {model corner index disable slews_name count light} {
    variable settle_floor
    variable release_share
    lassign $disable related output level state path
    set vdd [dict get $corner vdd]
    set out [node $output]
    set in [node $related]
    set before [input_level $model $state $related]
    set held [volts $corner [expr {1 - $level}]]
    set lines [list "* DISABLE $index: $related [expr {$before ? "falls" : "rises"}], $output floats from $level"]
    lappend lines {*}[static_sources $model $corner $path [list $related]]
    foreach other [dict get $model outputs] {
        lappend lines "alter cload_[node $other] = [number $light]"
    }
    lappend lines \
        "alter @vpull_$out\[pwl\] = \[ 0 $held 1 $held \]" \
        "alter @vpullon_$out\[pwl\] = \[ 0 1 1 1 \]" \
        "foreach n [indices $count]" \
        "  let slew = ${slews_name}\[\$n\]" \
        "  let ramp = slew / 0.6" \
        "  let t0 = [number [path_end $path]]" \
        "  let t1 = t0 + ramp" \
        "  let te = t0 + ramp / 2" \
        "  let tw = t0 - 1e-11" \
        "  let tend = t1 + [number $settle_floor]" \
        "  alter @v$in\[pwl\] = \[ [path_points $model $corner $path $related] \$&t0 [volts $corner $before] \$&t1 [volts $corner [expr {1 - $before}]] \]"
    lappend lines {*}[lmap line [run_lines] {string cat "  " $line}]
    lappend lines \
        "  meas tran driven find i(vpull_$out) at=\$&tw" \
        "  let level_off = driven * [number $release_share]" \
        "  meas tran off when i(vpull_$out)=\$&level_off cross=1 td=\$&tw" \
        "  meas tran rest find i(vpull_$out) at=\$&tlast" \
        "  let delay = off - te" \
        "  let ratio = abs(rest / driven)" \
        "  meas tran input integ i(v$in) from=\$&tw to=\$&tend" \
        "  meas tran input_standing find i(v$in) at=\$&tlast" \
        "  let charge = -(input - input_standing * (tend - tw))"
    set names {}
    foreach name {delay ratio driven charge} {
        lappend lines "  echo \"disable.$index.$name.\$n = \$&$name\""
        lappend names disable.$index.$name
    }
    lappend lines "  destroy all" "end" \
        "alter @vpullon_$out\[pwl\] = \[ 0 0 1 0 \]"
    list $lines $names
}

# A floating output's capacitance: it is driven from outside through the
# pull, up and down, while its own driver is off.
proc char::floating_block {model corner index floating count slews_name} {
    variable settle_floor
    lassign $floating output state path
    set vdd [dict get $corner vdd]
    set out [node $output]
    set lines [list "* FLOATING $index: $output driven from outside"]
    lappend lines {*}[static_sources $model $corner $path {}]
    lappend lines \
        "alter cload_$out = 0" \
        "alter @vpullon_$out\[pwl\] = \[ 0 1 1 1 \]" \
        "foreach n [indices $count]" \
        "  let slew = ${slews_name}\[\$n\]" \
        "  let ramp = slew / 0.6" \
        "  let r0 = [number [path_end $path]]" \
        "  let r1 = r0 + ramp" \
        "  let f0 = r1 + [number [expr {2 * $settle_floor}]]" \
        "  let f1 = f0 + ramp" \
        "  let tw = r0 - 1e-11" \
        "  let tf = f0 - 1e-11" \
        "  let tfirst = tf - 1e-12" \
        "  let tend = f1 + [number [expr {2 * $settle_floor}]]" \
        "  alter @vpull_$out\[pwl\] = \[ 0 0 \$&r0 0 \$&r1 [number $vdd] \$&f0 [number $vdd] \$&f1 0 \]"
    lappend lines {*}[lmap line [run_lines] {string cat "  " $line}]
    lappend lines \
        "  meas tran rise_input integ i(vpull_$out) from=\$&tw to=\$&tf" \
        "  meas tran rise_standing find i(vpull_$out) at=\$&tfirst" \
        "  meas tran fall_input integ i(vpull_$out) from=\$&tf to=\$&tend" \
        "  meas tran fall_standing find i(vpull_$out) at=\$&tlast" \
        "  let rise_charge = -(rise_input - rise_standing * (tf - tw))" \
        "  let fall_charge = -(fall_input - fall_standing * (tend - tf))"
    set names {}
    foreach name {rise_charge fall_charge} {
        lappend lines "  echo \"floating.$index.$name.\$n = \$&$name\""
        lappend names floating.$index.$name
    }
    lappend lines "  destroy all" "end" \
        "alter @vpullon_$out\[pwl\] = \[ 0 0 1 0 \]" \
        "alter @vpull_$out\[pwl\] = \[ 0 0 1 0 \]" \
        "alter cload_$out = 1e-15"
    list $lines $names
}

# PULSES
# CK rises from rest and P pulses by itself; CK falls once P has ended.
# The rise takes the whole pulse's energy, less what the supply gives the
# load (its capacitance times the peak times vdd, since a heavy load stops
# short of vdd). The peak and the width at 50% are kept, and a pulse that
# stays short of 80% of vdd fails the reading.

proc char::pulse_block {model corner count loads_name slews_name} {
    variable settle_floor
    variable settle_per_farad
    set vdd [dict get $corner vdd]
    set in [node [lindex [dict get $model inputs] 0]]
    set out [node [lindex [dict get $model outputs] 0]]
    set lines [list "* PULSE: $in rises, $out pulses, then $in falls"]
    lappend lines "foreach n [indices $count]" \
        "  let slew = ${slews_name}\[\$n\]" \
        "  let load = ${loads_name}\[\$n\]" \
        "  let ramp = slew / 0.6" \
        "  let t0 = 1e-10" \
        "  let t1 = t0 + ramp" \
        "  let te = t0 + ramp / 2" \
        "  let tw = t0 - 1e-11" \
        "  let f0 = t1 + [number [expr {2 * $settle_floor}]] + [number $settle_per_farad] * load" \
        "  let f1 = f0 + ramp" \
        "  let tf = f0 - 1e-11" \
        "  let tfirst = tf - 1e-12" \
        "  let tend = f1 + [number $settle_floor]" \
        "  alter cload_$out = \$&load" \
        "  alter @v$in\[pwl\] = \[ 0 0 \$&t0 0 \$&t1 [number $vdd] \$&f0 [number $vdd] \$&f1 0 \]"
    lappend lines {*}[lmap line [run_lines] {string cat "  " $line}]
    foreach {name share edge} {mid 0.5 rise low 0.2 rise high 0.8 rise end 0.5 fall} {
        lappend lines "  meas tran cross_$name when v($out)=[number [expr {$share * $vdd}]] $edge=1 td=\$&tw"
    }
    lappend lines \
        "  meas tran peak max v($out) from=\$&tw to=\$&tf" \
        "  meas tran rest find v($out) at=\$&tfirst" \
        "  meas tran after max v($out) from=\$&tf to=\$&tend" \
        "  meas tran rise_supply integ i(vvdd) from=\$&tw to=\$&tf" \
        "  meas tran rise_standing find i(vvdd) at=\$&tfirst" \
        "  meas tran fall_supply integ i(vvdd) from=\$&tf to=\$&tend" \
        "  meas tran fall_standing find i(vvdd) at=\$&tlast" \
        "  meas tran rise_input integ i(v$in) from=\$&tw to=\$&tf" \
        "  meas tran rise_input_standing find i(v$in) at=\$&tfirst" \
        "  meas tran fall_input integ i(v$in) from=\$&tf to=\$&tend" \
        "  meas tran fall_input_standing find i(v$in) at=\$&tlast" \
        "  let delay = cross_mid - te" \
        "  let slew_out = abs(cross_high - cross_low)" \
        "  let width = cross_end - cross_mid" \
        "  let rise_energy = -[number $vdd] * (rise_supply - rise_standing * (tf - tw))" \
        "  let fall_energy = -[number $vdd] * (fall_supply - fall_standing * (tend - tf))" \
        "  let rise_charge = -(rise_input - rise_input_standing * (tf - tw))" \
        "  let fall_charge = -(fall_input - fall_input_standing * (tend - tf))"
    set names {}
    foreach name {delay slew_out width peak rest after rise_energy fall_energy rise_charge fall_charge} {
        lappend lines "  echo \"pulse.$name.\$n = \$&$name\""
        lappend names pulse.$name
    }
    lappend lines "  destroy all" "end"
    list $lines $names
}

# CK held low, then high, for the leakage of each.
proc char::pulse_leakage_block {model corner load} {
    variable dwell
    variable quick_slew
    set vdd [dict get $corner vdd]
    set in [node [lindex [dict get $model inputs] 0]]
    set out [node [lindex [dict get $model outputs] 0]]
    set ramp [expr {$quick_slew / 0.6}]
    set lines [list "* LEAKAGE: $in low, then high" \
        "alter cload_$out = [number $load]" \
        "alter @v$in\[pwl\] = \[ 0 0 [number [expr {$dwell - $ramp / 2}]] 0 [number [expr {$dwell + $ramp / 2}]] [number $vdd] \]" \
        "tran 1e-11 [number [expr {2 * $dwell}]] 0 [number [expr {$dwell / 20}]]" \
        "let transients = transients + 1"]
    set names {}
    foreach index {0 1} {
        set start [expr {($index + 0.75) * $dwell}]
        set stop [expr {($index + 1) * $dwell - $ramp}]
        set terms [list current_vvdd_$index]
        lappend lines "meas tran current_vvdd_$index avg i(vvdd) from=[number $start] to=[number $stop]"
        if {$index} {
            lappend lines "meas tran current_v${in}_$index avg i(v$in) from=[number $start] to=[number $stop]"
            lappend terms current_v${in}_$index
        }
        lappend lines \
            "let power_$index = -[number $vdd] * ([join $terms { + }])" \
            "echo \"leak.$index.power = \$&power_$index\"" \
            "meas tran level_${out}_$index find v($out) at=[number $stop]" \
            "echo \"leak.$index.$out = \$&level_${out}_$index\""
        lappend names leak.$index.power leak.$index.$out
    }
    lappend lines "destroy all"
    list $lines $names
}

# INPUT PIN ENERGY
# An input pin's energy is measured on one rise and one fall of the pin, in
# states where no output moves, at each table slew and the lightest load: the
# supply's energy over each edge, less the leakage that the leakage run gives
# the states before and after it. In a cell with clock pins a write comes
# before each edge (every closed clock opens and closes once, the pin at its
# level), since the nodes between a closed latch's input stack transistors
# float and keep what the last write left. The pin's charge over each edge
# gives its capacitance.
# Leakage is not taken from the current at the window's end: floating nodes
# still settle there, and that current times the window made the energy of
# pins that switch nothing slightly negative.
namespace eval char {
    variable quiet_steps 100    ;# least time steps in a window
    variable charge_scale 1e-12 ;# farads: v(qsupply) is the supply's charge over this
}

# Points that open the pin and close it again if it is among the clocks, at
# the times start0 to start3.
proc char::settle_points {corner clocks pin start} {
    if {![dict exists $clocks $pin]} {
        return {}
    }
    set open [dict get $clocks $pin]
    list \$&${start}0 [volts $corner [expr {1 - $open}]] \$&${start}1 [volts $corner $open] \
        \$&${start}2 [volts $corner $open] \$&${start}3 [volts $corner [expr {1 - $open}]]
}

proc char::quiet_block {model corner index quiet count slews_name load} {
    variable settle_floor
    variable quick_slew
    variable quiet_steps
    variable charge_scale
    set pin [dict get $quiet pin]
    set path [dict get $quiet path]
    set state [dict get $quiet state]
    set before_rise [dict get $quiet before_rise]
    set before_fall [dict get $quiet before_fall]
    set vdd [dict get $corner vdd]
    set in [node $pin]
    set levels [join [lmap other [dict get $model inputs] {
        expr {$other eq $pin ? [continue] : "$other=[input_level $model $state $other]"}
    }] " "]
    set writes [expr {[dict size $before_rise] || [dict size $before_fall] ? ", with writes" : ""}]
    set lines [list "* QUIET $index: $pin rises and falls ($levels)$writes"]
    set moving [concat [list $pin] [dict keys $before_rise] [dict keys $before_fall]]
    lappend lines {*}[static_sources $model $corner $path $moving]
    foreach output [dict get $model outputs] {
        lappend lines "alter cload_[node $output] = [number $load]"
    }
    set quick [expr {$quick_slew / 0.6}]
    set gap [expr {2 * $settle_floor}]
    lappend lines "foreach n [indices $count]" \
        "  let slew = ${slews_name}\[\$n\]" \
        "  let ramp = slew / 0.6" \
        "  let a0 = [number [path_end $path]]"
    if {[dict size $before_rise]} {
        lappend lines \
            "  let a1 = a0 + [number $quick]" \
            "  let a2 = a1 + [number $settle_floor]" \
            "  let a3 = a2 + [number $quick]" \
            "  let r0 = a3 + [number $gap]"
    } else {
        lappend lines "  let r0 = a0"
    }
    lappend lines "  let r1 = r0 + ramp"
    if {[dict size $before_fall]} {
        lappend lines \
            "  let b0 = r1 + [number $gap]" \
            "  let b1 = b0 + [number $quick]" \
            "  let b2 = b1 + [number $settle_floor]" \
            "  let b3 = b2 + [number $quick]" \
            "  let f0 = b3 + [number $gap]" \
            "  let tf = b0 - 1e-11"
    } else {
        lappend lines \
            "  let f0 = r1 + [number $gap]" \
            "  let tf = f0 - 1e-11"
    }
    lappend lines \
        "  let f1 = f0 + ramp" \
        "  let tw = r0 - 1e-11" \
        "  let tg = f0 - 1e-11" \
        "  let tfirst = tf - 1e-12" \
        "  let tend = f1 + [number $gap]" \
        "  let tlast = tend - 1e-12"
    foreach clock [lsort -unique [concat [dict keys $before_rise] [dict keys $before_fall]]] {
        if {$clock eq $pin} {
            continue
        }
        lappend lines "  alter @v[node $clock]\[pwl\] = \[ [path_points $model $corner $path $clock] [settle_points $corner $before_rise $clock a] [settle_points $corner $before_fall $clock b] \]"
    }
    lappend lines "  alter @v$in\[pwl\] = \[ [path_points $model $corner $path $pin] [settle_points $corner $before_rise $pin a] \$&r0 0 \$&r1 $vdd \$&f0 $vdd \$&f1 0 \]" \
        "  let tmax = (tend - tw) / [number $quiet_steps]" \
        "  tran 1e-12 \$&tend 0 \$&tmax" \
        "  let transients = transients + 1" \
        "  meas tran rise_start find v(qsupply) at=\$&tw" \
        "  meas tran rise_stop find v(qsupply) at=\$&tf" \
        "  meas tran fall_start find v(qsupply) at=\$&tg" \
        "  meas tran fall_stop find v(qsupply) at=\$&tlast" \
        "  meas tran rise_input integ i(v$in) from=\$&tw to=\$&tf" \
        "  meas tran rise_input_standing find i(v$in) at=\$&tfirst" \
        "  meas tran fall_input integ i(v$in) from=\$&tg to=\$&tend" \
        "  meas tran fall_input_standing find i(v$in) at=\$&tlast" \
        "  let rise_energy = -[number [expr {$vdd * $charge_scale}]] * (rise_stop - rise_start)" \
        "  let fall_energy = -[number [expr {$vdd * $charge_scale}]] * (fall_stop - fall_start)" \
        "  let rise_before = r0 + ramp / 2 - tw" \
        "  let rise_after = tf - r0 - ramp / 2" \
        "  let fall_before = f0 + ramp / 2 - tg" \
        "  let fall_after = tlast - f0 - ramp / 2" \
        "  let rise_charge = -(rise_input - rise_input_standing * (tf - tw))" \
        "  let fall_charge = -(fall_input - fall_input_standing * (tend - tg))"
    set names {}
    foreach vector {rise_energy fall_energy rise_before rise_after fall_before fall_after rise_charge fall_charge} {
        lappend lines "  echo \"quiet.$index.$vector.\$n = \$&$vector\""
        lappend names quiet.$index.$vector
    }
    foreach output [dict get $model outputs] {
        set out [node $output]
        foreach {edge from to} {rise tw tf fall tg tend} {
            lappend lines \
                "  meas tran ${edge}_top_$out max v($out) from=\$&$from to=\$&$to" \
                "  meas tran ${edge}_bottom_$out min v($out) from=\$&$from to=\$&$to" \
                "  echo \"quiet.$index.${edge}_top_$out.\$n = \$&${edge}_top_$out\"" \
                "  echo \"quiet.$index.${edge}_bottom_$out.\$n = \$&${edge}_bottom_$out\""
            lappend names quiet.$index.${edge}_top_$out quiet.$index.${edge}_bottom_$out
        }
    }
    lappend lines "  destroy all" "end"
    list $lines $names
}

# LEAKAGE
# One run through every reachable state. A node between two transistors that
# are both off settles only through their leakage, and at 25 C the current of
# a holding latch was still 10% from its DC value after 20 us. Each state is
# held for 200 us, which costs few time steps, and the last quarter of it is
# averaged. The power counts the inputs held high
# as well as the supply, since their gate leakage is the cell's too.

proc char::leakage_block {model corner tour load} {
    variable dwell
    variable quick_slew
    lassign $tour vectors visits
    set ramp [expr {$quick_slew / 0.6}]
    set lines [list "* LEAKAGE: every reachable state in turn, [number [expr {$dwell * 1e6}]] us each"]
    foreach pin [dict get $model inputs] {
        set at [lsearch -exact [dict get $model inputs] $pin]
        set level [lindex $vectors 0 $at]
        set points [list 0 [volts $corner $level]]
        for {set step 1} {$step < [llength $vectors]} {incr step} {
            set next [lindex $vectors $step $at]
            if {$next != $level} {
                set time [expr {$step * $dwell}]
                lappend points [number [expr {$time - $ramp / 2}]] [volts $corner $level] \
                    [number [expr {$time + $ramp / 2}]] [volts $corner $next]
                set level $next
            }
        }
        lappend lines "alter @v[node $pin]\[pwl\] = \[ $points \]"
    }
    foreach output [dict get $model outputs] {
        lappend lines "alter cload_[node $output] = [number $load]"
    }
    set end [expr {[llength $vectors] * $dwell}]
    lappend lines "tran 1e-11 [number $end] 0 [number [expr {$dwell / 20}]]" "let transients = transients + 1"
    set names {}
    set index 0
    foreach visit $visits {
        lassign $visit state step
        set stop [expr {($step + 1) * $dwell - $ramp}]
        set start [expr {($step + 0.75) * $dwell}]
        set sources [list vvdd]
        foreach pin [dict get $model inputs] {
            if {[input_level $model $state $pin]} {
                lappend sources v[node $pin]
            }
        }
        set terms {}
        foreach source $sources {
            lappend lines "meas tran current_${source}_$index avg i($source) from=[number $start] to=[number $stop]"
            lappend terms current_${source}_$index
        }
        lappend lines \
            "let power_$index = -[number [dict get $corner vdd]] * ([join $terms { + }])" \
            "echo \"leak.$index.power = \$&power_$index\""
        lappend names leak.$index.power
        foreach output [dict get $model outputs] {
            set out [node $output]
            lappend lines \
                "meas tran level_${out}_$index find v($out) at=[number $stop]" \
                "echo \"leak.$index.$out = \$&level_${out}_$index\""
            lappend names leak.$index.$out
        }
        incr index
    }
    lappend lines "destroy all"
    list $lines $names
}

# CONSTRAINTS
# Each limit is found by bisection between a gap at which the cell works and
# one at which it fails, with a fixed number of steps. A run works when every
# output ends within 30% of its expected rail and an output that should stand
# never moves half way, as signoff judges. Both ends are simulated first, so
# a bracket that misses the limit fails the reading.
# A pulse keeps the slope of its slew, and one narrower than its ramp is a
# triangle that peaks at (ramp + gap) / (2 ramp) of the swing, so that its
# width at 50% is still the gap, as in the cfgbit_timing bench.

proc char::race_lines {model corner race label} {
    variable window
    set vdd [dict get $corner vdd]
    set kind [dict get $race kind]
    set data [node [dict get $race data]]
    set clock [node [dict get $race clock]]
    set path [dict get $race path]
    set state [dict get $race state]
    set lines {}
    if {$kind eq "pulse"} {
        set closed [input_level $model $state [dict get $race clock]]
        set open [expr {1 - $closed}]
        set points [path_points $model $corner $path [dict get $race clock]]
        lappend lines \
            "let a1 = base - rc / 2" \
            "let b2 = base + gap + rc / 2" \
            "let tw = a1 - 1e-11" \
            "let tend = b2 + [number $window]" \
            "if gap le rc" \
            "  let m1 = base + gap / 2" \
            "  let peak = [volts $corner $closed] + ([number [expr {$open ? $vdd : -$vdd}]]) * (rc + gap) / (2 * rc)" \
            "  alter @v$clock\[pwl\] = \[ $points \$&a1 [volts $corner $closed] \$&m1 \$&peak \$&b2 [volts $corner $closed] \]" \
            "else" \
            "  let m1 = base + rc / 2" \
            "  let m2 = base + gap - rc / 2" \
            "  alter @v$clock\[pwl\] = \[ $points \$&a1 [volts $corner $closed] \$&m1 [volts $corner $open] \$&m2 [volts $corner $open] \$&b2 [volts $corner $closed] \]" \
            "end"
    } else {
        set data_before [input_level $model $state [dict get $race data]]
        set clock_before [input_level $model $state [dict get $race clock]]
        if {$kind eq "setup"} {
            lappend lines "let td = base" "let tc = base + gap"
        } else {
            lappend lines "let tc = base" "let td = base + gap"
        }
        lappend lines \
            "let tw = base + (gap - abs(gap)) / 2 - rmax / 2 - 1e-11" \
            "let tend = base + (gap + abs(gap)) / 2 + rmax / 2 + [number $window]" \
            "let d0 = td - rd / 2" \
            "let d1 = td + rd / 2" \
            "let c0 = tc - rc / 2" \
            "let c1 = tc + rc / 2" \
            "alter @v$data\[pwl\] = \[ [path_points $model $corner $path [dict get $race data]] \$&d0 [volts $corner $data_before] \$&d1 [volts $corner [expr {1 - $data_before}]] \]" \
            "alter @v$clock\[pwl\] = \[ [path_points $model $corner $path [dict get $race clock]] \$&c0 [volts $corner $clock_before] \$&c1 [volts $corner [expr {1 - $clock_before}]] \]"
    }
    lappend lines {*}[run_lines]

    set tests {}
    set names {}
    foreach output [dict get $model outputs] {
        set out [node $output]
        set final [output_level $model [dict get $race after] $output]
        lappend lines \
            "meas tran end_$out find v($out) at=\$&tlast" \
            "meas tran top_$out max v($out) from=\$&tw to=\$&tend" \
            "meas tran bottom_$out min v($out) from=\$&tw to=\$&tend"
        if {$final} {
            lappend tests "(end_$out gt [number [expr {0.7 * $vdd}]])"
        } else {
            lappend tests "(end_$out lt [number [expr {0.3 * $vdd}]])"
        }
        if {$output in [dict get $race standing]} {
            if {$final} {
                lappend tests "(bottom_$out gt [number [expr {0.5 * $vdd}]])"
            } else {
                lappend tests "(top_$out lt [number [expr {0.5 * $vdd}]])"
            }
        }
        lappend names end_$out top_$out bottom_$out
    }
    lappend lines "let works = [join $tests { and }]" \
        "set verdict = 0" \
        "if works" \
        "  set verdict = 1" \
        "end"
    set stem [dict get $race name]
    lappend lines "echo \"$stem.gap.$label = \$&gap\""
    foreach name $names {
        lappend lines "echo \"$stem.$name.$label = \$&$name\""
    }
    lappend lines "destroy all"
    return $lines
}

proc char::bisection_block {model corner race} {
    variable bisections
    set stem [dict get $race name]
    set rd [expr {[dict get $race data_slew] / 0.6}]
    set rc [expr {[dict get $race clock_slew] / 0.6}]
    set rmax [expr {max($rd, $rc)}]
    set kind [dict get $race kind]
    set start [path_end [dict get $race path]]
    if {$kind eq "pulse"} {
        set low 0
        set high [expr {$rc + 1e-9}]
        set base [expr {$start + $rc}]
    } else {
        set high [expr {($rd + $rc) / 2 + 5e-10}]
        set low [expr {-$high}]
        set base [expr {$start + $high + $rmax}]
    }
    set lines [list "* [string toupper $kind] [dict get $race title]"]
    set skip [list [dict get $race clock]]
    if {$kind ne "pulse"} {
        lappend skip [dict get $race data]
    }
    lappend lines {*}[static_sources $model $corner [dict get $race path] $skip]
    foreach output [dict get $model outputs] {
        lappend lines "alter cload_[node $output] = [number [dict get $race load]]"
    }
    lappend lines \
        "let rd = [number $rd]" \
        "let rc = [number $rc]" \
        "let rmax = [number $rmax]" \
        "let base = [number $base]" \
        "let lo = [number $low]" \
        "let hi = [number $high]" \
        "let gap = hi"
    lappend lines {*}[race_lines $model $corner $race hi]
    if {$kind ne "pulse"} {
        lappend lines "let gap = lo"
        lappend lines {*}[race_lines $model $corner $race lo]
    }
    lappend lines "let step = 0" "repeat $bisections" "  let step = step + 1" "  let gap = (lo + hi) / 2"
    lappend lines {*}[lmap line [race_lines $model $corner $race {$&step}] {string cat "  " $line}]
    lappend lines "  if \$verdict" "    let hi = gap" "  else" "    let lo = gap" "  end" "end"
    lappend lines "echo \"$stem.value = \$&hi\""

    set names {}
    set labels [expr {$kind eq "pulse" ? {hi} : {hi lo}}]
    for {set step 1} {$step <= $bisections} {incr step} {
        lappend labels $step
    }
    foreach label $labels {
        lappend names $stem.gap.$label
        foreach output [dict get $model outputs] {
            set out [node $output]
            foreach name [list end_$out top_$out bottom_$out] {
                lappend names $stem.$name.$label
            }
        }
    }
    lappend names $stem.value
    list $lines $names
}

# DECK

proc char::deck {cell corner plan netlist} {
    variable options
    variable charge_scale
    set model [dict get $plan model]
    set grid [dict get $plan grid]
    set ports [ports $netlist $cell]
    foreach pin [concat [dict get $model inputs] [dict get $model outputs]] {
        if {$pin ni $ports} {
            error "$cell: the netlist has no port $pin"
        }
    }
    foreach port $ports {
        if {[supply $port] eq {} && $port ni [concat [dict get $model inputs] [dict get $model outputs]]} {
            error "$cell: the port $port is no pin of the spec and no supply"
        }
    }

    set kit [kit_root]
    set models [file join $kit libs.tech ngspice models]
    set lines [list \
        "* $cell at [dict get $corner name] ([dict get $corner vdd] V, [dict get $corner temp] C, [dict get $corner mos]), written by char/deck.tcl" \
        ".lib [file join $models cornerMOSlv.lib] [dict get $corner mos]" \
        ".lib [file join $models cornerRES.lib] [dict get $corner res]" \
        ".lib [file join $models cornerCAP.lib] [dict get $corner cap]" \
        ".include \"[dict get $plan netlist_path]\"" \
        ".temp [dict get $corner temp]" \
        ".option $options" \
        "" \
        "xdut [join [lmap port $ports {node $port}] { }] $cell"]
    foreach port $ports {
        switch -- [supply $port] {
            power {lappend lines "v[node $port] [node $port] 0 [dict get $corner vdd]"}
            ground {lappend lines "v[node $port] [node $port] 0 0"}
        }
    }
    foreach pin [dict get $model inputs] {
        lappend lines "v[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin [dict get $model outputs] {
        lappend lines "cload_[node $pin] [node $pin] 0 1e-15"
    }
    foreach pin [dict keys [dict get $model enables]] {
        set out [node $pin]
        lappend lines \
            "spull_$out $out pull_$out pullon_$out 0 pull" \
            "vpull_$out pull_$out 0 pwl(0 0 1 0)" \
            "vpullon_$out pullon_$out 0 pwl(0 0 1 0)"
    }
    if {[dict size [dict get $model enables]]} {
        lappend lines ".model pull sw(vt=0.5 vh=0.1 ron=100 roff=1e15)"
    }

    # The supply's charge, integrated by the simulator's own method. A meas
    # integ of its current was 0.4% off on a resistor and, on the small sums
    # of quiet toggles, off by more than the sum at 18.6 ps. The switch holds
    # the integral at zero through each operating point.
    lappend lines \
        "fsupply 0 qsupply vvdd 1" \
        "csupply qsupply 0 [number $charge_scale]" \
        "ssupply qsupply 0 qreset 0 reset" \
        "vqreset qreset 0 pwl(0 1 1e-12 0)" \
        ".model reset sw(vt=0.5 vh=0.1 ron=1 roff=1e18)"

    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set table_slews {}
    set table_loads {}
    foreach slew $slews {
        foreach load $loads {
            lappend table_slews [number $slew]
            lappend table_loads [number $load]
        }
    }
    lappend lines "" ".control" "let transients = 0" \
        "compose table_slews values $table_slews" \
        "compose table_loads values $table_loads" \
        "compose slews values [lmap slew $slews {number $slew}]"

    set names {}
    if {[dict exists $plan pulse]} {
        lassign [pulse_block $model $corner [llength $table_slews] table_loads table_slews] block found
        lappend lines "" {*}$block
        lappend names {*}[expand $found [llength $table_slews]]
        lassign [pulse_leakage_block $model $corner [lindex $loads 0]] block found
        lappend lines "" {*}$block
        lappend names {*}$found
        lappend lines "" "echo \"session.transients = \$&transients\"" "quit" ".endc" ".end"
        lappend names session.transients
        return [list [join $lines \n]\n $names]
    }
    set index 0
    foreach arc [dict get $plan arcs] {
        lassign [arc_block $model $corner $index $arc [llength $table_slews] table_loads table_slews [lindex $loads 0]] block found
        lappend lines "" {*}$block
        lappend names {*}[expand $found [llength $table_slews]]
        incr index
    }
    set index 0
    foreach disable [dict get $plan disables] {
        lassign [disable_block $model $corner $index $disable slews [llength $slews] [lindex $loads 0]] block found
        lappend lines "" {*}$block
        lappend names {*}[expand $found [llength $slews]]
        incr index
    }
    set index 0
    foreach floating [dict get $plan floating] {
        lassign [floating_block $model $corner $index $floating 2 slews] block found
        lappend lines "" {*}$block
        lappend names {*}[expand $found 2]
        incr index
    }
    set index 0
    foreach quiet [dict get $plan quiet] {
        lassign [quiet_block $model $corner $index $quiet [llength $slews] slews [lindex $loads 0]] block found
        lappend lines "" {*}$block
        lappend names {*}[expand $found [llength $slews]]
        incr index
    }
    lassign [leakage_block $model $corner [dict get $plan tour] [lindex $loads 0]] block found
    lappend lines "" {*}$block
    lappend names {*}$found
    foreach race [dict get $plan races] {
        lassign [bisection_block $model $corner $race] block found
        lappend lines "" {*}$block
        lappend names {*}$found
    }
    lappend lines "" "echo \"session.transients = \$&transients\"" "quit" ".endc" ".end"
    lappend names session.transients
    list [join $lines \n]\n $names
}

proc char::indices {count} {
    set found {}
    for {set n 0} {$n < $count} {incr n} {
        lappend found $n
    }
    join $found " "
}

proc char::expand {stems count} {
    set names {}
    foreach stem $stems {
        for {set n 0} {$n < $count} {incr n} {
            lappend names $stem.$n
        }
    }
    return $names
}
