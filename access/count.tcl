namespace eval access {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Coordinates are integer nanometres, every one on the 5 nm manufacturing grid.
    variable grid 5

    variable orientations {N {0 0} FN {1 0} FS {0 1} S {1 1}}
    variable row_orientations {N {N FN} FN {N FN} FS {FS S} S {FS S}}

    # Statements of a routing layer that are read past without use
    variable layer_keywords {
        TYPE MASK DIAGPITCH DIAGWIDTH DIAGSPACING DIAGMINEDGELENGTH MINSIZE
        WIREEXTENSION MINIMUMCUT MAXWIDTH MINWIDTH MINSTEP PROTRUSIONWIDTH
        RESISTANCE CAPACITANCE HEIGHT THICKNESS SHRINKAGE CAPMULTIPLIER
        EDGECAPACITANCE MINENCLOSEDAREA AREA MINIMUMDENSITY MAXIMUMDENSITY
        DENSITYCHECKWINDOW DENSITYCHECKSTEP FILLACTIVESPACING ACCURRENTDENSITY
        DCCURRENTDENSITY PROPERTY CURRENTDEN
    }
    variable macro_keywords {CLASS FOREIGN SYMMETRY PROPERTY SOURCE EEQ LEQ POWER FIXEDMASK}
    variable pin_keywords {
        DIRECTION SHAPE NETEXPR MUSTJOIN SUPPLYSENSITIVITY GROUNDSENSITIVITY
        TAPERRULE PROPERTY
    }
    variable via_rule_keywords {VIARULE CUTSIZE LAYERS CUTSPACING ENCLOSURE ROWCOL ORIGIN OFFSET PATTERN}
}

proc access::fail {code message} {
    return -code error -errorcode [list ACCESS $code] $message
}

# NUMBERS

proc access::nm {text where} {
    variable grid
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        fail INPUT "$where: '$text' is not a number"
    }
    set scaled [expr {$text * 1000.0}]
    set value [expr {round($scaled)}]
    if {abs($scaled - $value) > 1e-6 || $value % $grid} {
        fail INPUT "$where: $text is off the $grid nm grid"
    }
    return $value
}

proc access::um {value} {
    format %.3f [expr {$value / 1000.0}]
}

proc access::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# TOKENS
# A LEF or DEF file is read as one stream of words, each with its line, so a
# statement may run over several lines and a line may hold several.

proc access::open_words {path} {
    variable source
    variable words
    variable lines
    variable at
    if {![file isfile $path]} {
        fail MISSING "$path: file not found"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set source $path
    set words {}
    set lines {}
    set at 0
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line {} line
        foreach word [regexp -all -inline {"[^"]*"|;|[^\s;"]+} $line] {
            lappend words $word
            lappend lines $number
        }
    }
}

proc access::more {} {
    expr {$access::at < [llength $access::words]}
}

proc access::peek {} {
    string toupper [lindex $access::words $access::at]
}

proc access::where {} {
    variable lines
    variable at
    set number [lindex $lines [expr {min($at, [llength $lines] - 1)}]]
    if {$number eq {}} {
        return "$access::source (empty)"
    }
    return "$access::source line $number"
}

proc access::take {} {
    variable at
    if {![more]} {
        fail INPUT "$access::source: ends inside a section"
    }
    set word [lindex $access::words $at]
    incr at
    return $word
}

# Words up to the next semicolon, which is dropped.
proc access::statement {} {
    set start [where]
    set found {}
    while {[more]} {
        set word [take]
        if {$word eq ";"} {
            return $found
        }
        lappend found $word
    }
    fail INPUT "$start: statement without ';' before the end of the file"
}

proc access::skip_block {name} {
    set start [where]
    while {[more]} {
        if {[string toupper [take]] eq "END" && [more] && [lindex $access::words $access::at] eq $name} {
            take
            return
        }
    }
    fail INPUT "$start: no END $name"
}

proc access::close_block {name} {
    set here [where]
    set word [take]
    if {$word ne $name} {
        fail INPUT "$here: END $word where END $name was expected"
    }
}

# LEF

