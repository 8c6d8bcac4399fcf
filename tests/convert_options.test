package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::convert
package require coirra::study
package require coirra::plot

set coirra [file join $root bin coirra]
set cases [file join $root tests cases]
set work [makeDirectory options_work]
set redundant 268,144,76,40,21,11,6,3,2,1
# 3 bits, 2^3 x 1 V = 4 units x 2 V
set small {--bits 3 --steps 4 --cs 4 --weights 2,1,1}
# the set that coirra search --fs 1 finds
set halved {--fs 1 --weights 28,120,61,31,16,8,4,2,1,1}

# the options each command needs besides the weights
set needs {convert {--vin 0.1} linearity {} ramp {--count 8 --seed 1}}

# runs bin/coirra with PATH set to path where given: exit code, standard output, standard error
proc coirra {path args} {
    set outputs [file join $::work output.txt]
    set errors [file join $::work errors.txt]
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::coirra {*}$args > $outputs 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code "crashed: $message"
        }
    }
    set ::env(PATH) $saved
    set texts {}
    foreach file [list $outputs $errors] {
        set channel [open $file r]
        lappend texts [string trimright [read $channel] \n]
        close $channel
    }
    list $code {*}$texts
}

proc conditions {args} {
    dict merge [::coirra::budget::defaults] $args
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

# code step against the LSB

set rule {2^N x vref (2^10 x 1 V = 1024) differs from Cs x fs (512 units x 1 V = 512), and the digital correction, which counts one LSB for each unit of weight, holds only where the two are equal}
foreach command {convert linearity ramp} {
    test options-step-$command "coirra $command refuses a full scale at which the code step is not one LSB" -body {
        coirra "" $command {*}$halved {*}[dict get $needs $command]
    } -result [list 1 {} "coirra: $rule"]
}

test options-step-search {the search and the budget still take --fs 1} -body {
    lassign [coirra "" search --fs 1 --vos-late 20m] code output
    lassign [coirra "" budget {*}$halved --vos-late 20m] code2 output2
    list $code [lindex [split $output \n] 0] $code2 [lindex [split $output2 \n] end]
} -result [list 0 "weights\t74,74,61,31,16,8,4,2,1,1" 0 "margin\t0.4600"]

test options-step-inside {the default conditions and a vref 5e-10 above them convert} -body {
    set results {}
    foreach extra {{} {--vref 1.0000000005} {--vref 0.9999999995}} {
        lassign [coirra "" linearity {*}$small {*}$extra] code output errors
        lappend results $code [dict get [figures $output] dnl_max_lsb] $errors
    }
    return $results
} -result {0 0.0000 {} 0 0.0000 {} 0 0.0000 {}}

test options-step-past {a vref or Cs 2e-9 off the rule, above or below, is refused} -body {
    set results {}
    foreach extra {{--cs 4 --vref 1.000000002} {--cs 4 --vref 0.999999998} {--cs 4.000000008} {--cs 3.999999992}} {
        lassign [coirra "" linearity --bits 3 --steps 4 --weights 2,1,1 {*}$extra] code output errors
        lappend results $code $output [string match "coirra: 2^N x vref (2^3 x *) differs from Cs x fs (*), and *" $errors]
    }
    return $results
} -result {1 {} 1 1 {} 1 1 {} 1 1 {} 1}

test options-step-machine {the machine refuses conditions off the rule, the defaults and their halves it takes} -body {
    list [catch {::coirra::convert::machine [conditions fs 1.0] {28 120 61 31 16 8 4 2 1 1}} message] $message \
        [dict get [::coirra::convert::machine [conditions cs 256.0 vref 0.5] {268 144 76 40 21 11 6 3 2 1}] bits]
} -result [list 1 $rule 10]

test options-step-study {the study's energy goes through the machine and refuses the same conditions} -body {
    list [catch {::coirra::study::energy [conditions fs 1.0] {28 120 61 31 16 8 4 2 1 1} 1.0} message] $message
} -result [list 1 $rule]

test options-step-analog {with --analog the design's Cs is 2^N x vref / fs; at fs 1 V the file's Cs of 4 units is half of it, so a unit moves 2 LSB of 0.125 V, and the codes inside +-0.5 V (the thresholds at -0.5, 0 and 0.5 units of the three-bit hand case) are 3, 1 and 1 LSB wide, a gain error of 8 / (5/3) - 8} -body {
    set path [file join $cases analog_small.txt]
    lassign [coirra "" linearity --bits 3 --steps 3 --weights 2,1 --analog $path] code output
    lassign [coirra "" linearity --bits 3 --steps 3 --weights 2,1 --analog $path --fs 1] code2 output2 errors2
    list $code [dict get [figures $output] dnl_max_lsb] $code2 [dict get [figures $output2] gain_error_lsb] $errors2
} -result {0 0.2857 0 -3.2000 {}}

# garbled and empty values, one line each

foreach command {convert linearity ramp} {
    foreach option {--vos-early --vos-late} {
        test options-empty-$command$option "coirra $command names an empty $option" -body {
            coirra "" $command --weights $redundant {*}[dict get $needs $command] $option ""
        } -result [list 1 {} "coirra: $option '' is neither an offset nor a range LO:HI"]
    }
    test options-end-$command "coirra $command names the offset range as typed where one end is not a number" -body {
        coirra "" $command --weights $redundant {*}[dict get $needs $command] --vos-late 1m:x
    } -result {1 {} {coirra: --vos-late '1m:x' has the end 'x', which is not a number}}
    test options-huge-$command "coirra $command repeats an offset out of range as typed" -body {
        coirra "" $command --weights $redundant {*}[dict get $needs $command] --vos-late 99999999999999999999999
    } -result {1 {} {coirra: --vos-late 99999999999999999999999 is outside -10 to 10 V}}
}

test options-offsets-empty {an empty offset is neither an offset nor a range} -body {
    list [catch {::coirra::convert::offsets "" --vos-late} message] $message
} -result {1 {--vos-late '' is neither an offset nor a range LO:HI}}

test options-convert-seed {coirra convert without --mismatch names a garbled seed and takes a good one} -body {
    lassign [coirra "" convert --weights $redundant --vin 0.1 --seed 1] code output
    list [coirra "" convert --weights $redundant --vin 0.1 --seed abc] $code [lindex [split $output \n] end]
} -result [list {1 {} {coirra: --seed 'abc' is not an integer from 0 to 2^63 - 1}} 0 "output\t563"]

test options-convert-seed-noise {coirra convert names a garbled seed of its noise} -body {
    coirra "" convert --weights $redundant --vin 0.1 --noise-late 1m --seed -1
} -result {1 {} {coirra: --seed '-1' is not an integer from 0 to 2^63 - 1}}

test options-linearity-seed {coirra linearity names a garbled seed of --mismatch} -body {
    coirra "" linearity {*}$small --mismatch 0.01 --seed 1.5
} -result {1 {} {coirra: --seed '1.5' is not an integer from 0 to 2^63 - 1}}

# nothing printed before a failure

test options-plot-file {coirra linearity --plot on a file prints nothing} -setup {
    set path [makeFile {} options_plot.txt]
} -body {
    coirra "" linearity {*}$small --plot $path
} -cleanup {
    removeFile options_plot.txt
} -result [list 1 {} "coirra: --plot: [file join [temporaryDirectory] options_plot.txt] is not a folder"]

test options-plot-blocked {a data file of the folder that is a folder fails before any output} -body {
    set folder [file join $work blocked]
    file mkdir [file join $folder inl.dat]
    coirra "" linearity {*}$small --plot $folder
} -result [list 1 {} "coirra: --plot: cannot write [file join $work blocked inl.dat]: it is not a file that can be written"]

test options-plot-no-gnuplot {without gnuplot on PATH nothing is printed} -body {
    set empty [file join $work empty_path]
    file mkdir $empty
    coirra $empty linearity {*}$small --plot [file join $work unplotted]
} -result {1 {} {coirra: --plot: gnuplot is not on PATH (Debian package gnuplot-nox, installed by tools/setup.sh)}}

test options-plot-ready {a folder that is ready is left with no trial file in it} -body {
    set folder [file join $work ready]
    lassign [::coirra::plot::ready $folder] gnuplot made
    list [expr {$gnuplot ne ""}] [expr {$made eq [file normalize $folder]}] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test options-late-case {a later offset case that fails prints no row of the earlier one} -body {
    coirra "" linearity {*}$small --vos-late 0:0.5
} -result {1 {} {coirra: at vos_early 0.0 V and vos_late 0.5 V: the code does not cross mid-scale between -1 V and 1 V, so the converter offset cannot be estimated}}

test options-linearity-output {the output of cases that pass is as before, table and then figures} -body {
    lassign [coirra "" linearity {*}$small --vos-late 0:0.2] code output errors
    list $code [split $output \n] $errors
} -result [list 0 [list [join {vos_early vos_late offset_lsb dnl_max dnl_min inl_max inl_min missing ends gain_error spanned} \t] \
    [join {0.0 0.0 0.0000 0.0000 0.0000 0.0000 0.0000 0 2 0.0000 6} \t] \
    [join {0.0 0.2 1.6000 0.2500 -0.1667 0.1667 -0.1667 0 1 0.3333 5} \t] \
    {dnl_max_lsb = 0.2500} {dnl_min_lsb = -0.1667} {inl_max_lsb = 0.1667} {inl_min_lsb = -0.1667} \
    {missing_codes = 0} {non_monotone_codes = 0} {end_codes_reached = 1} {gain_error_lsb = 0.3333} {codes_spanned = 5}] {}]

# --analog with --cs or --cp

foreach command {convert linearity ramp} {
    foreach option {--cs --cp} value {4 0} {
        test options-analog$option-$command "coirra $command refuses --analog with $option" -body {
            coirra "" $command --bits 3 --steps 3 --weights 2,1 {*}[dict get $needs $command] \
                --analog [file join $cases analog_small.txt] $option $value
        } -result [list 1 {} "coirra: --analog and $option cannot be given together; the capacitors of --analog are taken as they are"]
    }
}

# ramp count and seed

foreach {name arguments text} {
    count-zero {--count 0 --seed 1} {--count '0' is not an integer from 1 to 1000000}
    count-garbled {--count abc --seed 1} {--count 'abc' is not an integer from 1 to 1000000}
    count-past {--count 1000001 --seed 1} {--count '1000001' is not an integer from 1 to 1000000}
    seed-garbled {--count 8 --seed abc} {--seed 'abc' is not an integer from 0 to 2^63 - 1}
    seed-negative {--count 8 --seed -1} {--seed '-1' is not an integer from 0 to 2^63 - 1}
    seed-past {--count 8 --seed 9223372036854775808} {--seed '9223372036854775808' is not an integer from 0 to 2^63 - 1}
    count-largest {--count 1000000 --seed abc} {--seed 'abc' is not an integer from 0 to 2^63 - 1}
    count-largest-past {--count 1000001 --seed abc} {--count '1000001' is not an integer from 1 to 1000000}
} {
    test options-ramp-$name "coirra ramp names the option of $name" -body {
        coirra "" ramp --weights $redundant {*}$arguments
    } -result [list 1 {} "coirra: $text"]
}

test options-count-limit {a count of 1000000 is taken and one of 1000001 refused, before any conversion} -body {
    list [::coirra::convert::count 1000000] [::coirra::convert::count 1] [::coirra::convert::count 007] \
        [catch {::coirra::convert::count 1000001} message] $message [catch {::coirra::convert::count 0} message2] $message2
} -result {1000000 1 7 1 {count '1000001' is not an integer from 1 to 1000000} 1 {count '0' is not an integer from 1 to 1000000}}

test options-seed-limit {a seed of 2^63 - 1 is taken and one of 2^63 refused} -body {
    list [dict get [::coirra::convert::random 9223372036854775807] state] \
        [catch {::coirra::convert::random 9223372036854775808} message] $message
} -result {9223372036854775807 1 {seed '9223372036854775808' is not an integer from 0 to 2^63 - 1}}

test options-seed-decimal {a seed with leading zeros is read in decimal, not as octal} -body {
    set one [::coirra::convert::random 010]
    set two [::coirra::convert::random 10]
    list [dict get $one state] [expr {[::coirra::convert::uniform one] == [::coirra::convert::uniform two]}]
} -result {10 1}

test options-seed-forms {hexadecimal and signed seeds are refused} -body {
    list [catch {::coirra::convert::random 0x10} message] $message [catch {::coirra::convert::random +5 --seed} message2] $message2
} -result {1 {seed '0x10' is not an integer from 0 to 2^63 - 1} 1 {--seed '+5' is not an integer from 0 to 2^63 - 1}}

test options-ramp-order {the seed and count are checked before the offset is estimated} -body {
    set machine [::coirra::convert::machine [conditions] {268 144 76 40 21 11 6 3 2 1}]
    lassign [::coirra::convert::comparators $machine 0.0 0.5] offsets sigmas
    list [catch {::coirra::convert::ramp $machine $offsets $sigmas abc 8} message] $message \
        [catch {::coirra::convert::ramp $machine $offsets $sigmas 1 0} message2] $message2
} -result {1 {seed 'abc' is not an integer from 0 to 2^63 - 1} 1 {count '0' is not an integer from 1 to 1000000}}

removeDirectory options_work
cleanupTests
