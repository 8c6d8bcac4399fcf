package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::convert
package require coirra::search

set coirra [file join $root bin coirra]
set cases [file join $root tests cases]
set redundant {268 144 76 40 21 11 6 3 2 1}
set binary {256 128 64 32 16 8 4 2 1}

proc conditions {args} {
    set conditions [::coirra::budget::defaults]
    foreach {name value} $args {
        dict set conditions $name $value
    }
    return $conditions
}

# three bits, Cs of 4 units, so one unit is one LSB of 0.25 V
proc small {args} {
    conditions bits 3 steps 4 cs 4.0 {*}$args
}

# fixed decimals, without the sign of a rounded zero
proc rounded {values {digits 6}} {
    lmap value $values {
        set text [format %.${digits}f $value]
        if {[regexp {^-0\.0+$} $text]} {
            set text [string range $text 1 end]
        }
        set text
    }
}

# runs bin/coirra: exit code, standard output, standard error
proc coirra {args} {
    set outputs [makeFile {} convert_output.txt]
    set errors [makeFile {} convert_errors.txt]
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
    removeFile convert_output.txt
    removeFile convert_errors.txt
    return [list $code {*}$texts]
}

proc figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# linearity figures outside the rows of the specification, over every pair of offsets given
proc outside_rows {machine earlies lates} {
    set results {}
    foreach early $earlies {
        foreach late $lates {
            lappend results [::coirra::convert::linearity $machine $early $late]
        }
    }
    set bad {}
    foreach {name value} [::coirra::convert::worst $results] {
        if {($name eq "dnl_max_lsb" && $value > 0.5) || ($name eq "dnl_min_lsb" && $value < -0.5)
                || ($name eq "inl_max_lsb" && $value > 1.0) || ($name eq "inl_min_lsb" && $value < -1.0)
                || ($name eq "missing_codes" && $value > 0) || ($name eq "end_codes_reached" && $value < 2)} {
            lappend bad "$name = $value"
        }
    }
    return $bad
}

# conversion traced by hand

test trace-small {+0.3 V through three bits and weights 2, 1, 1, worked by hand} -body {
    # X = Cs vin / vref = 1.2 units. After each weight X moves by -2 (d 1), +1 (d 0), -1 (d 1),
    # so the node difference X / Csum is 0.3, -0.8 / 6, 0.2 / 7 and -0.8 / 8 V. raw is
    # 2 (2 + 1) + 0 = 6, and the code 6 - 4 + 3 = 5, the code of 0.3 / 0.25 + 4 = 5.2.
    set machine [::coirra::convert::machine [small] {2 1 1}]
    lassign [::coirra::convert::comparators $machine 0.0 0.0] offsets
    lassign [::coirra::convert::convert $machine 0.3 $offsets "" "" trace] decisions code
    set nodes {}
    foreach step [lrange $trace 0 end-1] {
        lappend nodes [format %.6f [dict get $step vp]] [format %.6f [dict get $step vn]]
    }
    list $decisions $code $nodes [rounded [lmap step [lrange $trace 0 end-1] {dict get $step difference}]]
} -result {{1 0 1 0} 5 {0.450000 0.750000 0.633333 0.500000 0.542857 0.571429 0.600000 0.500000} {0.300000 -0.133333 0.028571 -0.100000}}

test trace-command {coirra convert prints each decision and the code of +0.3 V at 10 bits} -body {
    lassign [coirra convert --weights [join $redundant ,] --vin 0.3] code output errors
    set lines [split $output \n]
    list $code [lindex $lines 0] [lindex $lines 1] [lrange $lines end-3 end] $errors
} -result [list 0 "k\tcomparator\tvp\tvn\tdifference\tseen\toffset\tdecision" \
    "1\tlate\t0.450000\t0.750000\t0.300000\t0.300000\t0.000000\t1" \
    [list "raw\t726" "code\t665" "offset\t0.0000" "output\t665"] ""]

test trace-offset-command {with 55 mV the raw code falls by about Dos and the output is that of no offset} -body {
    lassign [coirra convert --weights [join $redundant ,] --vin 0.3 --vos-late 55m] code output errors
    list $code [lrange [split $output \n] end-3 end] $errors
} -result [list 0 [list "raw\t666" "code\t605" "offset\t59.6200" "output\t665"] ""]

test correction-binary-ideal {binary weights without offset give every code its width of one LSB} -body {
    set machine [::coirra::convert::machine [conditions steps 10] $binary]
    set result [::coirra::convert::linearity $machine 0.0 0.0]
    list [rounded [list [dict get $result dnl_max] [dict get $result dnl_min] [dict get $result gain_error]] 4] \
        [dict get $result missing] [dict get $result ends] [dict get $result spanned] \
        [format %.4f [dict get [dict get $result edges] 512]] [format %.4f [dict get [dict get $result edges] 1]]
} -result {{0.0000 0.0000 0.0000} 0 2 1022 0.0000 -511.0000}

