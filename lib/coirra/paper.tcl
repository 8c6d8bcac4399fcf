package require Tcl 8.6
package require coirra::budget
package require coirra::reference
package provide coirra::paper 0.1

namespace eval ::coirra::paper {
    namespace export conditions recompute compare implied
}

# Conditions printed with Tables 3 to 6 of the reference paper. Tables 1 and 2
# count offsets in LSB of a converter without charge sharing and are not recomputed.
proc ::coirra::paper::conditions {table} {
    set conditions [::coirra::budget::defaults]
    switch -- $table {
        3 {
            dict set conditions steps 10
            dict set conditions vos_late {0.055 0.055}
        }
        4 {
            dict set conditions vos_late {0.055 0.055}
        }
        5 - 6 {
            dict set conditions switch [expr {$table == 5 ? 10 : 6}]
            dict set conditions vos_early {0.008 0.008}
            dict set conditions vos_late {-0.007 -0.007}
            dict set conditions noise_early [expr {1e-3 / 3.0}]
            dict set conditions noise_late [expr {0.2e-3 / 3.0}]
        }
        default {
            error "table $table has no charge-sharing conditions to recompute"
        }
    }
    dict set conditions mode table
    return $conditions
}

proc ::coirra::paper::weights {rows} {
    set weights {}
    foreach row $rows {
        lappend weights [dict get $row weight]
    }
    return $weights
}

# The engine's figures for the printed weights of one table.
proc ::coirra::paper::recompute {table rows} {
    set conditions [conditions $table]
    if {[llength $rows] != [dict get $conditions steps] - 1} {
        error "table $table prints [llength $rows] rows, its conditions take [expr {[dict get $conditions steps] - 1}]"
    }
    ::coirra::budget::evaluate $conditions [weights $rows]
}

# A printed value matches when the recomputed one lies within half a unit of
# its last printed digit.
proc ::coirra::paper::matches {printed value} {
    set step [expr {10.0 ** -[::coirra::reference::decimals $printed]}]
    expr {abs($value - $printed) <= 0.5 * $step + 1e-9}
}

# Every printed er and tolerance of Tables 3 to 6 against the engine, one dict
# each: table, k, column, printed, value, match.
proc ::coirra::paper::compare {tables} {
    set results {}
    foreach table {3 4 5 6} {
        if {![dict exists $tables $table]} {
            error "table $table is missing from the reference tables"
        }
        set rows [dict get $tables $table rows]
        set figures [dict get [recompute $table $rows] rows]
        foreach row $rows figure $figures {
            foreach column {er tolerance} {
                set printed [dict get $row $column]
                if {$printed eq ""} {
                    continue
                }
                set value [dict get $figure $column]
                lappend results [dict create table $table k [dict get $row k] column $column \
                    printed $printed value $value match [matches $printed $value]]
            }
        }
    }
    return $results
}

# Integer weight sets of a one-comparator table that give every printed er and
# tolerance at printed precision. With the late comparator throughout, er(k) is
# the weight remaining at comparison k times the offset, and the tolerance is
# twice the weight remaining after k less the weight remaining at k, plus one.
proc ::coirra::paper::implied {table rows} {
    set conditions [conditions $table]
    if {[dict get $conditions switch] != 1} {
        error "table $table uses two comparators, weights are implied only for one"
    }
    set offset [::coirra::budget::magnitude [dict get $conditions vos_late]]
    set lsb [::coirra::budget::lsb $conditions]

    set candidates {}
    foreach row $rows {
        set printed [dict get $row er]
        set half [expr {0.5 * 10.0 ** -[::coirra::reference::decimals $printed]}]
        set low [expr {int(ceil(($printed - $half) / ($offset * $lsb) - 1e-9))}]
        set high [expr {int(floor(($printed + $half) / ($offset * $lsb) + 1e-9))}]
        set values {}
        for {set remaining $low} {$remaining <= $high} {incr remaining} {
            if {[matches $printed [expr {$remaining * $offset * $lsb}]]} {
                lappend values $remaining
            }
        }
        lappend candidates $values
    }

    # remaining weights, last comparison first; the last remaining weight is 0
    set partial {{}}
    for {set index [expr {[llength $rows] - 1}]} {$index >= 0} {incr index -1} {
        set tolerance [dict get [lindex $rows $index] tolerance]
        set grown {}
        foreach tail $partial {
            set next [expr {[llength $tail] > 0 ? [lindex $tail 0] : 0}]
            foreach remaining [lindex $candidates $index] {
                if {$remaining <= $next} {
                    continue
                }
                if {$tolerance ne "" && 2 * $next - $remaining + 1 != $tolerance} {
                    continue
                }
                lappend grown [linsert $tail 0 $remaining]
            }
        }
        set partial $grown
    }

    set sets {}
    foreach remainders $partial {
        set weights {}
        foreach this $remainders next [concat [lrange $remainders 1 end] 0] {
            lappend weights [expr {$this - $next}]
        }
        lappend sets $weights
    }
    return $sets
}
