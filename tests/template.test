package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set derive [file join $root template derive.tcl]
set cases [file join $root tests cases template]
set committed [file join $root template sg13g2.tcl]

source $derive

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] template-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# The ignore rules keep every *.gds out of the repository, so the garbled
# layout is written here rather than committed under tests/cases.
set garbled_gds [file join $scratch not_a_layout.gds]
set chan [open $garbled_gds w]
puts $chan "not a GDSII stream"
close $chan

# HELPERS

# A kit case fails in its setup when the kit is missing, so a machine
# without PDK_ROOT can't pass the suite by skipping them.
proc need_kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set, so the kit's LEF, GDS and DRC deck can't be found"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set cells [file join $kit libs.ref sg13g2_stdcell]
    foreach path [list \
        [file join $cells lef sg13g2_stdcell.lef] \
        [file join $cells lef sg13g2_tech.lef] \
        [file join $cells gds sg13g2_stdcell.gds] \
        [file join $kit libs.tech klayout tech drc rule_decks sg13g2_maximal.drc]] {
        if {![file isfile $path]} {
            error "$path: file not found"
        }
    }
}

proc case {name} {
    file join $::cases $name
}

# Runs derive.tcl in a fresh tclsh; returns {exit_code stderr}.
proc run_derive {args} {
    set status [catch {exec [info nameofexecutable] $::derive {*}$args} output details]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $details -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    if {[lindex $code 0] eq "NONE"} {
        return [list 0 $output]
    }
    return [list -1 $output]
}

proc fresh_dir {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

proc contents {directory} {
    set names [concat \
        [glob -nocomplain -tails -directory $directory *] \
        [glob -nocomplain -tails -types hidden -directory $directory *]]
    lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]
}

# Runs a case that must fail; returns {exit_code files_left message}.
proc derive_fails {name args} {
    set directory [fresh_dir $name]
    lassign [run_derive {*}$args -out [file join $directory sg13g2.tcl]] code message
    list [expr {$code != 0}] [contents $directory] $message
}

proc load_template {path} {
    set child [interp create]
    $child eval [list source $path]
    set values {}
    foreach name [$child eval {info vars ::template::*}] {
        dict set values [namespace tail $name] [$child eval [list set $name]]
    }
    interp delete $child
    return $values
}

set small_lefs [list -stdcell-lef [case small_stdcell.lef] -tech-lef [case small_tech.lef]]

# KIT VALUES

test template-1.1 {derive from the kit succeeds} -setup need_kit -body {
    lassign [run_derive -out [file join $scratch kit sg13g2.tcl]] code message
    list $code $message
} -result {0 {}}

test template-1.2 {site, height and rails} -setup need_kit -body {
    set values [load_template [file join $scratch kit sg13g2.tcl]]
    dict with values {
        list $site_width $height $rail_layer $rail_width $vss_rail_y $vdd_rail_y
    }
} -result {0.48 3.78 Metal1 0.44 0 3.78}

test template-1.3 {Metal1 and Metal2 tracks} -setup need_kit -body {
    set values [load_template [file join $scratch kit sg13g2.tcl]]
    dict with values {
        list $m1_direction $m1_pitch $m1_offset $m1_width $m1_spacing \
            $m2_direction $m2_pitch $m2_offset $m2_width $m2_spacing
    }
} -result {HORIZONTAL 0.42 0 0.16 0.18 VERTICAL 0.48 0 0.2 0.21}

test template-1.4 {nine single-cut Via1 definitions, all DEFAULT} -setup need_kit -body {
    set via1 [dict get [load_template [file join $scratch kit sg13g2.tcl]] via1]
    list [lsort [dict keys $via1]] \
        [lsort -unique [lmap name [dict keys $via1] {dict get $via1 $name default}]] \
        [dict get $via1 Via1_XX] [dict get $via1 Via1_YY m1]
} -result {{Via1_XX Via1_XX_s Via1_XY Via1_XY_s Via1_YX Via1_YX_s Via1_YY Via1_YY_s Via1_s} 1 {cut {-0.095 -0.095 0.095 0.095} m1 {-0.145 -0.105 0.145 0.105} m2 {-0.145 -0.1 0.145 0.1} default 1} {-0.105 -0.145 0.105 0.145}}