test correction-levels {the output of the redundant set without offset spans 0 to 1023 with edges at whole LSB} -body {
    set machine [::coirra::convert::machine [conditions] $redundant]
    set result [::coirra::convert::linearity $machine 0.0 0.0]
    set edges [dict get $result edges]
    list [format %.4f [dict get $edges 1]] [format %.4f [dict get $edges 700]] [format %.4f [dict get $edges 1023]] \
        [dict get $result ends] [format %.4f [dict get $result dnl_max]]
} -result {-511.0000 188.0000 511.0000 2 0.0000}

# code edges and figures, worked by hand

test edges-small-hand {three bits with weight 2 drawn at 1.5 units, every edge and figure by hand} -body {
    # thresholds in units (LSB) of X: 0, +-2, then +-0.5 and +-3.5, so the widths of
    # codes 1 to 6 are 1.5 1.5 0.5 0.5 1.5 1.5 with a mean of 7/6
    set capacitors [::coirra::convert::analog [file join $cases analog_small.txt] 3]
    set machine [::coirra::convert::machine [small steps 3] {2 1} $capacitors]
    set result [::coirra::convert::linearity $machine 0.0 0.0]
    set edges [dict get $result edges]
    list [rounded [lmap c {1 2 3 4 5 6 7} {dict get $edges $c}] 4] [dict get $result codes] \
        [rounded [dict get $result dnl] 4] [rounded [dict get $result inl] 4] \
        [format %.4f [dict get $result gain_error]] [dict get $result spanned] [dict get $result ends] \
        [dict get $result missing]
} -result {{-3.5000 -2.0000 -0.5000 0.0000 0.5000 2.0000 3.5000} {1 2 3 4 5 6} {0.2857 0.2857 -0.5714 -0.5714 0.2857 0.2857} {0.2857 0.5714 0.0000 -0.5714 -0.2857 0.0000} -1.1429 6 2 0}

test edges-missing-hand {weight 2 drawn at 2.5 units loses codes 3 and 4 and both end codes, worked by hand} -body {
    set capacitors [::coirra::convert::analog [file join $cases analog_missing_codes.txt] 3]
    set machine [::coirra::convert::machine [small steps 3] {2 1} $capacitors]
    set result [::coirra::convert::linearity $machine 0.0 0.0]
    set edges [dict get $result edges]
    list [lmap c {1 7} {dict get $edges $c}] [dict get $result codes] [rounded [dict get $result dnl] 4] \
        [dict get $result missing] [dict get $result ends] [dict get $result spanned]
} -result {{below above} {2 3 4 5} {1.0000 -1.0000 -1.0000 1.0000} 2 0 4}

test edges-resolution {an edge is placed within 1e-5 LSB of the threshold worked by hand} -body {
    # 0.3 LSB (75 mV) of late offset on the three-bit set 2, 1, 1: code 4 is reached
    # on the path 1 0 0 1, where the charge X in units comes back to X before the
    # last comparison, which flips at X = Csum(4) x 0.3 LSB = 8 x 0.3 / 4 = 0.6 LSB
    set machine [::coirra::convert::machine [small] {2 1 1}]
    lassign [::coirra::convert::comparators $machine 0.0 0.075] offsets
    set edges [::coirra::convert::edges [::coirra::convert::transfer $machine $offsets 0] 7]
    expr {abs([dict get $edges 4] - 0.6) < 1e-5}
} -result 1

# A transfer that folds back, worked by hand in X, the input in LSB (one unit
# of charge). Comparison 1 turns at X = -0.25 (early offset -62.5 mV on Cs of
# 4 units), the late ones at 0, with 2.75 units moved by weight 1 and 0.75 by
# weights 2 and 3. The raw code is 0 1 2 3 4 from -4 with changes at -3.5 -2.75
# -2 -1.25, then 3 from -0.25, 4 from 1.25, 5 6 7 from 2 2.75 3.5. It first
# reaches mid-scale at 1.25, so 1 is added: codes 2 to 6 lie inside, code 4 on
# -2 to -1.25 and -0.25 to 1.25 (2.25 LSB), code 5 on -1.25 to -0.25 and 1.25
# to 2 (1.75 LSB), the others 0.75 LSB each, a mean of 1.25.
proc fold {} {
    set capacitors [::coirra::convert::analog [file join $::cases analog_fold.txt] 4]
    set machine [::coirra::convert::machine [small switch 2] {2 1 1} $capacitors]
    ::coirra::convert::linearity $machine -0.0625 0.0
}

test fold-transfer-hand {the output of a folding transfer changes where worked by hand} -body {
    set transfer {}
    foreach {place code} [dict get [fold] transfer] {
        lappend transfer [format %.4f $place] $code
    }
    return $transfer
} -result {-4.0000 1 -3.5000 2 -2.7500 3 -2.0000 4 -1.2500 5 -0.2500 4 1.2500 5 2.0000 6 2.7500 7}

