package require Tcl 8.6
package require coirra::budget
package provide coirra::search 0.1

namespace eval ::coirra::search {
    namespace export best least_total
    # values closer than this are taken as equal, so that ties break the same way on every machine
    variable tie 1e-12
    # stands for the maximum over no step
    variable floor -1e300
}

proc ::coirra::search::prepare {conditions} {
    dict with conditions {}
    set lsb [::coirra::budget::lsb $conditions]
    set early {}
    foreach offset $vos_early {
        lappend early [expr {$offset - 3.0 * $noise_early}] [expr {$offset + 3.0 * $noise_early}]
    }
    dict create steps $steps switch $switch bits $bits lsb $lsb \
        unit [expr {$vref * $lsb}] base [expr {$cs + $cp}] \
        late [expr {[::coirra::budget::magnitude $vos_late] * $lsb}] \
        early $early vos_late $vos_late
}

# least total of weights whose levels cover 2^N + 2 Dos + 2
proc ::coirra::search::least_total {prepared} {
    dict with prepared {}
    set slope [expr {2.0 * $unit - 2.0 * $late}]
    if {$slope <= 0} {
        return ""
    }
    set total [expr {max($steps - 1, int(ceil((2.0 ** $bits + 2.0 * $base * $late - 2.0 * $unit + 2.0) / $slope)) - 1)}]
    while {![provides $prepared $total]} {
        incr total
    }
    while {$total > $steps - 1 && [provides $prepared [expr {$total - 1}]]} {
        incr total -1
    }
    return $total
}

proc ::coirra::search::provides {prepared total} {
    dict with prepared {}
    set dos [expr {($base + $total) * $late}]
    expr {$unit * (2 * $total + 2) >= 2.0 ** $bits + 2.0 * $dos + 2.0}
}

# er of the early comparisons with R = low to high units still to come, out
# of a total. Each corner of the offset box gives |c - a R|, so the corners
# are written once into one expression for every R.
proc ::coirra::search::early_errors {prepared low high total} {
    set last [expr {[dict get $prepared base] + $total}]
    set terms {}
    foreach early [dict get $prepared early] {
        foreach late [dict get $prepared vos_late] {
            set constant [expr {$last * $early - $last * $late}]
            lappend terms [format {abs(%.17g - %.17g * $sum)} $constant $early]
        }
    }
    set corners "max([join $terms ,]) * [format %.17g [dict get $prepared lsb]]"
    set errors {}
    for {set sum $low} {$sum <= $high} {incr sum} {
        lappend errors [expr $corners]
    }
    return $errors
}

# One comparison of the backward search. next holds, for every suffix sum R'
# of the later comparisons, the least worst excess over them ("" where none
# is within the limit). For every R from low to high the weight R - R' is
# chosen that gives the least worst excess here and later. errors holds er
# for R = low to high. The excess here, er - unit x (2 R' - R + 1), falls
# with R', so only the R' whose later worst excess is below that of every
# larger R' can be best. They are kept on a stack and bisected.
proc ::coirra::search::step {next errors low high unit limit} {
    variable tie
    set values [lrepeat [expr {$high + 1}] {}]
    set choices $values
    set stack_sums {}
    set stack_values {}
    set pushed 0
    set size [llength $next]
    for {set sum $low} {$sum <= $high} {incr sum} {
        while {$pushed < $sum && $pushed < $size} {
            set value [lindex $next $pushed]
            if {$value ne ""} {
                while {[llength $stack_values] > 0 && [lindex $stack_values end] >= $value - $tie} {
                    set stack_values [lreplace $stack_values end end]
                    set stack_sums [lreplace $stack_sums end end]
                }
                lappend stack_sums $pushed
                lappend stack_values $value
            }
            incr pushed
        }
        set count [llength $stack_sums]
        if {$count == 0} {
            continue
        }
        set offset [expr {[lindex $errors $sum-$low] + $unit * ($sum - 1)}]

        # first entry whose later excess is at least the excess here
        set first 0
        set last $count
        while {$first < $last} {
            set middle [expr {($first + $last) / 2}]
            if {[lindex $stack_values $middle] >= $offset - 2.0 * $unit * [lindex $stack_sums $middle]} {
                set last $middle
            } else {
                set first [expr {$middle + 1}]
            }
        }
        set best ""
        foreach index [list [expr {$first - 1}] $first] {
            if {$index < 0 || $index >= $count} {
                continue
            }
            set later [lindex $stack_sums $index]
            set value [expr {max($offset - 2.0 * $unit * $later, [lindex $stack_values $index])}]
            if {$best eq "" || $value <= $best + $tie} {
                set best $value
                set choice $later
            }
        }
        if {$best <= $limit} {
            lset values $sum $best
            lset choices $sum $choice
        }
    }
    list $values $choices
}