proc access::read_lef {path {wanted {}}} {
    open_words $path
    set lef [dict create layers {} vias {} sites {} macros {}]
    while {[more]} {
        set here [where]
        set keyword [string toupper [take]]
        switch -- $keyword {
            LAYER {
                set name [take]
                if {$name in {Metal1 Metal2}} {
                    dict set lef layers $name [read_layer $name]
                } else {
                    skip_block $name
                }
            }
            VIA {
                set name [take]
                while {[peek] in {DEFAULT GENERATED}} {
                    take
                }
                dict set lef vias $name [read_via $name]
            }
            SITE {
                set name [take]
                dict set lef sites $name [read_site $name]
            }
            MACRO {
                set name [take]
                if {![llength $wanted] || $name in $wanted} {
                    if {[dict exists $lef macros $name]} {
                        fail INPUT "$here: macro $name is defined twice"
                    }
                    dict set lef macros $name [read_macro $name]
                } else {
                    skip_block $name
                }
            }
            UNITS - PROPERTYDEFINITIONS - SPACING {
                skip_block $keyword
            }
            VIARULE - NONDEFAULTRULE - ARRAY {
                skip_block [take]
            }
            END {
                if {[string toupper [take]] ne "LIBRARY"} {
                    fail INPUT "$here: END outside any section"
                }
                break
            }
            default {
                statement
            }
        }
    }
    foreach name $wanted {
        if {![dict exists $lef macros $name]} {
            fail MISSING "$path: no macro $name"
        }
    }
    return $lef
}

proc access::read_layer {name} {
    variable layer_keywords
    set layer [dict create spacings {}]
    while {1} {
        if {[peek] eq "END"} {
            take
            close_block $name
            return $layer
        }
        set here [where]
        set words [statement]
        set keyword [string toupper [lindex $words 0]]
        set values [lrange $words 1 end]
        switch -glob -- $keyword {
            DIRECTION {
                if {[llength $values] != 1} {
                    fail INPUT "$here: cannot read '[join $words]'"
                }
                dict set layer direction [string toupper $values]
            }
            PITCH - OFFSET - WIDTH {
                if {[llength $values] ni {1 2} || ($keyword eq "WIDTH" && [llength $values] != 1)} {
                    fail INPUT "$here: cannot read '[join $words]'"
                }
                dict set layer [string tolower $keyword] [lmap value $values {nm $value $here}]
            }
            SPACING {
                if {[llength $values] == 1} {
                    dict lappend layer spacings [nm $values $here]
                }
            }
            SPACINGTABLE {
                dict lappend layer spacings {*}[spacing_table $values $here]
            }
            ANTENNA* {}
            default {
                if {$keyword ni $layer_keywords} {
                    fail INPUT "$here: unparsed statement '[join $words]' in LAYER $name"
                }
            }
        }
    }
}

# Only the parallel run length table gives the least spacing.
proc access::spacing_table {values here} {
    set kind [string toupper [lindex $values 0]]
    if {$kind eq "INFLUENCE"} {
        return {}
    }
    if {$kind ne "PARALLELRUNLENGTH"} {
        fail INPUT "$here: cannot read SPACINGTABLE $kind"
    }
    set rest [lrange $values 1 end]
    set first [lsearch -exact [string toupper $rest] WIDTH]
    if {$first < 1} {
        fail INPUT "$here: SPACINGTABLE without lengths or widths"
    }
    set columns $first
    set rest [lrange $rest $first end]
    set spacings {}
    while {[llength $rest]} {
        set row [lrange $rest 0 [expr {$columns + 1}]]
        if {[string toupper [lindex $row 0]] ne "WIDTH" || [llength $row] != $columns + 2} {
            fail INPUT "$here: SPACINGTABLE row '[join $row]' does not have $columns spacings"
        }
        nm [lindex $row 1] $here
        foreach value [lrange $row 2 end] {
            lappend spacings [nm $value $here]
        }
        set rest [lrange $rest [expr {$columns + 2}] end]
    }
    return $spacings
}

proc access::read_via {name} {
    variable via_rule_keywords
    set via [dict create generated 0 polygons {}]
    set shapes {}
    set layer {}
    while {1} {
        if {[peek] eq "END"} {
            take
            close_block $name
            dict set via shapes $shapes
            return $via
        }
        set here [where]
        set words [statement]
        set keyword [string toupper [lindex $words 0]]
        switch -- $keyword {
            LAYER {
                if {[llength $words] != 2} {
                    fail INPUT "$here: cannot read '[join $words]'"
                }
                set layer [lindex $words 1]
            }
            RECT {
                if {$layer eq {}} {
                    fail INPUT "$here: RECT before any LAYER in VIA $name"
                }
                dict lappend shapes $layer [rect $words $here]
            }
            POLYGON {
                dict lappend via polygons $layer
            }
            RESISTANCE - TOPOFSTACKONLY - FOREIGN - PROPERTY {}
            default {
                if {$keyword ni $via_rule_keywords} {
                    fail INPUT "$here: unparsed statement '[join $words]' in VIA $name"
                }
                dict set via generated 1
                if {$keyword eq "LAYERS"} {
                    dict set via layers [lrange $words 1 end]
                }
            }
        }
    }
}

