package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::budget

set coirra [file join $root bin coirra]
set table4 {237 127 69 37 20 11 6 3 2 1}
set table6 {256 128 64 32 16 16 8 4 2 1}

proc conditions {args} {
    set conditions [::coirra::budget::defaults]
    foreach {name value} $args {
        dict set conditions $name $value
    }
    return $conditions
}

proc evaluate {weights args} {
    ::coirra::budget::evaluate [conditions {*}$args] $weights
}

proc row {result k name} {
    dict get [lindex [dict get $result rows] $k-1] $name
}

proc rounded {value {digits 4}} {
    format %.${digits}f $value
}

# runs bin/coirra: exit code, standard output, standard error
proc coirra {args} {
    set outputs [makeFile {} coirra_output.txt]
    set errors [makeFile {} coirra_errors.txt]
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
    removeFile coirra_output.txt
    removeFile coirra_errors.txt
    list $code {*}$texts
}

# hand calculations
test hand-er {Table 3 at k = 1: (1023 - 512) x 55 mV = 28.105 LSB} -body {
    rounded [row [evaluate {256 128 64 32 16 8 4 2 1} steps 10 vos_late {-0.055 0.055}] 1 er]
} -result 28.1050

test hand-tolerance {Table 4 weights at k = 6: 6 + 3 + 2 + 1 - 11 + 1 = 2 LSB} -body {
    row [evaluate $table4 vos_late {-0.055 0.055}] 6 tolerance
} -result 2.0

test hand-dos {Table 4 weights: Csum(11) = 512 + 513 = 1025 units, 1025 x 55 mV = 56.375 LSB} -body {
    rounded [dict get [evaluate $table4 vos_late {-0.055 0.055}] dos]
} -result 56.3750

test hand-levels {Table 4 weights: 2 x 513 + 2 = 1028 levels, 1024 + 2 x 56.375 + 2 = 1138.75 needed} -body {
    set result [evaluate $table4 vos_late {-0.055 0.055}]
    list [dict get $result levels] [rounded [dict get $result levels_needed]] [::coirra::budget::accepted $result]
} -result {1028.0 1138.7500 0}

test hand-transition-noise {Table 6 weights: Csum(11) = 1039 units, 1039 x 0.4 mV = 0.4156 LSB rms} -body {
    rounded [dict get [evaluate $table6 switch 6 noise_late 0.4e-3] transition_noise]
} -result 0.4156

test hand-early-er {Table 6 at k = 1 in design mode: 512 x (8 + 1) mV + 1039 x 7 mV = 11.881 LSB} -body {
    rounded [row [evaluate $table6 switch 6 vos_early {0.008 0.008} vos_late {-0.007 -0.007} \
        noise_early [expr {1e-3 / 3}]] 1 er]
} -result 11.8810

test hand-qos {Table 4 weights at k = 2: Csum = 749 units, 749 x 55 mV = 41.195 LSB} -body {
    rounded [row [evaluate $table4 vos_late {-0.055 0.055}] 2 qos]
} -result 41.1950

test hand-reference {a 2 V reference doubles the tolerances and the levels, not the errors} -body {
    set result [evaluate $table4 vos_late {-0.055 0.055} vref 2.0]
    list [row $result 6 tolerance] [rounded [row $result 6 er]] [dict get $result levels]
} -result {4.0 1.2650 2056.0}

test hand-sampling {256 units of Cs double every figure in LSB: k = 10 of Table 4 weights gives 2 x 55 mV x 1} -body {
    rounded [row [evaluate $table4 vos_late {-0.055 0.055} cs 256.0] 10 er]
} -result 0.1100

# node parasitic (R4)
test parasitic-late {Cp = 30 units leaves the late errors as they are and adds 30 x 55 mV to Dos} -body {
    set plain [evaluate $table4 vos_late {-0.055 0.055}]
    set loaded [evaluate $table4 vos_late {-0.055 0.055} cp 30.0]
    list [expr {[rounded [row $plain 1 er]] eq [rounded [row $loaded 1 er]]}] \
        [rounded [expr {[dict get $loaded dos] - [dict get $plain dos]}]] \
        [rounded [expr {[dict get $loaded levels_needed] - [dict get $plain levels_needed]}]] \
        [row $loaded 1 csum]
} -result {1 1.6500 3.3000 542.0}

