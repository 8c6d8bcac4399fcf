package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::budget
package require coirra::search

proc conditions {args} {
    set conditions [::coirra::budget::defaults]
    foreach {name value} $args {
        dict set conditions $name $value
    }
    return $conditions
}

# Every weight set is formed in turn, totals from the least and weights from
# the first comparison, and judged by the budget itself. A branch is left
# only where -q(k), below er(k) - q(k) because er(k) is never negative,
# passes the limit or the least worst excess found so far. The first set of
# least worst excess is then the one of least total and smallest weights,
# and the first of those whose weights never rise is kept beside it.
namespace eval enumeration {
    # worst excesses closer than this are one worst excess
    variable tie 1e-9
    # pruning is looser than the comparison, so that rounding cuts no set
    variable slack 1e-6
    variable state
}

proc enumeration::unit {conditions} {
    expr {[dict get $conditions vref] * [::coirra::budget::lsb $conditions]}
}

proc enumeration::worst {result} {
    set worst ""
    foreach row [dict get $result rows] {
        set excess [dict get $row excess]
        if {$worst eq "" || $excess > $worst} {
            set worst $excess
        }
    }
    return $worst
}

# levels and levels needed depend on the total alone
proc enumeration::provides {conditions total} {
    set steps [dict get $conditions steps]
    set weights [concat [expr {$total - $steps + 2}] [lrepeat [expr {$steps - 2}] 1]]
    set result [::coirra::budget::evaluate $conditions $weights]
    expr {[dict get $result levels] - [dict get $result levels_needed]}
}

# least total whose levels suffice, "" where none does; the shortfall is linear in the total
proc enumeration::least {conditions} {
    set first [expr {[dict get $conditions steps] - 1}]
    set surplus [provides $conditions $first]
    if {$surplus >= 0} {
        return $first
    }
    set slope [expr {[provides $conditions [expr {$first + 1}]] - $surplus}]
    if {$slope <= 0} {
        return ""
    }
    set total [expr {$first + max(1, int(ceil(-$surplus / $slope)) - 2)}]
    while {[provides $conditions $total] < 0} {
        incr total
    }
    return $total
}

# largest suffix sum of a number of comparisons whose -q(k) stays within limit, one unit generous
proc enumeration::reach {conditions limit count high} {
    set unit [unit $conditions]
    set sums {}
    set top 0
    for {set index 0} {$index < $count} {incr index} {
        set top [expr {$limit == Inf ? $high : min($high, 2 * $top + 2 + int(floor($limit / $unit)))}]
        lappend sums $top
    }
    return $sums
}

proc enumeration::best {conditions {limit 0.5} {low ""} {high ""}} {
    variable state
    variable tie
    set steps [dict get $conditions steps]
    if {$low eq ""} {
        set low [expr {$steps - 1}]
    }
    if {$high eq ""} {
        set high [lindex [reach $conditions $limit [expr {$steps - 1}] Inf] end]
    }
    set state [dict create conditions $conditions limit $limit unit [unit $conditions] found "" falling "" \
        reach [reach $conditions $limit [expr {$steps - 1}] $high]]
    for {set total $low} {$total <= $high} {incr total} {
        if {[provides $conditions $total] >= 0} {
            visit {} $total [expr {$steps - 1}]
        }
    }
    dict with state {}
    if {$falling ne "" && [dict get $falling excess] <= [dict get $found excess] + $tie} {
        return $falling
    }
    return $found
}

proc enumeration::rises {weights} {
    foreach earlier [lrange $weights 0 end-1] later [lrange $weights 1 end] {
        if {$later > $earlier} {
            return 1
        }
    }
    return 0
}

proc enumeration::visit {weights remaining count} {
    variable state
    variable tie
    variable slack
    dict with state {}
    set bound [expr {$found eq "" ? $limit : min($limit, [dict get $found excess])}]
    if {$count == 1} {
        if {$unit * ($remaining - 1) > $bound + $slack} {
            return
        }
        lappend weights $remaining
        set worst [worst [::coirra::budget::evaluate $conditions $weights]]
        set candidate [dict create weights $weights excess $worst total [tcl::mathop::+ {*}$weights]]
        if {$worst <= $limit && ($found eq "" || $worst < [dict get $found excess] - $tie)} {
            dict set state found $candidate
        }
        if {$worst <= $limit && ![rises $weights] && ($falling eq "" || $worst < [dict get $falling excess] - $tie)} {
            dict set state falling $candidate
        }
        return
    }
    for {set weight [expr {max(1, $remaining - [lindex $reach $count-2])}]} {$weight <= $remaining - $count + 1} {incr weight} {
        set later [expr {$remaining - $weight}]
        if {$unit * ($remaining - 2 * $later - 1) > $bound + $slack} {
            break
        }
        visit [concat $weights $weight] $later [expr {$count - 1}]
        set found [dict get $state found]
        set bound [expr {$found eq "" ? $limit : min($limit, [dict get $found excess])}]
    }
}

proc outcome {found} {
    if {$found eq ""} {
        return none
    }
    format "weights %s excess %.6f total %d" [join [dict get $found weights] ,] [dict get $found excess] [dict get $found total]
}