proc access::read_site {name} {
    set site {}
    while {1} {
        if {[peek] eq "END"} {
            take
            close_block $name
            if {![dict exists $site width]} {
                fail INPUT "$access::source: SITE $name has no SIZE"
            }
            return $site
        }
        set here [where]
        set words [statement]
        switch -- [string toupper [lindex $words 0]] {
            SIZE {
                lassign [size $words $here] width height
                set site [dict create width $width height $height]
            }
            CLASS - SYMMETRY - ROWPATTERN {}
            default {
                fail INPUT "$here: unparsed statement '[join $words]' in SITE $name"
            }
        }
    }
}

proc access::size {words here} {
    if {[llength $words] != 4 || [string toupper [lindex $words 2]] ne "BY"} {
        fail INPUT "$here: cannot read '[join $words]'"
    }
    list [nm [lindex $words 1] $here] [nm [lindex $words 3] $here]
}

# A RECT may carry MASK n ahead of its four numbers.
proc access::rect {words here} {
    set numbers [lrange $words 1 end]
    if {[string toupper [lindex $numbers 0]] eq "MASK"} {
        set numbers [lrange $numbers 2 end]
    }
    if {[llength $numbers] != 4} {
        fail INPUT "$here: RECT needs four numbers, not '[join $words]'"
    }
    lassign [lmap value $numbers {nm $value $here}] x0 y0 x1 y1
    list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# MACROS

proc access::read_macro {name} {
    variable macro_keywords
    set cell [dict create name $name site {} origin {0 0} pins {} obs {}]
    while {1} {
        set here [where]
        switch -- [peek] {
            END {
                take
                close_block $name
                break
            }
            PIN {
                take
                set pin [take]
                if {[dict exists $cell pins $pin]} {
                    fail INPUT "$here: pin $pin is defined twice in $name"
                }
                dict set cell pins $pin [read_pin $pin]
                continue
            }
            OBS {
                take
                dict set cell obs [read_shapes OBS [dict get $cell obs]]
                continue
            }
        }
        set words [statement]
        set keyword [string toupper [lindex $words 0]]
        switch -- $keyword {
            SIZE {
                lassign [size $words $here] width height
                dict set cell width $width
                dict set cell height $height
            }
            ORIGIN {
                if {[llength $words] != 3} {
                    fail INPUT "$here: cannot read '[join $words]'"
                }
                dict set cell origin [list [nm [lindex $words 1] $here] [nm [lindex $words 2] $here]]
            }
            SITE {
                dict set cell site [lindex $words 1]
            }
            default {
                if {$keyword ni $macro_keywords} {
                    fail INPUT "$here: unparsed statement '[join $words]' in MACRO $name"
                }
            }
        }
    }
    if {![dict exists $cell width]} {
        fail INPUT "$access::source: MACRO $name has no SIZE"
    }

    # Shapes are shifted by ORIGIN onto the placement point.
    lassign [dict get $cell origin] dx dy
    if {$dx || $dy} {
        dict for {pin entry} [dict get $cell pins] {
            dict set cell pins $pin shapes [shift [dict get $entry shapes] $dx $dy]
        }
        dict set cell obs [shift [dict get $cell obs] $dx $dy]
    }
    return $cell
}

proc access::shift {shapes dx dy} {
    dict map {layer rects} $shapes {
        lmap box $rects {
            lassign $box x0 y0 x1 y1
            list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
        }
    }
}

proc access::read_pin {name} {
    variable pin_keywords
    set pin [dict create use SIGNAL shapes {}]
    while {1} {
        set here [where]
        switch -- [peek] {
            END {
                take
                close_block $name
                return $pin
            }
            PORT {
                take
                dict set pin shapes [read_shapes PORT [dict get $pin shapes]]
                continue
            }
        }
        set words [statement]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq "USE"} {
            if {[llength $words] != 2} {
                fail INPUT "$here: cannot read '[join $words]'"
            }
            dict set pin use [string toupper [lindex $words 1]]
        } elseif {$keyword ni $pin_keywords && ![string match ANTENNA* $keyword]} {
            fail INPUT "$here: unparsed statement '[join $words]' in PIN $name"
        }
    }
}

