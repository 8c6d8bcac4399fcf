package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::search

set coirra [file join $root bin coirra]
set table6 {256 128 64 32 16 16 8 4 2 1}
set section5 {--vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u}

proc conditions {args} {
    set conditions [::coirra::budget::defaults]
    foreach {name value} $args {
        dict set conditions $name $value
    }
    return $conditions
}

# runs bin/coirra: exit code, standard output, standard error
proc coirra {args} {
    set outputs [makeFile {} search_output.txt]
    set errors [makeFile {} search_errors.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::coirra {*}$args > $outputs 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code "crashed: $message"
        }
    }
    set texts {}
    foreach path [list $outputs $errors] {
        set channel [open $path r]
        lappend texts [string trimright [read $channel] \n]
        close $channel
    }
    removeFile search_output.txt
    removeFile search_errors.txt
    list $code {*}$texts
}

# name value lines of a printed set
proc printed {text name} {
    foreach line [split $text \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $name && [llength $fields] == 2} {
            return [lindex $fields 1]
        }
    }
    error "no line '$name' in the output"
}

proc excess {text} {
    format %.4f [expr {0.5 - [printed $text margin]}]
}

# hand calculations
test hand-last-steps {one comparator at 55 mV: 2 + 1 units after comparison 9 give er = 3 x 55 mV = 0.165 LSB against q = 1 - 2 + 1 = 0} -body {
    lassign [coirra search --vos-late 55m] code output
    list $code [printed $output weights] [excess $output]
} -result {0 268,144,76,40,21,11,6,3,2,1 0.1650}

test hand-least-total {one comparator at 55 mV: 2 T + 2 >= 1024 + 2 (512 + T) x 0.055 + 2 first holds at T = 572} -body {
    lassign [coirra search --vos-late 55m] code output
    list [printed $output levels] [printed $output levels_needed]
} -result {1146 1145.2400}

test hand-rule-tolerance {section 5 conditions: (8 + 1 + 7) mV x 1038 units = 16.6 LSB needs a repeated 16, and 8 leaves 1008 x 9 mV + 1031 x 7 mV - 8 = 8.289 LSB} -body {
    set repeated8 {256 128 64 32 16 8 8 4 2 1}
    set result [::coirra::budget::evaluate [conditions switch 7 vos_early {0.008 0.008} \
        vos_late {-0.007 -0.007} noise_early [expr {1e-3 / 3}]] $repeated8]
    format %.4f [expr {0.5 - [dict get $result margin]}]
} -result 8.2890

# search
test table4-no-worse {one comparator at 55 mV: the search's worst excess is no larger than that of the printed Table 4 set} -body {
    lassign [coirra search --vos-late 55m] code output
    lassign [coirra budget --weights 237,127,69,37,20,11,6,3,2,1 --vos-late 55m] code printed
    expr {[excess $output] <= [excess $printed]}
} -result 1

test review-r4-search {Cp = 30 units keeps the margin of 0.335 LSB and raises the least total from 572 to 574 units} -body {
    set without [coirra search --vos-late 55m]
    set with [coirra search --vos-late 55m --cp 30]
    set totals {}
    foreach run [list $without $with] {
        set weights [split [printed [lindex $run 1] weights] ,]
        lappend totals [printed [lindex $run 1] margin] [tcl::mathop::+ {*}$weights]
    }
    return $totals
} -result {0.3350 572 0.3350 574}

test late-noise-search {0.4 mV of late noise leaves the weights and margin and gives 1084 x 0.4 mV = 0.4336 LSB rms of transition noise} -body {
    lassign [coirra search --vos-late 55m --noise-late 0.4m] code output
    list $code [printed $output weights] [printed $output margin] [printed $output transition_noise]
} -result {0 268,144,76,40,21,11,6,3,2,1 0.3350 0.4336}

test both-comparators-switch-2 {both comparators in +-55 mV with the switch at comparison 2: offset share 0.385 LSB} -body {
    lassign [coirra search --vos-late 55m --vos-early 55m --switch 2] code output
    list $code [printed $output weights] [excess $output]
} -result {0 215,169,89,47,25,13,7,4,2,1 0.3850}

test switch-map-55mv {both comparators in +-55 mV: a margin at s = 1 and 2, none from 3 up} -body {
    lassign [coirra search --vos-late 55m --vos-early 55m --switch all] code output
    list $code {*}[split $output \n]
} -result [list 0 "s\tmargin\ttotal\tweights" "1\t0.3350\t572\t268,144,76,40,21,11,6,3,2,1" \
    "2\t0.1150\t572\t215,169,89,47,25,13,7,4,2,1" "3\tnone" "4\tnone" "5\tnone" "6\tnone" \
    "7\tnone" "8\tnone" "9\tnone" "10\tnone" "11\tnone"]