test parasitic-early {Cp = 30 units adds 30 x (8 + 1 + 7) mV to an early error} -body {
    set early {vos_early {0.008 0.008} vos_late {-0.007 -0.007} noise_early 0.000333333333333333 switch 6}
    set plain [evaluate $table6 {*}$early]
    set loaded [evaluate $table6 {*}$early cp 30.0]
    rounded [expr {[row $loaded 3 er] - [row $plain 3 er]}]
} -result 0.4800

test parasitic-levels {571 units of weight give 1144 levels, short of 1145.13 needed at 55 mV and of 1147.11 with Cp = 18 units} -body {
    set weights {270 142 75 40 21 11 6 3 2 1}
    set plain [evaluate $weights vos_late {-0.055 0.055}]
    set loaded [evaluate $weights vos_late {-0.055 0.055} cp 18.0]
    list [dict get $plain levels] [rounded [dict get $plain levels_needed] 2] [::coirra::budget::accepted $plain] \
        [rounded [dict get $loaded levels_needed] 2] [rounded [dict get $loaded margin]]
} -result {1144.0 1145.13 0 1147.11 0.3350}

test review-r4-total {at Cp = 30 units and 55 mV, 574 units is the least total with the two spare levels, 573 units meet 2^N + 2 Dos without them} -body {
    set least ""
    set least_bare ""
    for {set first 200} {$first <= 300} {incr first} {
        set weights [list $first 142 75 40 21 11 6 3 2 1]
        set result [evaluate $weights vos_late {-0.055 0.055} cp 30.0]
        set total [tcl::mathop::+ {*}$weights]
        set levels [dict get $result levels]
        if {$least eq "" && $levels >= [dict get $result levels_needed]} {
            set least $total
        }
        if {$least_bare eq "" && $levels >= 2.0 ** 10 + 2.0 * [dict get $result dos]} {
            set least_bare $total
        }
        dict set figures $total [list $levels [rounded [dict get $result levels_needed] 2]]
    }
    list $least [dict get $figures 574] $least_bare [dict get $figures 573]
} -result {574 {1150.0 1148.76} 573 {1148.0 1148.65}}

# engine bounds and figures that mutants changed
test engine-zero-weight {the engine refuses a weight of 0 and takes a weight of 1} -body {
    list [catch {evaluate {256 128 64 32 16 8 4 2 1 0}}] [catch {evaluate {256 128 64 32 16 8 4 2 1 1}}]
} -result {1 0}

test engine-one-bit {one bit and two comparisons give 4 levels against 4 needed, zero bits fail} -body {
    set result [evaluate {1} bits 1 steps 2 cs 1.0]
    list [dict get $result levels] [dict get $result levels_needed] [::coirra::budget::accepted $result] \
        [catch {evaluate {1} bits 0 steps 2 cs 1.0}]
} -result {4.0 4.0 1 1}

test hand-early-qos {Table 6 weights: Qos(1) = 512 x 8 mV and Qos(5) = 992 x 8 mV from the early offset, Qos(6) = 1008 x 7 mV from the late one} -body {
    set result [evaluate $table6 switch 6 vos_early {-0.008 0.008} vos_late {-0.007 0.007}]
    list [rounded [row $result 1 qos]] [rounded [row $result 5 qos]] [rounded [row $result 6 qos]]
} -result {4.0960 7.9360 7.0560}

test early-noise-both-sides {design mode widens the early offset by 3 sigma on both sides: 512 x (8 + 1) mV + 1039 x 7 mV with either sign} -body {
    set noise [expr {1e-3 / 3}]
    list [rounded [row [evaluate $table6 switch 6 vos_early {-0.008 -0.008} vos_late {0.007 0.007} noise_early $noise] 1 er]] \
        [rounded [row [evaluate $table6 switch 6 vos_early {0.008 0.008} vos_late {-0.007 -0.007} noise_early $noise] 1 er]]
} -result {11.8810 11.8810}