# Reads a PORT or OBS up to its bare END, adding its rectangles to shapes.
proc access::read_shapes {kind shapes} {
    set layer {}
    while {1} {
        if {[peek] eq "END"} {
            take
            return $shapes
        }
        set here [where]
        set words [statement]
        set keyword [string toupper [lindex $words 0]]
        switch -- $keyword {
            LAYER {
                if {[llength $words] < 2} {
                    fail INPUT "$here: LAYER without a name"
                }
                set layer [lindex $words 1]
            }
            RECT {
                if {$layer eq {}} {
                    fail INPUT "$here: RECT before any LAYER in $kind"
                }
                dict lappend shapes $layer [rect $words $here]
            }
            POLYGON - PATH - VIA {
                if {$keyword eq "VIA" || $layer in {Metal1 Via1 Metal2}} {
                    fail INPUT "$here: $keyword on $layer cannot be judged, only RECT"
                }
            }
            WIDTH - CLASS {}
            default {
                fail INPUT "$here: unparsed statement '[join $words]' in $kind"
            }
        }
    }
}

# TECHNOLOGY

proc access::rules {tech path} {
    set rules {}
    foreach {layer direction} {Metal1 HORIZONTAL Metal2 VERTICAL} {
        if {![dict exists $tech layers $layer]} {
            fail INPUT "$path: no LAYER $layer"
        }
        set entry [dict get $tech layers $layer]
        foreach key {direction pitch offset} {
            if {![dict exists $entry $key]} {
                fail INPUT "$path: LAYER $layer has no [string toupper $key]"
            }
        }
        if {[dict get $entry direction] ne $direction} {
            fail INPUT "$path: LAYER $layer runs [dict get $entry direction], not $direction"
        }

        # A second value of PITCH or OFFSET is the y one.
        set pick [expr {$direction eq "HORIZONTAL" ? "end" : 0}]
        dict set rules $layer pitch [lindex [dict get $entry pitch] $pick]
        dict set rules $layer offset [lindex [dict get $entry offset] $pick]
        if {[dict get $rules $layer pitch] <= 0} {
            fail INPUT "$path: LAYER $layer has no positive pitch"
        }
    }
    set spacings [dict get $tech layers Metal2 spacings]
    if {![llength $spacings]} {
        fail INPUT "$path: LAYER Metal2 has no SPACING"
    }
    dict set rules spacing [tcl::mathfunc::min {*}$spacings]

    set vias {}
    dict for {name via} [dict get $tech vias] {
        set shapes [dict get $via shapes]
        set touches [expr {[dict exists $shapes Via1] || "Via1" in [dict get $via polygons]
                           || ([dict exists $via layers] && "Via1" in [dict get $via layers])}]
        if {!$touches} {
            continue
        }
        if {[dict get $via generated] || [llength [dict get $via polygons]]} {
            fail INPUT "$path: VIA $name is not drawn with RECTs alone"
        }
        if {[lsort [dict keys $shapes]] ne {Metal1 Metal2 Via1}} {
            fail INPUT "$path: VIA $name has layers [dict keys $shapes], not Metal1, Via1 and Metal2"
        }
        if {[llength [dict get $shapes Via1]] != 1} {
            continue
        }
        if {[llength [dict get $shapes Metal1]] != 1 || [llength [dict get $shapes Metal2]] != 1} {
            fail INPUT "$path: VIA $name has more than one landing on a metal"
        }
        dict set vias $name [dict create m1 [lindex [dict get $shapes Metal1] 0] m2 [lindex [dict get $shapes Metal2] 0]]
    }
    if {![dict size $vias]} {
        fail INPUT "$path: no single-cut Via1 definition"
    }
    dict set rules vias $vias
    dict set rules sites [dict get $tech sites]
    return $rules
}

proc access::read_tech {path} {
    rules [read_lef $path] $path
}

# TRACKS

proc access::tech_tracks {rules} {
    dict create \
        m1_offset [dict get $rules Metal1 offset] m1_pitch [dict get $rules Metal1 pitch] \
        m2_offset [dict get $rules Metal2 offset] m2_pitch [dict get $rules Metal2 pitch]
}

# Metal1 runs horizontally, so its tracks are the y values of make_tracks, and
# Metal2 the x values.
proc access::read_tracks {path} {
    if {![file isfile $path]} {
        fail MISSING "$path: file not found"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set here "$path line $number"
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 10 || [lindex $line 0] ne "make_tracks"} {
            fail INPUT "$here: unparsed line '$line'"
        }
        set layer [lindex $line 1]
        set options [lrange $line 2 end]
        if {[lsort [dict keys $options]] ne {-x_offset -x_pitch -y_offset -y_pitch}} {
            fail INPUT "$here: make_tracks needs -x_offset, -x_pitch, -y_offset and -y_pitch once each"
        }
        if {[dict exists $found $layer]} {
            fail INPUT "$here: tracks of $layer are given twice"
        }
        set values [dict map {option value} $options {nm $value $here}]
        if {[dict get $values -x_pitch] <= 0 || [dict get $values -y_pitch] <= 0} {
            fail INPUT "$here: a pitch must be positive"
        }
        dict set found $layer $values
    }
    foreach layer {Metal1 Metal2} {
        if {![dict exists $found $layer]} {
            fail INPUT "$path: no make_tracks for $layer"
        }
    }
    dict create \
        m1_offset [dict get $found Metal1 -y_offset] m1_pitch [dict get $found Metal1 -y_pitch] \
        m2_offset [dict get $found Metal2 -x_offset] m2_pitch [dict get $found Metal2 -x_pitch]
}

