package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::decision

set cases [file join $root tests cases]

# Builds a waveform sampled every 0.1 ns. Each period is a list
# {input_volts outp_final outn_final ready_delay_ns}: the input changes at
# 40 ns x index, the clock rises 10 ns later and falls 20 ns after that, the outputs reach their final
# levels 1 ns after the rise, and ready steps from 0 to vdd over 0.1 ns
# starting at ready_delay_ns after the rise ("" for never).
proc waveform {periods {vdd 1.2}} {
    set columns [dict create time {} v(clk) {} v(inp) {} v(inn) {} v(outp) {} v(outn) {} v(rdy) {}]
    set stop [expr {40 * [llength $periods] + 10}]
    for {set step 0} {$step <= $stop * 10} {incr step} {
        set time [expr {$step * 0.1}]
        set index [expr {int(floor($time / 40.0))}]
        if {$index >= [llength $periods]} {
            set index [expr {[llength $periods] - 1}]
        }
        lassign [lindex $periods $index] input outp outn delay
        set rise [expr {10.0 + 40.0 * $index}]
        set phase [expr {$time - $rise}]
        set clk [expr {($phase >= 0 && $phase < 20) ? $vdd : 0.0}]
        if {$phase >= 1.0 && $phase < 20} {
            set p $outp
            set n $outn
        } else {
            set p 0.0
            set n 0.0
        }
        set ready 0.0
        if {$delay ne "" && $phase >= $delay && $phase < 20} {
            set ready [expr {min(1.0, ($phase - $delay) / 0.1 + 0.0) * $vdd}]
        }
        dict lappend columns time [expr {$time * 1e-9}]
        dict lappend columns v(clk) $clk
        dict lappend columns v(inp) [expr {0.6 + $input / 2.0}]
        dict lappend columns v(inn) [expr {0.6 - $input / 2.0}]
        dict lappend columns v(outp) $p
        dict lappend columns v(outn) $n
        dict lappend columns v(rdy) $ready
    }
    return $columns
}

test right-decisions {right decisions at both signs and the time of the 1 mV period} -body {
    set result [::coirra::decision::analyse [waveform {
        {10e-3 1.2 0.0 0.5} {-1e-3 0.0 1.2 0.7} {-10e-3 0.0 1.2 0.5}
    }] 1.2]
    list [dict get $result periods] [dict get $result wrong_decisions] \
        [format %.3f [dict get $result decision_ns]]
} -result {3 0 0.800}

# The clock crosses vdd / 2 halfway between the samples at 9.9 ns and 10 ns,
# and ready halfway through its 0.1 ns ramp: 0.05 + 0.7 + 0.05 = 0.8 ns.

test wrong-sign {outputs against the input sign count as wrong} -body {
    dict get [::coirra::decision::analyse [waveform {
        {1e-3 0.0 1.2 0.5} {-1e-3 0.0 1.2 0.5}
    }] 1.2] wrong_decisions
} -result 1

test slowest-either-order {the slowest 1 mV period is reported in both orders} -body {
    set first [::coirra::decision::analyse [waveform {{1e-3 1.2 0 0.4} {-1e-3 0 1.2 0.9}}] 1.2]
    set second [::coirra::decision::analyse [waveform {{1e-3 1.2 0 0.9} {-1e-3 0 1.2 0.4}}] 1.2]
    list [format %.3f [dict get $first decision_ns]] [format %.3f [dict get $second decision_ns]]
} -result {1.000 1.000}

test large-input-not-timed {a 10 mV period does not set the decision time} -body {
    format %.3f [dict get [::coirra::decision::analyse [waveform {
        {10e-3 1.2 0 3.0} {1e-3 1.2 0 0.4}
    }] 1.2] decision_ns]
} -result 0.500

test small-input-edge {1.49 mV is timed and 1.51 mV is not} -body {
    set at [::coirra::decision::analyse [waveform {{1.49e-3 1.2 0 2.0} {1e-3 1.2 0 0.4}}] 1.2]
    set past [::coirra::decision::analyse [waveform {{1.51e-3 1.2 0 2.0} {1e-3 1.2 0 0.4}}] 1.2]
    list [format %.3f [dict get $at decision_ns]] [format %.3f [dict get $past decision_ns]]
} -result {2.100 0.500}