test fold-widths-hand {each code is as wide as the inputs that give it, as a code-density test sees it} -body {
    set result [fold]
    list [dict get $result codes] [rounded [dict get $result widths] 4] [rounded [dict get $result dnl] 4] \
        [rounded [dict get $result inl] 4] [format %.4f [dict get $result dnl_max]] [dict get $result missing]
} -result {{2 3 4 5 6} {0.7500 0.7500 2.2500 1.7500 0.7500} {-0.4000 -0.4000 0.8000 0.4000 -0.4000} {-0.4000 -0.8000 0.0000 0.4000 0.0000} 0.8000 0}

test fold-edges-first {an edge is the first input at which the output reaches its code} -body {
    set edges [dict get [fold] edges]
    list [dict get $edges 1] [rounded [lmap c {2 3 4 5 6 7} {dict get $edges $c}] 4]
} -result {below {-3.5000 -2.7500 -2.0000 -1.2500 2.0000 2.7500}}

test fold-non-monotone {the output steps down into one code, 4; a monotone transfer steps down into none} -body {
    set monotone [::coirra::convert::linearity [::coirra::convert::machine [small] {2 1 1}] 0.0 0.075]
    list [dict get [fold] non_monotone] [dict get $monotone non_monotone]
} -result {1 0}

# The case of the fourth review, whose output reads 493 492 493 around -36 mV.
# Its widths near the fold are counted again on a grid of 1e-3 LSB.
set review {--bits 10 --steps 11 --cp 18.0705 --weights 215,136,99,51,27,14,7,4,2,1 --switch 3
    --mismatch 0.00800824 --seed 934464 --vos-early -0.0350654 --vos-late -0.0402964}

test fold-review-density {near the fold every code is as wide as a count on a fine grid gives, within 2e-3 LSB} -body {
    lassign [::coirra::budget::options [lrange $review 0 9] {}] conditions weights
    set capacitors [::coirra::convert::perturb [::coirra::convert::nominal $conditions $weights] 0.00800824 934464]
    set machine [::coirra::convert::machine $conditions $weights $capacitors]
    set result [::coirra::convert::linearity $machine -0.0350654 -0.0402964]
    lassign [::coirra::convert::comparators $machine -0.0350654 -0.0402964] offsets
    set lsb [dict get $machine lsb_volts]
    set counts [dict create]
    set step 1e-3
    for {set index 0} {$index < 8000} {incr index} {
        set input [expr {(-24.0 + ($index + 0.5) * $step) * $lsb}]
        dict incr counts [::coirra::convert::output $machine [::coirra::convert::code $machine $input $offsets] \
            [dict get $result correction]]
    }
    set far {}
    foreach c {490 491 492 493} {
        set width [lindex [dict get $result widths] [lsearch [dict get $result codes] $c]]
        if {abs($width - [dict get $counts $c] * $step) > 2e-3} {
            lappend far $c $width [expr {[dict get $counts $c] * $step}]
        }
    }
    list $far [format %.4f [dict get $result dnl_max]] [dict get $result non_monotone]
} -result {{} 0.4742 1}

test fold-review-edge {code 493 is first reached at -18.8141 LSB, before the output steps back to 492 and up again at -18.2521} -body {
    lassign [::coirra::budget::options [lrange $review 0 9] {}] conditions weights
    set capacitors [::coirra::convert::perturb [::coirra::convert::nominal $conditions $weights] 0.00800824 934464]
    set machine [::coirra::convert::machine $conditions $weights $capacitors]
    set result [::coirra::convert::linearity $machine -0.0350654 -0.0402964]
    set changes {}
    foreach {place code} [dict get $result transfer] {
        if {$code in {492 493} && $place > -19.5 && $place < -18} {
            lappend changes [format %.4f $place] $code
        }
    }
    list [format %.4f [dict get $result edges 493]] $changes
} -result {-18.8141 {-18.8141 493 -18.5844 492 -18.2521 493}}

test fold-review-command {coirra linearity prints the code-density DNL and non_monotone_codes of that case} -body {
    lassign [coirra linearity {*}$review] code output errors
    list $code [lsearch -inline [split $output \n] {dnl_max_lsb = *}] \
        [lsearch -inline [split $output \n] {non_monotone_codes = *}] $errors
} -result {0 {dnl_max_lsb = 0.4742} {non_monotone_codes = 1} {}}

test linearity-all-missing {a first weight of 1e9 units jumps from code 0 to 1023, which leaves no width to normalise, and fails with a message} -body {
    coirra linearity --weights 1000000000,1,1,1,1,1,1,1,1,1
} -result {1 {} {coirra: at vos_early 0.0 V and vos_late 0.0 V: every code between the codes at -fs/2 and +fs/2 is missing, so no code width can be normalised}}