test template-1.5 {NWell and pSD} -setup need_kit -body {
    set values [load_template [file join $scratch kit sg13g2.tcl]]
    dict with values {
        list $nwell_x_extend $nwell_bottom $nwell_top $psd_x_extend $psd_bands
    }
} -result {0.24 1.75 4.17 0.07 {{-0.18 0.18} {1.76 3.6}}}

test template-1.6 {tie strips and contacts} -setup need_kit -body {
    set values [load_template [file join $scratch kit sg13g2.tcl]]
    dict with values {
        list $ptap_y0 $ptap_y1 $ntap_y0 $ntap_y1 $tap_contact_size $tap_contact_x0 $tap_contact_pitch
    }
} -result {-0.15 0.15 3.63 3.93 0.16 0.16 0.48}

test template-1.7 {first line names the kit files relative to PDK_ROOT} -setup need_kit -body {
    set chan [open [file join $scratch kit sg13g2.tcl]]
    set first [gets $chan]
    close $chan
    list [string match "# Generated by template/derive.tcl from *" $first] \
        [regexp -all {\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/} $first] \
        [string first $env(PDK_ROOT) $first]
} -result {1 3 -1}

test template-1.8 {committed template equals a fresh derive} -setup need_kit -body {
    set fresh [file join $scratch kit sg13g2.tcl]
    expr {[file isfile $committed] && [viewFile $committed] eq [viewFile $fresh]
          && [file size $committed] == [file size $fresh]}
} -result 1

test template-1.9 {Metal2 keep-out band is half the rail width plus the Metal2 spacing} -setup need_kit -body {
    set values [load_template [file join $scratch kit sg13g2.tcl]]
    dict with values {
        list $m2_keepout [derive::fmt [expr {$rail_width / 2.0 + $m2_spacing}]]
    }
} -result {0.43 0.43}

# PARSING DETAILS

test template-2.1 {numbers print without float noise} -body {
    lmap value [list 0.47999999999999998 3.78 -0.0 10.0 0.095 [expr {0.1 + 0.2}]] {derive::fmt $value}
} -result {0.48 3.78 0 10 0.095 0.3}

test template-2.2 {spacing table, plain spacing and missing offset} -body {
    set lef [derive::read_lef [case small_tech.lef]]
    list [derive::read_layer $lef Metal1] [derive::read_layer $lef Metal2]
} -result {{direction HORIZONTAL pitch 0.42 offset 0.0 width 0.16 spacing 0.18} {direction VERTICAL pitch 0.48 width 0.20 spacing 0.21 offset 0.24}} \
  -errorOutput "derive.tcl: note: [case small_tech.lef]: LAYER Metal2 has no OFFSET, using half the pitch\n"

test template-2.3 {double-cut vias are skipped, DEFAULT is read} -body {
    set vias [derive::read_vias [derive::read_lef [case small_tech.lef]] Via1_]
    list [dict keys $vias] [dict get $vias Via1_XX default] [dict get $vias Via1_plain default]
} -result {{Via1_XX Via1_plain} 1 0}

test template-2.4 {rails from a small stdcell LEF} -body {
    set lef [derive::read_lef [case small_stdcell.lef]]
    set rails [derive::read_rails $lef]
    foreach key {rail_width vss_rail_y vdd_rail_y} {
        dict set rails $key [derive::fmt [dict get $rails $key]]
    }
    list [derive::read_site $lef] $rails
} -result {{site_width 0.48 height 3.78} {cell_width 1.44 cell_height 3.78 rail_layer Metal1 rail_width 0.44 vss_rail_y 0 vdd_rail_y 3.78}}

test template-2.5 {keep-out halves the rail width and not the spacing} -body {
    list [derive::fmt [derive::keepout 0.44 0.21]] [derive::fmt [derive::keepout 0.21 0.44]]
} -result {0.43 0.545}

# FAILURES

