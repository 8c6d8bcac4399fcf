package require Tcl 8.6
package require coirra::results
package provide coirra::matching 0.1

namespace eval ::coirra::matching {
    namespace export wiring coupling
}

# Largest difference of wiring capacitance within pairs of matched nets, in
# percent of the pair's mean. pairs is a list of {net net}.
proc ::coirra::matching::wiring {netlist pairs} {
    if {[llength $pairs] == 0} {
        error "no pair of matched nets"
    }
    set totals [::coirra::results::net_capacitance $netlist]
    set worst ""
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "'$pair' is not a pair of nets"
        }
        set values {}
        foreach net $pair {
            if {![dict exists $totals $net]} {
                error "net $net has no wiring capacitance in $netlist"
            }
            lappend values [dict get $totals $net]
        }
        lassign $values first second
        set mean [expr {($first + $second) / 2.0}]
        if {$mean <= 0} {
            error "nets [join $pair { and }] have no wiring capacitance in $netlist"
        }
        set percent [expr {100.0 * abs($first - $second) / $mean}]
        if {$worst eq "" || $percent > [dict get $worst percent]} {
            set worst [dict create percent $percent pair $pair values $values]
        }
    }
    return $worst
}

# Difference of the coupling from one net to each of two others, in fF.
proc ::coirra::matching::coupling {netlist source nets} {
    if {[llength $nets] != 2} {
        error "coupling is compared between two nets, not '$nets'"
    }
    set values {}
    foreach net $nets {
        lappend values [::coirra::results::coupling $netlist $source $net]
    }
    lassign $values first second
    return [dict create difference [expr {abs($first - $second)}] values $values]
}