# work limit

test work-limit-cases {67 offset cases of 10 bits in 11 comparisons are taken, 68 are not} -body {
    set machine [::coirra::convert::machine [conditions] {268 144 76 40 21 11 6 3 2 1}]
    ::coirra::convert::affordable $machine 67
    ::coirra::convert::affordable $machine 68
} -returnCodes error -result {the code search would make about 16850944 comparisons (10 bits, 11 comparisons a conversion, 68 offset cases), more than the 16777216 it takes}

test work-limit-exact {16 bits in 16 comparisons make (2^18 + 2^16 x 12) x 16 = 2^24 comparisons, exactly the limit, which is taken} -body {
    set weights [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {2 ** (15 - $k)}}]
    set machine [::coirra::convert::machine [conditions bits 16 steps 16 cs 32768.0] $weights]
    list [::coirra::convert::work $machine] [::coirra::convert::affordable $machine 1]
} -result {16777216 {}}

test work-limit-command {coirra linearity at 24 bits in 24 comparisons is refused at once} -body {
    lassign [coirra linearity --bits 24 --steps 24 --cs 8388608 --weights [join [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23} {expr {2 ** (23 - $k)}}] ,]] code output errors
    list $code $output $errors
} -match glob -result {1 {} {coirra: * more than the 16777216 it takes}}

# offset estimate and subtraction

test offset-estimate-dos {the sub-LSB offset estimate at 55 mV is Dos of the budget} -body {
    set conditions [conditions vos_late {0.055 0.055}]
    set machine [::coirra::convert::machine $conditions $redundant]
    lassign [::coirra::convert::comparators $machine 0.0 0.055] offsets
    set dos [dict get [::coirra::budget::evaluate $conditions $redundant] dos]
    list [format %.6f [::coirra::convert::offset $machine $offsets]] [format %.6f $dos]
} -result {59.620000 59.620000}

test offset-estimate-sign {a negative late offset gives the estimate of the other sign} -body {
    set machine [::coirra::convert::machine [conditions] $redundant]
    lassign [::coirra::convert::comparators $machine 0.0 -0.055] offsets
    format %.4f [::coirra::convert::offset $machine $offsets]
} -result -59.6200

# Offsets that put Dos 0.001 LSB either side of 60: zero input then sits on a code
# edge, so the single code at zero input differs by one between the two, while
# the rounded sub-LSB estimate subtracts 60 in both and the outputs agree.
test offset-near-edge {offset subtraction near a decision edge gives the code the sub-LSB estimate says} -body {
    set machine [::coirra::convert::machine [conditions] $redundant]
    set total [tcl::mathop::+ {*}$redundant]
    set rows {}
    foreach target {59.999 60.001} {
        set late [expr {$target * 512.0 * 2.0 / (1024.0 * (512.0 + $total))}]
        lassign [::coirra::convert::comparators $machine 0.0 $late] offsets
        set estimate [::coirra::convert::offset $machine $offsets]
        set correction [expr {round($estimate)}]
        set zero [::coirra::convert::code $machine 0.0 $offsets]
        set outputs {}
        # code centres
        foreach vin {-0.8994140625 -0.2490234375 0.0009765625 0.2998046875 0.9501953125} {
            lappend outputs [::coirra::convert::output $machine [::coirra::convert::code $machine $vin $offsets] $correction]
        }
        lappend rows [format %.3f $estimate] $correction $zero $outputs
    }
    return $rows
} -result {59.999 60 452 {51 384 512 665 998} 60.001 60 451 {51 384 512 665 998}}

test offset-no-crossing {a code that never reaches mid-scale inside +-fs/2 gives no estimate} -body {
    set machine [::coirra::convert::machine [small] {2 1 1}]
    lassign [::coirra::convert::comparators $machine 0.0 1.5] offsets
    ::coirra::convert::offset $machine $offsets
} -returnCodes error -result "the code does not cross mid-scale between -1 V and 1 V, so the converter offset cannot be estimated"

test clip-ends {the output is clipped to 0 and 2^N - 1} -body {
    set machine [::coirra::convert::machine [conditions] $redundant]
    list [::coirra::convert::output $machine -70 5] [::coirra::convert::output $machine 1100 -5] \
        [::coirra::convert::output $machine 1020 3] [::coirra::convert::output $machine 1020 4]
} -result {0 1023 1023 1023}

# binary against redundant weights at the 55 mV example

test binary-fails-55mv {binary weights fail the DNL bound at 55 mV} -body {
    set machine [::coirra::convert::machine [conditions steps 10] $binary]
    set result [::coirra::convert::linearity $machine 0.0 0.055]
    list [expr {[dict get $result dnl_max] > 0.5}] [expr {[dict get $result missing] > 0}]
} -result {1 1}