# late noise (R1)
test late-noise-design {in design mode the late noise changes no error and shows as transition noise} -body {
    set quiet [evaluate $table6 switch 6 vos_early {-0.008 0.008} vos_late {-0.007 0.007}]
    set noisy [evaluate $table6 switch 6 vos_early {-0.008 0.008} vos_late {-0.007 0.007} noise_late 0.4e-3]
    list [expr {[dict get $quiet margin] == [dict get $noisy margin]}] \
        [rounded [dict get $noisy transition_noise] 2] [rounded [dict get $noisy margin]]
} -result {1 0.42 0.2830}

test late-noise-table {in table mode 0.4 mV of late noise puts 3 x 0.4 mV x 1038 units into er(10) and fails} -body {
    set result [evaluate $table6 switch 6 vos_late {-0.007 0.007} noise_late 0.4e-3 mode table]
    list [rounded [row $result 10 er]] [expr {[dict get $result margin] < 0}]
} -result {1.2526 1}

test early-noise-table {in table mode the early rows carry no noise} -body {
    set quiet [evaluate $table6 switch 6 vos_early {0.008 0.008} vos_late {-0.007 -0.007} mode table]
    set noisy [evaluate $table6 switch 6 vos_early {0.008 0.008} vos_late {-0.007 -0.007} mode table noise_early 1e-3]
    expr {[row $quiet 5 er] == [row $noisy 5 er]}
} -result 1

# excess and levels at their limits
test excess-limit-accepted {with the levels there, excesses of exactly 0.5 LSB are accepted} -body {
    set result [evaluate {2 2 1 1 1} bits 2 steps 6 cs 2.0 vos_late {-0.5 0.5}]
    list [lmap row [dict get $result rows] {dict get $row excess}] [dict get $result margin] \
        [dict get $result levels] [dict get $result levels_needed] [::coirra::budget::accepted $result]
} -result {{-0.5 0.5 -0.5 0.0 0.5} 0.0 16.0 15.0 1}

test excess-just-above-accepted {the same set with the offset 2^-20 V higher is not accepted} -body {
    set offset [expr {0.5 + 2.0 ** -20}]
    set result [evaluate {2 2 1 1 1} bits 2 steps 6 cs 2.0 vos_late [list [expr {-$offset}] $offset]]
    list [expr {[dict get $result levels] >= [dict get $result levels_needed]}] \
        [expr {[dict get $result margin] < 0}] [::coirra::budget::accepted $result]
} -result {1 1 0}

test levels-equal {levels provided equal to those needed are accepted} -body {
    set result [evaluate {1 1} bits 2 steps 3 cs 2.0 vos_late {0.0 0.0}]
    list [dict get $result levels] [dict get $result levels_needed] [dict get $result margin] \
        [::coirra::budget::accepted $result]
} -result {6.0 6.0 0.5 1}

test levels-one-below {levels provided one below those needed are not accepted} -body {
    set result [evaluate {1 1} bits 2 steps 3 cs 2.0 vos_late {-0.125 0.125}]
    list [dict get $result levels] [dict get $result levels_needed] [dict get $result margin] \
        [::coirra::budget::accepted $result]
} -result {6.0 7.0 0.375 0}

# worst corner and worst comparison, both orders
test corner-low-end {the worst late corner is the low end where it is the larger} -body {
    rounded [row [evaluate $table4 vos_late {-0.055 0.010}] 1 er]
} -result 28.2150

test corner-high-end {the worst late corner is the high end where it is the larger} -body {
    rounded [row [evaluate $table4 vos_late {-0.010 0.055}] 1 er]
} -result 28.2150

test corner-opposite-signs {early and late offsets of opposite sign add} -body {
    rounded [row [evaluate $table6 switch 6 vos_early {0.008 0.008} vos_late {-0.007 -0.007}] 1 er]
} -result 11.3690

