namespace eval extract {
    variable here [file dirname [file normalize [info script]]]
    variable errors {^Error|error while|invalid command|^Cannot open|couldn't be read}
    variable marker "extract: netlist written"
}

source [file join [file dirname $extract::here] sizer tool.tcl]

proc extract::fail {message} {
    return -code error -errorcode {EXTRACT FAILED} $message
}

proc extract::rcfile {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $path]} {
        fail "no Magic setup at $path"
    }
    return $path
}

# MAGIC SCRIPT
# The cell check matters because load of an absent cell creates an empty one,
# which extracts to an empty subcircuit without any error.
proc extract::script {gds cell ports} {
    variable marker
    string map [list @GDS@ [list $gds] @CELL@ [list $cell] @MARKER@ [list $marker] @PORTS@ [list $ports]] {
gds read @GDS@
if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
    error "no cell @CELL@ in @GDS@"
}
load @CELL@

# Every label read from GDS comes back as a port, internal ones too, so only
# the schematic's ports are kept, in its order.
set wanted @PORTS@
if {[llength $wanted]} {
    box 0 0 0 0
    set labelled {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend labelled [port $index name]
    }
    foreach name $wanted {
        if {$name ni $labelled} {
            error "no label for port $name in @CELL@"
        }
    }
    foreach name $labelled {
        if {$name ni $wanted} {
            port $name remove
        }
    }
    set order 0
    foreach name $wanted {
        port $name index [incr order]
    }
}

extract do local
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

ext2spice hierarchy off
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o @CELL@.spice
puts @MARKER@
quit -noprompt
}
}

# EXTRACTION
proc extract::magic {gds cell folder {watchdog 120} {ports {}}} {
    variable errors
    variable marker
    set gds [file normalize $gds]
    if {![file isfile $gds]} {
        fail "$cell: no GDS $gds"
    }
    set rcfile [rcfile]
    file mkdir $folder
    set folder [file normalize $folder]

    # Magic loads an existing CELL.mag and paints over it, and a stale
    # netlist would pass the output check below.
    foreach stale [list $cell.mag $cell.ext $cell.spice] {
        file delete -force [file join $folder $stale]
    }

    set script [file join $folder $cell.extract.tcl]
    set chan [open $script w]
    puts -nonewline $chan [script $gds $cell $ports]
    close $chan

    set run [tool::run $folder [list magic -dnull -noconsole -rcfile $rcfile $cell.extract.tcl] \
        $cell.extract.out $watchdog]
    set transcript [dict get $run log]
    if {[dict get $run status] != 0} {
        fail "$cell: magic exited with [dict get $run status] (transcript in $transcript)"
    }

    # Magic stops a script at its first error and still exits 0.
    set chan [open $transcript]
    set text [read $chan]
    close $chan
    foreach line [split $text \n] {
        if {[regexp $errors $line]} {
            fail "$cell: $line (transcript in $transcript)"
        }
    }
    if {[lsearch -exact [split $text \n] $marker] < 0} {
        fail "$cell: magic did not reach the end of its script (transcript in $transcript)"
    }
    set netlist [file join $folder $cell.spice]
    if {![file isfile $netlist]} {
        fail "$cell: magic wrote no $netlist (transcript in $transcript)"
    }
    dict create netlist $netlist cpu [dict get $run cpu]
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh extract/extract.tcl GDS CELL FOLDER ?PORT ...?"
        exit 2
    }
    set ports [lassign $argv gds cell folder]
    if {[catch {extract::magic $gds $cell $folder 120 $ports} result]} {
        puts stderr "extract: $result"
        exit 1
    }
    puts [format "extract: %s %.2f s CPU" $cell [dict get $result cpu]]
}
