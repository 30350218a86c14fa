package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer pareto.tcl]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message details]} {
        return [list [dict get $details -errorcode] $message]
    }
    return $message
}

# HELPERS

proc point {name delay energy area access args} {
    dict create name $name figures [dict create \
        delay_ps $delay energy_fj $energy area_um2 $area access $access {*}$args]
}

# Replaces one figure, or drops it when no value is given.
proc with {point figure args} {
    if {[llength $args]} {
        dict set point figures $figure [lindex $args 0]
    } else {
        dict unset point figures $figure
    }
    return $point
}

proc both {a b} {
    list [pareto::dominates $a $b] [pareto::dominates $b $a]
}

proc names {points} {
    lmap point $points {dict get $point name}
}

proc grow {points} {
    set archive {}
    foreach point $points {
        set archive [pareto::archive $archive $point]
    }
    return $archive
}

set base [point p0001 100 10 18 2]

# DOMINANCE IN ONE FIGURE

test pareto-1.1 {a lower delay dominates, in both orders} -body {
    list [both [with $base delay_ps 90] $base] [both $base [with $base delay_ps 90]]
} -result {{1 0} {0 1}}

test pareto-1.2 {a lower energy dominates, in both orders} -body {
    list [both [with $base energy_fj 9.5] $base] [both $base [with $base energy_fj 9.5]]
} -result {{1 0} {0 1}}

test pareto-1.3 {a lower area dominates, in both orders} -body {
    list [both [with $base area_um2 16.3] $base] [both $base [with $base area_um2 16.3]]
} -result {{1 0} {0 1}}

test pareto-1.4 {a higher access dominates, in both orders} -body {
    list [both [with $base access 3] $base] [both $base [with $base access 3]]
} -result {{1 0} {0 1}}

test pareto-1.5 {a difference just past equal still counts} -body {
    list [both [with $base delay_ps 99.999999] $base] [both $base [with $base access 2.000001]]
} -result {{1 0} {0 1}}

test pareto-1.6 {figures compare as numbers, not as text} -body {
    list [both [with $base delay_ps 9] [with $base delay_ps 10]] \
        [both [with $base area_um2 1e2] [with $base area_um2 99]]
} -result {{1 0} {0 1}}

test pareto-1.7 {figures outside the four are ignored} -body {
    both [with $base leakage_nw 5] [with $base leakage_nw 1]
} -result {0 0}

# DOMINANCE IN SEVERAL FIGURES

test pareto-2.1 {better in two figures and equal elsewhere dominates, in both orders} -body {
    set better [with [with $base delay_ps 80] area_um2 14]
    list [both $better $base] [both $base $better]
} -result {{1 0} {0 1}}

test pareto-2.2 {better in every figure dominates, in both orders} -body {
    set better [point p0002 80 8 14 3]
    list [both $better $base] [both $base $better]
} -result {{1 0} {0 1}}

test pareto-2.3 {better in one figure and worse in another is incomparable} -body {
    set faster [with [with $base delay_ps 80] energy_fj 12]
    set accessible [with [with $base access 3] area_um2 19]
    list [both $faster $base] [both $base $faster] [both $accessible $base] [both $base $accessible]
} -result {{0 0} {0 0} {0 0} {0 0}}

test pareto-2.4 {equal points do not dominate each other} -body {
    both $base [with $base name p0002]
} -result {0 0}

# BAD FIGURES

test pareto-3.1 {a missing figure fails, in both orders} -body {
    set short [with $base access]
    list [outcome {pareto::dominates $short $base}] [outcome {pareto::dominates $base $short}]
} -result {{{PARETO FIGURE} {p0001 has no figure access}} {{PARETO FIGURE} {p0001 has no figure access}}}

test pareto-3.2 {a missing figure fails even where an earlier figure decides} -body {
    set slow [with [with $base delay_ps 200] energy_fj]
    list [outcome {pareto::dominates $slow $base}] [outcome {pareto::dominates $base $slow}]
} -result {{{PARETO FIGURE} {p0001 has no figure energy_fj}} {{PARETO FIGURE} {p0001 has no figure energy_fj}}}

