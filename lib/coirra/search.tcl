package require Tcl 8.6
package require coirra::budget
package provide coirra::search 0.1

namespace eval ::coirra::search {
    namespace export best least_total
    # values closer than this are taken as equal, so that ties break the same way on every machine
    variable tie 1e-12
    # stands for the maximum over no step
    variable floor -1e300
    # most suffix sums or totals weighed at one comparison
    variable sums 1048576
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
        magnitude [::coirra::budget::magnitude $vos_late] \
        early $early vos_late $vos_late conditions $conditions
}

# least total of weights whose levels cover 2^N + 2 Dos + 2
proc ::coirra::search::least_total {prepared} {
    dict with prepared {}
    set slope [expr {2.0 * $unit - 2.0 * $late}]
    if {$slope <= 0} {
        # where Cs + Cp is below one unit the levels can still suffice, at the smallest totals only
        return [expr {[provides $prepared [expr {$steps - 1}]] ? $steps - 1 : ""}]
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
    set levels [::coirra::budget::levels [dict get $prepared conditions] $total]
    expr {[dict get $levels levels] >= [dict get $levels levels_needed]}
}

# er of the early comparisons with R = low to high units still to come, out
# of a total. The corners of the offset box are written once into one
# expression for every R, in the order of the budget's own sums.
proc ::coirra::search::early_errors {prepared low high total} {
    set last [expr {[dict get $prepared base] + $total}]
    set terms {}
    foreach early [dict get $prepared early] {
        foreach late [dict get $prepared vos_late] {
            lappend terms [format {abs((%.17g - $sum) * %.17g + %.17g)} $last $early [expr {-$last * $late}]]
        }
    }
    set corners "max([join $terms ,]) * [format %.17g [dict get $prepared lsb]]"
    set errors {}
    for {set sum $low} {$sum <= $high} {incr sum} {
        lappend errors [expr $corners]
    }
    return $errors
}

# One comparison of the backward search. A table is a list of its lowest
# suffix sum and of one entry for every sum from there on. next holds, for
# every suffix sum R' of the later comparisons, the least worst excess over
# them ("" where none is within the limit). For every R from low to high the
# table holds the least worst excess here and later over every weight R - R'
# with R' from from up. errors holds er for R = low to high. The excess here,
# er - unit x (2 R' - R + 1), falls with R', so only the R' whose later worst
# excess is below that of every larger R' can be best. They are kept on a
# stack and bisected. Returns the table of R = low to high.
proc ::coirra::search::step {next errors low high unit limit {from 0}} {
    variable tie
    lassign $next next_low next_values
    set values [lrepeat [expr {$high - $low + 1}] {}]
    set stack_sums {}
    set stack_values {}
    set pushed [expr {max($from, $next_low)}]
    set size [expr {$next_low + [llength $next_values]}]
    for {set sum $low} {$sum <= $high} {incr sum} {
        while {$pushed < $sum && $pushed < $size} {
            set value [lindex $next_values $pushed-$next_low]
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
        # er - q as the budget forms it, so that a set exactly at the limit is judged alike
        set error [lindex $errors $sum-$low]

        # first entry whose later excess is at least the excess here
        set first 0
        set last $count
        while {$first < $last} {
            set middle [expr {($first + $last) / 2}]
            if {[lindex $stack_values $middle] >= $error - $unit * (2 * [lindex $stack_sums $middle] - $sum + 1)} {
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
            set value [expr {max($error - $unit * (2 * $later - $sum + 1), [lindex $stack_values $index])}]
            if {$best eq "" || $value < $best} {
                set best $value
            }
        }
        if {$best <= $limit} {
            lset values $sum-$low $best
        }
    }
    list $low $values
}

# One comparison of the backward pass over sets whose weights do not rise.
# next holds, for every suffix sum R' of the later comparisons, the least
# first weight of a set after them that does not rise and keeps every excess
# within bound ("" where none does). R' can follow R where R - R' is at least
# that weight, and the excess here falls as R' grows, so the largest R' that
# can follow gives the least weight here. Returns the table of R = low to high.
proc ::coirra::search::falling {next errors low high unit bound} {
    lassign $next next_low next_values

    # R + weight, the least R that each R' can follow
    set starts {}
    set later $next_low
    foreach weight $next_values {
        if {$weight ne ""} {
            lappend starts [list [expr {$later + $weight}] $later]
        }
        incr later
    }
    set starts [lsort -integer -index 0 $starts]

    set count [llength $starts]
    set index 0
    set largest -1
    set values {}
    for {set sum $low} {$sum <= $high} {incr sum} {
        while {$index < $count && [lindex $starts $index 0] <= $sum} {
            set largest [expr {max($largest, [lindex $starts $index 1])}]
            incr index
        }
        # er - q as the budget forms it, as in the read-out
        if {$largest >= 0 && [lindex $errors $sum-$low] - $unit * (2 * $largest - $sum + 1) <= $bound} {
            lappend values [expr {$sum - $largest}]
        } else {
            lappend values {}
        }
    }
    list $low $values
}

proc ::coirra::search::late_error {prepared sum} {
    expr {$sum * [dict get $prepared magnitude] * [dict get $prepared lsb]}
}

# less than found by more than a tie, or found is ""
proc ::coirra::search::better {value found} {
    variable tie
    expr {$found eq "" || $value < $found - $tie}
}

# the entry of a table at a suffix sum, "" outside it
proc ::coirra::search::entry {table sum} {
    lassign $table low values
    if {$sum < $low} {
        return ""
    }
    lindex $values $sum-$low
}

# the largest suffix sum with a value, "" where none has
proc ::coirra::search::largest {table} {
    lassign $table low values
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $values $index] ne ""} {
            return [expr {$low + $index}]
        }
    }
    return ""
}