# ROWS

proc access::read_rows {path} {
    open_words $path
    set dbu {}
    set rows {}
    while {[more]} {
        set here [where]
        if {[peek] eq "END"} {
            take
            take
            continue
        }
        set words [statement]
        switch -- [string toupper [lindex $words 0]] {
            UNITS {
                if {[string toupper [lrange $words 0 2]] ne "UNITS DISTANCE MICRONS" || [llength $words] != 4
                    || ![string is integer -strict [lindex $words 3]] || [lindex $words 3] <= 0} {
                    fail INPUT "$here: cannot read '[join $words]'"
                }
                set dbu [lindex $words 3]
            }
            ROW {
                if {$dbu eq {}} {
                    fail INPUT "$here: ROW before UNITS DISTANCE MICRONS"
                }
                lappend rows [read_row $words $dbu $here]
            }
        }
    }
    if {$dbu eq {}} {
        fail INPUT "$path: no UNITS DISTANCE MICRONS"
    }
    if {![llength $rows]} {
        fail INPUT "$path: no ROW"
    }
    return $rows
}

# ROW name site x y orient ?DO nx BY ny ?STEP sx sy?? ?+ PROPERTY ...?
proc access::read_row {words dbu here} {
    variable row_orientations
    set bad "$here: cannot read '[join $words]'"
    set plus [lsearch -exact $words +]
    if {$plus >= 0} {
        if {[string toupper [lindex $words $plus+1]] ne "PROPERTY"} {
            fail INPUT $bad
        }
        set words [lrange $words 0 $plus-1]
    }
    lassign $words - name site x y orient
    set rest [lrange $words 6 end]
    set count 1
    set stack 1
    set step {0 0}
    if {[llength $rest]} {
        if {[llength $rest] ni {4 7} || [string toupper [lindex $rest 0]] ne "DO"
            || [string toupper [lindex $rest 2]] ne "BY"} {
            fail INPUT $bad
        }
        set count [lindex $rest 1]
        set stack [lindex $rest 3]
        if {[llength $rest] == 7} {
            if {[string toupper [lindex $rest 4]] ne "STEP"} {
                fail INPUT $bad
            }
            set step [lrange $rest 5 6]
        }
    }
    if {[llength $words] < 6 || ![dict exists $row_orientations $orient]} {
        fail INPUT $bad
    }
    foreach value [list $count $stack] {
        if {![string is integer -strict $value] || $value < 1} {
            fail INPUT $bad
        }
    }
    if {($count > 1 || $stack > 1) && $step eq {0 0}} {
        fail INPUT "$here: ROW $name repeats without a STEP"
    }
    set values [lmap value [list $x $y {*}$step] {
        if {![string is integer -strict $value] || ($value * 1000) % $dbu} {
            fail INPUT "$here: ROW $name value $value is no whole number of nm"
        }
        set value [expr {$value * 1000 / $dbu}]
        if {$value % $access::grid} {
            fail INPUT "$here: ROW $name value [um $value] um is off the $access::grid nm grid"
        }
        set value
    }]
    lassign $values x y step_x step_y
    dict create name $name x $x y $y orient $orient count $count stack $stack step_x $step_x step_y $step_y
}

# SITE WIDTH
# Our LEF names CoreSite without defining it, so its width comes from the
# template, which is derived from the kit.

proc access::site_width {cell lef rules} {
    set name [dict get $cell site]
    foreach sites [list [dict get $lef sites] [dict get $rules sites]] {
        if {$name ne {} && [dict exists $sites $name]} {
            return [dict get $sites $name width]
        }
    }
    if {$name ni {{} CoreSite}} {
        fail INPUT "[dict get $cell name]: SITE $name is not defined"
    }
    set path [file join $access::root template sg13g2.tcl]
    if {![file isfile $path]} {
        fail MISSING "$path: file not found, and no LEF defines CoreSite"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![regexp -line {^\s*variable\s+site_width\s+(\S+)} $text -> width]} {
        fail INPUT "$path: no site_width"
    }
    nm $width $path
}

# PLACEMENTS