test pareto-3.3 {an empty figure fails, in both orders} -body {
    set empty [with $base delay_ps {}]
    list [outcome {pareto::dominates $empty $base}] [outcome {pareto::dominates $base $empty}]
} -result {{{PARETO FIGURE} {p0001: delay_ps is '', not a number}} {{PARETO FIGURE} {p0001: delay_ps is '', not a number}}}

test pareto-3.4 {text, NaN and infinity are not figures} -body {
    lmap value {fast NaN Inf 1e400} {
        lindex [outcome {pareto::dominates [with $base area_um2 $value] $base}] 0
    }
} -result {{PARETO FIGURE} {PARETO FIGURE} {PARETO FIGURE} {PARETO FIGURE}}

test pareto-3.5 {a point without figures, or with garbled figures, fails} -body {
    list [outcome {pareto::dominates {name p0009} $base}] \
        [outcome {pareto::dominates {name p0009 figures {delay_ps}} $base}]
} -result {{{PARETO POINT} {not a point with figures: 'name p0009'}} {{PARETO POINT} {p0009: figures are not a dict: 'delay_ps'}}}

# FRONT

# p2 and p3 trade delay for energy, p4 equals p3, p1 is dominated by p2 and
# p5 by p4 alone, and p6 is best in access only.
set points [list \
    [point p1 120 10 18 2] \
    [point p2 100 10 18 2] \
    [point p3 90 12 18 2] \
    [point p4 90 12 18 2] \
    [point p5 90 12 18.5 2] \
    [point p6 130 14 20 4]]

test pareto-4.1 {the front keeps undominated points in their given order} -body {
    names [pareto::front $points]
} -result {p2 p3 p4 p6}

test pareto-4.2 {the front does not depend on the order of the points} -body {
    names [pareto::front [lreverse $points]]
} -result {p6 p4 p3 p2}

test pareto-4.3 {a single point and no point} -body {
    list [names [pareto::front [list $base]]] [pareto::front {}]
} -result {p0001 {}}

test pareto-4.4 {a point with a missing or empty figure fails the front} -body {
    list [lindex [outcome {pareto::front [list $base [with $base energy_fj]]}] 0] \
        [lindex [outcome {pareto::front [list [with $base energy_fj {}]]}] 0]
} -result {{PARETO FIGURE} {PARETO FIGURE}}

# ARCHIVE

test pareto-5.1 {the archive equals the front in the order of arrival} -body {
    set orders [list $points [lreverse $points] \
        [lmap at {4 0 5 2 1 3} {lindex $points $at}] \
        [lmap at {1 5 3 0 4 2} {lindex $points $at}]]
    lmap order $orders {
        expr {[names [grow $order]] eq [names [pareto::front $order]]}
    }
} -result {1 1 1 1}

test pareto-5.2 {the archive holds the same members whatever the order} -body {
    list [lsort [names [grow $points]]] [lsort [names [grow [lreverse $points]]]] \
        [lsort [names [grow [lmap at {4 0 5 2 1 3} {lindex $points $at}]]]]
} -result {{p2 p3 p4 p6} {p2 p3 p4 p6} {p2 p3 p4 p6}}

test pareto-5.3 {a dominated arrival stays out and a dominating one removes members} -body {
    set archive [pareto::archive [list [lindex $points 1] [lindex $points 5]] [lindex $points 0]]
    set first [names $archive]
    set archive [pareto::archive $archive [point p7 80 9 18 2]]
    list $first [names $archive]
} -result {{p2 p6} {p6 p7}}

test pareto-5.4 {a point with a missing or empty figure fails, even into an empty archive} -body {
    list [lindex [outcome {pareto::archive {} [with $base access]}] 0] \
        [lindex [outcome {pareto::archive [list $base] [with $base access {}]}] 0]
} -result {{PARETO FIGURE} {PARETO FIGURE}}