# less than found by more than a tie, or found is ""
proc ::coirra::search::better {value found} {
    variable tie
    expr {$found eq "" || $value < $found - $tie}
}

proc ::coirra::search::largest {values} {
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $values $index] ne ""} {
            return $index
        }
    }
    return ""
}

# the largest R at which a comparison can keep its excess within limit, given the largest R' after it
proc ::coirra::search::reach {later unit limit {cap ""}} {
    if {$limit == Inf} {
        return $cap
    }
    set high [expr {2 * $later + 1 + int(floor($limit / $unit))}]
    expr {$cap eq "" ? $high : min($high, $cap)}
}

# The weight set of least worst excess er(k) - q(k) among the sets whose
# levels suffice, with every excess at most limit. Of equal sets the one of
# least total is taken, and then at each comparison from the first the
# smallest weight. Returns a dict of weights, excess and total, or "" where
# no set is within the limit. cap, where given, bounds the total.
proc ::coirra::search::best {conditions {limit 0.5} {cap ""}} {
    variable floor
    set prepared [prepare $conditions]
    dict with prepared {}
    set least [least_total $prepared]
    if {$least eq ""} {
        return ""
    }

    # late comparisons, whose er does not depend on the total
    set next [list $floor]
    set choices [dict create]
    set bottom [expr {max($switch, 2)}]
    for {set k [expr {$steps - 1}]} {$k >= $bottom} {incr k -1} {
        set low [expr {$steps - $k}]
        set high [reach [largest $next] $unit $limit [expr {$cap eq "" ? "" : $cap - ($k - 1)}]]
        set errors {}
        for {set sum $low} {$sum <= $high} {incr sum} {
            lappend errors [expr {$sum * $late}]
        }
        lassign [step $next $errors $low $high $unit $limit] next chosen
        dict set choices $k $chosen
        if {[largest $next] eq ""} {
            return ""
        }
    }
    set late_values $next

    # highest total the limit allows
    set top [largest $late_values]
    for {set k [expr {$bottom - 1}]} {$k >= 1} {incr k -1} {
        set top [reach $top $unit $limit $cap]
    }
    if {$top < $least} {
        return ""
    }

    if {$switch <= 2} {
        # the first comparison for every total at once
        set errors {}
        for {set total $least} {$total <= $top} {incr total} {
            if {$switch == 1} {
                lappend errors [expr {$total * $late}]
            } else {
                lappend errors {*}[early_errors $prepared $total $total $total]
            }
        }
        lassign [step $late_values $errors $least $top $unit $limit] values chosen
        dict set choices 1 $chosen
        set found ""
        for {set total $least} {$total <= $top} {incr total} {
            set value [lindex $values $total]
            if {$value ne "" && [better $value $found]} {
                set found $value
                set best_total $total
                set best_choices $choices
            }
        }
    } else {
        # early comparisons depend on the total, so each total is searched on its own
        set found ""
        for {set total $least} {$total <= $top} {incr total} {
            set bound [expr {$found eq "" ? $limit : min($limit, $found)}]
            set next $late_values
            set trial $choices
            set reached 1
            for {set k [expr {$switch - 1}]} {$k >= 1} {incr k -1} {
                if {$k == 1} {
                    set low $total
                    set high $total
                } else {
                    set low [expr {$steps - $k}]
                    set high [reach [largest $next] $unit $bound [expr {$total - ($k - 1)}]]
                }
                set errors [early_errors $prepared $low $high $total]
                lassign [step $next $errors $low $high $unit $bound] next chosen
                dict set trial $k $chosen
                if {[largest $next] eq ""} {
                    set reached 0
                    break
                }
            }
            if {!$reached} {
                continue
            }
            set value [lindex $next $total]
            if {[better $value $found]} {
                set found $value
                set best_total $total
                set best_choices $trial
            }
        }
    }
    if {$found eq ""} {
        return ""
    }

    # weights from the first comparison on
    set weights {}
    set sum $best_total
    for {set k 1} {$k < $steps} {incr k} {
        set later [lindex [dict get $best_choices $k] $sum]
        lappend weights [expr {$sum - $later}]
        set sum $later
    }
    dict create weights $weights excess $found total $best_total
}