# the most units by which R may pass 2 R' + 1 with the excess within limit;
# the budget forms unit x count, which can stay within limit where limit / unit
# falls just below count
proc ::coirra::search::units {unit limit} {
    set count [expr {int(floor($limit / $unit))}]
    while {$unit * ($count + 1) <= $limit} {
        incr count
    }
    return $count
}

# the largest R at which a comparison can keep its excess within limit, given the largest R' after it
proc ::coirra::search::reach {later unit limit {cap ""}} {
    if {$limit == Inf} {
        return $cap
    }
    set high [expr {2 * $later + 1 + [units $unit $limit]}]
    expr {$cap eq "" ? $high : min($high, $cap)}
}

# the least R' after a comparison at R that can keep its excess within limit
proc ::coirra::search::floor_after {sum unit limit} {
    if {$limit == Inf} {
        return 0
    }
    expr {max(0, ($sum - 1 - [units $unit $limit] + 1) / 2)}
}

# The early comparisons of one total, from the tables of the late ones, each
# made by pass: step (least worst excess) or falling (sets that do not rise).
# Returns the tables with those of comparisons 1 to s - 1 added, or "" where
# a comparison has no entry within bound.
proc ::coirra::search::early_tables {prepared total next tables bound pass} {
    dict with prepared {}
    set lowest [dict create 1 $total]
    for {set k 2} {$k <= $switch} {incr k} {
        dict set lowest $k [expr {max($steps - $k, [floor_after [dict get $lowest [expr {$k - 1}]] $unit $bound])}]
    }
    for {set k [expr {$switch - 1}]} {$k >= 1} {incr k -1} {
        set low [dict get $lowest $k]
        if {$k == 1} {
            set high $total
        } else {
            set high [reach [largest $next] $unit $bound [expr {$total - ($k - 1)}]]
        }
        if {$high < $low} {
            return ""
        }
        set errors [early_errors $prepared $low $high $total]
        if {$pass eq "step"} {
            set next [step $next $errors $low $high $unit $bound [dict get $lowest [expr {$k + 1}]]]
        } else {
            set next [falling $next $errors $low $high $unit $bound]
        }
        dict set tables $k $next
        if {[largest $next] eq ""} {
            return ""
        }
    }
    return $tables
}