test redundant-passes-55mv {the searched set at 55 mV holds DNL, INL, codes and end codes at both signs} -body {
    set machine [::coirra::convert::machine [conditions] $redundant]
    outside_rows $machine {0.0} {-0.055 0.055}
} -result {}

test redundant-dnl-budget {the largest DNL at +55 mV is the offset share of the budget, 0.165 LSB} -body {
    set machine [::coirra::convert::machine [conditions] $redundant]
    set result [::coirra::convert::linearity $machine 0.0 0.055]
    format %.4f [dict get $result dnl_max]
} -result 0.1650

test two-comparators-55mv {the set of the switch at 2 holds the rows at every corner of +-55 mV on both} -body {
    set conditions [conditions switch 2 vos_early {-0.055 0.055} vos_late {-0.055 0.055}]
    set found [::coirra::search::best $conditions]
    set machine [::coirra::convert::machine $conditions [dict get $found weights]]
    outside_rows $machine {-0.055 0.055} {-0.055 0.055}
} -result {}

# The budget accepts this set at a margin of exactly 0, where the widest code is
# 1.5 LSB wide. The mean code width is below one LSB, so the normalised DNL is
# 0.00016 LSB above the row: a listed miss of the engine's acceptance at zero margin.
test switchmap-zero-margin {a set that the budget accepts at a margin of 0 holds DNL within 0.5 LSB in the loop} -body {
    set conditions [conditions switch 3 vos_early {-0.005 0.005} vos_late {-0.055 0.055}]
    set weights {254 128 90 48 25 13 7 4 2 1}
    set result [::coirra::budget::evaluate $conditions $weights]
    set machine [::coirra::convert::machine $conditions $weights]
    set largest 0.0
    foreach early {-0.005 0.005} {
        foreach late {-0.055 0.055} {
            set figures [::coirra::convert::linearity $machine $early $late]
            set largest [expr {max($largest, [dict get $figures dnl_max], -[dict get $figures dnl_min])}]
        }
    }
    list [::coirra::budget::accepted $result] [format %.4f [dict get $result margin]] [expr {$largest <= 0.5}]
} -result {1 0.0000 1}

test switchmap-zero-margin-width {at that set the widest code is 1.5 LSB, as the budget says, and the mean width below 1} -body {
    set conditions [conditions switch 3 vos_early {-0.005 0.005} vos_late {-0.055 0.055}]
    set machine [::coirra::convert::machine $conditions {254 128 90 48 25 13 7 4 2 1}]
    set result [::coirra::convert::linearity $machine 0.005 0.055]
    set edges [dict get $result edges]
    set widths [lmap c [dict get $result codes] {expr {[dict get $edges [expr {$c + 1}]] - [dict get $edges $c]}}]
    set mean [expr {[tcl::mathop::+ {*}$widths] / double([llength $widths])}]
    list [format %.4f [tcl::mathfunc::max {*}$widths]] [expr {$mean < 0.9999}] [format %.4f [dict get $result dnl_max]]
} -result {1.5000 1 0.5002}

# ramp against an ideal converter

test ramp-ideal {the binary set without offset or noise gives every code of the ideal converter} -body {
    set machine [::coirra::convert::machine [conditions steps 10] $binary]
    lassign [::coirra::convert::comparators $machine 0.0 0.0] offsets sigmas
    ::coirra::convert::ramp $machine $offsets $sigmas 1 2048
} -result {inputs 2048 largest 0 above 0 correction 0}

test ramp-small-hand {three bits with weight 2 drawn at 1.5 units, eight inputs worked by hand} -body {
    # inputs at X = -3.5, -2.5, ... 3.5 LSB; the edges at -3.5 -2 -0.5 0 0.5 2 3.5 give
    # codes 1 1 2 3 5 5 6 7 against the ideal 0 1 2 3 4 5 6 7, so the largest error is 1
    set capacitors [::coirra::convert::analog [file join $cases analog_small.txt] 3]
    set machine [::coirra::convert::machine [small steps 3] {2 1} $capacitors]
    lassign [::coirra::convert::comparators $machine 0.0 0.0] offsets sigmas
    ::coirra::convert::ramp $machine $offsets $sigmas 1 8
} -result {inputs 8 largest 1 above 0 correction 0}

test ramp-binary-two-comparators {binary weights with the comparators of section 5 lose every other code} -body {
    lassign [coirra ramp --weights [join $binary ,] --steps 10 --switch 10 --vos-early 8m --vos-late -7m --seed 1 --count 1024] code output
    list $code [expr {[dict get [figures $output] largest_error_lsb] > 1}]
} -result {0 1}

test ramp-table6 {the weights of Table 6 with both comparators' noise stay within one LSB of the ideal converter} -body {
    lassign [coirra ramp --weights 256,128,64,32,16,16,8,4,2,1 --switch 6 --vos-early 8m --vos-late -7m \
        --noise-early 333.3333u --noise-late 66.6667u --seed 1 --count 1024] code output errors
    list $code [expr {[dict get [figures $output] largest_error_lsb] <= 1}] [dict get [figures $output] errors_above_1_lsb] $errors
} -result {0 1 0 {}}