proc access::placements {tracks cell rows site} {
    variable row_orientations
    set m1_pitch [dict get $tracks m1_pitch]
    set m1_offset [dict get $tracks m1_offset]
    set m2_pitch [dict get $tracks m2_pitch]
    set m2_offset [dict get $tracks m2_offset]
    set height [dict get $cell height]
    if {$height % $m1_pitch} {
        fail ROWS "[dict get $cell name]: row height [um $height] um is not a whole number\
            of Metal1 pitches ([um $m1_pitch] um), so rows and flips see different track phases"
    }

    # A row at the origin in N and in FS, long enough for every x phase
    if {![llength $rows]} {
        set count [expr {$m2_pitch / [gcd $site $m2_pitch]}]
        foreach orient {N FS} {
            lappend rows [dict create name default x 0 y 0 orient $orient count $count stack 1 \
                step_x $site step_y 0]
        }
    }

    set found {}
    set placements {}
    foreach row $rows {
        set name [dict get $row name]
        set x [dict get $row x]
        set step_x [dict get $row step_x]
        if {($x - $m2_offset) % $m2_pitch} {
            fail ROWS "row $name: origin x [um $x] um is off the Metal2 track grid\
                ([um $m2_offset] + k [um $m2_pitch] um)"
        }
        set xs {}
        set last [expr {$step_x ? min([dict get $row count], $m2_pitch / [gcd $step_x $m2_pitch]) : 1}]
        for {set j 0} {$j < $last} {incr j} {
            lappend xs [expr {$x + $j * $step_x}]
        }
        for {set i 0} {$i < [dict get $row stack]} {incr i} {
            set y [expr {[dict get $row y] + $i * [dict get $row step_y]}]
            if {($y - $m1_offset) % $m1_pitch} {
                fail ROWS "row $name: origin y [um $y] um is off the Metal1 track grid\
                    ([um $m1_offset] + k [um $m1_pitch] um)"
            }
            foreach origin_x $xs {
                foreach orient [dict get $row_orientations [dict get $row orient]] {
                    set placement [list $orient $origin_x $y]
                    set key [phase $tracks $cell $placement]
                    if {$key ni $found} {
                        lappend found $key
                        lappend placements $placement
                    }
                }
            }
        }
    }
    return $placements
}

# The cell-frame residues of the Metal2 and Metal1 tracks at a placement
proc access::phase {tracks cell placement} {
    variable orientations
    lassign $placement orient origin_x origin_y
    if {![dict exists $orientations $orient]} {
        fail INPUT "orientation $orient is not one of N, FN, FS, S"
    }
    lassign [dict get $orientations $orient] mirror_x mirror_y
    set m1_pitch [dict get $tracks m1_pitch]
    set m2_pitch [dict get $tracks m2_pitch]
    if {$mirror_x} {
        set x [expr {($origin_x + [dict get $cell width] - [dict get $tracks m2_offset]) % $m2_pitch}]
    } else {
        set x [expr {([dict get $tracks m2_offset] - $origin_x) % $m2_pitch}]
    }
    if {$mirror_y} {
        set y [expr {($origin_y + [dict get $cell height] - [dict get $tracks m1_offset]) % $m1_pitch}]
    } else {
        set y [expr {([dict get $tracks m1_offset] - $origin_y) % $m1_pitch}]
    }
    list $orient $x $y
}

# GEOMETRY

# Closed rectangles, so shared edges count as covered.
proc access::covered {box rects} {
    lassign $box x0 y0 x1 y1
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    set inside {}
    foreach rect $rects {
        lassign $rect a b c d
        if {$a <= $x0 && $b <= $y0 && $c >= $x1 && $d >= $y1} {
            return 1
        }
        if {$c <= $x0 || $a >= $x1 || $d <= $y0 || $b >= $y1} {
            continue
        }
        lappend inside $rect
        foreach value [list $a $c] {
            if {$value > $x0 && $value < $x1} {
                lappend xs $value
            }
        }
        foreach value [list $b $d] {
            if {$value > $y0 && $value < $y1} {
                lappend ys $value
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set middle_x [expr {[lindex $xs $i] + [lindex $xs $i+1]}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set middle_y [expr {[lindex $ys $j] + [lindex $ys $j+1]}]
            set hit 0
            foreach rect $inside {
                lassign $rect a b c d
                if {2 * $a <= $middle_x && $middle_x <= 2 * $c && 2 * $b <= $middle_y && $middle_y <= 2 * $d} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                return 0
            }
        }
    }
    return 1
}

# Euclidean distance from edge to edge; an overlap or a shared edge is 0.
proc access::clear {box blockers spacing} {
    lassign $box x0 y0 x1 y1
    set limit [expr {$spacing * $spacing}]
    foreach rect $blockers {
        lassign $rect a b c d
        set dx [expr {max(0, $a - $x1, $x0 - $c)}]
        set dy [expr {max(0, $b - $y1, $y0 - $d)}]
        if {$dx * $dx + $dy * $dy < $limit} {
            return 0
        }
    }
    return 1
}

proc access::mirror {box mirror_x mirror_y} {
    lassign $box x0 y0 x1 y1
    if {$mirror_x} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    if {$mirror_y} {
        lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
    }
    list $x0 $y0 $x1 $y1
}

proc access::move {box x y} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]
}