# The weight set of least worst excess er(k) - q(k) among the sets whose
# levels suffice, with every excess at most limit. Of sets whose worst excess
# is the same to within tie, those whose weights never rise from one
# comparison to the next are taken first. Among them, or among all where none
# of them has that worst excess, the one of least total is taken, and then at
# each comparison from the first the smallest weight. Returns a dict of
# weights, excess and total, or "" where no set is within the limit. cap,
# where given, bounds the total.
proc ::coirra::search::best {conditions {limit 0.5} {cap ""}} {
    variable floor
    variable tie
    variable sums
    set prepared [prepare $conditions]
    dict with prepared {}
    set least [least_total $prepared]
    if {$least eq ""} {
        return ""
    }

    # late comparisons, whose er does not depend on the total
    set next [list 0 [list $floor]]
    set tables [dict create]
    set late_errors [dict create]
    set bottom [expr {max($switch, 2)}]
    for {set k [expr {$steps - 1}]} {$k >= $bottom} {incr k -1} {
        set low [expr {$steps - $k}]
        set high [reach [largest $next] $unit $limit [expr {$cap eq "" ? "" : $cap - ($k - 1)}]]
        if {$high - $low >= $sums} {
            error "the search would weigh [expr {$high - $low + 1}] suffix sums at comparison $k, more than the $sums it takes"
        }
        set errors {}
        for {set sum $low} {$sum <= $high} {incr sum} {
            lappend errors [late_error $prepared $sum]
        }
        set next [step $next $errors $low $high $unit $limit]
        dict set tables $k $next
        dict set late_errors $k $errors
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
    if {$top - $least >= $sums} {
        error "the search would weigh [expr {$top - $least + 1}] totals, more than the $sums it takes"
    }

    if {$switch <= 2} {
        # the first comparison for every total at once
        set first_errors {}
        for {set total $least} {$total <= $top} {incr total} {
            if {$switch == 1} {
                lappend first_errors [late_error $prepared $total]
            } else {
                lappend first_errors {*}[early_errors $prepared $total $total $total]
            }
        }
        set values [step $late_values $first_errors $least $top $unit $limit]
        dict set tables 1 $values
        set found ""
        for {set total $least} {$total <= $top} {incr total} {
            set value [entry $values $total]
            if {$value ne "" && [better $value $found] && [provides $prepared $total]} {
                set found $value
                set best_total $total
                set best_tables $tables
            }
        }
    } else {
        # Early comparisons depend on the total, so each total is searched on
        # its own, over the suffix sums that the comparisons before can use.
        # The bound stays a tie above the least found, so that every total
        # within a tie of it keeps its worst excess.
        set found ""
        set reached_values [dict create]
        for {set total $least} {$total <= $top} {incr total} {
            if {![provides $prepared $total]} {
                continue
            }
            set bound [expr {$found eq "" ? $limit : min($limit, $found + $tie)}]
            set trial [early_tables $prepared $total $late_values $tables $bound step]
            if {$trial eq ""} {
                continue
            }
            set value [entry [dict get $trial 1] $total]
            dict set reached_values $total $value
            if {[better $value $found]} {
                set found $value
                set best_total $total
                set best_tables $trial
            }
        }
    }
    if {$found eq ""} {
        return ""
    }
    set bound [expr {min($found + $tie, $limit)}]

    # sets within the bound whose weights do not rise, late comparisons
    set settled [list 0 [list 0]]
    set falls [dict create]
    for {set k [expr {$steps - 1}]} {$k >= $bottom} {incr k -1} {
        set errors [dict get $late_errors $k]
        set low [lindex [dict get $tables $k] 0]
        set settled [falling $settled $errors $low [expr {$low + [llength $errors] - 1}] $unit $bound]
        dict set falls $k $settled
    }

    # the least total that has one
    set falling_total ""
    if {$switch <= 2} {
        set first [falling $settled $first_errors $least $top $unit $bound]
        for {set total $least} {$total <= $top} {incr total} {
            if {[entry $first $total] ne "" && [provides $prepared $total]} {
                set falling_total $total
                dict set falls 1 $first
                break
            }
        }
    } elseif {[largest $settled] ne ""} {
        dict for {total value} $reached_values {
            if {$value > $bound} {
                continue
            }
            set trial [early_tables $prepared $total $settled $falls $bound falling]
            if {$trial ne ""} {
                set falling_total $total
                set falls $trial
                break
            }
        }
    }

    # Weights from the first comparison on, at each the smallest whose excess
    # stays within the bound and after which the later comparisons can stay
    # within it too. Where some set within the bound does not rise, only such
    # sets are read, at the least total that has one. The best weight of each
    # comparison on its own can be larger where an earlier comparison sets the
    # worst excess.
    if {$falling_total ne ""} {
        set best_total $falling_total
    }
    set weights {}
    set worst $floor
    set sum $best_total
    for {set k 1} {$k < $steps} {incr k} {
        if {$k < $switch} {
            set error [lindex [early_errors $prepared $sum $sum $best_total] 0]
        } else {
            set error [late_error $prepared $sum]
        }
        if {$falling_total ne ""} {
            set after [list 0 [list 0]]
            if {$k < $steps - 1} {
                set after [dict get $falls [expr {$k + 1}]]
            }
        } else {
            set after [list 0 [list $floor]]
            if {$k < $steps - 1} {
                set after [dict get $best_tables [expr {$k + 1}]]
            }
        }
        for {set later [expr {$sum - 1}]} {$later >= 0} {incr later -1} {
            set value [entry $after $later]
            set excess [expr {$error - $unit * (2 * $later - $sum + 1)}]
            if {$value eq "" || $excess > $bound} {
                continue
            }
            # value is the least later worst excess, or without a rise the least next weight
            if {$falling_total eq "" ? $value <= $bound : $value <= $sum - $later} {
                break
            }
        }
        if {$later < 0} {
            error "no weight at comparison $k keeps the worst excess found, [format %.6f $found] LSB"
        }
        lappend weights [expr {$sum - $later}]
        set worst [expr {max($worst, $excess)}]
        set sum $later
    }
    dict create weights $weights excess $worst total $best_total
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