foreach {name arguments text} {
    no-count {--seed 1} {coirra: option --count is missing}
    no-seed {--count 10} {coirra: option --seed is missing}
    count-garbled {--count ten --seed 1} {coirra: --count 'ten' is not an integer from 1 to 1000000}
    count-zero {--count 0 --seed 1} {coirra: --count '0' is not an integer from 1 to 1000000}
} {
    test ramp-option-$name "coirra ramp refuses $name" -body {
        lassign [coirra ramp --weights [join $redundant ,] {*}$arguments] code output errors
        list $code $output $errors
    } -result [list 1 {} $text]
}

# gain against the charge of a unit, finding D3

test gain-weights-larger {weights 10 % larger than Cs / 512 span about 10 % fewer codes, which DNL does not show} -body {
    set lines [list "cs 512 512" "cp 0 0"]
    set k 0
    foreach weight $redundant {
        incr k
        lappend lines "weight $k [expr {1.1 * $weight}] [expr {1.1 * $weight}]"
    }
    set path [makeFile [join $lines \n] analog_larger.txt]
    lassign [coirra linearity --weights [join $redundant ,] --analog $path] code output errors
    set figures [figures $output]
    removeFile analog_larger.txt
    set spanned [dict get $figures codes_spanned]
    list $code [expr {$spanned / 1022.0 > 0.89 && $spanned / 1022.0 < 0.92}] \
        [expr {abs([dict get $figures dnl_max_lsb]) < 0.2 && abs([dict get $figures dnl_min_lsb]) < 0.2}] \
        [expr {[dict get $figures gain_error_lsb] < -85 && [dict get $figures gain_error_lsb] > -100}] $errors
} -result {0 1 1 1 {}}

test gain-nominal {nominal weights span 1022 codes between the edges nearest -1 V and +1 V} -body {
    lassign [coirra linearity --weights [join $redundant ,] --vos-late 55m] code output errors
    list $code [dict get [figures $output] codes_spanned] [dict get [figures $output] gain_error_lsb]
} -result {0 1022 0.0000}

# two sides that differ

test sides-common-mode {a Cs that differs between the sides turns the node common mode into an offset} -body {
    # Cs of 513 on the p side: at zero input the difference is vn - vp with
    # vp = 513 x 0.6 / 513 and vn = 512 x 0.6 / 512, so 0, but the first weight
    # adds 268 units at vref to one side, which moves the two sides apart by
    # different amounts; the estimate then differs from 0
    set capacitors [::coirra::convert::nominal [conditions] $redundant]
    dict set capacitors cs {513.0 512.0}
    set machine [::coirra::convert::machine [conditions] $redundant $capacitors]
    lassign [::coirra::convert::comparators $machine 0.0 0.0] offsets
    expr {abs([::coirra::convert::offset $machine $offsets]) > 0.01}
} -result 1

# noise

test random-splitmix {the generator gives the first splitmix64 output of seed 0} -body {
    set generator [::coirra::convert::random 0]
    set value [::coirra::convert::uniform generator]
    expr {$value == ((0xE220A8397B1DCDAF >> 11) + 0.5) / 9007199254740992.0}
} -result 1

test random-normal {20000 normal draws have a mean near 0 and a sigma near 1} -body {
    set generator [::coirra::convert::random 7]
    set sum 0.0
    set squares 0.0
    for {set index 0} {$index < 20000} {incr index} {
        set value [::coirra::convert::gauss generator]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / 20000}]
    set sigma [expr {sqrt($squares / 20000 - $mean * $mean)}]
    list [expr {abs($mean) < 0.03}] [expr {abs($sigma - 1.0) < 0.02}]
} -result {1 1}

test random-seed-garbled {a seed that is not an integer from 0 to 2^63 - 1 is refused} -body {
    list [catch {::coirra::convert::random -1} one] $one [catch {::coirra::convert::random 1.5} two]
} -result {1 {seed '-1' is not an integer from 0 to 2^63 - 1} 1}

test noise-repeats {the same seed gives the same noisy conversion, another seed another} -body {
    set machine [::coirra::convert::machine [conditions] $redundant]
    lassign [::coirra::convert::comparators $machine 0.0 0.0 0.0 0.002] offsets sigmas
    set runs {}
    foreach seed {11 11 12} {
        set generator [::coirra::convert::random $seed]
        set codes {}
        for {set index 0} {$index < 50} {incr index} {
            lappend codes [lindex [::coirra::convert::convert $machine 0.1 $offsets $sigmas generator] 1]
        }
        lappend runs $codes
    }
    list [expr {[lindex $runs 0] eq [lindex $runs 1]}] [expr {[lindex $runs 0] ne [lindex $runs 2]}] \
        [expr {[llength [lsort -unique [lindex $runs 0]]] > 1}]
} -result {1 1 1}

