package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer cache.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cache-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc outcome {script} {
    if {[catch {uplevel 1 $script} message details]} {
        return [list [dict get $details -errorcode] $message]
    }
    return $message
}

# COPIES OF THE TREE AND THE KIT
# The evaluation and the spec reader may not have landed yet, so a copy
# gets empty stand-ins for them where the checkout has none. Every key is
# taken on a copy, because the checkout can change while the tests run.

proc copy_tree {name {from {}}} {
    if {$from eq {}} {
        set from $::root
    }
    set copy [file join $::scratch $name]
    file mkdir $copy
    foreach path [glob -nocomplain -directory $from * .*] {
        if {[file tail $path] ni {. .. .git build}} {
            file copy $path $copy
        }
    }
    foreach stub {sizer/evaluate.tcl sizer/spec.tcl} {
        if {![file exists [file join $copy $stub]]} {
            close [open [file join $copy $stub] w]
        }
    }
    return $copy
}

proc copy_kit {name tree} {
    set copy [file join $::scratch $name]
    foreach path [dict get [cache::listing $tree dur_maj3_1 {}] kit] {
        file mkdir [file dirname [file join $copy $path]]
        file copy [file join $::env(PDK_ROOT) $path] [file join $copy $path]
    }
    return $copy
}

proc append_line {path line} {
    set chan [open $path a]
    puts $chan $line
    close $chan
}

# Runs a script with a line added to a file, or with the file made if it
# is absent, and puts things back afterwards. The original waits outside the
# tree, where the key can't see it.
proc edited {path line script} {
    set kept [file join $::scratch kept]
    file delete -force $kept
    set existed [file exists $path]
    if {$existed} {
        file copy $path $kept
    }
    append_line $path $line
    try {
        uplevel 1 $script
    } finally {
        if {$existed} {
            file rename -force $kept $path
        } else {
            file delete $path
        }
    }
}

proc without {path script} {
    set kept [file join $::scratch kept]
    file delete -force $kept
    file rename $path $kept
    try {
        uplevel 1 $script
    } finally {
        file rename $kept $path
    }
}

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

set tree [copy_tree tree]
set kit [copy_kit kit $tree]
set point {wn 0.74 wp 1.12 nf 1}
set first [cache::key $tree dur_maj3_1 $point $kit]

# KEY

test cache-1.1 {the key is a SHA-256 digest and stable across calls} -body {
    list [regexp {^[0-9a-f]{64}$} $first] [expr {[cache::key $tree dur_maj3_1 $point $kit] eq $first}]
} -result {1 1}

test cache-1.2 {a second copy of the tree and of the kit gives the same key} -body {
    set other [copy_tree other $tree]
    set otherKit [copy_kit other_kit $other]
    expr {[cache::key $other dur_maj3_1 $point $otherKit] eq $first}
} -result 1

test cache-1.3 {the kit found through PDK_ROOT gives the same key as its copy} -body {
    expr {[cache::key $tree dur_maj3_1 $point] eq $first}
} -result 1

test cache-1.4 {an edit under layout/ changes the key, and undoing it restores it} -body {
    set edited [edited [file join $tree layout layout.tcl] {# moved} {
        cache::key $tree dur_maj3_1 $point $kit
    }]
    list [expr {$edited ne $first}] [expr {[cache::key $tree dur_maj3_1 $point $kit] eq $first}]
} -result {1 1}

test cache-1.5 {edits under extract/, access/, char/ and the template change the key} -body {
    lmap path {extract/reader.tcl access/count.tcl char/deck.tcl template/sg13g2.tcl .spiceinit sizer/evaluate.tcl} {
        edited [file join $tree $path] {# edited} {
            expr {[cache::key $tree dur_maj3_1 $point $kit] ne $first}
        }
    }
} -result {1 1 1 1 1 1}