# the smallest total that some set beyond it could need, where every step keeps its excess within limit
proc ::coirra::search::total_bound {conditions limit} {
    set prepared [prepare $conditions]
    set unit [dict get $prepared unit]
    set top 0
    for {set k [expr {[dict get $prepared steps] - 1}]} {$k >= 1} {incr k -1} {
        set top [reach $top $unit $limit]
    }
    return $top
}

# For a set that no weight set meets: the least worst excess over every set
# whose levels suffice and whose total is at most the largest that could
# keep every excess within 0.5 LSB (or the least total, where that is larger).
proc ::coirra::search::nearest {conditions} {
    set least [least_total [prepare $conditions]]
    if {$least eq ""} {
        return ""
    }
    set cap [expr {max($least, [total_bound $conditions 0.5])}]
    set found [best $conditions Inf $cap]
    if {$found ne ""} {
        dict set found least $least
        dict set found cap $cap
    }
    return $found
}

# the best margin at every switch-over step, "" where no set meets the budget
proc ::coirra::search::map {conditions} {
    set lines {}
    for {set switch 1} {$switch <= [dict get $conditions steps]} {incr switch} {
        dict set conditions switch $switch
        lappend lines $switch [best $conditions]
    }
    return $lines
}

# The switch-over rule of section 3.2 of the reference paper: binary weights
# with the weight equal to the tolerance needed repeated, and the late
# comparator from the comparison after the first of the two. The least
# repeated weight that meets the budget is taken. Returns a dict of weights,
# switch and result, or, where none meets it, of the repeated weight whose
# worst excess is least, with found 0.
proc ::coirra::search::rule {conditions} {
    dict with conditions {}
    if {$steps != $bits + 1} {
        error "the switch-over rule repeats one binary weight, so it takes --steps [expr {$bits + 1}] for --bits $bits"
    }
    if {$bits < 2} {
        error "the switch-over rule needs --bits of at least 2"
    }
    set nearest ""
    for {set power 0} {$power <= $bits - 2} {incr power} {
        set repeated [expr {2 ** $power}]
        set weights {}
        for {set bit [expr {$bits - 2}]} {$bit >= 0} {incr bit -1} {
            lappend weights [expr {2 ** $bit}]
            if {$bit == $power} {
                lappend weights $repeated
                set switch [llength $weights]
            }
        }
        dict set conditions switch $switch
        set result [::coirra::budget::evaluate $conditions $weights]
        set found [dict create weights $weights switch $switch result $result found 1]
        if {[::coirra::budget::accepted $result]} {
            return $found
        }
        if {$nearest eq "" || [dict get $result margin] > [dict get $nearest result margin]} {
            set nearest $found
        }
    }
    dict set nearest found 0
    return $nearest
}