test noise-at-edge {at an input on the first threshold the noisy first decision is 1 about half the time} -body {
    # 2000 conversions, so 1000 +- 3 x 22
    set machine [::coirra::convert::machine [conditions] $redundant]
    lassign [::coirra::convert::comparators $machine 0.0 0.0 0.0 0.001] offsets sigmas
    set generator [::coirra::convert::random 5]
    set ones 0
    for {set index 0} {$index < 2000} {incr index} {
        incr ones [lindex [::coirra::convert::convert $machine 0.0 $offsets $sigmas generator] 0 0]
    }
    expr {abs($ones - 1000) < 67}
} -result 1

test noise-command-seed {coirra convert with noise needs a seed and repeats with it} -body {
    set arguments [list convert --weights [join $redundant ,] --vin 0.1 --noise-late 2m]
    lassign [coirra {*}$arguments] code1 output1 errors1
    lassign [coirra {*}$arguments --seed 3] code2 output2
    lassign [coirra {*}$arguments --seed 3] code3 output3
    list $code1 $errors1 $code2 [expr {$output2 eq $output3}]
} -result {1 {coirra: noise needs --seed, so that the conversion can be repeated} 0 1}

# capacitor mismatch

test mismatch-seeds-differ {two seeds give different weights, one seed the same} -body {
    set nominal [::coirra::convert::nominal [conditions] $redundant]
    set one [::coirra::convert::perturb $nominal 0.005 1]
    set again [::coirra::convert::perturb $nominal 0.005 1]
    set two [::coirra::convert::perturb $nominal 0.005 2]
    list [expr {$one eq $again}] [expr {[lindex [dict get $one ref] 0] != [lindex [dict get $two ref] 0]}] \
        [dict get $one cp]
} -result {1 1 {0.0 0.0}}

test mismatch-spread {over 400 seeds Cu(1) of 268 units spreads by 0.5 % x sqrt(268) units} -body {
    set nominal [::coirra::convert::nominal [conditions] $redundant]
    set values {}
    for {set seed 1} {$seed <= 400} {incr seed} {
        lappend values [lindex [dict get [::coirra::convert::perturb $nominal 0.005 $seed] ref] 0]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 400.0}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / 399.0)}]
    list [expr {abs($mean - 268) < 0.03}] [expr {abs($sigma / (0.005 * sqrt(268)) - 1) < 0.1}]
} -result {1 1}

test mismatch-command {coirra linearity with --mismatch and --seed repeats and moves the figures} -body {
    set arguments [list linearity --weights [join $redundant ,] --vos-late 55m --mismatch 0.005]
    lassign [coirra {*}$arguments --seed 4] code1 output1
    lassign [coirra {*}$arguments --seed 4] code2 output2
    lassign [coirra {*}$arguments --seed 5] code3 output3
    list $code1 [expr {$output1 eq $output2}] [expr {$output1 ne $output3}] \
        [expr {[dict get [figures $output1] dnl_max_lsb] != 0.1650}]
} -result {0 1 1 1}

# the worst over offset cases

proc case {dnl_max dnl_min inl_max inl_min missing non_monotone ends gain spanned} {
    dict create dnl_max $dnl_max dnl_min $dnl_min inl_max $inl_max inl_min $inl_min \
        missing $missing non_monotone $non_monotone ends $ends gain_error $gain spanned $spanned
}

test worst-both-orders {each figure takes its worst over the cases, whatever their order} -body {
    set first [case 0.30 -0.10 0.50 -0.20 0 3 2 -3.0 1020]
    set second [case 0.20 -0.40 0.60 -0.70 2 1 1 1.0 1022]
    list [::coirra::convert::worst [list $first $second]] [::coirra::convert::worst [list $second $first]]
} -result [lrepeat 2 {dnl_max_lsb 0.3000 dnl_min_lsb -0.4000 inl_max_lsb 0.6000 inl_min_lsb -0.7000 missing_codes 2 non_monotone_codes 3 end_codes_reached 1 gain_error_lsb -3.0000 codes_spanned 1020}]

test worst-none {no cases give no worst} -body {
    ::coirra::convert::worst {}
} -returnCodes error -result "no linearity results to take the worst of"

test linearity-offset-cases {a range of each offset runs every corner and prints the worst} -body {
    set weights [dict get [::coirra::search::best [conditions switch 2 vos_early {-0.055 0.055} vos_late {-0.055 0.055}]] weights]
    lassign [coirra linearity --weights [join $weights ,] --switch 2 --vos-early -55m:55m --vos-late -55m:55m] code output
    set lines [split $output \n]
    list $code [llength [lsearch -all -regexp $lines {^-?0\.055\t}]] [dict get [figures $output] dnl_max_lsb]
} -result {0 4 0.3850}