# CHOICE

set product {delay_ps * energy_fj * area_um2}

test pareto-6.1 {the least rule value is chosen, first or last in the front} -body {
    set small [point small 90 10 18 2]
    set large [point large 100 10 18 5]
    list [dict get [pareto::choose [list $small $large] $product] name] \
        [dict get [pareto::choose [list $large $small] $product] name]
} -result {small small}

test pareto-6.2 {a tie in the rule goes to higher access, in both orders} -body {
    set narrow [point narrow 100 10 18 2]
    set open [point open 90 10 20 3]
    list [dict get [pareto::choose [list $narrow $open] $product] name] \
        [dict get [pareto::choose [list $open $narrow] $product] name]
} -result {open open}

test pareto-6.3 {a tie in rule and access goes to the first} -body {
    set one [point one 100 10 18 2]
    set two [point two 90 10 20 2]
    list [dict get [pareto::choose [list $one $two] $product] name] \
        [dict get [pareto::choose [list $two $one] $product] name]
} -result {one two}

test pareto-6.4 {a rule value just below a tie wins over higher access} -body {
    set lower [point lower 99.9999 10 18 2]
    set open [point open 90 10 20 3]
    list [dict get [pareto::choose [list $open $lower] $product] name] \
        [dict get [pareto::choose [list $lower $open] $product] name]
} -result {lower lower}

test pareto-6.5 {figures and numbers divide as doubles} -body {
    set three [point three 3 10 18 5]
    set two [point two 2 10 18 1]
    list [dict get [pareto::choose [list $three $two] {delay_ps / 2}] name] \
        [dict get [pareto::choose [list $three $two] {(1 / 2) * delay_ps}] name]
} -result {two two}

test pareto-6.6 {numbers, unary minus, powers and parentheses are allowed} -body {
    set a [point a 100 10 18 2]
    set b [point b 50 30 18 2]
    list [dict get [pareto::choose [list $a $b] {(delay_ps ** 2) * -1e-3 * -energy_fj + .5}] name] \
        [dict get [pareto::choose [list $a $b] {delay_ps * 08 - energy_fj * 09}] name]
} -result {b b}

test pareto-6.7 {a rule naming a figure the point lacks fails} -body {
    outcome {pareto::choose [list $base] {delay_ps * leakage_nw}}
} -result {{PARETO FIGURE} {p0001 has no figure leakage_nw}}

test pareto-6.8 {a rule with commands, variables, functions or comparisons fails} -body {
    set ::touched 0
    lmap rule {{[set ::touched 1]} {$delay_ps} {abs(delay_ps)} {delay_ps < 2} {delay_ps; exit}} {
        lindex [outcome {pareto::choose [list $base] $rule}] 0
    }
} -result {{PARETO RULE} {PARETO RULE} {PARETO FIGURE} {PARETO RULE} {PARETO RULE}}

test pareto-6.9 {nothing in an unsafe rule ran} -body {
    set ::touched
} -result 0

test pareto-6.10 {an empty front, an empty rule and a broken rule fail} -body {
    list [outcome {pareto::choose {} $product}] \
        [outcome {pareto::choose [list $base] { }}] \
        [lindex [outcome {pareto::choose [list $base] {delay_ps * * area_um2}}] 0] \
        [lindex [outcome {pareto::choose [list $base] {delay_ps / (access - 2)}}] 0]
} -result {{{PARETO EMPTY} {no point to choose from}} {{PARETO RULE} {choice rule is empty}} {PARETO RULE} {PARETO RULE}}

test pareto-6.11 {a member with a missing or empty access fails the choice} -body {
    list [lindex [outcome {pareto::choose [list $base [with $base access]] $product}] 0] \
        [lindex [outcome {pareto::choose [list [with $base access {}] $base] $product}] 0]
} -result {{PARETO FIGURE} {PARETO FIGURE}}

cleanupTests