test corner-same-signs {early and late offsets of the same sign subtract} -body {
    rounded [row [evaluate $table6 switch 6 vos_early {0.008 0.008} vos_late {0.007 0.007}] 1 er]
} -result 3.1770

test corner-box {a box takes the corner with opposite signs, whichever end it is} -body {
    list [rounded [row [evaluate $table6 switch 6 vos_early {-0.008 0.001} vos_late {-0.001 0.007}] 1 er]] \
        [rounded [row [evaluate $table6 switch 6 vos_early {-0.001 0.008} vos_late {-0.007 0.001}] 1 er]]
} -result {11.3690 11.3690}

test worst-late-row {with 1 mV of early noise the worst excess is at k = 6, the first late row} -body {
    set result [evaluate $table6 switch 6 vos_early {-0.008 0.008} vos_late {-0.007 0.007} \
        noise_early [expr {1e-3 / 3}]]
    list [dict get $result worst_k] [rounded [dict get $result margin]]
} -result {6 0.2830}

test worst-early-row {with 1.2 mV of early noise the worst excess is at k = 5, an early row} -body {
    set result [evaluate $table6 switch 6 vos_early {-0.008 0.008} vos_late {-0.007 0.007} \
        noise_early 0.4e-3]
    list [dict get $result worst_k] [rounded [dict get $result margin]]
} -result {5 0.1006}

test margin-table4 {the printed Table 4 weights at 55 mV leave 0.335 LSB, the worst excess at k = 9} -body {
    set result [evaluate $table4 vos_late {-0.055 0.055}]
    list [dict get $result worst_k] [rounded [dict get $result margin]]
} -result {9 0.3350}

# numbers
test number-suffixes {SPICE suffixes scale the number} -body {
    lmap text {55m 55M 0.4e-3 400u 1meg 2k 3n 4p 5f 1.5 .5 -7m +8m} {
        format %.6g [::coirra::budget::number $text]
    }
} -result {0.055 0.055 0.0004 0.0004 1e+06 2000 3e-09 4e-12 5e-15 1.5 0.5 -0.007 0.008}

test number-garbled {text that is not a number fails} -body {
    lmap text {55mV 5x5 abc {} 1..2 -- 1e 0x10 {1 2}} {
        list [catch {::coirra::budget::number $text --cp} message] $message
    }
} -result {{1 {--cp '55mV' is not a number}} {1 {--cp '5x5' is not a number}} {1 {--cp 'abc' is not a number}} {1 {--cp '' is not a number}} {1 {--cp '1..2' is not a number}} {1 {--cp '--' is not a number}} {1 {--cp '1e' is not a number}} {1 {--cp '0x10' is not a number}} {1 {--cp '1 2' is not a number}}}

test options-read {options give the conditions and the weights} -body {
    lassign [::coirra::budget::options {--bits 10 --steps 11 --cs 512 --fs 2 --vref 1 --cp 30
        --weights 237,127,69,37,20,11,6,3,2,1 --switch 6 --vos-early 8m --vos-late -7m:-7m
        --noise-early 333u --noise-late 66u --mode table}] conditions weights
    list $weights [dict get $conditions vos_early] [dict get $conditions vos_late] \
        [format %g [dict get $conditions noise_late]] [dict get $conditions mode] [dict get $conditions cp]
} -result {{237 127 69 37 20 11 6 3 2 1} {-0.008 0.008} {-0.007 -0.007} 6.6e-05 table 30.0}

# ranges of the options
proc refusal {args} {
    if {[catch {::coirra::budget::options $args} message]} {
        return $message
    }
    return ok
}

proc ones {count} {
    join [lrepeat $count 1] ,
}

