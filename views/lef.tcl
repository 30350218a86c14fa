namespace eval lef {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable site CoreSite

    variable directions {
        input INPUT output OUTPUT tristate {OUTPUT TRISTATE}
        inout INOUT bidirectional INOUT feedthrough FEEDTHRU feedthru FEEDTHRU
    }
    variable uses {signal SIGNAL analog ANALOG clock CLOCK power POWER ground GROUND}
    variable shapes {abutment ABUTMENT ring RING feedthrough FEEDTHRU feedthru FEEDTHRU}
}

proc lef::refuse {message} {
    return -code error -errorcode {LEF REFUSED} $message
}

# PORTS
# Ports are read from the generated Magic script, where each "port make"
# follows the label it turns into a port.
proc lef::ports {script} {
    variable directions
    variable uses
    variable shapes
    if {![file isfile $script]} {
        refuse "no Magic script at $script"
    }
    set handle [open $script]
    set lines [split [read $handle] \n]
    close $handle

    set label {}
    set current {}
    set ports {}
    set number 0
    foreach line $lines {
        incr number
        if {[catch {llength $line}] || [llength $line] < 2} {
            continue
        }
        switch -- [lindex $line 0] {
            label {
                set label [lindex $line 1]
            }
            port {
                lassign $line - verb value
                if {$verb eq "make"} {
                    if {$label eq {}} {
                        refuse "$script line $number: port made before any label"
                    }
                    if {[dict exists $ports $label]} {
                        refuse "$script line $number: port $label is declared twice"
                    }
                    if {![string is integer -strict $value]} {
                        refuse "$script line $number: port $label has no order number"
                    }
                    dict for {other entry} $ports {
                        if {[dict get $entry order] == $value} {
                            refuse "$script line $number: ports $other and $label share order $value"
                        }
                    }
                    set current $label
                    dict set ports $label [dict create order $value]
                    continue
                }
                if {$verb ni {class use shape}} {
                    continue
                }
                if {$current eq {} || $current ne $label} {
                    refuse "$script line $number: port $verb without a port"
                }
                set table [dict get [dict create class $directions use $uses shape $shapes] $verb]
                if {![dict exists $table $value]} {
                    refuse "$script line $number: port $current has unknown $verb '$value'"
                }
                dict set ports $current $verb [dict get $table $value]
            }
        }
    }

    if {![dict size $ports]} {
        refuse "$script declares no port"
    }
    set ordered {}
    dict for {name entry} $ports {
        foreach needed {class use} {
            if {![dict exists $entry $needed]} {
                refuse "$script: port $name has no $needed"
            }
        }
        lappend ordered [list [dict get $entry order] $name $entry]
    }
    lmap item [lsort -integer -index 0 $ordered] {
        dict merge [dict create name [lindex $item 1] shape {}] [lindex $item 2]
    }
}

# GEOMETRY

proc lef::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne {}} {
        return $env(PYTHON_EXE)
    }
    return python3
}

