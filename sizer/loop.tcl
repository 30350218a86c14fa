set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here pareto.tcl]
source [file join $here cache.tcl]

namespace eval loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable running 0
    variable queue {}
    variable results {}
    variable stopped {}
    variable finished 0
}

proc loop::fail {message} {
    return -code error -errorcode {LOOP FAILED} $message
}

# GRID
# Points are numbered in the grid's own order, the first variable slowest, so
# a name always means the same point of the same grid.
proc loop::grid_points {grid} {
    set points [list {}]
    dict for {name values} $grid {
        if {![llength $values]} {
            fail "grid variable $name has no value"
        }
        set grown {}
        foreach point $points {
            foreach value $values {
                lappend grown [dict merge $point [list $name $value]]
            }
        }
        set points $grown
    }
    return $points
}

proc loop::point_name {index} {
    format p%04d [expr {$index + 1}]
}

# EVALUATION POOL
# Every point runs in a tclsh of its own, so one folder a worker.

proc loop::start {job} {
    variable running
    variable options
    lassign $job name point folder
    set words [list [info nameofexecutable] {*}[dict get $options -evaluator] \
        [dict get $options -cell] $folder]
    dict for {variable value} $point {
        lappend words $variable=$value
    }
    set chan [open |[concat $words [list 2>@1]] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list loop::collect $chan $job {}]
    incr running
}

proc loop::collect {chan job text} {
    append text [read $chan]
    if {![eof $chan]} {
        fileevent $chan readable [list loop::collect $chan $job $text]
        return
    }
    variable running
    variable results
    variable stopped
    fconfigure $chan -blocking 1
    lassign $job name point folder
    if {[catch {close $chan} message]} {
        # A tool error ends the run; points already running finish first.
        lappend stopped "$name: [string trim $text]"
    } elseif {[catch {read_record [file join $folder record.tcl] $name} record]} {
        lappend stopped $record
    } else {
        dict set results $name $record
        puts "loop: [string trim $text]"
        flush stdout
    }
    incr running -1
    next
}

proc loop::next {} {
    variable queue
    variable running
    variable options
    variable stopped
    while {![llength $stopped] && $running < [dict get $options -workers] && [llength $queue]} {
        set queue [lassign $queue job]
        start $job
    }
    if {!$running && (![llength $queue] || [llength $stopped])} {
        set ::loop::finished 1
    }
}

proc loop::read_record {path name} {
    if {![file isfile $path]} {
        fail "$name: the evaluation wrote no record $path"
    }
    if {[catch {dict create {*}[spec::read_dict $path record {set list}]} record]} {
        fail "$name: $record"
    }
    foreach key {point verdict reason} {
        if {![dict exists $record $key]} {
            fail "$name: $path is a record without $key"
        }
    }
    return $record
}

# Runs the evaluations that the cache does not hold; returns name -> record.
proc loop::evaluate {jobs} {
    variable queue
    variable results
    variable stopped
    variable finished
    set queue $jobs
    set results {}
    set stopped {}
    set finished 0
    if {[llength $queue]} {
        next
        vwait ::loop::finished
    }
    if {[llength $stopped]} {
        fail "stopped by a tool error, so no point is judged: [join $stopped {; }]"
    }
    return $results
}

# FIGURES
# The archive compares delay and energy at tt, which the choice rule uses
# too; the bounds were held at both corners in the evaluation.
proc loop::archive_point {name record} {
    set figures [dict create \
        delay_ps [dict get $record figures tt delay_ps] \
        energy_fj [dict get $record figures tt energy_fj] \
        area_um2 [dict get $record area_um2] \
        access [dict get $record access]]
    dict create name $name figures $figures point [dict get $record point]
}

# LOG
# One Tcl list a line, so that the log can be read back by read_log.

proc loop::one_line {text} {
    string trim [regsub -all {\s+} $text { }]
}

# A spec writes its grid over several lines, so nested lists are rebuilt.
proc loop::flat_dict {value} {
    set flat {}
    dict for {key item} $value {
        lappend flat $key [list {*}$item]
    }
    return $flat
}

proc loop::log_lines {cell spec mode commit evaluated records archive chosen} {
    set lines [list \
        [list commit $commit] \
        [list cell $cell] \
        [list mode $mode] \
        [list seed [dict get $spec seed]] \
        [list grid [flat_dict [dict get $spec grid]]] \
        [list choice [one_line [dict get $spec choice]]] \
        [list bounds [flat_dict [dict get $spec bounds]]]]
    foreach name $evaluated {
        set record [dict get $records $name]
        set line [list point $name [dict get $record point] [dict get $record verdict] \
            [one_line [dict get $record reason]]]
        foreach key {figures area_um2 access pins wiring_ff drc lvs cpu} {
            if {[dict exists $record $key]} {
                lappend line $key [dict get $record $key]
            }
        }
        if {[string first \n $line] >= 0} {
            fail "$name: its record does not fit on one line of the log"
        }
        lappend lines $line
    }
    lappend lines [list front [lmap member $archive {dict get $member name}]]
    lappend lines [list chosen $chosen]
    return $lines
}