test options-range-ends {every range holds at its ends and fails just past them} -body {
    set weights [list --weights [ones 10]]
    list \
        [refusal --bits 1 {*}$weights] [refusal --bits 0 {*}$weights] \
        [refusal --bits 24 --steps 24 --weights [ones 23]] [refusal --bits 25 --steps 25 --weights [ones 24]] \
        [refusal --bits 1 --steps 2 --weights 1] [refusal --bits 1 --steps 1 --weights 1] \
        [refusal --steps 64 --weights [ones 63]] [refusal --steps 65 --weights [ones 64]] \
        [refusal --cs 1m {*}$weights] [refusal --cs 0.999m {*}$weights] \
        [refusal --cs 1g {*}$weights] [refusal --cs 1.000001g {*}$weights] \
        [refusal --cp 0 {*}$weights] [refusal --cp -1f {*}$weights] \
        [refusal --cp 1g {*}$weights] [refusal --cp 1.000001g {*}$weights] \
        [refusal --fs 1m {*}$weights] [refusal --fs 0.999m {*}$weights] \
        [refusal --fs 100 {*}$weights] [refusal --fs 100.001 {*}$weights] \
        [refusal --vref 1m {*}$weights] [refusal --vref 0.999m {*}$weights] \
        [refusal --vref 100 {*}$weights] [refusal --vref 100.001 {*}$weights] \
        [refusal --vos-late -10:10 {*}$weights] [refusal --vos-late -10.001:0 {*}$weights] \
        [refusal --vos-late 0:10.001 {*}$weights] \
        [refusal --switch 6 --vos-early 10 {*}$weights] [refusal --switch 6 --vos-early 10.001 {*}$weights] \
        [refusal --noise-early 0 {*}$weights] [refusal --noise-early -1f {*}$weights] \
        [refusal --noise-late 10 {*}$weights] [refusal --noise-late 10.001 {*}$weights] \
        [refusal --weights 1000000000,[ones 9]] [refusal --weights 1000000001,[ones 9]] \
        [refusal --weights 0001,[ones 9]] [refusal --bits 010 --steps 011 {*}$weights]
} -result {ok {--bits 0 is outside 1 to 24} ok {--bits 25 is outside 1 to 24} ok {--steps 1 is outside 2 to 64} ok {--steps 65 is outside 2 to 64} ok {--cs 0.999m is outside 0.001 to 1e9 units} ok {--cs 1.000001g is outside 0.001 to 1e9 units} ok {--cp -1f is outside 0 to 1e9 units} ok {--cp 1.000001g is outside 0 to 1e9 units} ok {--fs 0.999m is outside 0.001 to 100 V} ok {--fs 100.001 is outside 0.001 to 100 V} ok {--vref 0.999m is outside 0.001 to 100 V} ok {--vref 100.001 is outside 0.001 to 100 V} ok {--vos-late -10.001:0 is outside -10 to 10 V} {--vos-late 0:10.001 is outside -10 to 10 V} ok {--vos-early 10.001 is outside -10 to 10 V} ok {--noise-early -1f is outside 0 to 10 V} ok {--noise-late 10.001 is outside 0 to 10 V} ok {--weights 1000000001,1,1,1,1,1,1,1,1,1 has the weight 1000000001, outside 1 to 1e9 units} ok ok}

test engine-range-finite {every figure stays finite at the ends of the ranges} -body {
    set large [lrepeat 63 1000000000]
    set bad {}
    foreach {label conditions} {
        small-scale {bits 24 steps 64 switch 32 cs 0.001 fs 0.001 vref 100.0 cp 1e9
            vos_early {-10.0 10.0} vos_late {-10.0 10.0} noise_early 10.0 noise_late 10.0}
        large-scale {bits 24 steps 64 switch 32 cs 1e9 fs 100.0 vref 0.001 cp 0.0
            vos_early {-10.0 10.0} vos_late {-10.0 10.0} noise_early 10.0 noise_late 10.0}
    } {
        foreach mode {design table} {
            set result [evaluate $large {*}$conditions mode $mode]
            lassign [::coirra::budget::fields $result] rows summary
            foreach value [concat {*}$rows $summary] {
                if {[string is double -strict $value] && !(abs($value) < 1e300)} {
                    lappend bad "$label $mode $value"
                }
            }
        }
    }
    set bad
} -result {}