test cache-1.6 {a rename with the same content changes the key} -body {
    set from [file join $tree extract reader.tcl]
    set to [file join $tree extract reader2.tcl]
    file rename $from $to
    try {
        set moved [cache::key $tree dur_maj3_1 $point $kit]
    } finally {
        file rename $to $from
    }
    expr {$moved ne $first}
} -result 1

test cache-1.7 {edits to the archive and the search code leave the key alone} -body {
    set pareto [edited [file join $tree sizer pareto.tcl] {proc pareto::broken {} {}} {
        cache::key $tree dur_maj3_1 $point $kit
    }]
    set loop [edited [file join $tree sizer loop.tcl] {# search} {
        cache::key $tree dur_maj3_1 $point $kit
    }]
    list [expr {$pareto eq $first}] [expr {$loop eq $first}]
} -result {1 1}

test cache-1.8 {the loop's own outputs in the cell folder leave the key alone} -body {
    lmap name {chosen.tcl loop.log dur_maj3_1.magic.tcl} {
        edited [file join $tree cells dur_maj3_1 $name] {# rewritten} {
            expr {[cache::key $tree dur_maj3_1 $point $kit] eq $first}
        }
    }
} -result {1 1 1}

test cache-1.9 {the cell's sources change the key and another cell's do not} -body {
    list [edited [file join $tree cells dur_maj3_1 spec.tcl] {# edited} {
            expr {[cache::key $tree dur_maj3_1 $point $kit] ne $first}
        }] \
        [edited [file join $tree cells dur_maj3_1 dur_maj3_1.cdl] {* edited} {
            expr {[cache::key $tree dur_maj3_1 $point $kit] ne $first}
        }] \
        [edited [file join $tree cells dur_celem_1 layout.tcl] {# edited} {
            expr {[cache::key $tree dur_maj3_1 $point $kit] eq $first}
        }]
} -result {1 1 1}

test cache-1.10 {one point variable changes the key and their order does not} -body {
    list [expr {[cache::key $tree dur_maj3_1 {wn 0.74 wp 1.12 nf 2} $kit] ne $first}] \
        [expr {[cache::key $tree dur_maj3_1 {wn 0.94 wp 1.12 nf 1} $kit] ne $first}] \
        [expr {[cache::key $tree dur_maj3_1 {nf 1 wp 1.12 wn 0.74} $kit] eq $first}]
} -result {1 1 1}

test cache-1.11 {a kit rule deck or model edit changes the key} -body {
    lmap path {
        ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/beol/5_16_metal1.drc
        ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib
        ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
    } {
        edited [file join $kit $path] {# edited} {
            expr {[cache::key $tree dur_maj3_1 $point $kit] ne $first}
        }
    }
} -result {1 1 1}

test cache-1.12 {another tool version changes the key} -body {
    set kept $cache::versions
    try {
        dict set cache::versions ngspice 46
        set other [cache::key $tree dur_maj3_1 $point $kit]
    } finally {
        set cache::versions $kept
    }
    expr {$other ne $first}
} -result 1

test cache-1.13 {the order of the evaluation list does not matter} -body {
    set kept $cache::evaluation
    try {
        set cache::evaluation [lreverse $kept]
        set reversed [cache::key $tree dur_maj3_1 $point $kit]
    } finally {
        set cache::evaluation $kept
    }
    expr {$reversed eq $first}
} -result 1

# CELLS THAT READ OTHER CELLS

test cache-2.1 {dur_cfgbit_1 is keyed on the latch core it borrows from dur_plat_1} -body {
    set bit {wn 0.74}
    set before [cache::key $tree dur_cfgbit_1 $bit $kit]
    edited [file join $tree cells dur_plat_1 core.tcl] {# edited} {
        expr {[cache::key $tree dur_cfgbit_1 $bit $kit] ne $before}
    }
} -result 1

test cache-2.2 {dur_pgen_2 is keyed on the chosen points of its loads} -body {
    set generator {wna 0.40}
    set before [cache::key $tree dur_pgen_2 $generator $kit]
    edited [file join $tree cells dur_cfgbit_1 chosen.tcl] {# rechosen} {
        list [expr {[cache::key $tree dur_pgen_2 $generator $kit] ne $before}] \
            [expr {[cache::key $tree dur_maj3_1 $point $kit] eq $first}]
    }
} -result {1 1}