proc access::signal_pins {cell} {
    set names {}
    dict for {name pin} [dict get $cell pins] {
        if {[dict get $pin use] ni {POWER GROUND}} {
            lappend names $name
        }
    }
    return $names
}

# Every Metal2 and Via1 shape of the cell that is not on the pin's own net
proc access::blockers {cell name} {
    set found {}
    dict for {other pin} [dict get $cell pins] {
        if {$other eq $name} {
            continue
        }
        foreach layer {Metal2 Via1} {
            if {[dict exists $pin shapes $layer]} {
                lappend found {*}[dict get $pin shapes $layer]
            }
        }
    }
    foreach layer {Metal2 Via1} {
        if {[dict exists $cell obs $layer]} {
            lappend found {*}[dict get $cell obs $layer]
        }
    }
    return $found
}

# CROSSINGS

# Returns the free crossings {x y} of one pin, in the cell frame, with the cell
# placed at {orient x y}.
proc access::free_crossings {rules tracks cell name placement} {
    variable orientations
    if {![dict exists $cell pins $name]} {
        fail INPUT "[dict get $cell name]: no pin $name"
    }
    set pin [dict get $cell pins $name]
    if {![dict exists $pin shapes Metal1] || ![llength [dict get $pin shapes Metal1]]} {
        fail INPUT "[dict get $cell name]: pin $name has no Metal1"
    }
    set metal1 [dict get $pin shapes Metal1]
    lassign [phase $tracks $cell $placement] orient phase_x phase_y
    lassign [dict get $orientations $orient] mirror_x mirror_y

    # Vias keep their own orientation, so they are mirrored into the cell frame.
    set vias {}
    dict for {via shapes} [dict get $rules vias] {
        lappend vias [list [mirror [dict get $shapes m1] $mirror_x $mirror_y] \
            [mirror [dict get $shapes m2] $mirror_x $mirror_y]]
    }

    set left [tcl::mathfunc::min {*}[lmap box $metal1 {lindex $box 0}]]
    set bottom [tcl::mathfunc::min {*}[lmap box $metal1 {lindex $box 1}]]
    set right [tcl::mathfunc::max {*}[lmap box $metal1 {lindex $box 2}]]
    set top [tcl::mathfunc::max {*}[lmap box $metal1 {lindex $box 3}]]
    set low_x [tcl::mathfunc::min {*}[lmap via $vias {expr {$left - [lindex $via 0 0]}}]]
    set high_x [tcl::mathfunc::max {*}[lmap via $vias {expr {$right - [lindex $via 0 2]}}]]
    set low_y [tcl::mathfunc::min {*}[lmap via $vias {expr {$bottom - [lindex $via 0 1]}}]]
    set high_y [tcl::mathfunc::max {*}[lmap via $vias {expr {$top - [lindex $via 0 3]}}]]

    # Only blockers within reach of a Metal2 landing
    set spacing [dict get $rules spacing]
    set reach [expr {$spacing + [tcl::mathfunc::max {*}[lmap via $vias {
        lassign [lindex $via 1] a b c d
        expr {max(-$a, -$b, $c, $d)}
    }]]}]
    set near {}
    foreach box [blockers $cell $name] {
        lassign $box a b c d
        if {$c >= $low_x - $reach && $a <= $high_x + $reach && $d >= $low_y - $reach && $b <= $high_y + $reach} {
            lappend near $box
        }
    }

    set m2_pitch [dict get $tracks m2_pitch]
    set m1_pitch [dict get $tracks m1_pitch]
    set first_x [expr {$phase_x - (($phase_x - $low_x) / $m2_pitch) * $m2_pitch}]
    set first_y [expr {$phase_y - (($phase_y - $low_y) / $m1_pitch) * $m1_pitch}]
    set crossings {}
    for {set x $first_x} {$x <= $high_x} {incr x $m2_pitch} {
        for {set y $first_y} {$y <= $high_y} {incr y $m1_pitch} {
            foreach via $vias {
                if {[covered [move [lindex $via 0] $x $y] $metal1]
                    && [clear [move [lindex $via 1] $x $y] $near $spacing]} {
                    lappend crossings [list $x $y]
                    break
                }
            }
        }
    }
    return $crossings
}