test template-3.1 {missing stdcell LEF fails, writes nothing, names the file} -body {
    set missing [case absent_stdcell.lef]
    lassign [derive_fails missing-lef -stdcell-lef $missing -tech-lef [case small_tech.lef] \
                 -gds $garbled_gds] failed left message
    list $failed $left [string match "*$missing: file not found*" $message]
} -result {1 {} 1}

test template-3.2 {unparsable CoreSite SIZE} -body {
    derive_fails garbled-site -stdcell-lef [case garbled_stdcell.lef] \
        -tech-lef [case small_tech.lef] -gds $garbled_gds
} -match glob -result {1 {} {*garbled_stdcell.lef: line 5: SITE CoreSite SIZE height '3,78' is not a number*}}

test template-3.3 {no CoreSite} -body {
    derive_fails no-site -stdcell-lef [case no_coresite.lef] \
        -tech-lef [case small_tech.lef] -gds $garbled_gds
} -match glob -result {1 {} {*no_coresite.lef: no SITE CoreSite block*}}

test template-3.4 {inverter without a VDD pin} -body {
    derive_fails no-vdd -stdcell-lef [case no_vdd_pin.lef] \
        -tech-lef [case small_tech.lef] -gds $garbled_gds
} -match glob -result {1 {} {*no_vdd_pin.lef: MACRO sg13g2_inv_1 has no PIN VDD*}}

test template-3.5 {non-numeric Metal1 PITCH} -body {
    derive_fails bad-pitch -stdcell-lef [case small_stdcell.lef] \
        -tech-lef [case garbled_tech.lef] -gds $garbled_gds
} -match glob -result {1 {} {*garbled_tech.lef: line 6: LAYER Metal1 PITCH '0.42um' is not a number*}}

test template-3.6 {Metal1 without PITCH} -body {
    derive_fails no-pitch -stdcell-lef [case small_stdcell.lef] \
        -tech-lef [case tech_no_pitch.lef] -gds $garbled_gds
} -match glob -result {1 {} {*tech_no_pitch.lef: LAYER Metal1 has no PITCH*}}

test template-3.7 {missing GDS} -body {
    set missing [case absent.gds]
    lassign [derive_fails missing-gds {*}$small_lefs -gds $missing] failed left message
    list $failed $left [string match "*$missing: file not found*" $message]
} -result {1 {} 1}

test template-3.8 {GDS helper failure} -body {
    derive_fails bad-gds {*}$small_lefs -gds $garbled_gds
} -match glob -result {1 {} {*not_a_layout.gds: gds_facts.py * failed: *}}

test template-3.9 {a failed run leaves the previous output untouched} -body {
    set directory [fresh_dir keep]
    set out [file join $directory sg13g2.tcl]
    set chan [open $out w]
    puts $chan "previous"
    close $chan
    lassign [run_derive -stdcell-lef [case garbled_stdcell.lef] -tech-lef [case small_tech.lef] \
                 -gds $garbled_gds -out $out] code
    list [expr {$code != 0}] [contents $directory] [viewFile $out]
} -result {1 sg13g2.tcl previous}

test template-3.10 {unknown option} -body {
    lassign [run_derive -lef x -out [file join $scratch unused sg13g2.tcl]] code message
    list [expr {$code != 0}] [string match "*unknown option '-lef'*" $message] \
        [file exists [file join $scratch unused]]
} -result {1 1 0}

test template-3.11 {Metal2 without a spacing fails, since the keep-out needs it} -body {
    derive_fails no-m2-spacing -stdcell-lef [case small_stdcell.lef] \
        -tech-lef [case tech_no_m2_spacing.lef] -gds $garbled_gds
} -match glob -result {1 {} {*tech_no_m2_spacing.lef: LAYER Metal2 has no SPACING*}}

test template-3.12 {a missing or garbled keep-out input fails} -body {
    list [catch {derive::keepout 0.44 {}} first] $first [catch {derive::keepout 0.44x 0.21} second] $second
} -result {1 {Metal2 keep-out: Metal2 spacing '' is not a positive number} 1 {Metal2 keep-out: rail width '0.44x' is not a positive number}}

file delete -force $scratch
cleanupTests