# INPUTS

test cache-3.1 {the inputs hold the layout code and the kit, and no search code} -body {
    set inputs [cache::inputs $tree dur_maj3_1 $kit]
    list [expr {[file join $tree layout layout.tcl] in $inputs}] \
        [expr {[file join $kit ihp-sg13g2 libs.tech magic ihp-sg13g2.tech] in $inputs}] \
        [expr {[file join $tree cells dur_maj3_1 dur_maj3_1.cdl] in $inputs}] \
        [expr {[file join $tree sizer pareto.tcl] in $inputs}] \
        [expr {[file join $tree cells dur_maj3_1 chosen.tcl] in $inputs}] \
        [expr {[llength $inputs] == [llength [lsort -unique $inputs]]}]
} -result {1 1 1 0 0 1}

test cache-3.2 {an evaluation list that takes in the archive code fails} -body {
    set kept $cache::evaluation
    try {
        lappend cache::evaluation {glob sizer/*.tcl}
        outcome {cache::key $tree dur_maj3_1 $point $kit}
    } finally {
        set cache::evaluation $kept
    }
} -result {{CACHE LIST} {the evaluation list takes in sizer/cache.tcl, which must not reach the key}}

# MISSING AND GARBLED INPUTS

test cache-4.1 {a missing project file fails} -body {
    without [file join $tree views lef.tcl] {
        outcome {cache::key $tree dur_maj3_1 $point $kit}
    }
} -match glob -result {{CACHE MISSING} {evaluation: no file views/lef.tcl in *}}

test cache-4.2 {a missing kit file fails} -body {
    without [file join $kit ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl] {
        outcome {cache::key $tree dur_maj3_1 $point $kit}
    }
} -match glob -result {{CACHE MISSING} {kit: no file ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl in *}}

test cache-4.3 {a pattern or folder that finds nothing fails} -body {
    set decks [file join $kit ihp-sg13g2 libs.tech klayout tech drc]
    set found [without $decks {
        file mkdir $decks
        file copy [file join $scratch kept run_drc.py] $decks
        try {
            outcome {cache::key $tree dur_maj3_1 $point $kit}
        } finally {
            file delete -force $decks
        }
    }]
    list $found [without [file join $tree access] {
        lindex [outcome {cache::key $tree dur_maj3_1 $point $kit}] 0
    }]
} -match glob -result {{{CACHE MISSING} {kit: no file matching *.drc *.lydrc under ihp-sg13g2/libs.tech/klayout/tech/drc in *}} {CACHE MISSING}}

test cache-4.4 {a missing cell or cell source fails} -body {
    list [outcome {cache::key $tree dur_none_1 $point $kit}] \
        [without [file join $tree cells dur_maj3_1 layout.tcl] {
            lindex [outcome {cache::key $tree dur_maj3_1 $point $kit}] 0
        }] \
        [without [file join $tree cells dur_cfgbit_1 chosen.tcl] {
            lindex [outcome {cache::key $tree dur_pgen_2 $point $kit}] 0
        }] \
        [lindex [outcome {cache::key $tree ../cells $point $kit}] 0]
} -match glob -result {{{CACHE MISSING} {no folder cells/dur_none_1 in *}} {CACHE MISSING} {CACHE MISSING} {CACHE CELL}}

test cache-4.5 {a missing kit folder or PDK_ROOT fails} -body {
    set kept $env(PDK_ROOT)
    try {
        unset env(PDK_ROOT)
        set unset [outcome {cache::key $tree dur_maj3_1 $point}]
    } finally {
        set env(PDK_ROOT) $kept
    }
    list $unset [lindex [outcome {cache::key $tree dur_maj3_1 $point [file join $scratch nokit]}] 0]
} -result {{{CACHE KIT} {PDK_ROOT is not set}} {CACHE KIT}}

test cache-4.6 {a garbled or empty point fails} -body {
    list [outcome {cache::key $tree dur_maj3_1 {wn 0.74 wp} $kit}] \
        [lindex [outcome {cache::key $tree dur_maj3_1 {} $kit}] 0] \
        [lindex [outcome {cache::key $tree dur_maj3_1 "wn \{0.74" $kit}] 0]
} -result {{{CACHE POINT} {not a point of variables: 'wn 0.74 wp'}} {CACHE POINT} {CACHE POINT}}

test cache-4.7 {a tool that is missing, fails or prints no version fails} -body {
    set keptTools $cache::tools
    set keptVersions $cache::versions
    set results {}
    try {
        foreach tools {
            {magic {{no_such_tool_here --version} {(\S+)}}}
            {magic {{sh -c {echo 8.3.629; exit 1}} {(\S+)}}}
            {magic {{sh -c {echo crashed}} {^(\d+(?:\.\d+)+)$}}}
        } {
            set cache::tools $tools
            set cache::versions {}
            lappend results [outcome {cache::key $tree dur_maj3_1 $point $kit}]
        }
    } finally {
        set cache::tools $keptTools
        set cache::versions $keptVersions
    }
    return $results
} -match glob -result {{{CACHE TOOL} {magic: no_such_tool_here is not on PATH}} {{CACHE TOOL} {magic: 'sh -c echo 8.3.629; exit 1' failed: *}} {{CACHE TOOL} {magic: no version in 'crashed'}}}

test cache-4.8 {the versions of the five tools are read} -body {
    lsort [dict keys [cache::versions]]
} -result {klayout klayout_python magic netgen ngspice}

# RECORDS

set store [file join $scratch store]
set record {variables {wn 0.74 wp 1.12 nf 1} figures {delay_ps 101.5 energy_fj {}} verdict {rejected {empty energy_fj at ss}}}

test cache-5.1 {a stored record is fetched unchanged} -body {
    cache::store $store $first $record
    expr {[cache::fetch $store $first] eq $record}
} -result 1

test cache-5.2 {a second store replaces the record} -body {
    cache::store $store $first {verdict accepted}
    cache::fetch $store $first
} -result {verdict accepted}

test cache-5.3 {an absent key or store fetches nothing} -body {
    list [cache::fetch $store [string repeat 0 64]] [cache::fetch [file join $scratch nostore] $first]
} -result {{} {}}

test cache-5.4 {a garbled record file fails} -body {
    set path [cache::store $store $first $record]
    set text [slurp $path]
    set results {}
    foreach broken [list \
        [string range $text 0 end-12] \
        [string range $text 0 [string first verdict $text]] \
        "key $first record \{a b\}" \
        [list key [string repeat 1 64] record $record complete 1] \
        [list key $first record {a b c} complete 1] \
        [list key $first record $record complete 0] \
        {}] {
        set chan [open $path w]
        puts -nonewline $chan $broken
        close $chan
        lappend results [lindex [outcome {cache::fetch $store $first}] 0]
    }
    return $results
} -result {{CACHE GARBLED} {CACHE GARBLED} {CACHE GARBLED} {CACHE GARBLED} {CACHE GARBLED} {CACHE GARBLED} {CACHE GARBLED}}

test cache-5.5 {a bad key or record is refused} -body {
    list [outcome {cache::store $store ../[string range $first 3 end] $record}] \
        [lindex [outcome {cache::fetch $store [string toupper $first]}] 0] \
        [lindex [outcome {cache::store $store $first {}}] 0] \
        [lindex [outcome {cache::store $store $first {a b c}}] 0]
} -match glob -result {{{CACHE KEY} {'../* is not a cache key}} {CACHE KEY} {CACHE RECORD} {CACHE RECORD}}

test cache-5.6 {no temporary file is left behind} -body {
    glob -nocomplain -directory $store *.tmp
} -result {}

file delete -force $scratch
cleanupTests