test search-table6-conditions {section 5 conditions with the switch at 6: the margin of Table 6 at a total of 520 units} -body {
    lassign [coirra search {*}$section5 --switch 6] code output
    list $code [printed $output weights] [printed $output margin]
} -result {0 245,131,65,32,16,16,8,4,2,1 0.2830}

test asymmetric-range-orders {a late range of -30 to +55 mV and of -55 to +30 mV give the set of +-55 mV} -body {
    set sets {}
    foreach range {-30m:55m -55m:30m 55m} {
        lappend sets [printed [lindex [coirra search --vos-late $range] 1] weights]
    }
    lsort -unique $sets
} -result 268,144,76,40,21,11,6,3,2,1

# sets of equal margin
test no-offset-falling {no offsets: with R(10) = 1 and R(k) <= 2 R(k+1) + 1, R(3) <= 255, so Cu(2) <= Cu(1) needs Cu(1) >= (512 - 255) / 2, and 129, 128 leave 255 to the binary weights} -body {
    lassign [coirra search] code output
    list $code [printed $output weights] [printed $output margin]
} -result {0 129,128,128,64,32,16,8,4,2,1 0.5000}

test falling-before-smallest {section 5 conditions, switch at 1: 140,189,... rises and reaches the same margin, and the search takes the set that does not rise} -body {
    lassign [coirra search {*}$section5] code output
    lassign [coirra budget --weights 140,189,95,48,24,12,6,3,2,1 {*}$section5] code rising
    list $code [printed $output weights] [printed $output margin] [printed $rising margin]
} -result {0 165,164,95,48,24,12,6,3,2,1 0.4790 0.4790}

# A unit is 0.5 LSB and er(1) = 2 units x 2 V = 2 LSB, so k = 1 gives
# 2 - (R(2) - Cu(1) + 1) / 2. At 4 units 1,1,2 and 1,2,1 give 0.5 LSB there and
# 2,1,1 gives 1.5 LSB. At 5 units 2,2,1 gives 1 LSB and 3,1,1 gives 2 LSB. At
# 6 units 2,2,2 gives 0.5 LSB.
test falling-before-total {the set that does not rise is taken over a smaller total that rises} -body {
    set conditions [conditions bits 1 steps 4 cs 2 switch 2 vos_early {-2 2}]
    set rising [::coirra::budget::evaluate $conditions {1 1 2}]
    set found [::coirra::search::best $conditions]
    list [dict get $found weights] [dict get $found total] [format %.4f [dict get $found excess]] \
        [format %.4f [expr {0.5 - [dict get $rising margin]}]]
} -result {{2 2 2} 6 0.5000 0.5000}

test rising-kept {where every set of the best margin rises, the least total and smallest weights are taken, here a rise from 29 to 31 at comparison 5} -body {
    lassign [coirra search --vos-early -30m:-10m --vos-late -10m:5m --switch 5] code output
    list $code [printed $output weights] [printed $output margin]
} -result {0 248,124,60,29,31,16,8,4,2,1 0.1900}

# infeasible budgets
test infeasible-binary-steps {ten comparisons at 55 mV: exit 1, no table, the least worst excess at the least total} -body {
    coirra search --vos-late 55m --steps 10
} -result {1 {} {coirra: no weight set meets the budget; the least worst excess of a set whose levels suffice is 1.1100 LSB (weights 269,144,76,40,21,11,6,3,2) at 572 units, the least total that provides the levels}}

test infeasible-late-switch {both comparators in +-55 mV with the switch at 3: exit 1 with the least worst excess over the totals the budget allows} -body {
    coirra search --vos-late 55m --vos-early 55m --switch 3
} -result {1 {} {coirra: no weight set meets the budget; the least worst excess of a set whose levels suffice is 1.1100 LSB (weights 138,138,137,76,40,21,11,6,3,2) over the totals of 572 to 1023 units}}

test infeasible-no-levels {a late offset of 1 V against a 1 V reference adds as much Dos as levels, so no total provides them} -body {
    coirra search --vos-late 1
} -result {1 {} {coirra: no weight set meets the budget, because no total provides the levels: each unit of weight adds as much to 2 Dos as to the levels}}

test nearest-equals-best {where a set meets the budget, the unbounded search over the same totals finds it too} -body {
    set conditions [conditions vos_late {-0.055 0.055}]
    set bounded [::coirra::search::best $conditions]
    set open [::coirra::search::best $conditions Inf [::coirra::search::total_bound $conditions 0.5]]
    list [dict get $bounded weights] [expr {[dict get $open weights] eq [dict get $bounded weights]}]
} -result {{268 144 76 40 21 11 6 3 2 1} 1}

