set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "draw: $message"
    exit 1
}

proc run_magic {folder cell} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        fail "no Magic setup at $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        fail "magic is not on PATH"
    }

    # Magic stops a script at its first error and still exits 0, so the
    # transcript is read for the error and the outputs are checked.
    set transcript [file join $folder magic.out]
    set status [catch {
        exec sh -c "cd \"$folder\" && exec magic -dnull -noconsole -rcfile \"$rcfile\" $cell.magic.tcl" \
            < /dev/null > $transcript 2>@1
    } message]
    set handle [open $transcript]
    set text [read $handle]
    close $handle
    if {$status} {
        fail "$cell: magic failed: $message"
    }
    foreach line [split $text \n] {
        if {[regexp {^Error|error while|invalid command} $line]} {
            fail "$cell: $line (transcript in $transcript)"
        }
    }
    foreach output [list $cell.gds $cell.lef] {
        if {![file isfile [file join $folder $output]]} {
            fail "$cell: magic wrote no $output (transcript in $transcript)"
        }
    }
}

proc draw {cell folder gds_out lef_out} {
    global root env
    set script [file join $folder $cell.magic.tcl]
    if {![file isfile $script]} {
        fail "no generated script $script"
    }

    # stale outputs
    foreach stale [list $cell.mag $cell.ext $cell.gds $cell.lef] {
        file delete -force [file join $folder $stale]
    }

    run_magic $folder $cell

    # pSD bands
    namespace eval :: [list source [file join $root template sg13g2.tcl]]
    set bands {}
    foreach band $::template::psd_bands {
        lappend bands [join $band :]
    }
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set gds [file join $folder $cell.gds]
    if {[catch {exec $python [file join $root layout psd_bands.py] $gds $cell $::template::psd_x_extend {*}$bands 2>@1} message]} {
        fail "$cell: pSD bands: $message"
    }

    # build views
    # Magic's LEF is left in the cell folder, and the build LEF is written from the final GDS instead.
    if {[file normalize $gds_out] ne [file normalize $gds]} {
        file mkdir [file dirname $gds_out]
        file copy -force $gds $gds_out
    }
    if {$lef_out eq {}} {
        return
    }
    if {[catch {exec [info nameofexecutable] [file join $root views lef.tcl] \
            -gds $gds_out -ports $script -out $lef_out $cell} message]} {
        regsub {\n?child process exited abnormally$} $message {} message
        fail "$cell: $message"
    }
}

# COMMAND LINE
# An empty -lef leaves the LEF unwritten.
set usage "usage: tclsh layout/draw.tcl ?-folder DIR? ?-gds FILE? ?-lef FILE? CELL"
if {[llength $argv] % 2 != 1} {
    puts stderr $usage
    exit 2
}
set cell [lindex $argv end]
set options [dict create \
    -folder [file join $root build cells $cell] \
    -gds [file join $root build gds $cell.gds] \
    -lef [file join $root build lef $cell.lef]]
foreach {option value} [lrange $argv 0 end-1] {
    if {![dict exists $options $option]} {
        puts stderr "draw: unknown option '$option'\n$usage"
        exit 2
    }
    dict set options $option $value
}
draw $cell [dict get $options -folder] [dict get $options -gds] [dict get $options -lef]