# the command
test command-table {coirra budget prints the header, ten rows and the five figures} -body {
    lassign [coirra budget --weights [join $table4 ,] --vos-late 55m] code output message
    set lines [split $output \n]
    list $code $message [llength $lines] [lindex $lines 0] [lindex $lines 1] [lrange $lines 11 end]
} -result [list 0 {} 16 "k\tcu\tcsum\tqos\ter\ttolerance\texcess" "1\t237\t512\t28.1600\t28.2150\t40\t-11.7850" \
    [list "dos\t56.3750" "levels\t1028" "levels_needed\t1138.7500" "transition_noise\t0.0000" "margin\t0.3350"]]

test levels-hand {572 units at +-55 mV: Dos = 1084 x 0.055 = 59.62 LSB, levels 2 x 572 + 2 = 1146, needed 1024 + 2 x 59.62 + 2 = 1145.24} -body {
    set levels [::coirra::budget::levels [conditions vos_late {-0.055 0.055}] 572]
    list [rounded [dict get $levels dos]] [rounded [dict get $levels levels]] [rounded [dict get $levels levels_needed]]
} -result {59.6200 1146.0000 1145.2400}

test levels-same-as-evaluate {the levels of a set are those of its total, Cp of 30 units} -body {
    set conditions [conditions vos_late {-0.055 0.055} cp 30]
    set result [::coirra::budget::evaluate $conditions {270 144 76 40 21 11 6 3 2 1}]
    expr {[::coirra::budget::levels $conditions 574] eq [dict filter $result key dos levels levels_needed]}
} -result 1

test command-table-mode {--mode table reproduces Table 6 at k = 6 (0.4 LSB printed)} -body {
    lassign [coirra budget --weights [join $table6 ,] --switch 6 --vos-early 8m:8m --vos-late -7m:-7m \
        --noise-early 333.3333u --noise-late 66.66667u --mode table] code output message
    list $code [lindex [split $output \n] 6]
} -result [list 0 "6\t16\t1008\t7.0560\t0.4186\t0\t0.4186"]