# the enumeration against hand calculations
test enumeration-hand-tie {3 bits, 4 steps, no offset: 2,1,1 and 1,2,1 both reach 0 LSB, and 2,1,1 is taken because it does not rise} -body {
    outcome [enumeration::best [conditions bits 3 steps 4 cs 4]]
} -result {weights 2,1,1 excess 0.000000 total 4}

test enumeration-hand-total {1 bit, 4 steps, early +-2 V at k = 1: 1,1,2 at 4 units and 2,2,2 at 6 units both reach 0.5 LSB, no set of 4 or 5 units that does not rise does, and 2,2,2 is taken} -body {
    outcome [enumeration::best [conditions bits 1 steps 4 cs 2 switch 2 vos_early {-2 2}]]
} -result {weights 2,2,2 excess 0.500000 total 6}

test enumeration-hand-levels {4 bits, 4 steps, 50 mV late: the last two weights sum to 3 at most within 0.5 LSB, the levels need 9} -body {
    outcome [enumeration::best [conditions bits 4 steps 4 cs 8 vos_late {-0.05 0.05}]]
} -result none

test enumeration-hand-least {4 bits, 4 steps, 50 mV late: 2 T + 2 >= 16 + 2 (8 + T) x 0.05 + 2 first at T = 9} -body {
    enumeration::least [conditions bits 4 steps 4 cs 8 vos_late {-0.05 0.05}]
} -result 9

# least worst excess, compared with the enumeration
set cases {
    one-comparator {one comparator, +-50 mV, 5 bits} 0.5
        {bits 5 steps 6 cs 16 vos_late {-0.05 0.05}}
    one-comparator-steps {one comparator, +-100 mV, 4 bits in 6 steps} 0.5
        {bits 4 steps 6 cs 8 vos_late {-0.1 0.1}}
    no-offset-tie {no offset, 3 bits, sets of equal excess} 0.5
        {bits 3 steps 4 cs 4}
    no-offset {no offset, 5 bits} 0.5
        {bits 5 steps 6 cs 16}
    switch-2 {both comparators, s = 2} 0.5
        {bits 4 steps 6 cs 8 switch 2 vos_early {-0.1 0.1} vos_late {-0.03 0.03}}
    switch-3 {both comparators, s = 3} 0.5
        {bits 5 steps 6 cs 16 switch 3 vos_early {-0.1 0.1} vos_late {-0.03 0.03}}
    switch-last {both comparators, s = M} 0.5
        {bits 4 steps 6 cs 8 switch 6 vos_early {-0.02 0.02} vos_late {-0.01 0.01}}
    switch-last-none {both comparators, s = M, no set within 0.5 LSB} 0.5
        {bits 4 steps 6 cs 8 switch 6 vos_early {-0.1 0.1} vos_late {-0.03 0.03}}
    late-low-larger {late range -60 to +20 mV} 0.5
        {bits 5 steps 6 cs 16 vos_late {-0.06 0.02}}
    late-high-larger {late range -20 to +60 mV} 0.5
        {bits 5 steps 6 cs 16 vos_late {-0.02 0.06}}
    late-positive {late range +20 to +80 mV} 0.5
        {bits 4 steps 5 cs 8 vos_late {0.02 0.08}}
    early-low-larger {early range -200 to +50 mV, s = 3} 0.5
        {bits 4 steps 6 cs 8 switch 3 vos_early {-0.2 0.05} vos_late {-0.02 0.03}}
    early-high-larger {early range -50 to +200 mV, s = 3} 0.5
        {bits 4 steps 6 cs 8 switch 3 vos_early {-0.05 0.2} vos_late {-0.03 0.02}}
    early-negative {early range -200 to -50 mV, s = 4, every set of the best margin rises} 0.5
        {bits 4 steps 6 cs 8 switch 4 vos_early {-0.2 -0.05} vos_late {-0.03 0.02}}
    early-fixed-noise {early offset +120 mV with 10 mV noise, s = 3} 0.5
        {bits 4 steps 6 cs 8 switch 3 vos_early {0.12 0.12} noise_early 0.01 vos_late {-0.02 0.02}}
    early-fixed-noise-2 {early offset -100 mV with 20 mV noise, s = 2} 0.5
        {bits 5 steps 6 cs 16 switch 2 vos_early {-0.1 -0.1} noise_early 0.02 vos_late {-0.01 0.03}}
    parasitic {Cp of 2.5 units, one comparator} 0.5
        {bits 5 steps 6 cs 16 cp 2.5 vos_late {-0.05 0.05}}
    parasitic-switch {Cp of 2.5 units, s = 3} 0.5
        {bits 4 steps 6 cs 8 cp 2.5 switch 3 vos_early {-0.1 0.1} vos_late {-0.03 0.03}}
    unit-below-lsb {a unit of 0.7 LSB} 0.5
        {bits 4 steps 6 cs 8 vref 0.7 vos_late {-0.05 0.05}}
    unit-below-lsb-switch {a unit of 0.7 LSB, s = 2} 0.5
        {bits 3 steps 5 cs 4 vref 0.7 switch 2 vos_early {-0.1 0.1} vos_late {-0.03 0.03}}
    unit-above-lsb {a unit of 2 LSB} 0.5
        {bits 5 steps 5 cs 8 vos_late {-0.01 0.01}}
    unit-above-lsb-switch {a unit of 2 LSB, s = 3} 0.5
        {bits 4 steps 5 cs 4 switch 3 vos_early {-0.05 0.05} vos_late {-0.01 0.01}}
    cs-not-power {Cs of 6 units} 0.5
        {bits 4 steps 6 cs 6 vos_late {-0.05 0.05}}
    cs-large {Cs of 20 units} 0.5
        {bits 4 steps 6 cs 20 vos_late {-0.05 0.05}}
    limit-2 {within 2 LSB} 2
        {bits 4 steps 5 cs 8 vos_late {-0.05 0.05}}
    bits-2-steps {2 bits in 6 steps} 0.5
        {bits 2 steps 6 cs 2 vos_late {-0.05 0.05}}
    bits-1 {1 bit in 3 steps, s = 2} 0.5
        {bits 1 steps 3 cs 1 switch 2 vos_early {-0.2 0.2} vos_late {-0.05 0.05}}
    tie-first-worst {the worst excess at k = 1, later comparisons with room: 1,1,2 before 1,2,1, and 2,2,2 of a larger total before both} 0.5
        {bits 1 steps 4 cs 2 switch 2 vos_early {-2 2}}
    tie-first-worst-limit {the same within 1 LSB at 3 bits} 1
        {bits 3 steps 4 cs 4 switch 2 vos_early {-1 1}}
    unit-tenth {a unit of 0.1 LSB, the worst excess 0.5 LSB exactly} 0.5
        {bits 4 steps 5 cs 80}
    unit-tenth-tie {a unit of 0.1 LSB, 5 bits, sets of excess 0.5 LSB exactly} 0.5
        {bits 5 steps 6 cs 160}
    unit-count {a unit of 1/42 LSB: 21 units reach 0.5 LSB exactly, though 0.5 / unit falls below 21} 0.5
        {bits 6 steps 7 cs 739.2 vref 0.55}
    unit-limit {a unit of 0.3 LSB within 0.3 LSB} 0.3
        {bits 1 steps 3 cs 1 vref 0.3}
    unit-limit-tie {a unit of 0.3 LSB within 0.3 LSB, 2 bits} 0.3
        {bits 2 steps 4 cs 2 vref 0.3}
}
foreach {name description limit options} $cases {
    set conditions [conditions {*}$options]
    test exhaustive-$name $description -body {
        outcome [::coirra::search::best $conditions $limit]
    } -result [outcome [enumeration::best $conditions $limit]]
}