# picks, in both orders
test better-lower-first {a lower worst excess replaces a higher one} -body {
    ::coirra::search::better 0.1 0.2
} -result 1

test better-higher-first {a higher worst excess does not replace a lower one} -body {
    ::coirra::search::better 0.2 0.1
} -result 0

test better-tie {a worst excess within 1e-12 of the one found keeps the one found, the smaller total} -body {
    list [::coirra::search::better [expr {0.1 - 1e-13}] 0.1] [::coirra::search::better 0.1 ""]
} -result {0 1}

# next: R' = 0 to 3 with later worst excess; errors for R = 4
test step-larger-suffix-best {the larger R' wins where its later excess is lower} -body {
    ::coirra::search::step {0 {{} 0.9 0.3 0.2}} {0.0} 4 4 1.0 Inf
} -result {4 0.2}

test step-smaller-suffix-best {the smaller R' wins where the larger one's later excess is higher} -body {
    ::coirra::search::step {0 {{} 0.1 0.3 5.0}} {0.0} 4 4 1.0 Inf
} -result {4 0.3}

test step-limit {a worst excess just past the limit leaves the suffix sum out} -body {
    set kept [::coirra::search::step {0 {{} {} {} 0.2}} {0.0} 4 4 1.0 0.2]
    set cut [::coirra::search::step {0 {{} {} {} 0.2}} {0.0} 4 4 1.0 0.1999]
    list $kept $cut
} -result {{4 0.2} {4 {{}}}}

test step-from {suffix sums below from are not weighed} -body {
    ::coirra::search::step {1 {0.1 0.3 5.0}} {0.0} 4 4 1.0 Inf 3
} -result {4 5.0}

test step-table-offset {a table that starts at 2 is read at its own sums (read from 0 it would give 1.0)} -body {
    ::coirra::search::step {2 {0.3 0.2}} {0.0 0.0} 4 5 1.0 Inf
} -result {4 {0.2 0.2}}

# At R = 4 both R' = 1 and 2 give an excess below their later one, so the
# least later one is taken unless the two count as equal.
test step-tie-larger-suffix {a later worst excess less than 1e-12 below that of a larger R' counts as equal, and the larger R' is kept} -body {
    ::coirra::search::step {0 {{} 0.3 0.3000000000005}} {-5.0} 4 4 1.0 Inf
} -result {4 0.3000000000005}

test step-tie-past {a later worst excess 2e-12 below that of a larger R' is taken} -body {
    ::coirra::search::step {0 {{} 0.3 0.300000000002}} {-5.0} 4 4 1.0 Inf
} -result {4 0.3}

# next: least first weight after R' = 0 to 3; errors for R = 4 and 5
test falling-largest-follower {R' = 1 and 2 can follow R = 4 (R' + weight <= 4), and the larger gives the smaller weight} -body {
    ::coirra::search::falling {0 {{} 1 1 2}} {0.0 0.0} 4 5 1.0 Inf
} -result {4 {2 2}}

test falling-order {weights 3 and 1 after R' = 2 and 3, and in the other order: an R' whose weight is 3 follows only an R at least 3 above it} -body {
    list [::coirra::search::falling {0 {{} {} 3 1}} {0.0 0.0} 4 5 1.0 Inf] \
        [::coirra::search::falling {0 {{} {} 1 3}} {0.0 0.0} 4 5 1.0 Inf]
} -result {{4 {1 2}} {4 {2 3}}}

test falling-bound {an excess exactly at the bound is kept and one just past it leaves R without a set} -body {
    list [::coirra::search::falling {0 {{} {} 1}} {1.25} 4 4 1.0 0.25] \
        [::coirra::search::falling {0 {{} {} 1}} {1.25} 4 4 1.0 0.2499]
} -result {{4 2} {4 {{}}}}

test falling-none {no set after any R' leaves every R without one} -body {
    ::coirra::search::falling {0 {{} {} {}}} {0.0} 3 3 1.0 Inf
} -result {3 {{}}}

test search-count-limit {a search whose suffix sums would pass 1048576 at a comparison fails before it starts} -body {
    coirra search --bits 10 --steps 30
} -result {1 {} {coirra: the search would weigh 2097131 suffix sums at comparison 9, more than the 1048576 it takes}}

