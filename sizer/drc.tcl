source [file join [file dirname [file normalize [info script]]] tool.tcl]

namespace eval drc {}

# READING THE DATABASE

# ElementTree refuses a truncated or malformed file, which a pattern match
# over the text would not. Item categories are KLayout paths such as 'M1.b',
# quoted because the rule name holds a dot, and each must name a declared
# category.
namespace eval drc {
    variable reader {
import sys
import xml.etree.ElementTree as ET

def split_path(text):
    parts, i = [], 0
    while True:
        if text[i:i + 1] in ("'", '"'):
            quote, word, i = text[i], "", i + 1
            while i < len(text) and text[i] != quote:
                if text[i] == "\\" and i + 1 < len(text):
                    i += 1
                word += text[i]
                i += 1
            if i == len(text):
                raise ValueError("unclosed quote in category %r" % text)
            i += 1
        else:
            end = text.find(".", i)
            end = len(text) if end < 0 else end
            word, i = text[i:end], end
        if not word.strip():
            raise ValueError("empty name in category %r" % text)
        parts.append(word)
        if i == len(text):
            return tuple(parts)
        if text[i] != ".":
            raise ValueError("cannot read category %r" % text)
        i += 1

def declared(node, prefix, names):
    for category in node.findall("category"):
        name = category.findtext("name")
        if not name or not name.strip():
            raise ValueError("a category has no name")
        path = prefix + (name,)
        names.add(path)
        inner = category.find("categories")
        if inner is not None:
            declared(inner, path, names)

root = ET.parse(sys.argv[1]).getroot()
if root.tag != "report-database":
    raise ValueError("root element is <%s>, not <report-database>" % root.tag)
sections = {}
for tag in ("top-cell", "categories", "cells", "items"):
    found = root.findall(tag)
    if len(found) != 1:
        raise ValueError("%d <%s> sections, not one" % (len(found), tag))
    sections[tag] = found[0]
names = set()
declared(sections["categories"], (), names)
lines = ["cell\t" + (sections["top-cell"].text or "").strip()]
for item in sections["items"]:
    if item.tag != "item":
        raise ValueError("<%s> among the items" % item.tag)
    text = (item.findtext("category") or "").strip()
    if not text:
        raise ValueError("an item has no category")
    path = split_path(text)
    if path not in names:
        raise ValueError("item category %s is not declared" % text)
    name = ".".join(path)
    if any(c in name for c in "\t\n\r"):
        raise ValueError("category %r holds a control character" % name)
    lines.append("item\t" + name)
print("\n".join(lines))
}
}

proc drc::python {} {
    global env
    expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne {} ? $env(PYTHON_EXE) : "python3"}
}

proc drc::unread {message} {
    return -code error -errorcode {DRC UNREAD} $message
}

proc drc::read {database} {
    variable reader
    if {![file isfile $database]} {
        unread "$database: no DRC database"
    }
    if {[catch {exec [python] -c $reader $database 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        unread "$database: cannot read ([lindex [split [string trim $output] \n] end])"
    }

    set cell {}
    set items 0
    set rules {}
    foreach line [split $output \n] {
        set fields [split $line \t]
        switch -- [lindex $fields 0] {
            cell {set cell [lindex $fields 1]}
            item {
                incr items
                dict incr rules [lindex $fields 1]
            }
            default {unread "$database: reader printed '$line'"}
        }
    }
    set sorted {}
    foreach rule [lsort -dictionary [dict keys $rules]] {
        dict set sorted $rule [dict get $rules $rule]
    }
    dict create cell $cell items $items rules $sorted
}

# RUNNING THE DECK

proc drc::run {gds cell folder {watchdog 600}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        return -code error -errorcode {DRC KIT} "PDK_ROOT is not set"
    }
    set script [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file isfile $script]} {
        return -code error -errorcode {DRC KIT} "no $script"
    }
    set gds [file normalize $gds]
    if {![file isfile $gds]} {
        return -code error -errorcode {DRC LAYOUT} "no layout $gds"
    }
    set folder [file normalize $folder]
    file mkdir $folder

    # Clear the last run's databases, so a run that writes none can't be
    # judged by an old one.
    foreach stale [glob -nocomplain -directory $folder *.lyrdb drc_run_*.log] {
        file delete $stale
    }

    set command [list [python] $script --path=$gds --topcell=$cell --run_dir=$folder \
        --no_density --mp=1]
    set result [tool::run $folder $command run_drc.log $watchdog]

    # With one process the script runs the main deck and the extra deck, then
    # merges both into NAME_CELL_full.lyrdb and deletes the two parts.
    set database [file join $folder [file rootname [file tail $gds]]_${cell}_full.lyrdb]
    if {![file isfile $database]} {
        unread "$database: run_drc.py wrote no merged database (exit [dict get $result status], see [dict get $result log])"
    }

    # The merge logs a part it can't parse and leaves it out.
    set chan [open [dict get $result log] r]
    set log [::read $chan]
    close $chan
    if {[regexp -line {Error parsing '([^']*)'.*Skipping\.} $log -> part]} {
        unread "$database: the merge left out $part, which it could not parse"
    }

    set found [read $database]
    if {[dict get $found cell] ne $cell} {
        unread "$database: top cell is '[dict get $found cell]', not $cell"
    }

    # The verdict is the database's. The exit status only has to agree.
    set items [dict get $found items]
    set status [dict get $result status]
    if {($items == 0) != ($status == 0)} {
        return -code error -errorcode {DRC STATUS} \
            "$database: $items items but run_drc.py exited $status"
    }
    dict create verdict [expr {$items ? "reject" : "pass"}] \
        items $items rules [dict get $found rules] database $database \
        cpu [dict get $result cpu] wall [dict get $result wall] log [dict get $result log]
}

# COMMAND LINE

proc drc::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh sizer/drc.tcl GDS CELL FOLDER"
        exit 2
    }
    lassign $arguments gds cell folder
    if {[catch {run $gds $cell $folder} result]} {
        puts stderr "drc: $result"
        exit 2
    }
    if {[dict get $result verdict] eq "pass"} {
        puts "drc: $cell clean"
    } else {
        set counts [lmap {rule count} [dict get $result rules] {string cat $rule " " $count}]
        puts "drc: $cell rejected, [dict get $result items] items: [join $counts {, }]"
    }
    puts "drc: $cell [format %.2f [dict get $result cpu]] s CPU"
    exit [expr {[dict get $result verdict] eq "pass" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    drc::main $argv
}
