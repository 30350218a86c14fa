package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root sizer drc.tcl]
set cases [file join $root tests cases drc]

source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] drc-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc case {name} {
    file join $::cases $name
}

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc fresh_dir {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Returns {code errorcode message} of a call that must fail.
proc failure {args} {
    if {[catch {uplevel 1 $args} message options]} {
        return [list 1 [dict get $options -errorcode] $message]
    }
    list 0 {} $message
}

set python [auto_execok [drc::python]]

# A stand-in for Python that hands the reader's -c calls to the real one and
# runs BODY in place of run_drc.py, with $db the merged database it would write.
# It also keeps its arguments in arguments.txt beside the database.
proc fake_python {name body} {
    set path [file join $::scratch fakes $name]
    write_file $path [string map [list @PYTHON@ $::python @BODY@ $body] {#!/bin/bash
if [ "$1" = "-c" ]; then exec @PYTHON@ "$@"; fi
for arg; do
    case $arg in
        --run_dir=*) dir=${arg#--run_dir=} ;;
        --path=*) path=${arg#--path=} ;;
        --topcell=*) top=${arg#--topcell=} ;;
    esac
done
printf '%s\n' "$@" > "$dir/arguments.txt"
stem=$(basename "$path")
db="$dir/${stem%.*}_${top}_full.lyrdb"
@BODY@
}]
    file attributes $path -permissions 0755
    return $path
}

# Stand-in bodies name the canned databases as @NONE@, @ONE@, @SEVERAL@ and @CUT@.
proc body {text} {
    string map [list @NONE@ [case none.lyrdb] @ONE@ [case one.lyrdb] \
        @SEVERAL@ [case several.lyrdb] @CUT@ [case truncated.lyrdb]] $text
}

# Runs drc::run on an empty layout file with a stand-in; returns what failure
# returns, or {0 {} RESULT} when the run gives a verdict.
proc fake_run {name text cell args} {
    set folder [fresh_dir $name]
    set gds [file join $folder $cell.gds]
    write_file $gds {}
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) [fake_python $name [body $text]]
    try {
        set code [catch {drc::run $gds $cell [file join $folder run] {*}$args} message options]
    } finally {
        set ::env(PYTHON_EXE) $saved
    }
    if {$code} {
        return [list $code [dict get $options -errorcode] $message]
    }
    list 0 {} $message
}

# Runs drc.tcl in a fresh tclsh; returns {exit_code output}.
proc run_cli {python args} {
    set command [list env PYTHON_EXE=$python [info nameofexecutable] $::script {*}$args]
    set status [catch {exec {*}$command 2>@1} output details]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $details -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) $python
}

# READING THE DATABASE

test drc-1.1 {a clean database has no items} -body {
    drc::read [case none.lyrdb]
} -result {cell dur_maj3_1 items 0 rules {}}

test drc-1.2 {one item is counted under its rule} -body {
    drc::read [case one.lyrdb]
} -result {cell spacing items 1 rules {M1.b 1}}

test drc-1.3 {several items are counted by rule, quoted and bare names alike} -body {
    drc::read [case several.lyrdb]
} -result {cell several items 7 rules {M1.a 1 M1.b 3 M2.b 1 metal1_drw_Offgrid 2}}

test drc-1.4 {the counts do not depend on the order of the items} -body {
    set text [slurp [case several.lyrdb]]
    regexp {^(.*<items>\n)(.*)( </items>.*)$} $text -> head items tail
    set blocks [regexp -all -inline {  <item>\n.*?\n  </item>\n} $items]
    set reversed [file join $scratch reversed.lyrdb]
    write_file $reversed $head[join [lreverse $blocks] {}]$tail
    list [llength $blocks] [drc::read $reversed]
} -result {7 {cell several items 7 rules {M1.a 1 M1.b 3 M2.b 1 metal1_drw_Offgrid 2}}}

test drc-1.5 {a category nested in another is named by its path} -body {
    set text [slurp [case one.lyrdb]]
    regsub {(<name>M1.b</name>\n[^\n]*\n   <categories>\n)} $text \
        "\\1    <category>\n     <name>edge</name>\n    </category>\n" text
    regsub {<category>'M1.b'</category>} $text {<category>'M1.b'.edge</category>} text
    set nested [file join $scratch nested.lyrdb]
    write_file $nested $text
    drc::read $nested
} -result {cell spacing items 1 rules {M1.b.edge 1}}

# UNREADABLE DATABASES