proc lef::shapes {gds cell} {
    variable root
    if {![file isfile $gds]} {
        refuse "no GDS at $gds"
    }
    set python [python]
    if {[auto_execok $python] eq {}} {
        refuse "Python $python is not there (set PYTHON_EXE to a Python with the klayout module)"
    }
    set helper [file join $root views gds_shapes.py]
    if {[catch {exec $python $helper $gds $cell} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        refuse [string trim $output]
    }

    set result [dict create boundary {} labels {} metal1 {} metal2 {} via1 {} wires {} nodes {}]
    foreach line [split [string trim $output] \n] {
        set kind [lindex $line 0]
        switch -- $kind {
            cell {}
            boundary {
                dict set result boundary [lrange $line 1 4]
            }
            metal1 - metal2 - via1 {
                set pieces [dict get $result $kind]
                dict lappend pieces [lindex $line 1] [lrange $line 2 5]
                dict set result $kind $pieces
            }
            label {
                dict lappend result labels [lrange $line 1 4]
            }
            wire {
                if {[llength $line] != 5} {
                    refuse "gds_shapes.py wrote a garbled line '$line'"
                }
                lassign $line - number metal1 metal2 via1
                dict set result wires $number [dict create metal1 $metal1 metal2 $metal2 via1 $via1]
            }
            node {
                lassign $line - number gate diffusion members
                if {[llength $line] != 5 || ![string is entier -strict $gate] || ![string is entier -strict $diffusion]
                        || $gate < 0 || $diffusion < 0 || ![llength $members]} {
                    refuse "gds_shapes.py wrote a garbled line '$line'"
                }
                foreach wire $members {
                    if {[dict exists $result nodes $wire]} {
                        refuse "gds_shapes.py put wire $wire on two nodes"
                    }
                    dict set result nodes $wire [dict create node $number gate $gate diffusion $diffusion]
                }
            }
            default {
                refuse "gds_shapes.py wrote an unknown line '$line'"
            }
        }
    }
    if {[llength [dict get $result boundary]] != 4} {
        refuse "gds_shapes.py gave no boundary for $cell"
    }

    # every piece on one wire, every wire on one node
    set placed {}
    dict for {number wire} [dict get $result wires] {
        if {![dict exists $result nodes $number]} {
            refuse "gds_shapes.py put wire $number on no node"
        }
        foreach layer {metal1 metal2 via1} {
            foreach piece [dict get $wire $layer] {
                if {[dict exists $placed $layer $piece] || ![dict exists $result $layer $piece]} {
                    refuse "gds_shapes.py put $layer piece $piece on wire $number wrongly"
                }
                dict set placed $layer $piece $number
            }
        }
    }
    foreach layer {metal1 metal2 via1} {
        foreach piece [dict keys [dict get $result $layer]] {
            if {![dict exists $placed $layer $piece]} {
                refuse "gds_shapes.py put $layer piece $piece on no wire"
            }
        }
    }
    dict set result wire_of [expr {[dict exists $placed metal1] ? [dict get $placed metal1] : {}}]
    return $result
}

# WRITING

proc lef::um {nm} {
    format %.3f [expr {$nm / 1000.0}]
}

proc lef::sorted {rectangles} {
    foreach index {3 2 0 1} {
        set rectangles [lsort -integer -index $index $rectangles]
    }
    return $rectangles
}

proc lef::rects {rectangles indent} {
    set lines {}
    foreach rectangle [sorted $rectangles] {
        lappend lines "${indent}RECT [join [lmap value $rectangle {um $value}]] ;"
    }
    return $lines
}

proc lef::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc lef::macro {cell geometry ports sources} {
    variable root
    variable site
    namespace eval :: [list source [file join $root template sg13g2.tcl]]

    # boundary
    lassign [dict get $geometry boundary] x0 y0 x1 y1
    if {$x0 != 0 || $y0 != 0} {
        refuse "$cell: prBoundary starts at ([um $x0], [um $y0]) um, not at the origin"
    }
    set site_width [expr {round($::template::site_width * 1000)}]
    set height [expr {round($::template::height * 1000)}]
    if {$x1 <= 0 || $x1 % $site_width} {
        refuse "$cell: width [um $x1] um is not a whole number of [um $site_width] um sites"
    }
    if {$y1 != $height} {
        refuse "$cell: height [um $y1] um differs from the row height [um $height] um"
    }

    # labels to wires
    set names [lmap port $ports {dict get $port name}]
    set wire_of [dict get $geometry wire_of]
    set found {}
    foreach label [dict get $geometry labels] {
        lassign $label name x y under
        if {![llength $under]} {
            refuse "$cell: label $name at ([um $x], [um $y]) um is on no Metal1"
        }
        if {[llength $under] > 1} {
            refuse "$cell: label $name at ([um $x], [um $y]) um touches [llength $under] pieces of Metal1"
        }
        if {$name ni $names} {
            continue
        }
        dict lappend found $name [dict get $wire_of $under]
    }
    set owner {}
    foreach name $names {
        if {![dict exists $found $name]} {
            refuse "$cell: port $name has no label on Metal1"
        }
        set held [lsort -unique [dict get $found $name]]
        if {[llength $held] > 1} {
            refuse "$cell: port $name is labelled on [llength $held] pieces of Metal1 that Via1 and Metal2 do not join"
        }
        set node [dict get $geometry nodes $held node]
        if {[dict exists $owner $node]} {
            refuse "$cell: ports [dict get $owner $node] and $name are on one net"
        }
        dict set owner $node $name
        dict set found $name $held
    }

    # text
    set lines [list \
        "# Generated by views/lef.tcl from [join [lmap path $sources {shown $path}] { and }]; do not edit." \
        "VERSION 5.7 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "MACRO $cell" \
        "  CLASS CORE ;" \
        "  FOREIGN $cell ;" \
        "  ORIGIN 0.000 0.000 ;" \
        "  SIZE [um $x1] BY [um $y1] ;" \
        "  SYMMETRY X Y ;" \
        "  SITE $site ;"]

    set held {}
    foreach port $ports {
        set name [dict get $port name]
        set wire [dict get $found $name]
        dict set held $wire $name
        lappend lines "  PIN $name" \
            "    DIRECTION [dict get $port class] ;" \
            "    USE [dict get $port use] ;"
        if {[dict get $port shape] ne {}} {
            lappend lines "    SHAPE [dict get $port shape] ;"
        }
        lappend lines {*}[antenna $cell $port [dict get $geometry nodes $wire]]
        lappend lines "    PORT"
        lappend lines {*}[layers $geometry [list $wire] "      "]
        lappend lines "    END" "  END $name"
    }

    set blocked [lmap wire [lsort -integer [dict keys [dict get $geometry wires]]] {
        if {[dict exists $held $wire]} continue
        set wire
    }]
    set obstructions [layers $geometry $blocked "      "]
    if {[llength $obstructions]} {
        lappend lines "  OBS" {*}$obstructions "  END"
    }

    lappend lines "END $cell" "END LIBRARY"
    join $lines \n
}

# Metal1, Via1 and Metal2 of the given wires, one LAYER statement each
proc lef::layers {geometry wires indent} {
    set lines {}
    foreach {layer key} {Metal1 metal1 Via1 via1 Metal2 metal2} {
        set rectangles {}
        foreach wire $wires {
            foreach piece [dict get $geometry wires $wire $key] {
                lappend rectangles {*}[dict get $geometry $key $piece]
            }
        }
        if {[llength $rectangles]} {
            lappend lines "${indent}LAYER $layer ;" {*}[rects $rectangles "$indent  "]
        }
    }
    return $lines
}

# ANTENNA
# Inputs carry the gate area of their net and outputs its diffusion, both in
# um2 on Metal1, as the kit's LEF gives them. An input that also reaches
# diffusion (a pass gate) carries that area as well.
proc lef::antenna {cell port node} {
    if {[dict get $port use] in {POWER GROUND}} {
        return {}
    }
    set name [dict get $port name]
    set gate [dict get $node gate]
    set diffusion [dict get $node diffusion]
    set lines {}
    switch -glob -- [dict get $port class] {
        INPUT - INOUT {
            if {!$gate && !$diffusion} {
                refuse "$cell: [string tolower [dict get $port class]] $name reaches no gate and no diffusion"
            }
            if {$diffusion} {
                lappend lines "    ANTENNADIFFAREA [area $diffusion] LAYER Metal1 ;"
            }
            if {$gate} {
                lappend lines "    ANTENNAMODEL OXIDE1 ;" "      ANTENNAGATEAREA [area $gate] LAYER Metal1 ;"
            }
        }
        OUTPUT* {
            if {!$diffusion} {
                refuse "$cell: output $name reaches no diffusion"
            }
            lappend lines "    ANTENNADIFFAREA [area $diffusion] LAYER Metal1 ;"
        }
        default {
            refuse "$cell: pin $name of direction [dict get $port class] has no antenna rule here"
        }
    }
    return $lines
}

proc lef::area {square_nanometres} {
    format %.4f [expr {$square_nanometres / 1.0e6}]
}

proc lef::write {cell gds script out} {
    file delete -force $out
    set ports [ports $script]
    set geometry [shapes $gds $cell]
    set text [macro $cell $geometry $ports [list $gds $script]]
    file mkdir [file dirname $out]
    set handle [open $out.tmp w]
    puts $handle $text
    close $handle
    file rename -force $out.tmp $out
}

# COMMAND LINE

proc lef::main {argv} {
    variable root
    set usage "usage: tclsh views/lef.tcl ?-gds FILE? ?-ports MAGIC_SCRIPT? ?-out FILE? CELL"
    if {[llength $argv] % 2 != 1} {
        puts stderr $usage
        exit 2
    }
    set cell [lindex $argv end]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        puts stderr "lef: '$cell' is not a cell name"
        exit 2
    }
    set options [dict create \
        -gds [file join $root build gds $cell.gds] \
        -ports [file join $root build cells $cell $cell.magic.tcl] \
        -out [file join $root build lef $cell.lef]]
    foreach {option value} [lrange $argv 0 end-1] {
        if {![dict exists $options $option]} {
            puts stderr "lef: unknown option '$option'\n$usage"
            exit 2
        }
        dict set options $option $value
    }
    if {[catch {write $cell [dict get $options -gds] [dict get $options -ports] [dict get $options -out]} message]} {
        puts stderr "lef: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lef::main $argv
}