test linearity-late-only {at a switch of 1 the early offset is not used and one early case runs} -body {
    lassign [coirra linearity --weights [join $redundant ,] --vos-early -55m:55m --vos-late -55m:55m] code output
    list $code [llength [split $output \n]]
} -result {0 12}

# analog capacitors from a file

test analog-read {a file gives Cs and Cp of each side and both capacitors of every weight} -body {
    ::coirra::convert::analog [file join $cases analog_small.txt] 3
} -result {cs {4.0 4.0} cp {0.0 0.0} ref {2.0 1.5} vss {2.0 1.5}}

foreach {name text} {
    missing-file {--analog */no_such_file.txt cannot be read}
    no_weight {--analog */analog_no_weight.txt has no line for weight 2}
    twice {--analog */analog_twice.txt:5: weight 2 is given twice}
    garbled {--analog */analog_garbled.txt:4: 'one' is not a capacitance of above 0 to 1e9 units}
    zero {--analog */analog_zero.txt:1: '0' is not a capacitance of above 0 to 1e9 units}
    no_cp {--analog */analog_no_cp.txt has no 'cp' line}
    extra_weight {--analog */analog_extra_weight.txt:5: weight number '3' is not one of 1 to 2}
    unknown {--analog */analog_unknown.txt:5: cannot read 'switch 2'}
} {
    test analog-$name "an analog file that is $name fails" -body {
        set file [expr {$name eq "missing-file" ? "no_such_file.txt" : "analog_$name.txt"}]
        list [catch {::coirra::convert::analog [file join $cases $file] 3} message] $message
    } -match glob -result [list 1 $text]
}

# options of the commands

foreach {name arguments text} {
    analog-and-mismatch {--analog x --mismatch 0.005 --seed 1} {coirra: --analog and --mismatch cannot be given together; the capacitors of --analog are taken as they are}
    mismatch-no-seed {--mismatch 0.005} {coirra: --mismatch needs --seed, so that the capacitors drawn can be drawn again}
    seed-alone {--seed 3} {coirra: --seed draws the capacitors of --mismatch, which is not given}
    mismatch-large {--mismatch 0.2 --seed 1} {coirra: --mismatch 0.2 is outside 0 to 0.1, the relative sigma of one unit}
    mismatch-garbled {--mismatch half --seed 1} {coirra: --mismatch 'half' is not a number}
    seed-garbled {--mismatch 0.005 --seed x} {coirra: --seed 'x' is not an integer from 0 to 2^63 - 1}
    offset-garbled {--vos-late 55q} {coirra: --vos-late '55q' is not a number}
    offset-reversed {--vos-late 55m:-55m} {coirra: --vos-late '55m:-55m' has its low end above its high end}
    offset-twice {--vos-late 55m --vos-late 5m} {coirra: option --vos-late is given twice}
    noise {--noise-late 0.4m} {coirra: coirra linearity finds its code edges with noise off and the budget's design mode, so it takes no --noise-late; coirra ramp converts with noise}
    mode {--mode table} {coirra: coirra linearity finds its code edges with noise off and the budget's design mode, so it takes no --mode; coirra ramp converts with noise}
    no-value {--seed} {coirra: option --seed needs a value}
} {
    test linearity-option-$name "coirra linearity refuses $name" -body {
        lassign [coirra linearity --weights [join $redundant ,] {*}$arguments] code output errors
        list $code $output $errors
    } -result [list 1 {} $text]
}

foreach {name arguments text} {
    no-vin {} {coirra: option --vin is missing}
    vin-outside {--vin 1.5} {coirra: --vin 1.5 is outside -1.0 to 1.0 V}
    vin-garbled {--vin up} {coirra: --vin 'up' is not a number}
    range {--vin 0.1 --vos-late -5m:5m} {coirra: a conversion takes one offset of each comparator, not a range}
} {
    test convert-option-$name "coirra convert refuses $name" -body {
        lassign [coirra convert --weights [join $redundant ,] {*}$arguments] code output errors
        list $code $output $errors
    } -result [list 1 {} $text]
}

test linearity-no-weights {coirra linearity needs the nominal weights} -body {
    coirra linearity --vos-late 55m
} -result {1 {} {coirra: option --weights is missing}}

test linearity-analog-file {coirra linearity reads --analog and names a file it cannot read} -body {
    lassign [coirra linearity --bits 3 --steps 3 --weights 2,1 --analog [file join $cases analog_small.txt]] code output
    lassign [coirra linearity --bits 3 --steps 3 --weights 2,1 --analog [file join $cases no_such_file.txt]] code2 output2 errors2
    list $code [dict get [figures $output] dnl_max_lsb] $code2 [string match "coirra: --analog */no_such_file.txt cannot be read" $errors2]
} -result {0 0.2857 1 1}

cleanupTests