# no set within 0.5 LSB: the least worst excess over the totals nearest states
set unmet {
    late-large {one comparator, +-200 mV} {bits 4 steps 5 cs 8 vos_late {-0.2 0.2}}
    late-least {one comparator, +-300 mV, the least total above the bound} {bits 3 steps 4 cs 4 vos_late {-0.3 0.3}}
    few-steps {one comparator, 4 bits in 4 steps} {bits 4 steps 4 cs 8 vos_late {-0.05 0.05}}
    switch-last {s = M, +-300 mV early} {bits 3 steps 5 cs 4 switch 5 vos_early {-0.3 0.3}}
}
foreach {name description options} $unmet {
    set conditions [conditions {*}$options]
    test nearest-$name-none "$description: no set within 0.5 LSB" -body {
        outcome [::coirra::search::best $conditions]
    } -result [outcome [enumeration::best $conditions]]

    set nearest [::coirra::search::nearest $conditions]
    test nearest-$name-least "$description: the least total whose levels suffice" -body {
        dict get $nearest least
    } -result [enumeration::least $conditions]

    test nearest-$name "$description: least worst excess over the stated totals" -body {
        outcome $nearest
    } -result [outcome [enumeration::best $conditions Inf [dict get $nearest least] [dict get $nearest cap]]]
}

# Cs + Cp below one unit: the levels suffice at small totals, though each unit
# of weight adds more to 2 Dos than to the levels
set conditions [conditions bits 1 steps 3 cs 0.001 vref 0.1 vos_late {-0.1001 0.1001}]
set nearest [::coirra::search::nearest $conditions]
test nearest-small-base-least {Cs of 0.001 units, the least total whose levels suffice} -body {
    if {$nearest eq ""} {
        return none
    }
    dict get $nearest least
} -result [enumeration::least $conditions]

test nearest-small-base {Cs of 0.001 units, least worst excess over the stated totals} -body {
    outcome $nearest
} -result [outcome [enumeration::best $conditions Inf 2 [expr {$nearest eq "" ? 3 : [dict get $nearest cap]}]]]

test nearest-levels-never {one comparator, +-1.2 V against a unit of 1 LSB: no total provides the levels} -body {
    set conditions [conditions bits 3 steps 4 cs 4 vos_late {-1.2 1.2}]
    list [::coirra::search::nearest $conditions] [enumeration::least $conditions]
} -result {{} {}}

cleanupTests