foreach {name arguments expected} {
    steps-below-bits {--steps 9 --weights 1,1,1,1,1,1,1,1} {--steps 9 is below --bits 10, M must be at least N}
    too-few-weights {--weights 256,128} {2 weights given, 10 needed for 11 comparisons}
    too-many-weights {--weights 1,1,1,1,1,1,1,1,1,1,1} {11 weights given, 10 needed for 11 comparisons}
    zero-weight {--weights 256,128,64,32,16,8,4,2,1,0} {--weights 256,128,64,32,16,8,4,2,1,0 has the weight 0, outside 1 to 1e9 units}
    negative-weight {--weights 256,128,64,32,16,8,4,2,1,-1} {--weights 256,128,64,32,16,8,4,2,1,-1 has the weight '-1', which is not a positive integer}
    fractional-weight {--weights 256,128,64,32,16,8,4,2,1.5,1} {--weights 256,128,64,32,16,8,4,2,1.5,1 has the weight '1.5', which is not a positive integer}
    empty-weight {--weights 256,,64,32,16,8,4,2,1,1} {--weights 256,,64,32,16,8,4,2,1,1 has the weight '', which is not a positive integer}
    missing-weights {--vos-late 55m} {option --weights is missing}
    negative-noise {--weights 256,128,64,32,16,8,4,2,1,1 --noise-late -1m} {--noise-late -1m is outside 0 to 10 V}
    negative-early-noise {--weights 256,128,64,32,16,8,4,2,1,1 --noise-early -1u} {--noise-early -1u is outside 0 to 10 V}
    garbled-number {--weights 256,128,64,32,16,8,4,2,1,1 --vos-late 55mx} {--vos-late '55mx' is not a number}
    garbled-range {--weights 256,128,64,32,16,8,4,2,1,1 --vos-late 1m:2m:3m} {--vos-late '1m:2m:3m' is neither a value nor a range LO:HI}
    reversed-range {--weights 256,128,64,32,16,8,4,2,1,1 --vos-late 5m:1m} {--vos-late '5m:1m' has its low end above its high end}
    garbled-bits {--bits ten --weights 1} {--bits 'ten' is not an integer}
    unknown-option {--weights 256,128,64,32,16,8,4,2,1,1 --offset 55m} {unknown option '--offset'}
    missing-value {--weights 256,128,64,32,16,8,4,2,1,1 --vos-late} {option --vos-late needs a value}
    twice {--weights 256,128,64,32,16,8,4,2,1,1 --cp 1 --cp 2} {option --cp is given twice}
    switch-past-end {--weights 256,128,64,32,16,8,4,2,1,1 --switch 12} {--switch 12 is outside 1 to 11, the first late comparison}
    switch-zero {--weights 256,128,64,32,16,8,4,2,1,1 --switch 0} {--switch 0 is outside 1 to 11, the first late comparison}
    unknown-mode {--weights 256,128,64,32,16,8,4,2,1,1 --mode paper} {--mode 'paper' is neither design nor table}
    zero-sampling {--weights 256,128,64,32,16,8,4,2,1,1 --cs 0} {--cs 0 is outside 0.001 to 1e9 units}
    negative-parasitic {--weights 256,128,64,32,16,8,4,2,1,1 --cp -1} {--cp -1 is outside 0 to 1e9 units}
    huge-weight {--weights 99999999999999999999,128,64,32,16,8,4,2,1,1} {--weights 99999999999999999999,128,64,32,16,8,4,2,1,1 has the weight 99999999999999999999, outside 1 to 1e9 units}
    huge-late-offset {--weights 256,128,64,32,16,8,4,2,1,1 --vos-late 1e308} {--vos-late 1e308 is outside -10 to 10 V}
    huge-sampling-and-scale {--weights 256,128,64,32,16,8,4,2,1,1 --cs 1e308 --fs 1e308} {--cs 1e308 is outside 0.001 to 1e9 units}
    huge-scale {--weights 256,128,64,32,16,8,4,2,1,1 --fs 1e308} {--fs 1e308 is outside 0.001 to 100 V}
    huge-reference {--weights 256,128,64,32,16,8,4,2,1,1 --vref 1e308 --vos-late 1m} {--vref 1e308 is outside 0.001 to 100 V}
    infinite-parasitic {--weights 256,128,64,32,16,8,4,2,1,1 --cp 1e309} {--cp 1e309 is outside 0 to 1e9 units}
    infinite-by-suffix {--weights 256,128,64,32,16,8,4,2,1,1 --cs 1e306meg} {--cs 1e306meg is outside 0.001 to 1e9 units}
    vanishing-sampling {--weights 256,128,64,32,16,8,4,2,1,1 --cs 1e-400} {--cs 1e-400 is outside 0.001 to 1e9 units}
    huge-early-offset {--weights 256,128,64,32,16,8,4,2,1,1 --switch 6 --vos-early -1e309:1m} {--vos-early -1e309:1m is outside -10 to 10 V}
    huge-noise {--weights 256,128,64,32,16,8,4,2,1,1 --noise-late 1e308} {--noise-late 1e308 is outside 0 to 10 V}
    huge-bits {--weights 256,128,64,32,16,8,4,2,1,1 --bits 99999999999999999999} {--bits 99999999999999999999 is outside 1 to 24}
    huge-steps {--weights 256,128,64,32,16,8,4,2,1,1 --steps 99999999999999999999} {--steps 99999999999999999999 is outside 2 to 64}
    huge-switch {--weights 256,128,64,32,16,8,4,2,1,1 --switch 99999999999999999999} {--switch 99999999999999999999 is outside 1 to 11, the first late comparison}
} {
    test command-$name "bad input fails with one line and no table: $name" -body {
        lassign [coirra budget {*}$arguments] code output message
        list $code $output $message
    } -result [list 1 {} "coirra: $expected"]
}

test command-unknown {an unknown command fails} -body {
    coirra budgets --weights 1
} -result {1 {} {coirra: unknown command 'budgets'; usage: coirra budget|search|rule|convert|linearity OPTIONS}}

test command-none {no command fails} -body {
    coirra
} -result {1 {} {coirra: no command given; usage: coirra budget|search|rule|convert|linearity OPTIONS}}

cleanupTests
