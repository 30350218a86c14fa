set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] char cell.tcl]
source [file join $here liberty_read.tcl]
source [file join [file dirname $here] access count.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss}
    variable ours {
        tt lib/durable_tt_1p20V_25C.lib
        ss lib/durable_ss_1p08V_125C.lib
    }
    variable kit {
        tt ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
        ss ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    }

    # Figures are printed in ps, fF, fJ and pW, so every file must use these.
    variable units {
        time_unit 1ns
        capacitive_load_unit {1 pf}
        leakage_power_unit 1pW
        voltage_unit 1V
    }

    # NEAREST KIT CELLS
    # A comparison is {name our_pins our_output kit_pins kit_output}. Where a
    # side lists several pins, its slowest arc at the operating point is shown.
    # Input pins in the same pair share a capacitance row.
    variable cells {
        dur_maj3_1 {
            kind "a three-input majority gate"
            kit sg13g2_mux2_1
            comparisons {{"Data to X" {A B C} X {A0 A1} X}}
            pairs {}
        }
        dur_celem_1 {
            kind "a static Muller C-element"
            kit sg13g2_dlhq_1
            comparisons {{"Input to X" {A B} X {D GATE} Q}}
            pairs {}
        }
        dur_plat_1 {
            kind "a pulse-clocked latch"
            kit sg13g2_dlhq_1
            comparisons {{"D to Q" D Q D Q} {"Enable to Q" P Q GATE Q}}
            pairs {{D D} {P GATE}}
        }
        dur_pgen_2 {
            kind "a pulse generator"
            kit sg13g2_buf_4
            comparisons {{"Input to output" CK P A X}}
            pairs {{CK A}}
        }
        dur_cfgbit_1 {
            kind "a hardened configuration bit"
            kit sg13g2_dlhq_1
            comparisons {{"D to Q" D Q D Q} {"Pulse to Q" PB Q GATE Q}}
            pairs {{D D}}
        }
    }
}

# LIBERTY FILES

proc datasheet::optional {group key fallback} {
    if {[dict exists $group attributes $key]} {
        return [dict get $group attributes $key]
    }
    return $fallback
}

proc datasheet::check_units {library path} {
    variable units
    dict for {key wanted} $units {
        if {[dict exists $library attributes $key]} {
            set stated [dict get $library attributes $key]
        } elseif {[dict exists $library complex $key]} {
            set stated [join [lindex [dict get $library complex $key] 0] " "]
        } else {
            error "$path states no $key"
        }
        if {[string tolower [string map {" " ""} $stated]] ne [string tolower [string map {" " ""} $wanted]]} {
            error "$path: $key is $stated, not $wanted"
        }
    }
}

proc datasheet::read_library {path} {
    set library [libread::read_file $path]
    check_units $library $path
    return $library
}

proc datasheet::cell_group {library cell path} {
    set found [libread::children $library cell $cell]
    if {![llength $found]} {
        error "$cell is not in $path"
    }
    if {[llength $found] > 1} {
        error "$cell is in $path [llength $found] times"
    }
    lindex $found 0
}

# ARCS

proc datasheet::arc_name {related output type when} {
    set name "$related to $output"
    switch -- $type {
        rising_edge {set name "$related rising to $output"}
        falling_edge {set name "$related falling to $output"}
    }
    if {$when ne {}} {
        append name " with `$when`"
    }
    return $name
}

proc datasheet::table_at {library group kind point} {
    libread::at [libread::table $library [libread::child $group $kind]] $point
}

# The internal power group of an arc is the one of its related pin with the
# same condition, or else the one of that pin without a condition.
proc datasheet::arc_energy {library output_group related when point} {
    set groups [lmap group [libread::children $output_group internal_power] {
        if {[optional $group related_pin {}] ne $related} {
            continue
        }
        set group
    }]
    set chosen {}
    foreach wanted [list $when {}] {
        set chosen [lmap group $groups {
            if {[optional $group when {}] ne $wanted} {
                continue
            }
            set group
        }]
        if {[llength $chosen] == 1} {
            break
        }
    }
    if {[llength $chosen] != 1} {
        set output [lindex [dict get $output_group names] 0]
        error "[llength $groups] internal_power groups of $output relate to $related, and none matches the arc"
    }
    set group [lindex $chosen 0]
    dict create \
        energy_rise [table_at $library $group rise_power $point] \
        energy_fall [table_at $library $group fall_power $point]
}

