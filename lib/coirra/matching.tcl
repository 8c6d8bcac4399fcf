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
        lassign [::coirra::results::pair_wiring $totals $pair $netlist] first second percent
        if {$worst eq "" || $percent > [dict get $worst percent]} {
            set worst [dict create percent $percent pair $pair values [list $first $second]]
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
