package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set committed [file join $root template sg13g2.tcl]

source [file join $root layout emit.tcl]
source [file join $root template derive.tcl]
namespace eval :: [list source $committed]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc case {args} {
    file join $::cases {*}$args
}

proc fresh_dir {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Runs a script in the caller; returns "accepted" or the error message.
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc cell {sites} {
    layout::begin t $sites
}

proc commands {} {
    return $layout::commands
}

# TOOLS

proc rcfile {} {
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc
}

proc python {} {
    expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne {} ? $::env(PYTHON_EXE) : "python3"}
}

# A missing tool fails the test that needs it, with the tool named.
proc need_tools {} {
    global env
    set missing {}
    if {[auto_execok magic] eq ""} {
        lappend missing "magic (not on PATH)"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        lappend missing "the kit (PDK_ROOT is not set)"
    } elseif {![file isfile [rcfile]]} {
        lappend missing "the kit's Magic setup [rcfile]"
    }
    if {[auto_execok [python]] eq ""} {
        lappend missing "Python [python] (set PYTHON_EXE)"
    }
    if {[llength $missing]} {
        error "cannot run, missing: [join $missing {, }]"
    }
}

proc emit_point {point folder} {
    layout::generate [case inv] $::committed [case inv $point.tcl] [file join $folder inv.magic.tcl]
}

# Magic stops a script at its first error and still exits 0, so the
# transcript is searched and the GDS is checked.
proc run_magic {folder} {
    set transcript [file join $folder magic.out]
    file delete -force [file join $folder inv.gds]
    exec sh -c "cd \"$folder\" && exec magic -dnull -noconsole -rcfile \"[rcfile]\" inv.magic.tcl" \
        < /dev/null > $transcript 2>@1
    set handle [open $transcript]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^Error|error while|invalid command} $line]} {
            error "magic in $folder: $line"
        }
    }
    if {![file isfile [file join $folder inv.gds]]} {
        error "magic wrote no inv.gds in $folder"
    }
    return [file join $folder inv.gds]
}

