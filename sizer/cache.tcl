namespace eval cache {}

# WHAT AN EVALUATION READS
# Entries are {file PATH}, {glob PATTERN} or {tree FOLDER ?PATTERNS?}. A file
# that is missing, or a glob or tree that finds nothing, is an error.
namespace eval cache {
    variable evaluation {
        {file template/sg13g2.tcl}
        {tree layout}
        {tree extract}
        {tree access}
        {tree benches}
        {file sizer/evaluate.tcl}
        {file sizer/cdl.tcl}
        {file sizer/drc.tcl}
        {file sizer/lvs.tcl}
        {file sizer/tool.tcl}
        {file sizer/spec.tcl}
        {glob char/*.tcl}
        {file views/lef.tcl}
        {file views/gds_shapes.py}
        {file views/liberty_read.tcl}
        {file .spiceinit}
    }

    # The magicrc sources ihp-sg13g2.tcl, which sources the other
    # ihp-sg13g2-*.tcl files. The decks load the RES and CAP corners beside
    # the MOS one and .spiceinit loads the OSDI models, so both folders are
    # taken whole. char::grid reads the kit's typical Liberty.
    variable kit {
        {file ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}
        {file ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech}
        {glob ihp-sg13g2/libs.tech/magic/ihp-sg13g2*.tcl}
        {file ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl}
        {file ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py}
        {tree ihp-sg13g2/libs.tech/klayout/tech/drc {*.drc *.lydrc}}
        {file ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef}
        {file ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib}
        {tree ihp-sg13g2/libs.tech/ngspice/models}
        {tree ihp-sg13g2/libs.tech/ngspice/osdi}
    }

    # Files of other cells that a cell's own sources read
    variable borrowed {
        dur_cfgbit_1 {cells/dur_plat_1/core.tcl}
    }

    # A generator is keyed on the chosen points and sources of the cells it drives
    variable loads {
        dur_pgen_2 {dur_plat_1 dur_cfgbit_1}
    }

    # The search, the archive and this file never reach the key, so that the proof's
    # broken variants still read the sweep's evaluations.
    variable excluded {sizer/pareto.tcl sizer/loop.tcl sizer/search.tcl sizer/cache.tcl}

    # Written by the loop
    variable generated {chosen.tcl loop.log}
}

# TOOL VERSIONS
# Taken once per process. The Python klayout module is not the klayout binary
# (0.30.12 against 0.30.8 on this machine), and it writes the pSD bands and
# reads the LEF shapes, so both are kept.
namespace eval cache {
    variable tools {
        magic {{magic -dnull -noconsole --version} {^\s*(\d+(?:\.\d+)+)\s*$}}
        netgen {{netgen -batch quit} {Netgen (\d+(?:\.\d+)+)}}
        klayout {{klayout -v} {KLayout (\d+(?:\.\d+)+)}}
        klayout_python {{PYTHON -c {import klayout.db; print("klayout.db", klayout.db.__version__)}} {klayout\.db (\d+(?:\.\d+)+)}}
        ngspice {{ngspice --version} {ngspice-(\d+(?:\.\d+)*)}}
    }
    variable versions {}
}

proc cache::python {} {
    global env
    expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne {} ? $env(PYTHON_EXE) : "python3"}
}

proc cache::versions {} {
    variable tools
    variable versions
    if {[dict size $versions]} {
        return $versions
    }
    set found {}
    dict for {name entry} $tools {
        lassign $entry command pattern
        set command [lmap word $command {expr {$word eq "PYTHON" ? [python] : $word}}]
        if {[auto_execok [lindex $command 0]] eq {}} {
            return -code error -errorcode {CACHE TOOL} "$name: [lindex $command 0] is not on PATH"
        }
        if {[catch {exec timeout 60 {*}$command < /dev/null 2>@1} output]} {
            return -code error -errorcode {CACHE TOOL} "$name: '[join $command]' failed: $output"
        }
        if {![regexp -line $pattern $output -> version]} {
            return -code error -errorcode {CACHE TOOL} "$name: no version in '[string trim $output]'"
        }
        dict set found $name $version
    }
    set versions $found
}

# FILES

proc cache::pdk {given} {
    global env
    if {$given ne {}} {
        set root $given
    } elseif {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
        set root $env(PDK_ROOT)
    } else {
        return -code error -errorcode {CACHE KIT} "PDK_ROOT is not set"
    }
    if {![file isdirectory $root]} {
        return -code error -errorcode {CACHE KIT} "no kit folder $root"
    }
    file normalize $root
}

# Hidden files and Python's byte code are left out.
proc cache::walk {folder patterns} {
    set files {}
    foreach path [glob -nocomplain -directory $folder -types f *] {
        foreach pattern $patterns {
            if {[string match $pattern [file tail $path]]} {
                lappend files $path
                break
            }
        }
    }
    foreach path [glob -nocomplain -directory $folder -types d *] {
        if {[file tail $path] ne "__pycache__"} {
            lappend files {*}[walk $path $patterns]
        }
    }
    return $files
}

# Returns the paths an entry names, relative to root.
proc cache::expand {root entry label} {
    lassign $entry kind path patterns
    set full [file join $root $path]
    switch -- $kind {
        file {
            if {![file isfile $full]} {
                return -code error -errorcode {CACHE MISSING} "$label: no file $path in $root"
            }
            set found [list $full]
        }
        glob {
            set found [glob -nocomplain -directory $root -types f $path]
            if {![llength $found]} {
                return -code error -errorcode {CACHE MISSING} "$label: nothing matches $path in $root"
            }
        }
        tree {
            if {$patterns eq {}} {
                set patterns *
            }
            if {![file isdirectory $full]} {
                return -code error -errorcode {CACHE MISSING} "$label: no folder $path in $root"
            }
            set found [walk $full $patterns]
            if {![llength $found]} {
                return -code error -errorcode {CACHE MISSING} "$label: no file matching $patterns under $path in $root"
            }
        }
        default {
            return -code error -errorcode {CACHE LIST} "$label: cannot read entry '$entry'"
        }
    }
    set prefix [string length [file normalize $root]/]
    lmap found $found {string range [file normalize $found] $prefix end}
}

proc cache::cell_files {root cell} {
    variable generated
    variable borrowed
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        return -code error -errorcode {CACHE CELL} "'$cell' is not a cell name"
    }
    set folder [file join $root cells $cell]
    if {![file isdirectory $folder]} {
        return -code error -errorcode {CACHE MISSING} "no folder cells/$cell in $root"
    }
    foreach name [list $cell.cdl spec.tcl layout.tcl] {
        if {![file isfile [file join $folder $name]]} {
            return -code error -errorcode {CACHE MISSING} "$cell: no file cells/$cell/$name in $root"
        }
    }
    set skip [list {*}$generated $cell.magic.tcl]
    set files {}
    foreach path [expand $root [list tree cells/$cell] $cell] {
        if {[file dirname $path] eq "cells/$cell" && [file tail $path] in $skip} {
            continue
        }
        lappend files $path
    }
    if {[dict exists $borrowed $cell]} {
        foreach path [dict get $borrowed $cell] {
            lappend files {*}[expand $root [list file $path] $cell]
        }
    }
    return $files
}

# Returns {project PATHS kit PATHS}, each sorted and relative to its root.
proc cache::listing {root cell pdk} {
    variable evaluation
    variable kit
    variable loads
    variable excluded
    set root [file normalize $root]
    set pdk [pdk $pdk]

    set project [cell_files $root $cell]
    if {[dict exists $loads $cell]} {
        foreach load [dict get $loads $cell] {
            lappend project {*}[cell_files $root $load]
            lappend project {*}[expand $root [list file cells/$load/chosen.tcl] "$cell load"]
        }
    }
    foreach entry $evaluation {
        lappend project {*}[expand $root $entry evaluation]
    }
    set project [lsort -unique $project]
    foreach path $project {
        if {$path in $excluded} {
            return -code error -errorcode {CACHE LIST} "the evaluation list takes in $path, which must not reach the key"
        }
    }

    set kitFiles {}
    foreach entry $kit {
        lappend kitFiles {*}[expand $pdk $entry kit]
    }
    dict create project $project kit [lsort -unique $kitFiles]
}

proc cache::inputs {root cell {pdk {}}} {
    set listing [listing $root $cell $pdk]
    set root [file normalize $root]
    set pdk [pdk $pdk]
    concat [lmap path [dict get $listing project] {file join $root $path}] \
        [lmap path [dict get $listing kit] {file join $pdk $path}]
}

# DIGESTS

# sha256sum prints one line a file in the order given. A name holding a
# backslash or newline gets a leading backslash, so only the digest is read.
proc cache::digests {paths} {
    if {![llength $paths]} {
        return {}
    }
    if {[catch {exec sha256sum -- {*}$paths < /dev/null} output]} {
        return -code error -errorcode {CACHE DIGEST} "sha256sum failed: $output"
    }
    set lines [split [string trimright $output \n] \n]
    set digests {}
    foreach line $lines {
        if {![regexp {^\\?([0-9a-f]{64}) } $line -> digest]} {
            return -code error -errorcode {CACHE DIGEST} "cannot read sha256sum line '$line'"
        }
        lappend digests $digest
    }
    if {[llength $digests] != [llength $paths]} {
        return -code error -errorcode {CACHE DIGEST} \
            "sha256sum gave [llength $digests] digests for [llength $paths] files"
    }
    return $digests
}

proc cache::digest_text {text} {
    if {[catch {exec sha256sum << $text} output] || ![regexp {^([0-9a-f]{64}) } $output -> digest]} {
        return -code error -errorcode {CACHE DIGEST} "sha256sum failed: $output"
    }
    return $digest
}

# Paths go in relative to their roots, so a copy of the tree gives the same
# key and a rename gives another.
proc cache::key {root cell point {pdk {}}} {
    if {![string is list $point] || [llength $point] % 2 || ![llength $point]} {
        return -code error -errorcode {CACHE POINT} "not a point of variables: '$point'"
    }
    set listing [listing $root $cell $pdk]
    set root [file normalize $root]
    set pdk [pdk $pdk]

    set lines [list [list durablesizer cache 1] [list cell $cell]]
    foreach name [lsort [dict keys $point]] {
        lappend lines [list variable $name [dict get $point $name]]
    }
    foreach {side base} [list project $root kit $pdk] {
        set paths [dict get $listing $side]
        foreach path $paths digest [digests [lmap path $paths {file join $base $path}]] {
            lappend lines [list $side $path $digest]
        }
    }
    dict for {name version} [versions] {
        lappend lines [list tool $name $version]
    }
    digest_text [join $lines \n]
}

# RECORDS
# One file a key, written under a temporary name and renamed, so that a
# worker never reads half a record. The key is repeated inside, and the
# closing field shows that the file was written to the end.

proc cache::record_file {folder key} {
    if {![regexp {^[0-9a-f]{64}$} $key]} {
        return -code error -errorcode {CACHE KEY} "'$key' is not a cache key"
    }
    file join $folder $key.tcl
}

proc cache::store {folder key record} {
    set path [record_file $folder $key]
    if {![string is list $record] || [llength $record] % 2 || ![llength $record]} {
        return -code error -errorcode {CACHE RECORD} "not a record: '$record'"
    }
    file mkdir $folder
    set temporary $path.[pid].tmp
    set chan [open $temporary w]
    puts $chan [list key $key record $record complete 1]
    close $chan
    file rename -force $temporary $path
    return $path
}

proc cache::fetch {folder key} {
    set path [record_file $folder $key]
    if {![file exists $path]} {
        return {}
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![string is list $text] || [llength $text] != 6
            || [lindex $text 0] ne "key" || [lindex $text 2] ne "record" || [lrange $text 4 5] ne {complete 1}} {
        return -code error -errorcode {CACHE GARBLED} "$path is not a cache record"
    }
    if {[lindex $text 1] ne $key} {
        return -code error -errorcode {CACHE GARBLED} "$path holds key [lindex $text 1]"
    }
    set record [lindex $text 3]
    if {![string is list $record] || [llength $record] % 2 || ![llength $record]} {
        return -code error -errorcode {CACHE GARBLED} "$path: the record is not a dict"
    }
    return $record
}