proc loop::read_log {path} {
    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set log [dict create points {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            fail "$path line $number: not a list"
        }
        set key [lindex $line 0]
        switch -- $key {
            cell - commit - mode - seed - grid - choice - bounds - chosen {
                if {[llength $line] != 2} {
                    fail "$path line $number: $key takes one value"
                }
                dict set log $key [lindex $line 1]
            }
            front {
                dict set log front [lindex $line 1]
            }
            point {
                lassign $line - name point verdict reason
                set rest [lrange $line 5 end]
                if {[llength $line] < 5 || [llength $rest] % 2} {
                    fail "$path line $number: a point line is 'point NAME POINT VERDICT REASON KEY VALUE ...'"
                }
                if {$verdict ni {accepted rejected}} {
                    fail "$path line $number: verdict '$verdict' is neither accepted nor rejected"
                }
                dict set log points $name [dict merge $rest [dict create point $point verdict $verdict reason $reason]]
            }
            default {
                fail "$path line $number: unknown line '$key'"
            }
        }
    }
    foreach key {cell commit mode seed grid choice bounds front chosen} {
        if {![dict exists $log $key]} {
            fail "$path: no $key line"
        }
    }
    return $log
}

proc loop::write_lines {path lines {first {}}} {
    file mkdir [file dirname $path]
    set chan [open $path.new w]
    if {$first ne {}} {
        puts $chan $first
    }
    foreach line $lines {
        puts $chan $line
    }
    close $chan
    file rename -force $path.new $path
}

proc loop::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return unknown
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne {}} {
        append commit +changes
    }
    return $commit
}

# RUN

proc loop::run {args} {
    variable root
    variable options
    set options [dict merge [dict create \
        -cell {} -mode sweep -workers 1 -root $root \
        -evaluator [list [file join $root sizer evaluate.tcl]] \
        -cache [file join $root build size cache] \
        -out {}] $args]
    set cell [dict get $options -cell]
    set base [dict get $options -root]
    if {$cell eq {}} {
        fail "no cell given"
    }
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "-workers must be a whole number of at least 1"
    }
    set cell_dir [file join $base cells $cell]
    set out [expr {[dict get $options -out] eq {} ? $cell_dir : [dict get $options -out]}]
    set spec [spec::read_spec [file join $cell_dir spec.tcl]]
    foreach key {grid choice seed bounds} {
        if {![dict exists $spec $key]} {
            fail "$cell_dir/spec.tcl: no $key"
        }
    }
    set grid [dict get $spec grid]

    switch -- [dict get $options -mode] {
        sweep {
            set points [grid_points $grid]
        }
        default {
            fail "mode [dict get $options -mode] is not known (sweep)"
        }
    }

    # CACHE
    # With -cache none every point is evaluated and nothing is stored.
    set store [dict get $options -cache]
    set run_dir [file join $base build size $cell]
    set records {}
    set jobs {}
    set keys {}
    set index 0
    foreach point $points {
        set name [point_name $index]
        incr index
        set record {}
        if {$store ne "none"} {
            set key [cache::key $base $cell $point]
            dict set keys $name $key
            set record [cache::fetch $store $key]
        }
        if {$record ne {}} {
            dict set records $name $record
            puts "loop: $name cached"
        } else {
            set folder [file join $run_dir $name]
            file delete -force $folder
            file mkdir $folder
            lappend jobs [list $name $point $folder]
        }
    }
    set total [llength $points]
    puts "loop: $cell, [dict get $options -mode] of $total points, [llength $jobs] to evaluate on $workers workers"
    flush stdout

    set fresh [evaluate $jobs]
    dict for {name record} $fresh {
        if {$store ne "none"} {
            cache::store $store [dict get $keys $name] $record
        }
        dict set records $name $record
    }

    # ARCHIVE
    set archive {}
    set evaluated {}
    set index 0
    foreach point $points {
        set name [point_name $index]
        incr index
        lappend evaluated $name
        set record [dict get $records $name]
        if {[dict get $record verdict] eq "accepted"} {
            set archive [pareto::archive $archive [archive_point $name $record]]
        }
    }
    set chosen {}
    if {[llength $archive]} {
        set chosen [dict get [pareto::choose $archive [dict get $spec choice]] name]
    }
    set cpu 0
    dict for {name record} $fresh {
        if {[dict exists $record cpu]} {
            foreach {step seconds} [dict get $record cpu] {
                set cpu [expr {$cpu + $seconds}]
            }
        }
    }
    puts [format "loop: %d of %d points done, front of %d, %.1f CPU seconds in %d evaluations" \
        [dict size $records] $total [llength $archive] $cpu [dict size $fresh]]

    set lines [log_lines $cell $spec [dict get $options -mode] [commit] $evaluated $records $archive $chosen]
    write_lines [file join $out loop.log] $lines "# Written by sizer/loop.tcl; every point evaluated for $cell."
    if {$chosen eq {}} {
        fail "no point of $cell is feasible, so [file join $out chosen.tcl] is left as it was"
    }
    set point [dict get $records $chosen point]
    write_lines [file join $out chosen.tcl] [list [list set point $point]] \
        "# Written by sizer/loop.tcl: $chosen of loop.log."
    puts "loop: chose $chosen $point"
    return $chosen
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh sizer/loop.tcl -cell NAME ?-mode sweep? ?-workers N?"
    if {[llength $argv] % 2} {
        puts stderr $usage
        exit 2
    }
    foreach {option value} $argv {
        if {$option ni {-cell -mode -workers -evaluator -cache -out -root}} {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch {loop::run {*}$argv} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
