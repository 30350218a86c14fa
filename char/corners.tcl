namespace eval char {}

source [file join [file dirname [file dirname [file normalize [info script]]]] views liberty_read.tcl]

# CORNERS
# The kit's typical and slow stdcell corners. Resistor and capacitor sections
# follow the corner as signoff loads them, although the extracted netlists
# hold only MOS devices and plain capacitors.
namespace eval char {
    variable corners {
        tt {vdd 1.2 temp 25 mos mos_tt res res_typ cap cap_typ library durable_tt_1p20V_25C}
        ss {vdd 1.08 temp 125 mos mos_ss res res_wcs cap cap_wcs library durable_ss_1p08V_125C}
    }
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "no corner $name (known: [join [dict keys $corners] {, }])"
    }
    dict merge [dict get $corners $name] [list name $name]
}

proc char::kit_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
        error "PDK_ROOT does not hold ihp-sg13g2"
    }
    file join $env(PDK_ROOT) ihp-sg13g2
}

# GRID
# Five of the kit's seven slews and loads (first, second, fourth, sixth and
# last), so the ends and the knee near the origin stay; loads grow with the
# drive in the cell's name. The constraint grid takes the first three slews of
# the kit's constraint template, because a pulse-clocked latch sees short
# edges on its pulse pin.
namespace eval char {
    variable table_points {0 1 3 5 6}
    variable constraint_points {0 1 2}
}

# A pulse generator's loads stop at the kit's fourth (129.6 fF at drive 2).
# Its pulse must still complete, and past that load it no longer reaches 80%
# of vdd (90% at 129.6 fF and 66% at 216 fF, at tt and ss alike). Its block
# load is about 110 fF.
namespace eval char {
    variable pulse_load_points {0 1 2 3}
}

# An override replaces any of slews, loads and constraint_slews (in seconds
# and farads). An empty constraint_slews leaves the constraints unmeasured.
proc char::grid {cell {pulse 0} {override {}}} {
    variable table_points
    variable constraint_points
    variable pulse_load_points
    set path [file join [kit_root] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set library [libread::read_file $path]

    set delay [libread::child $library lu_table_template TIMING_DELAY_7x7ds1]
    set slews [libread::numbers [join [lindex [dict get $delay complex index_1] 0] ,]]
    set loads [libread::numbers [join [lindex [dict get $delay complex index_2] 0] ,]]
    set constraint [libread::child $library lu_table_template CONSTRAINT_4x4]
    set constraint_slews [libread::numbers [join [lindex [dict get $constraint complex index_1] 0] ,]]
    if {[libread::attribute $delay variable_1] ne "input_net_transition"
            || [libread::attribute $delay variable_2] ne "total_output_net_capacitance"} {
        error "$path: TIMING_DELAY_7x7ds1 no longer has slew then load"
    }
    if {[llength $slews] != 7 || [llength $loads] != 7 || [llength $constraint_slews] != 4} {
        error "$path: the templates no longer have 7 slews, 7 loads and 4 constraint slews"
    }

    set drive [drive $cell]
    set grid [dict create \
        slews [lmap at $table_points {expr {[lindex $slews $at] * 1e-9}}] \
        loads [lmap at [expr {$pulse ? $pulse_load_points : $table_points}] {expr {[lindex $loads $at] * $drive * 1e-12}}] \
        constraint_slews [lmap at $constraint_points {expr {[lindex $constraint_slews $at] * 1e-9}}] \
        max_slew [expr {[lindex $slews end] * 1e-9}]]
    dict merge $grid [grid_override $override]
}

proc char::grid_override {override} {
    if {![string is list $override] || [llength $override] % 2} {
        error "grid override '$override' is not a dict"
    }
    dict for {key values} $override {
        if {$key ni {slews loads constraint_slews}} {
            error "grid override: unknown key '$key' (slews, loads or constraint_slews)"
        }
        if {$key ne "constraint_slews" && ![llength $values]} {
            error "grid override: $key is empty"
        }
        foreach value $values {
            if {![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
                error "grid override: $key holds '$value', not a positive number"
            }
        }
    }
    return $override
}

# Drive strength from the name's suffix (dur_pgen_2 is 2).
proc char::drive {cell} {
    if {![regexp {_(\d+)$} $cell -> drive] || $drive < 1} {
        error "$cell: no drive strength at the end of the name"
    }
    return $drive
}