test level-edge {an output at 0.91 vdd is a decision and one at 0.89 vdd is not} -body {
    set at [::coirra::decision::analyse [waveform {{1e-3 1.092 0 0.4}}] 1.2]
    set past [::coirra::decision::analyse [waveform {{1e-3 1.068 0 0.4}}] 1.2]
    list [dict get $at wrong_decisions] [dict get $past wrong_decisions]
} -result {0 1}

test low-edge {the low output must be under 0.1 vdd} -body {
    set at [::coirra::decision::analyse [waveform {{1e-3 1.2 0.108 0.4}}] 1.2]
    set past [::coirra::decision::analyse [waveform {{1e-3 1.2 0.132 0.4}}] 1.2]
    list [dict get $at wrong_decisions] [dict get $past wrong_decisions]
} -result {0 1}

test no-ready {a period whose ready never rises is wrong and timed as the whole high phase} -body {
    set result [::coirra::decision::analyse [waveform {{1e-3 1.2 0 ""}}] 1.2]
    list [dict get $result wrong_decisions] [format %.1f [dict get $result decision_ns]]
} -result {1 20.0}

test undecided {outputs left at mid level are wrong} -body {
    dict get [::coirra::decision::analyse [waveform {{-1e-3 0.6 0.6 0.4}}] 1.2] wrong_decisions
} -result 1

test zero-input {an input of exactly zero is refused} -body {
    ::coirra::decision::analyse [waveform {{0.0 1.2 0 0.4}}] 1.2
} -returnCodes error -match glob -result {input is zero*}

test no-small-input {a run without a 1 mV period fails} -body {
    ::coirra::decision::analyse [waveform {{10e-3 1.2 0 0.4}}] 1.2
} -returnCodes error -match glob -result {no period with an input*}

test bad-supply {a supply that is not a positive number fails} -body {
    ::coirra::decision::analyse [waveform {{1e-3 1.2 0 0.4}}] abc
} -returnCodes error -match glob -result {supply*}

test missing-column {a waveform without ready fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    dict unset columns v(rdy)
    ::coirra::decision::analyse $columns 1.2
} -returnCodes error -result {waveform has no column rdy}

test no-clock {a waveform without a full clock period fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    dict set columns v(clk) [lrepeat [llength [dict get $columns time]] 0.0]
    ::coirra::decision::analyse $columns 1.2
} -returnCodes error -result {no complete clock period in the waveform}

test read-table {a table in ngspice's wrdata form is read by column name} -body {
    set columns [::coirra::decision::read_table [file join $cases decision_two_periods.dat]]
    list [llength [dict get $columns time]] [expr {[lindex [dict get $columns v(rdy)] 3] == 1.2}]
} -result {13 1}

test table-analysed {the small table gives one right and one wrong decision} -body {
    set result [::coirra::decision::analyse \
        [::coirra::decision::read_table [file join $cases decision_two_periods.dat]] 1.2]
    list [dict get $result wrong_decisions] [format %.3f [dict get $result decision_ns]]
} -result {1 1.500}

test missing-file {a missing table fails} -body {
    ::coirra::decision::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {no waveform file*}

test garbled-value {a value that is not a number fails} -body {
    ::coirra::decision::read_table [file join $cases decision_garbled.dat]
} -returnCodes error -match glob -result {*line 4: '1.2x' is not a number}

test short-row {a row with a missing value fails} -body {
    ::coirra::decision::read_table [file join $cases decision_short_row.dat]
} -returnCodes error -match glob -result {*line 3: 6 values for 7 columns}

test empty-table {a table with a header alone fails} -body {
    ::coirra::decision::read_table [file join $cases decision_header_only.dat]
} -returnCodes error -match glob -result {*has no data}

# the post script of the bench, as signoff runs it
proc post {directory vdd} {
    set script [file join $::root benches comparator_decision.tcl]
    set command [list env SIGNOFF_DIR=$directory SIGNOFF_VDD=$vdd [info nameofexecutable] $script]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

test post-prints-figures {the post script prints the two figures} -setup {
    set directory [makeDirectory post_good]
    file copy -force [file join $cases decision_two_periods.dat] [file join $directory decision.dat]
} -body {
    post $directory 1.2
} -cleanup {
    removeDirectory post_good
} -result {0 {wrong_decisions = 1
decision_ns = 1.5000}}

test post-missing-data {the post script exits 1 when the bench wrote no table} -setup {
    set directory [makeDirectory post_empty]
} -body {
    lindex [post $directory 1.2] 0
} -cleanup {
    removeDirectory post_empty
} -result 1

cleanupTests