# Rise and fall are the output edges. The slowest arc is the one with the
# greatest of its two delays, and every other figure is taken from that arc.
proc datasheet::slowest_arc {library cell_group pins output point} {
    set cell [lindex [dict get $cell_group names] 0]
    set output_group [libread::child $cell_group pin $output]
    set best {}
    set seen {}
    foreach timing [libread::children $output_group timing] {
        set related [libread::attribute $timing related_pin]
        set type [optional $timing timing_type combinational]
        if {$related ni $pins || $type ni {combinational rising_edge falling_edge}} {
            continue
        }
        lappend seen $related
        set when [optional $timing when {}]
        set arc [dict create name [arc_name $related $output $type $when] related $related when $when]
        foreach edge {rise fall} {
            dict set arc delay_$edge [table_at $library $timing cell_$edge $point]
            dict set arc slew_$edge [table_at $library $timing ${edge}_transition $point]
        }
        set worst [expr {max([dict get $arc delay_rise], [dict get $arc delay_fall])}]
        if {$best eq {} || $worst > [dict get $best worst]} {
            set best [dict replace $arc worst $worst]
        }
    }
    foreach pin $pins {
        if {$pin ni $seen} {
            error "$cell has no arc from $pin to $output"
        }
    }
    set best [dict merge $best [arc_energy $library $output_group [dict get $best related] [dict get $best when] $point]]
    dict remove $best worst related when
}

# CELL FIGURES

proc datasheet::leakage {cell_group} {
    if {[dict exists $cell_group attributes cell_leakage_power]} {
        return [list [libread::numbers [dict get $cell_group attributes cell_leakage_power]] stated]
    }
    set values [lmap group [libread::children $cell_group leakage_power] {libread::attribute $group value}]
    if {![llength $values]} {
        error "[lindex [dict get $cell_group names] 0] states no leakage"
    }
    list [expr {[tcl::mathop::+ {*}[libread::numbers [join $values ,]]] / double([llength $values])}] mean
}

proc datasheet::side_figures {library path cell comparisons side point} {
    set cell_group [cell_group $library $cell $path]
    set figures [dict create area [libread::numbers [libread::attribute $cell_group area]]]
    lassign [leakage $cell_group] value method
    dict set figures leakage $value
    dict set figures leakage_method $method
    set arcs {}
    foreach comparison $comparisons {
        lassign $comparison name our_pins our_output kit_pins kit_output
        set pins [expr {$side eq "ours" ? $our_pins : $kit_pins}]
        set output [expr {$side eq "ours" ? $our_output : $kit_output}]
        lappend arcs [slowest_arc $library $cell_group $pins $output $point]
    }
    dict set figures arcs $arcs
    set capacitance {}
    foreach pin [libread::children $cell_group pin] {
        if {[optional $pin direction {}] eq "input"} {
            dict set capacitance [lindex [dict get $pin names] 0] [libread::numbers [libread::attribute $pin capacitance]]
        }
    }
    dict set figures capacitance $capacitance
    return $figures
}

proc datasheet::operating_point {spec path} {
    foreach key {slew_ps load_ff} {
        set value [dict get $spec $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $key is '$value', not a positive number"
        }
    }
    set slew [expr {[dict get $spec slew_ps] / 1000.0}]
    dict create \
        input_net_transition $slew \
        input_transition_time $slew \
        total_output_net_capacitance [expr {[dict get $spec load_ff] / 1000.0}]
}

# Returns corner -> ours|kit -> figures for one cell.
proc datasheet::figures {cell spec spec_path libraries} {
    variable cells
    variable corners
    if {![dict exists $cells $cell]} {
        error "$cell has no nearest kit cell in the datasheet writer"
    }
    set entry [dict get $cells $cell]
    set point [operating_point $spec $spec_path]
    set result {}
    foreach corner $corners {
        set files [dict get $libraries $corner]
        dict set result $corner ours [side_figures [dict get $files ours] [dict get $files ours_path] \
            $cell [dict get $entry comparisons] ours $point]
        dict set result $corner kit [side_figures [dict get $files kit] [dict get $files kit_path] \
            [dict get $entry kit] [dict get $entry comparisons] kit $point]
    }
    return $result
}

# PAGE