proc access::tracks_of {crossings} {
    lsort -integer -unique [lmap crossing $crossings {lindex $crossing 0}]
}

# The worst placement of a pin: the fewest distinct Metal2 tracks with a free
# crossing, the first such placement on a tie.
proc access::count_pin {rules tracks cell name placements} {
    if {![llength $placements]} {
        fail INPUT "[dict get $cell name]: no placement to count $name at"
    }
    set worst {}
    foreach placement $placements {
        set found [llength [tracks_of [free_crossings $rules $tracks $cell $name $placement]]]
        if {$worst eq {} || $found < [dict get $worst count]} {
            set worst [dict create count $found placement $placement]
        }
    }
    return $worst
}

# Returns pin -> {count placement tracks} for every signal pin; tracks are
# those of N at the first row origin.
proc access::count_cell {rules tracks cell rows site} {
    set placements [placements $tracks $cell $rows $site]
    set listed [list N {*}[lrange [lindex $placements 0] 1 2]]
    set result {}
    foreach name [signal_pins $cell] {
        set entry [count_pin $rules $tracks $cell $name $placements]
        dict set entry tracks [tracks_of [free_crossings $rules $tracks $cell $name $listed]]
        dict set result $name $entry
    }
    return $result
}

# The pin with the fewest tracks, the first in LEF order on a tie, as {pin count}
proc access::least {counts} {
    set found {}
    dict for {name entry} $counts {
        if {$found eq {} || [dict get $entry count] < [lindex $found 1]} {
            set found [list $name [dict get $entry count]]
        }
    }
    return $found
}

# COMMAND LINE

# CPU seconds of this process, from utime and stime in /proc
proc access::cpu_seconds {} {
    set chan [open /proc/[pid]/stat r]
    set text [read $chan]
    close $chan
    set fields [split [string range $text [string last ")" $text]+2 end]]
    set ticks [exec getconf CLK_TCK]
    expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}
}

proc access::default_tech {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        fail MISSING "PDK_ROOT is not set, so give the technology LEF with -tech"
    }
    file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef
}

# Splits ?-tech LEF? ?-tracks FILE? ?-rows DEF? from the rest of the words.
proc access::options {arguments} {
    set options [dict create -tech {} -tracks {} -rows {}]
    while {[string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {![dict exists $options $option] || [llength $arguments] < 2} {
            fail USAGE "unknown option or missing value: $option"
        }
        dict set options $option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[dict get $options -tech] eq {}} {
        dict set options -tech [default_tech]
    }
    list $options $arguments
}

# Reads every input once; returns {rules tracks rows lef}.
proc access::load {options path {macros {}}} {
    set rules [read_tech [dict get $options -tech]]
    set tracks [expr {[dict get $options -tracks] eq {} ? [tech_tracks $rules]
                      : [read_tracks [dict get $options -tracks]]}]
    set rows [expr {[dict get $options -rows] eq {} ? {} : [read_rows [dict get $options -rows]]}]
    set lef [read_lef $path $macros]
    if {![dict size [dict get $lef macros]]} {
        fail INPUT "$path: no MACRO"
    }
    list $rules $tracks $rows $lef
}

proc access::count_lef {rules tracks rows lef} {
    set result {}
    dict for {name cell} [dict get $lef macros] {
        set site [site_width $cell $lef $rules]
        dict set result $name [count_cell $rules $tracks $cell $rows $site]
    }
    return $result
}

proc access::main {arguments} {
    lassign [options $arguments] options arguments
    if {![llength $arguments]} {
        fail USAGE "usage: tclsh access/count.tcl ?-tech LEF? ?-tracks FILE? ?-rows DEF? LEF ?MACRO ...?"
    }
    lassign [load $options [lindex $arguments 0] [lrange $arguments 1 end]] rules tracks rows lef
    dict for {name counts} [count_lef $rules $tracks $rows $lef] {
        puts "$name: Metal2 tracks with a free Via1 crossing, listed for N at the first row origin"
        dict for {pin entry} $counts {
            puts [string trimright [format "  %-8s %3d  %s" $pin [dict get $entry count] \
                [join [lmap x [dict get $entry tracks] {um $x}]]]]
        }
        set least [least $counts]
        if {$least eq {}} {
            puts "$name: no signal pin"
        } else {
            puts "$name: least [lindex $least 1] at pin [lindex $least 0]"
        }
    }
    puts [format "access: %.2f s CPU" [cpu_seconds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {access::main $argv} message]} {
        puts stderr "access/count.tcl: $message"
        exit 1
    }
}