foreach {name message} {
    missing.lyrdb    {*missing.lyrdb: no DRC database}
    empty.lyrdb      {*empty.lyrdb: cannot read (*ParseError: no element found*}
    noxml.lyrdb      {*noxml.lyrdb: cannot read (*ParseError: syntax error*}
    truncated.lyrdb  {*truncated.lyrdb: cannot read (*ParseError: no element found*}
    noitems.lyrdb    {*noitems.lyrdb: cannot read (*0 <items> sections, not one)}
    undeclared.lyrdb {*undeclared.lyrdb: cannot read (*item category 'M3.b' is not declared)}
    unclosed.lyrdb   {*unclosed.lyrdb: cannot read (*unclosed quote in category*}
} {
    test drc-2.$name "$name stops with an error" -body {
        failure drc::read [case $name]
    } -match glob -result [list 1 {DRC UNREAD} $message]
}

test drc-2.absent {the missing case really is missing} -body {
    file exists [case missing.lyrdb]
} -result 0

test drc-2.python {a reader that cannot start stops with an error} -setup {
    set saved $env(PYTHON_EXE)
    set env(PYTHON_EXE) [file join $scratch no_python]
} -body {
    failure drc::read [case none.lyrdb]
} -cleanup {
    set env(PYTHON_EXE) $saved
} -match glob -result {1 {DRC UNREAD} {*none.lyrdb: cannot read (*no_python*)}}

# RUNS WITH A STAND-IN FOR RUN_DRC.PY

test drc-3.1 {run_drc.py is given the layout, top cell, folder and the loop's options} -body {
    lassign [fake_run options {cp @NONE@ "$db"} dur_maj3_1] code errorcode result
    set folder [file join $scratch options]
    set arguments [split [string trim [slurp [file join $folder run arguments.txt]]] \n]
    list $code [dict get $result verdict] [lrange $arguments 1 end] \
        [string match */libs.tech/klayout/tech/drc/run_drc.py [lindex $arguments 0]]
} -result [list 0 pass [list --path=[file join $scratch options dur_maj3_1.gds] \
    --topcell=dur_maj3_1 --run_dir=[file join $scratch options run] --no_density --mp=1] 1]

test drc-3.2 {a clean merged database and exit 0 pass} -body {
    lassign [fake_run clean {cp @NONE@ "$db"; exit 0} dur_maj3_1] code errorcode result
    list $code [dict get $result verdict] [dict get $result items] [dict get $result rules] \
        [file tail [dict get $result database]] [string is double -strict [dict get $result cpu]]
} -result {0 pass 0 {} dur_maj3_1_dur_maj3_1_full.lyrdb 1}

test drc-3.3 {items and exit 1 reject with the rule names} -body {
    lassign [fake_run several {cp @SEVERAL@ "$db"; exit 1} several] code errorcode result
    list $code [dict get $result verdict] [dict get $result items] [dict get $result rules]
} -result {0 reject 7 {M1.a 1 M1.b 3 M2.b 1 metal1_drw_Offgrid 2}}

test drc-3.4 {a run that writes nothing stops with an error} -body {
    fake_run nothing {echo "KLayout did not generate any result database"; exit 1} dur_maj3_1
} -match glob -result {1 {DRC UNREAD} {*dur_maj3_1_dur_maj3_1_full.lyrdb: run_drc.py wrote no merged database (exit 1, see *run_drc.log)}}

test drc-3.5 {a database of an earlier run in the folder is not read} -body {
    set folder [fresh_dir stale]
    set run [file join $folder run]
    file mkdir $run
    file copy [case none.lyrdb] [file join $run dur_maj3_1_dur_maj3_1_full.lyrdb]
    write_file [file join $folder dur_maj3_1.gds] {}
    set saved $env(PYTHON_EXE)
    set env(PYTHON_EXE) [fake_python stale {exit 1}]
    try {
        failure drc::run [file join $folder dur_maj3_1.gds] dur_maj3_1 $run
    } finally {
        set env(PYTHON_EXE) $saved
    }
} -match glob -result {1 {DRC UNREAD} {*run_drc.py wrote no merged database*}}

test drc-3.6 {only the parts without the merged database stop with an error} -body {
    fake_run parts {cp @NONE@ "${db%_full.lyrdb}_main.lyrdb"; exit 1} dur_maj3_1
} -match glob -result {1 {DRC UNREAD} {*wrote no merged database*}}

test drc-3.7 {a part the merge could not parse stops the run} -body {
    fake_run skipped {cp @NONE@ "$db"
echo "22-Dec-2026 22:39:43 | ERROR   | Error parsing '$dir/x_sg13g2_maximal.lyrdb': no element found: line 9, column 0. Skipping."
exit 0} dur_maj3_1
} -match glob -result {1 {DRC UNREAD} {*the merge left out */x_sg13g2_maximal.lyrdb, which it could not parse}}

test drc-3.8 {a truncated merged database stops the run} -body {
    fake_run cut {cp @CUT@ "$db"; exit 1} several
} -match glob -result {1 {DRC UNREAD} {*cannot read (*no element found*}}

test drc-3.9 {a clean database with exit 1 is a disagreement} -body {
    fake_run clean_one {cp @NONE@ "$db"; exit 1} dur_maj3_1
} -match glob -result {1 {DRC STATUS} {*0 items but run_drc.py exited 1}}

test drc-3.10 {items with exit 0 are a disagreement} -body {
    fake_run items_zero {cp @ONE@ "$db"; exit 0} spacing
} -match glob -result {1 {DRC STATUS} {*1 items but run_drc.py exited 0}}

test drc-3.11 {a database for another top cell stops the run} -body {
    fake_run other {cp @ONE@ "$db"; exit 1} dur_maj3_1
} -match glob -result {1 {DRC UNREAD} {*top cell is 'spacing', not dur_maj3_1}}

test drc-3.12 {a run past its watchdog stops with the tool's error} -body {
    fake_run slow {exec sleep 30} dur_maj3_1 1
} -match glob -result {1 {TOOL WATCHDOG} {*passed its watchdog of 1 s}}

test drc-3.13 {a missing layout stops before the run} -body {
    failure drc::run [file join $scratch absent.gds] dur_maj3_1 [file join $scratch absent]
} -match glob -result {1 {DRC LAYOUT} {no layout *absent.gds}}

test drc-3.14 {a kit without run_drc.py stops before the run} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [fresh_dir empty_kit]
} -body {
    failure drc::run [case none.lyrdb] dur_maj3_1 [file join $scratch no_kit]
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 {DRC KIT} {no */empty_kit/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py}}

# COMMAND LINE

test drc-4.1 {wrong argument count} -body {
    run_cli $python one two
} -result {2 {usage: tclsh sizer/drc.tcl GDS CELL FOLDER}}

test drc-4.2 {a rejected layout prints its rules and CPU time and exits 1} -body {
    set folder [fresh_dir cli]
    write_file [file join $folder several.gds] {}
    lassign [run_cli [fake_python cli [body {cp @SEVERAL@ "$db"; exit 1}]] \
        [file join $folder several.gds] several [file join $folder run]] code output
    list $code [regexp {^drc: several rejected, 7 items: M1.a 1, M1.b 3, M2.b 1, metal1_drw_Offgrid 2\ndrc: several \d+\.\d\d s CPU$} $output] $output
} -match glob -result {1 1 *}

test drc-4.3 {a run that writes nothing exits 2} -body {
    set folder [fresh_dir cli_nothing]
    write_file [file join $folder cell.gds] {}
    run_cli [fake_python cli_nothing {exit 1}] [file join $folder cell.gds] cell [file join $folder run]
} -match glob -result {2 {drc: *cell_cell_full.lyrdb: run_drc.py wrote no merged database*}}

# LIVE RUNS OF THE KIT'S DECK

test drc-5.1 {dur_maj3_1 from the build is clean} -body {
    set gds [file join $root build gds dur_maj3_1.gds]
    if {![file isfile $gds]} {
        error "$gds is missing: build the cells first"
    }
    set result [drc::run $gds dur_maj3_1 [fresh_dir live_clean]]
    list [dict get $result verdict] [dict get $result items] [dict get $result rules]
} -result {pass 0 {}}

test drc-5.2 {Metal1 shapes 0.1 um apart fail M1.b} -body {
    set folder [fresh_dir live_spacing]
    set gds [file join $folder spacing.gds]
    set draw [file join $folder draw.py]
    write_file $draw {import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("spacing")
metal1 = layout.layer(8, 0)
top.shapes(metal1).insert(db.Box(0, 0, 1000, 1000))
top.shapes(metal1).insert(db.Box(1100, 0, 2100, 1000))
layout.write(sys.argv[1])
}
    exec $python $draw $gds
    set result [drc::run $gds spacing [file join $folder run]]
    list [dict get $result verdict] [dict get $result items] [dict get $result rules]
} -result {reject 1 {M1.b 1}}

file delete -force $scratch
cleanupTests