proc datasheet::number {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc datasheet::listing {items} {
    switch -- [llength $items] {
        1 {return [lindex $items 0]}
        2 {return [join $items " and "]}
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# "D to Q", or "the slower of A0 and A1 to X (A1 to X at tt and ss)".
proc datasheet::arc_phrase {pins output names} {
    variable corners
    if {[llength $pins] == 1} {
        set phrase [lindex $names 0]
        if {[llength [lsort -unique $names]] == 1} {
            return $phrase
        }
    } else {
        set phrase "the [expr {[llength $pins] == 2 ? {slower} : {slowest}}] of [listing $pins] to $output"
    }
    if {[llength [lsort -unique $names]] == 1} {
        return "$phrase ([lindex $names 0] at [listing $corners])"
    }
    set parts [lmap name $names corner $corners {string cat $name " at " $corner}]
    return "$phrase ([join $parts {, }])"
}

proc datasheet::row {label values} {
    return "| $label | [join $values { | }] |"
}

proc datasheet::page {cell sentence spec figures provenance access} {
    variable cells
    variable corners
    set entry [dict get $cells $cell]
    set kit_cell [dict get $entry kit]
    set comparisons [dict get $entry comparisons]
    set columns [concat {*}[lmap corner $corners {list [list $corner ours] [list $corner kit]}]]

    set lines [list \
        "<!-- Generated by views/datasheet.tcl from the Liberty files named under Source; do not edit. -->" \
        "# $cell" \
        "" \
        "$cell is [dict get $entry kind]. [string trimright $sentence .]." \
        "" \
        "## Comparison with $kit_cell" \
        "" \
        "We compare it with $kit_cell, its nearest kit cell, at the operating point of its\
            specification: an input slew of [dict get $spec slew_ps] ps and a load of [dict get $spec load_ff] fF.\
            Every table is interpolated at that point in each Liberty file, and rise and fall name the output edge." \
        "" \
        "The arcs compared are:" \
        ""]
    set index 0
    foreach comparison $comparisons {
        lassign $comparison name our_pins our_output kit_pins kit_output
        set our_names [lmap corner $corners {dict get [lindex [dict get $figures $corner ours arcs] $index] name}]
        set kit_names [lmap corner $corners {dict get [lindex [dict get $figures $corner kit arcs] $index] name}]
        lappend lines "- $name: ours is [arc_phrase $our_pins $our_output $our_names],\
            and the kit's is [arc_phrase $kit_pins $kit_output $kit_names]."
        incr index
    }

    lappend lines "" \
        "| Figure | [join [lmap column $columns {string totitle [join [lreverse $column] { }]}] { | }] |" \
        "|---|[string repeat ---:| [llength $columns]]"
    lappend lines [row "Area (\u00b5m\u00b2)" [lmap column $columns {number [dict get $figures {*}$column area] 2}]]
    set index 0
    foreach comparison $comparisons {
        set name [lindex $comparison 0]
        foreach {key label scale digits} {
            delay_rise "delay, rise (ps)" 1000 1
            delay_fall "delay, fall (ps)" 1000 1
            slew_rise "slew, rise (ps)" 1000 1
            slew_fall "slew, fall (ps)" 1000 1
            energy_rise "energy, rise (fJ)" 1000 2
            energy_fall "energy, fall (fJ)" 1000 2
        } {
            lappend lines [row "$name $label" [lmap column $columns {
                number [expr {[dict get [lindex [dict get $figures {*}$column arcs] $index] $key] * $scale}] $digits
            }]]
        }
        incr index
    }

    set first [lindex $corners 0]
    set our_pins [dict keys [dict get $figures $first ours capacitance]]
    set kit_pins [dict keys [dict get $figures $first kit capacitance]]
    set pin_rows [dict get $entry pairs]
    foreach pin $our_pins {
        if {$pin ni [lmap pair $pin_rows {lindex $pair 0}]} {
            lappend pin_rows [list $pin {}]
        }
    }
    foreach pin $kit_pins {
        if {$pin ni [lmap pair $pin_rows {lindex $pair 1}]} {
            lappend pin_rows [list {} $pin]
        }
    }
    foreach pair $pin_rows {
        lassign $pair our_pin kit_pin
        if {$our_pin ne {} && $our_pin ni $our_pins} {
            error "$cell has no input pin $our_pin"
        }
        if {$kit_pin ne {} && $kit_pin ni $kit_pins} {
            error "$kit_cell has no input pin $kit_pin"
        }
        if {$our_pin eq $kit_pin || $kit_pin eq {}} {
            set label "$our_pin capacitance (fF)"
        } elseif {$our_pin eq {}} {
            set label "$kit_pin capacitance (fF)"
        } else {
            set label "$our_pin capacitance, $kit_pin in the kit (fF)"
        }
        lappend lines [row $label [lmap column $columns {
            set pin [expr {[lindex $column 1] eq "ours" ? $our_pin : $kit_pin}]
            if {$pin eq {}} {
                string cat "\u2013"
            } else {
                number [expr {[dict get $figures {*}$column capacitance $pin] * 1000}] 2
            }
        }]]
    }
    lappend lines [row "Leakage (pW)" [lmap column $columns {number [dict get $figures {*}$column leakage] 1}]]

    set methods [lsort -unique [lmap column $columns {dict get $figures {*}$column leakage_method}]]
    if {$methods eq "stated"} {
        set leakage_text "leakage is the cell_leakage_power stated in each file"
    } else {
        set leakage_text "leakage is the stated cell_leakage_power where a file gives one and otherwise the mean of its per-state values"
    }
    lappend lines "" \
        "Energy is the internal energy of the arc shown, from the internal power table of its input pin, and $leakage_text."

    lappend lines "" \
        "## Pin access" \
        "" \
        "A signal pin's access is the number of Metal2 tracks that offer a Via1 crossing free of every other net,\
            at the worst of the N, FN, FS and S placements on the technology LEF's tracks.\
            Our cells must offer at least two on every pin, and the kit's cell is counted the same way." \
        "" \
        "| Cell | Pin | Metal2 tracks |" \
        "|---|---|---:|"
    foreach side [list $cell $kit_cell] {
        dict for {pin count} [dict get $access $side] {
            lappend lines "| $side | $pin | $count |"
        }
    }

    lappend lines "" \
        "## Source" \
        "" \
        "Our figures come from [dict get $provenance ours] at commit [dict get $provenance commit].\
            They were characterised by char/ on the netlist of `signoff extract` and written by views/liberty.tcl.\
            The kit's figures come from [dict get $provenance kit].\
            Pin access was counted by access/count.tcl on [dict get $access source] and on the kit's\
            [dict get $provenance kit_lef]."
    join $lines \n
}

# PIN ACCESS
# Returns cell -> pin -> count for our cell and its kit cell, and source ->
# the words naming the LEF and the commit of the layout it was written from.
proc datasheet::access_counts {cell lef_folder tech kit_lef} {
    variable cells
    variable root
    set kit_cell [dict get $cells $cell kit]
    set lef [file join $lef_folder $cell.lef]
    set options [dict create -tech $tech -tracks {} -rows {}]
    set result {}
    foreach {name path} [list $cell $lef $kit_cell $kit_lef] {
        lassign [access::load $options $path [list $name]] rules tracks rows library
        set counts [dict get [access::count_lef $rules $tracks $rows $library] $name]
        if {![dict size $counts]} {
            error "$path: $name has no signal pin to count"
        }
        dict set result $name [dict map {pin entry} $counts {dict get $entry count}]
    }
    set script cells/$cell/$cell.magic.tcl
    dict set result source "[shown_path $lef], written from the layout of $script at commit [commit [list [file join $root $script]]],"
    return $result
}

# PROVENANCE

proc datasheet::shown_path {path} {
    variable root
    global env
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    if {[info exists env(PDK_ROOT)] && [string first [file normalize $env(PDK_ROOT)]/ $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length [file normalize $env(PDK_ROOT)]/] end]"
    }
    return $path
}

# A Liberty file changed since its last commit would be credited to that
# commit, so the page says so, and the check against the committed pages
# fails until the Liberty is committed and the pages are written again.
proc datasheet::commit {paths} {
    variable root
    if {[catch {exec git -C $root log -1 --format=%h -- {*}$paths} commit]} {
        error "git could not name the commit of the Liberty: $commit"
    }
    if {$commit eq {}} {
        error "no commit holds [listing [lmap path $paths {shown_path $path}]]"
    }
    if {[catch {exec git -C $root status --porcelain -- {*}$paths} changes]} {
        error "git could not report changes to the Liberty: $changes"
    }
    if {$changes ne {}} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# WRITER

# Returns corner -> {ours LIBRARY ours_path SHOWN ours_file PATH kit ...},
# with the committed Liberty and the kit's where no paths are given.
proc datasheet::libraries {{our_paths {}} {kit_paths {}}} {
    variable root
    variable corners
    variable ours
    variable kit
    global env

    if {$our_paths eq {}} {
        set our_paths [dict map {corner path} $ours {file join $root $path}]
    }
    if {$kit_paths eq {}} {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set kit_paths [dict map {corner path} $kit {file join $env(PDK_ROOT) $path}]
    }
    set libraries {}
    foreach corner $corners {
        foreach side {ours kit} paths [list $our_paths $kit_paths] {
            if {![dict exists $paths $corner]} {
                error "no $side Liberty file given for $corner"
            }
            set path [dict get $paths $corner]
            dict set libraries $corner $side [read_library $path]
            dict set libraries $corner ${side}_path [shown_path $path]
            dict set libraries $corner ${side}_file $path
        }
    }
    return $libraries
}

proc datasheet::write {args} {
    variable root
    variable corners

    set options [dict create -out [file join $root doc datasheets] -cells {} -specs [file join $root cells] -ours {} -kit {} \
        -lef [file join $root build lef] -tech {} -kit_lef {}]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    set libraries [libraries [dict get $options -ours] [dict get $options -kit]]
    global env
    foreach {option name} {-tech sg13g2_tech.lef -kit_lef sg13g2_stdcell.lef} {
        if {[dict get $options $option] eq {}} {
            if {![info exists env(PDK_ROOT)]} {
                error "PDK_ROOT is not set"
            }
            dict set options $option [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef $name]
        }
    }

    set first [lindex $corners 0]
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        set cells [lmap group [libread::children [dict get $libraries $first ours] cell] {lindex [dict get $group names] 0}]
        if {![llength $cells]} {
            error "[dict get $libraries $first ours_path] holds no cells"
        }
    }

    set provenance [dict create \
        commit [commit [lmap corner $corners {dict get $libraries $corner ours_file}]] \
        ours [listing [lmap corner $corners {dict get $libraries $corner ours_path}]] \
        kit [listing [lmap corner $corners {dict get $libraries $corner kit_path}]] \
        kit_lef [shown_path [dict get $options -kit_lef]]]
    set revisions [lsort -unique [lmap corner $corners {
        lindex [regexp -inline {[0-9][0-9.]*} [optional [dict get $libraries $corner kit] revision {}]] 0
    }]]
    if {[llength $revisions] == 1 && [lindex $revisions 0] ne {}} {
        dict append provenance kit " (revision [lindex $revisions 0])"
    }

    foreach cell $cells {
        foreach corner $corners {
            cell_group [dict get $libraries $corner ours] $cell [dict get $libraries $corner ours_path]
        }
    }

    set pages {}
    foreach cell $cells {
        set spec_path [file join [dict get $options -specs] $cell spec.tcl]
        set spec [char::read_spec $spec_path]
        set sentence [char::spec_sentence $spec_path]
        if {$sentence eq {}} {
            error "$spec_path has no opening comment to describe the cell"
        }
        set figures [figures $cell $spec $spec_path $libraries]
        set access [access_counts $cell [dict get $options -lef] [dict get $options -tech] [dict get $options -kit_lef]]
        dict set pages $cell [page $cell $sentence $spec $figures $provenance $access]
    }

    set out [dict get $options -out]
    file mkdir $out
    set written {}
    dict for {cell text} $pages {
        set path [file join $out $cell.md]
        set chan [open $path w]
        fconfigure $chan -encoding utf-8
        puts $chan $text
        close $chan
        lappend written $path
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments {}
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "-out"} {
            incr index
            if {$index >= [llength $argv]} {
                puts stderr "usage: tclsh views/datasheet.tcl ?-out DIR? ?CELL ...?"
                exit 2
            }
            lappend arguments -out [lindex $argv $index]
        } elseif {[string match -* $word]} {
            puts stderr "usage: tclsh views/datasheet.tcl ?-out DIR? ?CELL ...?"
            exit 2
        } else {
            lappend cells $word
        }
    }
    if {[catch {datasheet::write {*}$arguments -cells $cells} written]} {
        puts stderr "datasheet: $written"
        exit 1
    }
    foreach path $written {
        puts "datasheet: wrote $path"
    }
}