proc same_geometry {first second} {
    set status [catch {exec [python] [case same_geometry.py] $first $second inv 2>@1} output details]
    if {$status && [lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
        error "same_geometry.py did not run: $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    if {$status && [lindex [dict get $details -errorcode] 2] != 1} {
        error $output
    }
    return $output
}

proc without_template_value {name script} {
    set saved [set ::template::$name]
    unset ::template::$name
    try {
        uplevel 1 $script
    } finally {
        set ::template::$name $saved
    }
}

# CELL FRAME

test layout-1.1 {one site is accepted} -body {
    cell 1
    set layout::width
} -result 480

test layout-1.2 {zero sites are refused} -body {
    outcome {cell 0}
} -result {layout: cell width must be a whole number of sites, got '0'}

test layout-1.3 {a fraction of a site is refused} -body {
    outcome {cell 1.5}
} -result {layout: cell width must be a whole number of sites, got '1.5'}

test layout-1.4 {a garbled site count is refused} -body {
    outcome {cell two}
} -result {layout: cell width must be a whole number of sites, got 'two'}

test layout-1.5 {a cell name with a path is refused} -body {
    outcome {layout::begin build/inv 3}
} -result {layout: cell name 'build/inv' is not a plain identifier}

test layout-1.6 {the script removes the old cell files before it loads the cell} -body {
    layout::begin inv 3
    lrange [commands] 0 3
} -result {{drc off} {file delete -force inv.mag inv.ext} {load inv -silent} {snap internal}}

# UNITS AND SHAPES

test layout-2.1 {a garbled number is refused} -body {
    outcome {layout::nm 0.4O}
} -result {layout: '0.4O' is not a number}

test layout-2.2 {an empty rectangle is refused} -body {
    cell 2
    outcome {layout::paint m1 100 100 100 300}
} -result {layout: empty m1 rectangle 0.100 0.100 0.100 0.300}

test layout-2.3 {a port with a garbled coordinate is refused} -body {
    cell 2
    outcome {layout::port A 1 input signal 0.1 1.5 0.5x 1.7}
} -result {layout: '0.5x' is not a number}

# COLUMNS

test layout-3.1 {gate length at the minimum is accepted} -body {
    cell 4
    outcome {layout::columns 0.12 {{d 0.40} {g 0.13} {d 0.40}}}
} -result accepted

test layout-3.2 {gate length 5 nm short is refused} -body {
    cell 4
    outcome {layout::columns 0.12 {{d 0.40} {g 0.125} {d 0.40}}}
} -result {layout: gate length 0.125 um is below the kit's minimum of 0.130 um}

test layout-3.3 {a zero-width diffusion column is accepted} -body {
    cell 4
    outcome {layout::columns 0.12 {{d 0.40} {g 0.13} {gap 0}}}
} -result accepted

test layout-3.4 {a negative column is refused} -body {
    cell 4
    outcome {layout::columns 0.12 {{d 0.40} {g 0.13} {d -0.005}}}
} -result {layout: diffusion column -0.005 um is below the kit's minimum of 0.000 um}

test layout-3.5 {an unknown column kind is refused} -body {
    cell 4
    outcome {layout::columns 0.12 {{d 0.40} {poly 0.13}}}
} -result {layout: unknown column kind 'poly'}

test layout-3.6 {a column past the last is refused} -body {
    cell 4
    layout::columns 0.12 {{d 0.40} {g 0.13} {d 0.40}}
    outcome {layout::cx 3}
} -result {layout: no column 3}

# DEVICE ROWS

proc three_columns {{end 0.40}} {
    cell 4
    layout::columns 0.12 [list [list d $end] {g 0.13} [list d $end]]
}

test layout-4.1 {device width at the minimum is accepted} -body {
    three_columns
    list [outcome {layout::diffusion n n 0 2 0.50 0.65}] [outcome {layout::row m n 0 2 0.50 0.65}]
} -result {accepted accepted}

test layout-4.2 {device width 5 nm short is refused} -body {
    three_columns
    list [outcome {layout::diffusion n n 0 2 0.50 0.645}] [outcome {layout::row m n 0 2 0.50 0.645}]
} -result [lrepeat 2 {layout: device width 0.145 um is below the kit's minimum of 0.150 um}]

test layout-4.3 {diffusion end at the minimum is accepted} -body {
    three_columns 0.23
    outcome {layout::diffusion n n 0 2 0.50 1.24}
} -result accepted

test layout-4.4 {diffusion end 5 nm short is refused} -body {
    three_columns 0.225
    outcome {layout::diffusion n n 0 2 0.50 1.24}
} -result {layout: diffusion end 0.225 um is below the kit's minimum of 0.230 um}

test layout-4.5 {a row that ends on a gate column is refused} -body {
    three_columns
    outcome {layout::diffusion n n 0 1 0.50 1.24}
} -result {layout: row n must start and end on a diffusion column}

test layout-4.6 {a row across a gap is refused} -body {
    cell 4
    layout::columns 0.12 {{d 0.40} {gap 0.30} {d 0.40}}
    outcome {layout::diffusion n n 0 2 0.50 1.24}
} -result {layout: row n crosses the gap in column 1}

test layout-4.7 {diffusion rectangle width at the minimum is accepted} -body {
    cell 4
    list [outcome {layout::diff n 0.12 0.50 0.27 1.24}] [outcome {layout::diff p 0.12 3.00 1.00 3.15}]
} -result {accepted accepted}

test layout-4.8 {diffusion rectangle 5 nm narrow is refused} -body {
    cell 4
    list [outcome {layout::diff n 0.12 0.50 0.265 1.24}] [outcome {layout::diff p 0.12 3.00 1.00 3.145}]
} -result [lrepeat 2 {layout: diffusion width 0.145 um is below the kit's minimum of 0.150 um}]

test layout-4.9 {a device type other than n or p is refused} -body {
    three_columns
    list [outcome {layout::diffusion x nn 0 2 0.50 1.24}] [outcome {layout::row x nn 0 2 0.50 1.24}] \
        [outcome {layout::diff nn 0.12 0.50 0.52 1.24}]
} -result [lrepeat 3 {layout: device type must be n or p, got 'nn'}]

test layout-4.10 {a gate in a diffusion column is refused} -body {
    three_columns
    outcome {layout::gate 0 0.32 3.40}
} -result {layout: column 0 is not a gate column}

# GATE SPANS
# Rows at each limit of the two spans and 5 nm past it, through all three
# procedures that draw or register diffusion. NW.d sets the top of the nMOS
# span, so a row past it must be refused in the name of NW.d, not pSD.j.

set psd_j "pSD.j needs 0.300 um between pSD and an nMOS gate"
set psd_i "pSD.i needs 0.300 um of pSD around a pMOS gate"
set span_cases [list \
    1 n 0.48 0.74 0.475 0.735 "0.475 to 0.735 um, outside 0.480 to 1.440 um, because $psd_j" \
    2 n 1.18 1.44 1.185 1.445 "1.185 to 1.445 um, outside 0.480 to 1.440 um, because NW.d *" \
    3 p 2.06 3.00 2.055 2.995 "2.055 to 2.995 um, outside 2.060 to 3.300 um, because $psd_i and NW.c needs 0.310 um of NWell around p+ Activ" \
    4 p 2.18 3.30 2.185 3.305 "2.185 to 3.305 um, outside 2.060 to 3.300 um, because $psd_i"]

foreach {number type y0 y1 past0 past1 message} $span_cases {
    test layout-5.$number.1 "$type row at its span limit is accepted" -body {
        three_columns
        list [outcome [list layout::diffusion r $type 0 2 $y0 $y1]] \
            [outcome [list layout::row r $type 0 2 $y0 $y1]] \
            [outcome [list layout::diff $type 0.12 $y0 1.05 $y1]]
    } -result {accepted accepted accepted}

    test layout-5.$number.2 "$type row 5 nm past its span limit is refused" -body {
        three_columns
        list [outcome [list layout::diffusion r $type 0 2 $past0 $past1]] \
            [outcome [list layout::row r $type 0 2 $past0 $past1]] \
            [outcome [list layout::diff $type 0.12 $past0 1.05 $past1]]
    } -match glob -result [list "layout: row r spans y $message" "layout: row r spans y $message" \
                               "layout: $type diffusion spans y $message"]
}

test layout-5.5 {a template without the nMOS span is refused} -body {
    three_columns
    without_template_value nmos_gate_span {
        outcome {layout::diffusion n n 0 2 0.50 1.24}
    }
} -result {layout: the template has no nmos_gate_span, regenerate template/sg13g2.tcl with template/derive.tcl}

test layout-5.6 {committed spans and rule values equal what derive.tcl computes from the kit} -body {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "cannot run, missing: the kit (PDK_ROOT is not set)"
    }
    set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_maximal.drc]
    set rules [derive::read_deck $deck]
    set nwell [list $::template::nwell_bottom $::template::nwell_top]
    set spans [derive::gate_spans $committed $::template::psd_bands $nwell $rules]
    set computed [dict values $rules]
    lappend computed [derive::fmt_list [dict get $spans nmos_gate_span]] \
        [derive::fmt_list [dict get $spans pmos_gate_span]]
    set held {}
    foreach name [concat [dict keys $rules] nmos_gate_span pmos_gate_span] {
        lappend held [set ::template::$name]
    }
    list [expr {$computed == $held}] $held
} -result {1 {0.3 0.3 0.31 0.31 {0.48 1.44} {2.06 3.3}}}

# DERIVED SPANS

proc rules {psd_i psd_j nw_c nw_d} {
    dict create psd_pmos_gate_enclosure $psd_i psd_nmos_gate_space $psd_j \
        nwell_pactiv_enclosure $nw_c nwell_nactiv_space $nw_d
}

proc spans {bands nwell rules} {
    set spans [derive::gate_spans bands.gds $bands $nwell $rules]
    dict map {name span} $spans {derive::fmt_list $span}
}

set kit_bands {{1.76 3.6} {-0.18 0.18}}
set kit_nwell {1.75 4.17}

test layout-6.1 {rule values come from the deck} -body {
    derive::read_deck [case decks gate_rules.drc]
} -result {psd_pmos_gate_enclosure 0.35 psd_nmos_gate_space 0.25 nwell_pactiv_enclosure 0.33 nwell_nactiv_space 0.29}

test layout-6.2 {spans follow the bands and the pSD rules where the NWell rules are slack} -body {
    spans $kit_bands $kit_nwell [rules 0.35 0.25 0.2 0.2]
} -result {nmos_gate_span {0.43 1.51} pmos_gate_span {2.11 3.25}}

test layout-6.3 {a deck without pSD.j fails} -body {
    outcome {derive::read_deck [case decks no_psd_j.drc]}
} -result "[case decks no_psd_j.drc]: no check named pSD.j"

test layout-6.4 {a garbled value in the deck fails} -body {
    outcome {derive::read_deck [case decks garbled_value.drc]}
} -result "[case decks garbled_value.drc]: rule pSD.i: value '0.3S' in its message is not a number"

test layout-6.5 {a check and its message that disagree fail} -body {
    outcome {derive::read_deck [case decks disagree.drc]}
} -result "[case decks disagree.drc]: rule pSD.j checks 0.3 um but its message states 0.25"

test layout-6.6 {a rule checked twice fails} -body {
    outcome {derive::read_deck [case decks twice.drc]}
} -result "[case decks twice.drc]: rule pSD.i is checked more than once"

test layout-6.7 {a missing deck fails} -body {
    outcome {derive::read_deck [case decks absent.drc]}
} -result "[case decks absent.drc]: file not found"

test layout-6.8 {bands too close for an nMOS gate fail} -body {
    outcome {derive::gate_spans bands.gds {{-0.18 1.00} {1.50 3.6}} {1.45 4.17} [rules 0.3 0.3 0.31 0.31]}
} -result {bands.gds: pSD bands -0.18 1, 1.5 3.6 and the NWell from y 1.45 to 4.17 leave no nmos_gate_span (y 1.3 to 1.14)}

test layout-6.9 {no band inside the NWell fails} -body {
    outcome {derive::gate_spans bands.gds {{-0.18 0.18}} $kit_nwell [rules 0.3 0.3 0.31 0.31]}
} -result {bands.gds: no pSD band inside the NWell (from y 1.75), so the pMOS gate span is unknown}

test layout-6.10 {no band below the NWell fails} -body {
    outcome {derive::gate_spans bands.gds {{1.76 3.6}} $kit_nwell [rules 0.3 0.3 0.31 0.31]}
} -result {bands.gds: no pSD band below the NWell, so the nMOS gate span is unknown}

test layout-6.11 {two bands inside the NWell fail} -body {
    outcome {derive::gate_spans bands.gds {{-0.18 0.18} {1.76 2.5} {2.9 3.6}} $kit_nwell [rules 0.3 0.3 0.31 0.31]}
} -result {bands.gds: more than one pSD band inside the NWell: 1.76 2.5 and 2.9 3.6}

test layout-6.12 {a rule message without a value fails} -body {
    outcome {derive::read_deck [case decks no_value.drc]}
} -result "[case decks no_value.drc]: rule pSD.i: message 'Min. pSD enclosure of PFET gate not inside ThickGateOx' gives no value"

test layout-6.13 {a check with two distances fails} -body {
    outcome {derive::read_deck [case decks two_distances.drc]}
} -result "[case decks two_distances.drc]: rule pSD.i: expected one distance in um in its check, found 2"

test layout-6.14 {a rule outside a check block fails} -body {
    outcome {derive::read_deck [case decks no_block.drc]}
} -result "[case decks no_block.drc]: rule pSD.i has no '-> do' block before its output"

test layout-6.15 {NW.d sets the nMOS top where it is the tighter limit} -body {
    spans $kit_bands $kit_nwell [rules 0.3 0.25 0.31 0.29]
} -result {nmos_gate_span {0.43 1.46} pmos_gate_span {2.06 3.3}}

test layout-6.16 {pSD.j sets the nMOS top where it is the tighter limit} -body {
    spans $kit_bands $kit_nwell [rules 0.3 0.35 0.31 0.31]
} -result {nmos_gate_span {0.53 1.41} pmos_gate_span {2.06 3.3}}

test layout-6.17 {NW.c sets the pMOS bottom where it is the tighter limit} -body {
    spans $kit_bands $kit_nwell [rules 0.3 0.3 0.33 0.31]
} -result {nmos_gate_span {0.48 1.44} pmos_gate_span {2.08 3.3}}

test layout-6.18 {NW.c against the NWell top sets the pMOS top where it is the tighter limit} -body {
    spans $kit_bands {1.75 3.55} [rules 0.3 0.3 0.31 0.31]
} -result {nmos_gate_span {0.48 1.44} pmos_gate_span {2.06 3.24}}

test layout-6.19 {a deck without NW.d fails} -body {
    outcome {derive::read_deck [case decks no_nw_d.drc]}
} -result "[case decks no_nw_d.drc]: no check named NW.d"

# CONTACTS AND METAL

test layout-7.1 {contact to gate space at the minimum is accepted} -body {
    three_columns 0.38
    layout::row n n 0 2 0.50 1.24
    outcome {layout::contacts n 0 0.50 1.24}
} -result accepted

test layout-7.2 {contact to gate space 5 nm short is refused} -body {
    three_columns 0.37
    layout::row n n 0 2 0.50 1.24
    outcome {layout::contacts n 0 0.50 1.24}
} -result {layout: contact to gate space 0.105 um is below the kit's minimum of 0.110 um}

test layout-7.3 {diffusion beyond a contact at the minimum is accepted} -body {
    cell 2
    layout::columns 0.12 {{d 0.30}}
    layout::row n n 0 0 0.50 1.24
    outcome {layout::contacts n 0 0.50 1.24}
} -result accepted

test layout-7.4 {diffusion beyond a contact 5 nm short is refused} -body {
    cell 2
    layout::columns 0.12 {{d 0.29}}
    layout::row n n 0 0 0.50 1.24
    outcome {layout::contacts n 0 0.50 1.24}
} -result {layout: diffusion beyond contact 0.065 um is below the kit's minimum of 0.070 um}

test layout-7.5 {Metal1 just long enough for one contact is accepted} -body {
    three_columns
    layout::row n n 0 2 0.50 1.24
    layout::contacts n 0 0.70 0.96
} -result {240 700 400 960}

test layout-7.6 {Metal1 5 nm short of one contact is refused} -body {
    three_columns
    layout::row n n 0 2 0.50 1.24
    outcome {layout::contacts n 0 0.70 0.955}
} -result {layout: no room for a contact in column 0 of row n}

test layout-7.7 {contacts in a gate column or an unknown row are refused} -body {
    three_columns
    layout::row n n 0 2 0.50 1.24
    list [outcome {layout::contacts n 1 0.50 1.24}] [outcome {layout::contacts q 0 0.50 1.24}]
} -result {{layout: column 1 is not a diffusion column} {layout: no row q}}

test layout-7.8 {Metal1 width at the minimum is accepted} -body {
    three_columns
    list [outcome {layout::m1 0 0 160 1000}] [outcome {layout::bar 2 0.50 1.00 0.16}] \
        [outcome {layout::strap 1.68 100 600 0.16}]
} -result {accepted accepted accepted}

test layout-7.9 {Metal1 width 5 nm short is refused} -body {
    three_columns
    list [outcome {layout::m1 0 0 155 1000}] [outcome {layout::bar 2 0.50 1.00 0.155}] \
        [outcome {layout::strap 1.68 100 600 0.155}]
} -result [lrepeat 3 {layout: Metal1 width 0.155 um is below the kit's minimum of 0.160 um}]

test layout-7.10 {bars and straps keep their drawn width} -body {
    three_columns
    layout::bar 2 0.50 1.00 0.21
    layout::strap 1.68 100 600 0.21
    lmap index {end-3 end-1} {lindex [commands] $index}
} -result {{box 0.745um 0.500um 0.955um 1.000um} {box 0.100um 1.575um 0.600um 1.785um}}

test layout-7.11 {Metal2 width at the minimum is accepted} -body {
    cell 2
    outcome {layout::m2 0 1500 1000 1700}
} -result accepted

test layout-7.12 {Metal2 width 5 nm short is refused} -body {
    cell 2
    outcome {layout::m2 0 1500 1000 1695}
} -result {layout: Metal2 width 0.195 um is below the kit's minimum of 0.200 um}

# METAL2 KEEP-OUT
# The band is 0.43 um deep at both row edges. Shapes are drawn through every
# procedure that paints Metal2 or Via1, at each edge and 5 nm past it.

proc keepout_shapes {y0 y1} {
    set centre [expr {($y0 + $y1) / 2}]
    list [outcome [list layout::m2 0 $y0 1000 $y1]] \
        [outcome [list layout::paint m2 0 $y0 1000 $y1]] \
        [outcome [list layout::paint v1 400 $y0 600 $y1]] \
        [outcome [list layout::via1 500 $centre]]
}

proc refusal {layer x0 y0 x1 y1} {
    return "layout: $layer rectangle $x0 $y0 $x1 $y1 enters the Metal2 keep-out band, which leaves y 0.430 to 3.350 um for Metal2 and Via1"
}

test layout-9.1 {Metal2 and Via1 at the lower edge of the band are accepted} -body {
    cell 2
    keepout_shapes 430 630
} -result [lrepeat 4 accepted]

test layout-9.2 {Metal2 and Via1 5 nm into the lower band are refused} -body {
    cell 2
    keepout_shapes 425 625
} -result [list [refusal m2 0.000 0.425 1.000 0.625] [refusal m2 0.000 0.425 1.000 0.625] \
               [refusal v1 0.400 0.425 0.600 0.625] [refusal v1 0.400 0.425 0.600 0.625]]

test layout-9.3 {Metal2 and Via1 at the upper edge of the band are accepted} -body {
    cell 2
    keepout_shapes 3150 3350
} -result [lrepeat 4 accepted]

test layout-9.4 {Metal2 and Via1 5 nm into the upper band are refused} -body {
    cell 2
    keepout_shapes 3155 3355
} -result [list [refusal m2 0.000 3.155 1.000 3.355] [refusal m2 0.000 3.155 1.000 3.355] \
               [refusal v1 0.400 3.155 0.600 3.355] [refusal v1 0.400 3.155 0.600 3.355]]

test layout-9.5 {the Magic names of Metal2 and Via1 that the procedures list, copied from the tech file, are refused in the band} -body {
    cell 2
    lsort -unique [lmap layer {metal2 met2 rm2 obsm2 m2fill via1 m2c via v v2 m3c} {
        string map [list "layout: $layer " "layout: LAYER "] [outcome [list layout::paint $layer 0 3155 480 3355]]
    }]
} -result [list [refusal LAYER 0.000 3.155 0.480 3.355]]

test layout-9.6 {Metal1 and poly may enter the band} -body {
    cell 2
    list [outcome {layout::m1 0 200 480 425}] [outcome {layout::paint poly 0 3355 130 3480}]
} -result {accepted accepted}

test layout-9.7 {a shape that spans the whole band is refused} -body {
    cell 2
    outcome {layout::m2 0 -220 200 4000}
} -result [refusal m2 0.000 -0.220 0.200 4.000]

test layout-9.8 {a template without the band is refused} -body {
    cell 2
    without_template_value m2_keepout {
        outcome {layout::m2 0 1500 1000 1700}
    }
} -result {layout: the template has no m2_keepout, regenerate template/sg13g2.tcl with template/derive.tcl}

test layout-9.9 {a garbled band depth is refused} -body {
    cell 2
    set saved $::template::m2_keepout
    set ::template::m2_keepout 0.43x
    try {
        outcome {layout::m2 0 1500 1000 1700}
    } finally {
        set ::template::m2_keepout $saved
    }
} -result {layout: '0.43x' is not a number}

# SIZING POINTS

test layout-8.1 {a point file is read} -body {
    spec::read_point [case inv chosen.tcl]
} -result {wn 0.50 wp 0.80}

test layout-8.2 {a missing point file fails} -body {
    outcome {spec::read_point [case points absent.tcl]}
} -result "[case points absent.tcl]: point file not found"

test layout-8.3 {a garbled point file fails} -body {
    outcome {spec::read_point [case points garbled.tcl]}
} -result "[case points garbled.tcl]: missing close-brace"

test layout-8.4 {a point file that runs a program fails} -body {
    outcome {spec::read_point [case points unsafe.tcl]}
} -result "[case points unsafe.tcl]: invalid command name \"exec\""

test layout-8.5 {a file without a point fails} -body {
    outcome {spec::read_point [case points no_point.tcl]}
} -result "[case points no_point.tcl]: does not set point"

test layout-8.6 {a point with an odd list fails} -body {
    outcome {spec::read_point [case points odd.tcl]}
} -result "[case points odd.tcl]: point is not a dict of even length"

test layout-8.7 {a point file that never ends fails} -body {
    outcome {spec::read_point [case points endless.tcl]}
} -result "[case points endless.tcl]: invalid command name \"while\""

test layout-8.8 {a variable missing from the point or not a number fails} -body {
    set layout::point {wn 0.50 wp 0.8u}
    list [layout::var wn] [outcome {layout::var wk}] [outcome {layout::var wp}]
} -result {0.50 {layout: the sizing point has no value for 'wk'} {layout: 'wp' is '0.8u', not a number}}

test layout-8.9 {emit.tcl with the wrong arguments exits 2} -body {
    set status [catch {exec [info nameofexecutable] [file join $root layout emit.tcl] only_one} output details]
    list $status [lindex [dict get $details -errorcode] 2] $output
} -result {1 2 {usage: tclsh layout/emit.tcl CELL_DIR TEMPLATE POINT OUT}}

# KIT MINIMUMS

test layout-10.1 {the rule table holds the kit's values} -body {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "cannot run, missing: the kit (PDK_ROOT is not set)"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set keys {
        diff_width Act_a gate_length Gat_a poly_width Gat_a poly_space Gat_b poly_end Gat_c
        diff_end Act_c cont_size Cnt_a cont_space Cnt_b cont_diff Cnt_c cont_poly Cnt_d
        cont_gate Cnt_f m1_cont M1_c1 m1_width M1_a m1_space M1_b m2_width Mn_a
        via1_size V1_a diff_space Act_b
    }
    set differences {}
    foreach {name key} $keys {
        if {![regexp "\"$key\":\\s*(\[0-9.\]+)" $text - value]} {
            lappend differences "$key missing from $path"
        } elseif {[layout::nm $value] != $layout::rule($name)} {
            lappend differences "$name is $layout::rule($name) nm, the kit's $key is $value um"
        }
    }
    list [lsort [array names layout::rule]] $differences
} -result [list [lsort {diff_width gate_length poly_width poly_space poly_end diff_end cont_size cont_space
    cont_diff cont_poly cont_gate m1_cont m1_width m1_space m2_width via1_size diff_space}] {}]

# STALE CELL
# The two inverter points differ in both row widths. Drawn one after the
# other in one folder, the second must come out as if drawn alone.

test layout-9.1 {the script names its sources and deletes the old cell files} -body {
    set folder [fresh_dir script]
    emit_point chosen $folder
    set handle [open [file join $folder inv.magic.tcl]]
    set lines [lrange [split [read $handle] \n] 0 3]
    close $handle
    set lines
} -result {{# Generated by layout/ from cells/inv/layout.tcl and chosen.tcl; do not edit.} {drc off} {file delete -force inv.mag inv.ext} {load inv -silent}}

test layout-9.2 {the two points draw different cells} -body {
    need_tools
    set wide [fresh_dir wide]
    emit_point wide $wide
    set alone [fresh_dir alone]
    emit_point chosen $alone
    same_geometry [run_magic $wide] [run_magic $alone]
} -match glob -result {*layer 1/0 differs*}

test layout-9.3 {a rerun in a used folder draws the same cell as a fresh run} -body {
    need_tools
    set used [fresh_dir used]
    emit_point wide $used
    run_magic $used
    set handle [open [file join $used inv.ext] w]
    puts $handle "stale extraction"
    close $handle
    emit_point chosen $used
    set rerun [run_magic $used]
    set alone [fresh_dir alone]
    emit_point chosen $alone
    list [same_geometry $rerun [run_magic $alone]] [file exists [file join $used inv.ext]]
} -result {same 0}

file delete -force $scratch
cleanupTests