test budget-limit-just-past {at 71 mV the best margin is 0.003 LSB, at 71.5 mV the least worst excess is 0.5005 LSB} -body {
    set passing [coirra search --vos-late 71m]
    set failing [coirra search --vos-late 71.5m]
    list [lindex $passing 0] [printed [lindex $passing 1] margin] [lindex $failing 0] \
        [regexp {least worst excess of a set whose levels suffice is 0.5005 LSB} [lindex $failing 2]]
} -result {0 0.0030 1 1}

# switch-over rule
test rule-table6 {the rule reproduces the weights of Table 6 and the switch at 6 from the conditions of section 5} -body {
    lassign [coirra rule {*}$section5] code output
    list $code [printed $output weights] [printed $output switch] [printed $output margin]
} -result {0 256,128,64,32,16,16,8,4,2,1 6 0.2830}

test rule-tolerance-1 {an early error within 1 LSB repeats 1 and switches at the second comparison from the last} -body {
    lassign [coirra rule --vos-early 0.5m:0.5m] code output
    list $code [printed $output weights] [printed $output switch]
} -result {0 256,128,64,32,16,8,4,2,1,1 10}

test rule-tolerance-2 {within 2 LSB: 2 repeated, switch at the third from the last} -body {
    lassign [coirra rule --vos-early 2m:2m] code output
    list $code [printed $output weights] [printed $output switch]
} -result {0 256,128,64,32,16,8,4,2,2,1 9}

test rule-tolerance-4 {within 4 LSB: 4 repeated, switch at the fourth from the last} -body {
    lassign [coirra rule --vos-early 4m:4m] code output
    list $code [printed $output weights] [printed $output switch]
} -result {0 256,128,64,32,16,8,4,4,2,1 8}

test rule-least-repeat {a repeated 32 also meets the section 5 budget, and the rule keeps the least, 16} -body {
    set repeated32 {256 128 64 32 32 16 8 4 2 1}
    set result [::coirra::budget::evaluate [conditions switch 5 vos_early {0.008 0.008} \
        vos_late {-0.007 -0.007} noise_early [expr {1e-3 / 3}]] $repeated32]
    list [::coirra::budget::accepted $result] [dict get [::coirra::search::rule [conditions vos_early {0.008 0.008} \
        vos_late {-0.007 -0.007} noise_early [expr {1e-3 / 3}]]] switch]
} -result {1 6}

test rule-nearest-larger-repeat {both comparators in +-55 mV: no repeated weight meets the budget, and the nearest is 128 repeated, larger than the repeats that fail by more} -body {
    coirra rule --vos-early 55m --vos-late 55m
} -result {1 {} {coirra: no repeated weight of the switch-over rule meets the budget; weights 256,128,128,64,32,16,8,4,2,1 with the switch at 3 come nearest, with a margin of -13.5250 LSB and 1280 levels of 1152.6100 needed}}

test rule-nearest-smaller-repeat {a late offset of 15 mV: 16 repeated falls short of the levels and 32 of the margin, and the nearest is the smaller, 16} -body {
    coirra rule --vos-late 15m
} -result {1 {} {coirra: no repeated weight of the switch-over rule meets the budget; weights 256,128,64,32,16,16,8,4,2,1 with the switch at 6 come nearest, with a margin of 0.0350 LSB and 1056 levels of 1057.1700 needed}}

test rule-steps {the rule takes M = N + 1} -body {
    coirra rule --steps 12
} -result {1 {} {coirra: the switch-over rule repeats one binary weight, so it takes --steps 11 for --bits 10}}

# garbled input
test garbled-number {a unit after the value fails} -body {
    coirra search --vos-late 55mV
} -result {1 {} {coirra: --vos-late '55mV' is not a number}}

test garbled-switch {a switch that is neither a number nor all fails} -body {
    coirra search --switch al
} -result {1 {} {coirra: --switch 'al' is neither a comparison number nor all}}

test switch-all-twice {--switch all with another --switch fails, in both orders} -body {
    list [coirra search --switch all --switch 2] [coirra search --switch 2 --switch all]
} -result {{1 {} {coirra: option --switch is given twice}} {1 {} {coirra: option --switch is given twice}}}

test search-weights-refused {the search takes no --weights} -body {
    coirra search --weights 1,2,3
} -result {1 {} {coirra: unknown option '--weights'}}

test search-mode-refused {the search works in design mode only} -body {
    coirra search --mode table
} -result {1 {} {coirra: unknown option '--mode'}}

test rule-switch-refused {the rule chooses the switch itself} -body {
    coirra rule --switch 6
} -result {1 {} {coirra: unknown option '--switch'}}

test missing-value {an option without its value fails} -body {
    coirra search --switch all --vos-late
} -result {1 {} {coirra: option --vos-late needs a value}}

cleanupTests
