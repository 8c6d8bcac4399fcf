package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::decision

set cases [file join $root tests cases]
set bench [file join $root benches comparator_decision.sp]

# Builds a waveform sampled every 0.1 ns. Each period is a list
# {input_volts outp_final outn_final ready_delay_ns ?ready_final?}: the input changes at
# 40 ns x index, the clock rises 10 ns later and falls 20 ns after that, the outputs reach their final
# levels 1 ns after the rise, and ready ramps from 0 to ready_final (vdd unless given) over 0.1 ns
# starting at ready_delay_ns after the rise ("" for never).
proc waveform {periods {vdd 1.2} {vcm 0.6}} {
    set columns [dict create time {} v(clk) {} v(inp) {} v(inn) {} v(outp) {} v(outn) {} v(rdy) {}]
    set stop [expr {40 * [llength $periods] + 10}]
    for {set step 0} {$step <= $stop * 10} {incr step} {
        set time [expr {$step * 0.1}]
        set index [expr {int(floor($time / 40.0))}]
        if {$index >= [llength $periods]} {
            set index [expr {[llength $periods] - 1}]
        }
        lassign [lindex $periods $index] input outp outn delay ready_final
        if {$ready_final eq ""} {
            set ready_final $vdd
        }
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
            set ready [expr {min(1.0, ($phase - $delay) / 0.1 + 0.0) * $ready_final}]
        }
        dict lappend columns time [expr {$time * 1e-9}]
        dict lappend columns v(clk) $clk
        dict lappend columns v(inp) [expr {$vcm + $input / 2.0}]
        dict lappend columns v(inn) [expr {$vcm - $input / 2.0}]
        dict lappend columns v(outp) $p
        dict lappend columns v(outn) $n
        dict lappend columns v(rdy) $ready
    }
    return $columns
}

# sets the input to a new value from one time to another, in ns
proc change_input {columns from to input {vcm 0.6}} {
    set inp {}
    set inn {}
    foreach time [dict get $columns time] p [dict get $columns v(inp)] n [dict get $columns v(inn)] {
        if {$time >= $from * 1e-9 && $time < $to * 1e-9} {
            set p [expr {$vcm + $input / 2.0}]
            set n [expr {$vcm - $input / 2.0}]
        }
        lappend inp $p
        lappend inn $n
    }
    dict set columns v(inp) $inp
    dict set columns v(inn) $inn
    return $columns
}

# appends 2 ns of samples with the clock high, a rise without a fall
proc trailing_rise {columns vdd} {
    set last [lindex [dict get $columns time] end]
    for {set step 1} {$step <= 20} {incr step} {
        dict lappend columns time [expr {$last + $step * 0.1e-9}]
        foreach name {v(inp) v(inn) v(outp) v(outn) v(rdy)} {
            dict lappend columns $name [lindex [dict get $columns $name] end]
        }
        dict lappend columns v(clk) $vdd
    }
    return $columns
}

proc analyse {periods args} {
    ::coirra::decision::analyse [waveform $periods {*}$args] [lindex [concat $args 1.2] 0] [llength $periods]
}

test right-decisions {right decisions at both signs and the time of the 1 mV period} -body {
    set result [analyse {
        {10e-3 1.2 0.0 0.5} {-1e-3 0.0 1.2 0.7} {-10e-3 0.0 1.2 0.5}
    }]
    list [dict get $result periods] [dict get $result wrong_decisions] \
        [format %.3f [dict get $result decision_ns]] [dict get $result reasons]
} -result {3 0 0.800 {}}

# The clock crosses vdd / 2 halfway between the samples at 9.9 ns and 10 ns,
# and ready halfway through its 0.1 ns ramp: 0.05 + 0.7 + 0.05 = 0.8 ns.

test wrong-sign {outputs against the input sign count as wrong} -body {
    dict get [analyse {{1e-3 0.0 1.2 0.5} {-1e-3 0.0 1.2 0.5}}] wrong_decisions
} -result 1

test slowest-either-order {the slowest 1 mV period is reported in both orders} -body {
    set first [analyse {{1e-3 1.2 0 0.4} {-1e-3 0 1.2 0.9}}]
    set second [analyse {{1e-3 1.2 0 0.9} {-1e-3 0 1.2 0.4}}]
    list [format %.3f [dict get $first decision_ns]] [format %.3f [dict get $second decision_ns]]
} -result {1.000 1.000}

test large-input-not-timed {a 10 mV period does not set the decision time} -body {
    format %.3f [dict get [analyse {{10e-3 1.2 0 3.0} {1e-3 1.2 0 0.4}}] decision_ns]
} -result 0.500

test small-input-edge {1.49 mV is timed and 1.51 mV is not} -body {
    set at [analyse {{1.49e-3 1.2 0 2.0} {1e-3 1.2 0 0.4}}]
    set past [analyse {{1.51e-3 1.2 0 2.0} {1e-3 1.2 0 0.4}}]
    list [format %.3f [dict get $at decision_ns]] [format %.3f [dict get $past decision_ns]]
} -result {2.100 0.500}

# At a common mode of zero, inp - inn is exactly the double nearest 1.5 mV.
test small-input-bound {an input of exactly 1.5 mV is timed} -body {
    set result [analyse {{1.5e-3 1.2 0 2.0} {1e-3 1.2 0 0.4}} 1.2 0.0]
    format %.3f [dict get $result decision_ns]
} -result 2.100

test level-edge {an output at 0.91 vdd is a decision and one at 0.89 vdd is not} -body {
    set at [analyse {{1e-3 1.092 0 0.4}}]
    set past [analyse {{1e-3 1.068 0 0.4}}]
    list [dict get $at wrong_decisions] [dict get $past wrong_decisions]
} -result {0 1}

test low-edge {the low output must be under 0.1 vdd} -body {
    set at [analyse {{1e-3 1.2 0.108 0.4}}]
    set past [analyse {{1e-3 1.2 0.132 0.4}}]
    list [dict get $at wrong_decisions] [dict get $past wrong_decisions]
} -result {0 1}

# The levels are given as the same products that the measurement forms.
test level-exact {outputs and ready exactly at 0.9 vdd and 0.1 vdd are a decision} -body {
    set high [expr {0.9 * 1.32}]
    set low [expr {0.1 * 1.32}]
    list [dict get [analyse [list [list 1e-3 $high $low 0.4 $high]] 1.32] wrong_decisions] \
        [dict get [analyse [list [list -1e-3 $low $high 0.4 $high]] 1.32] wrong_decisions]
} -result {0 0}

test outn-high-edge {at a negative input outn must be over 0.9 vdd} -body {
    set at [analyse {{-1e-3 0 1.092 0.4}}]
    set past [analyse {{-1e-3 0 1.068 0.4}}]
    list [dict get $at wrong_decisions] [dict get $past wrong_decisions] [dict get $past reasons]
} -result {0 1 {{period 1 (clock rise at 9.950 ns, input -1.000 mV): outn 1.068 V under 1.080 V (0.9 vdd)}}}

test outp-low-edge {at a negative input outp must be under 0.1 vdd} -body {
    set at [analyse {{-1e-3 0.108 1.2 0.4}}]
    set past [analyse {{-1e-3 0.132 1.2 0.4}}]
    list [dict get $at wrong_decisions] [dict get $past wrong_decisions] [dict get $past reasons]
} -result {0 1 {{period 1 (clock rise at 9.950 ns, input -1.000 mV): outp 0.132 V over 0.120 V (0.1 vdd)}}}

test low-supply-levels {at 1.08 V the levels are 0.972 V and 0.108 V} -body {
    set results {}
    foreach period {
        {1e-3 0.974 0 0.4} {1e-3 0.970 0 0.4} {-1e-3 0.107 1.08 0.4} {-1e-3 0.109 1.08 0.4}
    } {
        lappend results [dict get [analyse [list $period] 1.08] wrong_decisions]
    }
    set results
} -result {0 1 0 1}

test high-supply-levels {at 1.32 V the levels are 1.188 V and 0.132 V} -body {
    set results {}
    foreach period {
        {1e-3 1.190 0 0.4} {1e-3 1.186 0 0.4} {-1e-3 0.131 1.32 0.4} {-1e-3 0.133 1.32 0.4}
    } {
        lappend results [dict get [analyse [list $period] 1.32] wrong_decisions]
    }
    set results
} -result {0 1 0 1}

test high-supply-reason {a high output under 0.9 vdd at 1.32 V gives its reason} -body {
    dict get [analyse {{1e-3 1.15 0 0.4}} 1.32] reasons
} -result {{period 1 (clock rise at 9.950 ns, input +1.000 mV): outp 1.150 V under 1.188 V (0.9 vdd)}}

test ready-stuck {ready stuck at 0.75 vdd is timed but is not a decision} -body {
    set result [analyse {{1e-3 1.2 0 0.4 0.9}}]
    list [dict get $result wrong_decisions] [format %.3f [dict get $result decision_ns]] \
        [dict get $result reasons]
} -result {1 0.517 {{period 1 (clock rise at 9.950 ns, input +1.000 mV): rdy 0.900 V under 1.080 V (0.9 vdd)}}}

# Ready at 0.9 V crosses 0.6 V two thirds into its ramp: 0.4 + 0.0667 + 0.05 = 0.517 ns.

test ready-under-half {at 1.32 V a ready of 0.62 V never crosses vdd / 2 and is timed as the high phase} -body {
    set result [analyse {{1e-3 1.32 0 0.4 0.62}} 1.32]
    list [dict get $result wrong_decisions] [format %.3f [dict get $result decision_ns]]
} -result {1 20.000}

test ready-over-half {at 1.08 V a ready of 0.57 V crosses vdd / 2} -body {
    set result [analyse {{1e-3 1.08 0 0.4 0.57}} 1.08]
    list [dict get $result wrong_decisions] [format %.3f [dict get $result decision_ns]]
} -result {1 0.545}

# 0.54 V is 94.7 % of the ramp to 0.57 V: 0.4 + 0.0947 + 0.05 = 0.545 ns.

test no-ready {a period whose ready never rises is wrong and timed as the whole high phase} -body {
    set result [analyse {{1e-3 1.2 0 ""}}]
    list [dict get $result wrong_decisions] [format %.1f [dict get $result decision_ns]] \
        [dict get $result reasons]
} -result {1 20.0 {{period 1 (clock rise at 9.950 ns, input +1.000 mV): rdy 0.000 V under 1.080 V (0.9 vdd)}}}

test undecided {outputs left at mid level are wrong, with every miss in one reason} -body {
    set result [analyse {{-1e-3 0.6 0.6 0.4}}]
    list [dict get $result wrong_decisions] [dict get $result reasons]
} -result {1 {{period 1 (clock rise at 9.950 ns, input -1.000 mV): outn 0.600 V under 1.080 V (0.9 vdd), outp 0.600 V over 0.120 V (0.1 vdd)}}}

test reasons-per-period {one reason for each wrong period, in order} -body {
    dict get [analyse {
        {10e-3 1.2 0 0.4} {-1e-3 1.2 0 0.4} {1e-3 1.2 0 0.4} {-10e-3 0 1.2 ""}
    }] reasons
} -result {{period 2 (clock rise at 49.950 ns, input -1.000 mV): outn 0.000 V under 1.080 V (0.9 vdd), outp 1.200 V over 0.120 V (0.1 vdd)} {period 4 (clock rise at 129.950 ns, input -10.000 mV): rdy 0.000 V under 1.080 V (0.9 vdd)}}

test input-at-rise {the input is read at the rising clock, not at the fall} -body {
    set up [change_input [waveform {{1e-3 1.2 0 0.4}}] 15 40 -1e-3]
    set down [change_input [waveform {{-1e-3 0 1.2 0.4}}] 15 40 1e-3]
    list [dict get [::coirra::decision::analyse $up 1.2 1] wrong_decisions] \
        [dict get [::coirra::decision::analyse $down 1.2 1] wrong_decisions]
} -result {0 0}

test rise-without-fall {a clock rise without a fall is not a period} -body {
    set columns [trailing_rise [waveform {{1e-3 1.2 0 0.4} {-1e-3 0 1.2 0.4}}] 1.2]
    dict get [::coirra::decision::analyse $columns 1.2 2] periods
} -result 2

test rise-without-fall-count {a rise without a fall does not make up the period count} -body {
    set columns [trailing_rise [waveform {{1e-3 1.2 0 0.4} {-1e-3 0 1.2 0.4}}] 1.2]
    ::coirra::decision::analyse $columns 1.2 3
} -returnCodes error -result {waveform has 2 complete clock periods, the deck drives 3}

test period-count-edge {a waveform of 3 periods fails a count of 2 and of 4} -body {
    set columns [waveform {{1e-3 1.2 0 0.4} {-1e-3 0 1.2 0.4} {1e-3 1.2 0 0.4}}]
    list [catch {::coirra::decision::analyse $columns 1.2 2} under] $under \
        [catch {::coirra::decision::analyse $columns 1.2 4} over] $over \
        [dict get [::coirra::decision::analyse $columns 1.2 3] periods]
} -result {1 {waveform has 3 complete clock periods, the deck drives 2} 1 {waveform has 3 complete clock periods, the deck drives 4} 3}

test bad-period-count {a period count that is not a positive whole number fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    set messages {}
    foreach count {0 -1 2.5 six ""} {
        catch {::coirra::decision::analyse $columns 1.2 $count} message
        lappend messages $message
    }
    set messages
} -result {{period count '0' is not a positive whole number} {period count '-1' is not a positive whole number} {period count '2.5' is not a positive whole number} {period count 'six' is not a positive whole number} {period count '' is not a positive whole number}}

test zero-input {an input of exactly zero is refused} -body {
    analyse {{0.0 1.2 0 0.4}}
} -returnCodes error -match glob -result {input is zero at the clock edge at 9.95e-09 s}

test no-small-input {a run without a 1 mV period fails} -body {
    analyse {{10e-3 1.2 0 0.4}}
} -returnCodes error -result {no period with an input within 0.0015 V}

test bad-supply {a supply that is zero, negative or not a number fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    set messages {}
    foreach vdd {0 0.0 -1.2 abc ""} {
        catch {::coirra::decision::analyse $columns $vdd 1} message
        lappend messages $message
    }
    set messages
} -result {{supply '0' is not a positive number} {supply '0.0' is not a positive number} {supply '-1.2' is not a positive number} {supply 'abc' is not a positive number} {supply '' is not a positive number}}

test missing-column {a waveform without ready fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    dict unset columns v(rdy)
    ::coirra::decision::analyse $columns 1.2 1
} -returnCodes error -result {waveform has no column rdy}

test short-column {a column shorter than time fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    dict set columns v(outn) [lrange [dict get $columns v(outn)] 0 end-1]
    ::coirra::decision::analyse $columns 1.2 1
} -returnCodes error -result {column outn has 500 values against 501 times}

test long-column {a column longer than time fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    dict set columns time [lrange [dict get $columns time] 0 end-1]
    ::coirra::decision::analyse $columns 1.2 1
} -returnCodes error -result {column clk has 501 values against 500 times}

test repeated-time {a sample at the time of the one before fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    dict set columns time [lreplace [dict get $columns time] 100 100 [lindex [dict get $columns time] 99]]
    ::coirra::decision::analyse $columns 1.2 1
} -returnCodes error -result {time does not increase at sample 101 (9.9e-09 s after 9.9e-09 s)}

test no-clock {a waveform without a full clock period fails} -body {
    set columns [waveform {{1e-3 1.2 0 0.4}}]
    dict set columns v(clk) [lrepeat [llength [dict get $columns time]] 0.0]
    ::coirra::decision::analyse $columns 1.2 1
} -returnCodes error -result {waveform has 0 complete clock periods, the deck drives 1}

# Builds a waveform sampled every 0.1 ns in which the outputs hold their levels through
# reset, as the output latch does. Each period is a list
# {input_volts ready_edges_ns output_delay_ns ?ramp_ns? ?high? ?low?}: the clock is timed as
# in waveform, and the outputs start from the levels of a negative decision. Output_delay_ns
# after the rise, each output ramps over ramp_ns (0.4 unless given) from its level to high
# (vdd) or low (0) as the sign of the input gives it. Ready_edges_ns are the times after the
# rise at which ready starts to rise, fall, rise again and so on, each edge taking 0.1 ns,
# and ready is low again from the clock fall; an empty list leaves it low.
proc latch_waveform {periods {vdd 1.2} {vcm 0.6}} {
    set targets {}
    set p 0.0
    set n $vdd
    foreach period $periods {
        lassign $period input edges delay ramp high low
        if {$ramp eq ""} {
            set ramp 0.4
        }
        if {$high eq ""} {
            set high $vdd
        }
        if {$low eq ""} {
            set low 0.0
        }
        if {$input > 0} {
            lappend targets [list $p $n $high $low $delay $ramp]
            set p $high
            set n $low
        } else {
            lappend targets [list $p $n $low $high $delay $ramp]
            set p $low
            set n $high
        }
    }
    set columns [dict create time {} v(clk) {} v(inp) {} v(inn) {} v(outp) {} v(outn) {} v(rdy) {}]
    set stop [expr {40 * [llength $periods] + 10}]
    for {set step 0} {$step <= $stop * 10} {incr step} {
        set time [expr {$step * 0.1}]
        set index [expr {min(int(floor($time / 40.0)), [llength $periods] - 1)}]
        set edges [lindex $periods $index 1]
        set input [lindex $periods $index 0]
        lassign [lindex $targets $index] from_p from_n to_p to_n delay ramp
        set rise [expr {10.0 + 40.0 * $index}]
        set phase [expr {$time - $rise}]
        set clk [expr {($phase >= 0 && $phase < 20) ? $vdd : 0.0}]
        set part [expr {max(0.0, min(1.0, ($phase - $delay) / $ramp))}]
        set ready 0.0
        if {$phase < 20} {
            set rising 1
            foreach edge $edges {
                if {$phase >= $edge} {
                    set part_edge [expr {min(1.0, ($phase - $edge) / 0.1)}]
                    set ready [expr {($rising ? $part_edge : 1.0 - $part_edge) * $vdd}]
                }
                set rising [expr {!$rising}]
            }
        }
        dict lappend columns time [expr {$time * 1e-9}]
        dict lappend columns v(clk) $clk
        dict lappend columns v(inp) [expr {$vcm + $input / 2.0}]
        dict lappend columns v(inn) [expr {$vcm - $input / 2.0}]
        dict lappend columns v(outp) [expr {$from_p + $part * ($to_p - $from_p)}]
        dict lappend columns v(outn) [expr {$from_n + $part * ($to_n - $from_n)}]
        dict lappend columns v(rdy) $ready
    }
    return $columns
}

# the figure to four places and where it was found
proc at_ready {periods {vdd 1.2}} {
    set result [::coirra::decision::analyse [latch_waveform $periods $vdd] $vdd [llength $periods]]
    set figure [dict get $result outputs_at_ready_vdd]
    if {$figure ne ""} {
        set figure [format %.4f $figure]
    }
    list $figure [dict get $result outputs_at_ready_where]
}

# Ready rises from 0.5 ns and crosses vdd / 2 at 0.55 ns; outputs ramped from 0.1 ns to 0.5 ns
# are at their final levels there.

test ready-final-outputs {outputs at their final levels at ready give 1} -body {
    list [at_ready {{1e-3 0.5 0.1} {-1e-3 0.5 0.1}}] \
        [format %.4f [dict get [::coirra::decision::analyse \
            [latch_waveform {{1e-3 0.5 0.1} {-1e-3 0.5 0.1}}] 1.2 2] decision_ns]]
} -result {{1.0000 {1 outp}} 0.6000}

test ready-rising-edge {a rising output at 0.901 vdd and at 0.899 vdd when ready rises} -body {
    list [at_ready {{1e-3 0.5 0.1 0.4 1.0812}}] [at_ready {{1e-3 0.5 0.1 0.4 1.0788}}] \
        [at_ready {{-1e-3 0.5 0.1 0.4 1.0812}}] [at_ready {{-1e-3 0.5 0.1 0.4 1.0788}}]
} -result {{0.9010 {1 outp}} {0.8990 {1 outp}} {0.9010 {1 outn}} {0.8990 {1 outn}}}

test ready-falling-edge {a falling output at 0.099 vdd and at 0.101 vdd when ready rises} -body {
    list [at_ready {{1e-3 0.5 0.1 0.4 1.2 0.1188}}] [at_ready {{1e-3 0.5 0.1 0.4 1.2 0.1212}}] \
        [at_ready {{-1e-3 0.5 0.1 0.4 1.2 0.1188}}] [at_ready {{-1e-3 0.5 0.1 0.4 1.2 0.1212}}]
} -result {{0.9010 {1 outn}} {0.8990 {1 outn}} {0.9010 {1 outp}} {0.8990 {1 outp}}}

test ready-worst-period {the lowest period sets the figure, first or last} -body {
    list [at_ready {{1e-3 0.5 0.1 0.4 1.02} {-1e-3 0.5 0.1 0.4 1.14}}] \
        [at_ready {{1e-3 0.5 0.1 0.4 1.14} {-1e-3 0.5 0.1 0.4 1.02}}] \
        [at_ready {{1e-3 0.5 0.1 0.4 1.02} {1e-3 0.5 0.1 0.4 1.14} {-1e-3 0.5 0.1 0.4 1.14}}] \
        [at_ready {{1e-3 0.5 0.1 0.4 1.14} {1e-3 0.5 0.1 0.4 1.14} {-1e-3 0.5 0.1 0.4 1.02}}]
} -result {{0.8500 {1 outp}} {0.8500 {2 outn}} {0.8500 {1 outp}} {0.8500 {3 outn}}}

test ready-worst-output {the lower of the high and the low output sets the figure} -body {
    list [at_ready {{1e-3 0.5 0.1 0.4 1.02 0.06}}] [at_ready {{1e-3 0.5 0.1 0.4 1.14 0.18}}] \
        [at_ready {{-1e-3 0.5 0.1 0.4 1.02 0.06}}] [at_ready {{-1e-3 0.5 0.1 0.4 1.14 0.18}}]
} -result {{0.8500 {1 outp}} {0.8500 {1 outn}} {0.8500 {1 outn}} {0.8500 {1 outp}}}

# Ready crosses vdd / 2 at 0.45 ns, 0.05 ns into outputs that ramp from 0.4 ns over 0.4 ns,
# so both are an eighth of the way: the rising one crosses vdd / 2 0.15 ns after ready.
test ready-before-outputs {ready that rises before the outputs gives a figure under 0.9} -body {
    lindex [at_ready {{10e-3 0.4 0.4} {-1e-3 0.4 0.4} {1e-3 0.4 0.4} {1e-3 0.4 0.4}}] 0
} -result 0.1250

test ready-first-rise {the first rise of ready in a period is taken, not a later one} -body {
    list [lindex [at_ready {{1e-3 {0.4 1.0 2.0} 0.4}}] 0] [lindex [at_ready {{1e-3 {2.0} 0.4}}] 0]
} -result {0.1250 1.0000}

test ready-at-ready-not-clock {the outputs are read at ready, not at the clock edge} -body {
    at_ready {{1e-3 3.0 0.1 0.4 1.2 0.0}}
} -result {1.0000 {1 outp}}

# In the repeated period the outputs do not move, so they are at their levels at ready.
test ready-equal-decisions {a repeated decision is judged by the input sign} -body {
    list [at_ready {{1e-3 0.5 0.1} {1e-3 0.4 0.4}}] [at_ready {{-1e-3 0.5 0.1} {-1e-3 0.4 0.4}}] \
        [lindex [at_ready {{1e-3 0.5 0.1} {-1e-3 0.4 0.4}}] 0] \
        [at_ready {{1e-3 0.5 0.1} {1e-3 0.4 0.4} {1e-3 0.5 0.1 0.4 1.02}}]
} -result {{1.0000 {1 outp}} {1.0000 {1 outn}} 0.1250 {0.8500 {3 outp}}}

test ready-equal-without-ready {a repeated decision without ready gives no figure, although the outputs hold} -body {
    set result [::coirra::decision::analyse [latch_waveform {{1e-3 0.5 0.1} {1e-3 {} 0.4}}] 1.2 2]
    list [dict get $result outputs_at_ready_vdd] [dict get $result ready_reasons]
} -result {{} {{period 2 (clock rise at 49.950 ns, input +1.000 mV): rdy does not rise through 0.600 V (vdd / 2) before the clock falls}}}

test ready-missing {a period without a rising ready gives its reason and no figure} -body {
    set result [::coirra::decision::analyse \
        [latch_waveform {{10e-3 0.5 0.1} {-1e-3 0.5 0.1} {1e-3 {} 0.1} {-1e-3 0.5 0.1}}] 1.2 4]
    list [dict get $result outputs_at_ready_vdd] [dict get $result outputs_at_ready_where] \
        [dict get $result ready_reasons] [dict get $result wrong_decisions]
} -result {{} {} {{period 3 (clock rise at 89.950 ns, input +1.000 mV): rdy does not rise through 0.600 V (vdd / 2) before the clock falls}} 1}

test ready-missing-each {every period without a rising ready is named} -body {
    set result [::coirra::decision::analyse \
        [latch_waveform {{1e-3 {} 0.1} {-1e-3 0.5 0.1} {-1e-3 {} 0.1}} 1.32] 1.32 3]
    dict get $result ready_reasons
} -result {{period 1 (clock rise at 9.950 ns, input +1.000 mV): rdy does not rise through 0.660 V (vdd / 2) before the clock falls} {period 3 (clock rise at 89.950 ns, input -1.000 mV): rdy does not rise through 0.660 V (vdd / 2) before the clock falls}}

test ready-low-supply {at 1.08 V the fraction is of 1.08 V} -body {
    list [at_ready {{1e-3 0.5 0.1 0.4 0.9828}} 1.08] [at_ready {{1e-3 0.5 0.1 0.4 0.9612}} 1.08] \
        [at_ready {{1e-3 0.5 0.1 0.4 1.08 0.0972}} 1.08] [at_ready {{1e-3 0.5 0.1 0.4 1.08 0.1188}} 1.08]
} -result {{0.9100 {1 outp}} {0.8900 {1 outp}} {0.9100 {1 outn}} {0.8900 {1 outn}}}

test ready-high-supply {at 1.32 V the fraction is of 1.32 V} -body {
    list [at_ready {{1e-3 0.5 0.1 0.4 1.2012}} 1.32] [at_ready {{1e-3 0.5 0.1 0.4 1.1748}} 1.32] \
        [at_ready {{1e-3 0.5 0.1 0.4 1.32 0.1188}} 1.32] [at_ready {{1e-3 0.5 0.1 0.4 1.32 0.1452}} 1.32]
} -result {{0.9100 {1 outp}} {0.8900 {1 outp}} {0.9100 {1 outn}} {0.8900 {1 outn}}}

test ready-beyond-rails {an output beyond the rails at ready gives a figure outside 0 to 1} -body {
    list [at_ready {{1e-3 0.5 0.1 0.4 -0.12 0.0}}] [at_ready {{1e-3 0.5 0.1 0.4 1.32 0.0}}]
} -result {{-0.1000 {1 outp}} {1.0000 {1 outn}}}

test read-table {a table in ngspice's wrdata form is read by column name} -body {
    set columns [::coirra::decision::read_table [file join $cases decision_two_periods.dat]]
    list [llength [dict get $columns time]] [expr {[lindex [dict get $columns v(rdy)] 3] == 1.2}]
} -result {13 1}

test table-analysed {the small table gives one right and one wrong decision} -body {
    set result [::coirra::decision::analyse \
        [::coirra::decision::read_table [file join $cases decision_two_periods.dat]] 1.2 2]
    list [dict get $result wrong_decisions] [format %.3f [dict get $result decision_ns]] \
        [dict get $result reasons]
} -result {1 1.500 {{period 2 (clock rise at 5.500 ns, input -1.000 mV): outn 0.000 V under 1.080 V (0.9 vdd), outp 1.200 V over 0.120 V (0.1 vdd)}}}

test ideal-table {the eight periods of an ideal comparator in ngspice's table are right} -body {
    set result [::coirra::decision::analyse \
        [::coirra::decision::read_table [file join $cases decision_ideal.dat]] 1.2 8]
    list [dict get $result periods] [dict get $result wrong_decisions] \
        [format %.4f [dict get $result decision_ns]] \
        [format %.4f [dict get $result outputs_at_ready_vdd]]
} -result {8 0 0.7750 1.0000}

# The slowest 1 mV period raises ready 0.8 ns after the clock starts to rise; both cross
# vdd / 2 halfway through 0.1 ns and 50 ps ramps: 0.8 + 0.025 - 0.05 = 0.775 ns.

test ideal-table-count {the eight-period table fails a count of 7 and of 9} -body {
    set columns [::coirra::decision::read_table [file join $cases decision_ideal.dat]]
    list [catch {::coirra::decision::analyse $columns 1.2 7} under] $under \
        [catch {::coirra::decision::analyse $columns 1.2 9} over] $over
} -result {1 {waveform has 8 complete clock periods, the deck drives 7} 1 {waveform has 8 complete clock periods, the deck drives 9}}

# Outputs that start with ready and take 0.3 ns are a twelfth of the way when ready
# crosses vdd / 2, 25 ps into its 50 ps ramp, and cross vdd / 2 0.125 ns later.
test late-outputs-table {outputs that follow ready in ngspice's table give a figure under 0.9} -body {
    set result [::coirra::decision::analyse \
        [::coirra::decision::read_table [file join $cases decision_late_outputs.dat]] 1.2 8]
    list [dict get $result wrong_decisions] [format %.4f [dict get $result outputs_at_ready_vdd]]
} -result {0 0.0833}

test no-ready-table {a period of ngspice's table without ready gives no figure} -body {
    set result [::coirra::decision::analyse \
        [::coirra::decision::read_table [file join $cases decision_no_ready.dat]] 1.2 8]
    list [dict get $result outputs_at_ready_vdd] [dict get $result ready_reasons]
} -result {{} {{period 6 (clock rise at 210.050 ns, input -1.000 mV): rdy does not rise through 0.600 V (vdd / 2) before the clock falls}}}

test cut-table {a run cut at 90 ns fails the count of eight periods} -body {
    ::coirra::decision::analyse \
        [::coirra::decision::read_table [file join $cases decision_cut.dat]] 1.2 8
} -returnCodes error -result {waveform has 2 complete clock periods, the deck drives 8}

test appended-table {a run appended to itself fails where time runs back} -body {
    ::coirra::decision::analyse \
        [::coirra::decision::read_table [file join $cases decision_appended.dat]] 1.2 4
} -returnCodes error -result {time does not increase at sample 186 (0 s after 9e-08 s)}

test no-singlescale {a table written without wr_singlescale fails on its second time column} -body {
    ::coirra::decision::read_table [file join $cases decision_no_singlescale.dat]
} -returnCodes error -result "waveform file [file join $cases decision_no_singlescale.dat] repeats column time"

test missing-file {a missing table fails} -body {
    ::coirra::decision::read_table [file join $cases no_such_file.dat]
} -returnCodes error -result "no waveform file [file join $cases no_such_file.dat]"

test garbled-value {a value that is not a number fails} -body {
    ::coirra::decision::read_table [file join $cases decision_garbled.dat]
} -returnCodes error -match glob -result {*line 4: '1.2x' is not a number}

test short-row {a row with a missing value fails} -body {
    ::coirra::decision::read_table [file join $cases decision_short_row.dat]
} -returnCodes error -match glob -result {*line 3: 6 values for 7 columns}

test empty-table {a table with a header alone fails} -body {
    ::coirra::decision::read_table [file join $cases decision_header_only.dat]
} -returnCodes error -match glob -result {*has no data}

# the small table with one line replaced, counted from the header as line 1
proc table_with {name number line} {
    set channel [open [file join $::cases decision_two_periods.dat] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {$number ne ""} {
        lset lines [expr {$number - 1}] $line
    }
    return [makeFile [join $lines \n] $name]
}

# the small table with a column added after the others
proc table_plus {name heading value} {
    set channel [open [file join $::cases decision_two_periods.dat] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [lmap line $lines {
        string cat [string trimright $line] "  " [expr {[string match *time* $line] ? $heading : $value}]
    }]
    return [makeFile [join $lines \n] $name]
}

test nan-value {nan, NaN, inf, -Inf and a hexadecimal value in a signal fail} -body {
    lmap value {nan NaN inf -Inf 0x1} {
        set path [table_with nan.dat 4 " 2.0e-09  1.2  0.6005  0.5995  0.0  0.0  $value"]
        list [catch {::coirra::decision::read_table $path} message] [string range $message [string first line $message] end]
    }
} -result {{1 {line 4: 'nan' is not a number}} {1 {line 4: 'NaN' is not a number}} {1 {line 4: 'inf' is not a number}} {1 {line 4: '-Inf' is not a number}} {1 {line 4: '0x1' is not a number}}}

test nan-time {nan in the time column fails} -body {
    ::coirra::decision::read_table [table_with nan_time.dat 3 " nan  1.2  0.6005  0.5995  0.0  0.0  0.0"]
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test bench-columns {the bench's table read with the bench's signals} -body {
    set columns [::coirra::decision::read_table [file join $cases decision_two_periods.dat] \
        $::coirra::decision::bench_signals]
    dict keys $columns
} -result {time v(clk) v(inp) v(inn) v(outp) v(outn) v(rdy)}

test missing-signal {a table without ready fails as it is read} -body {
    set path [makeFile [join [list " time  v(clk)  v(inp)  v(inn)  v(outp)  v(outn)" \
        " 0.0  0.0  0.6  0.6  0.0  0.0"] \n] no_ready.dat]
    ::coirra::decision::read_table $path $::coirra::decision::bench_signals
} -returnCodes error -match glob -result {waveform file *no_ready.dat has no column rdy}

test extra-signal {a table with a column beyond the bench's signals fails} -body {
    ::coirra::decision::read_table [table_plus extra.dat v(vdd) 1.2] $::coirra::decision::bench_signals
} -returnCodes error -match glob -result {waveform file *extra.dat has more columns than time, clk, inp, inn, outp, outn, rdy: v(vdd)}

test both-forms {a signal given both as rdy and as v(rdy) fails} -body {
    ::coirra::decision::read_table [table_plus both.dat rdy 0.0] $::coirra::decision::bench_signals
} -returnCodes error -match glob -result {waveform file *both.dat has both rdy and v(rdy)}

test empty-column {a column named in the header without values fails} -body {
    ::coirra::decision::read_table [table_plus empty.dat v(vdd) ""]
} -returnCodes error -match glob -result {*line 2: 7 values for 8 columns}

test time-first {a table whose first column is not time fails} -body {
    ::coirra::decision::read_table [table_with no_time.dat 1 " v(clk)  time  v(inp)  v(inn)  v(outp)  v(outn)  v(rdy)"]
} -returnCodes error -match glob -result {waveform file *no_time.dat starts with column v(clk), not time}

test one-row {a table of one row is read} -body {
    set path [makeFile [join [list " time  v(clk)" " 0.0  1.2"] \n] one_row.dat]
    ::coirra::decision::read_table $path
} -result {time 0.0 v(clk) 1.2}

# the bench deck with its period count replaced
proc deck_with {name statement} {
    set channel [open $::bench r]
    set text [read $channel]
    close $channel
    if {[regsub -line {^\.param periods=.*$} $text $statement text] != 1} {
        error "bench deck has no line .param periods="
    }
    return [makeFile $text $name]
}

test bench-count {the bench deck states eight periods} -body {
    ::coirra::decision::deck_periods $bench
} -result 8

# the bench's input difference at each clock rise, from its pwl
proc bench_inputs {} {
    set channel [open $::bench r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    if {![regexp {\nvdiff d 0 pwl\(([^)]*)\)} $text -> points]} {
        error "bench deck has no pwl for vdiff"
    }
    set scale {n 1e-9 m 1e-3}
    set values [lmap point $points {
        regexp {^([-0-9.]+)([nm]?)$} $point -> number unit
        expr {$unit eq "" ? $number : $number * [dict get $scale $unit]}
    }]
    set inputs {}
    for {set period 0} {$period < [::coirra::decision::deck_periods $::bench]} {incr period} {
        set at [expr {10e-9 + 40e-9 * $period}]
        foreach {time value} $values {
            if {$time <= $at} {
                set input $value
            }
        }
        lappend inputs [format %+g [expr {$input * 1e3}]]
    }
    return $inputs
}

test bench-sequence {the bench repeats a decision after each sign change but the last} -body {
    bench_inputs
} -result {+10 -1 +1 +1 -10 -1 -1 +1}

test deck-count-forms {a count among other parameters, in capitals or on a continuation line is read} -body {
    list [::coirra::decision::deck_periods [deck_with other.sp ".param tper2=40n periods=7"]] \
        [::coirra::decision::deck_periods [deck_with capitals.sp ".PARAM PERIODS = 8"]] \
        [::coirra::decision::deck_periods [deck_with continued.sp ".param tper2=40n\n+ periods=9"]]
} -cleanup {
    removeFile other.sp
    removeFile capitals.sp
    removeFile continued.sp
} -result {7 8 9}

test deck-no-count {a deck without a period count fails} -body {
    ::coirra::decision::deck_periods [deck_with none.sp "* no count"]
} -cleanup {
    removeFile none.sp
} -returnCodes error -result "deck [file join [temporaryDirectory] none.sp] states no period count (.param periods)"

test deck-two-counts {a deck that states the count twice fails} -body {
    ::coirra::decision::deck_periods [deck_with twice.sp ".param periods=6\n.param periods=4"]
} -cleanup {
    removeFile twice.sp
} -returnCodes error -result "deck [file join [temporaryDirectory] twice.sp] states the period count 2 times"

test deck-garbled-count {a count that is not a positive whole number fails} -body {
    set messages {}
    foreach value {six 0 2.5 {{6}} -6 ""} {
        set path [deck_with garbled.sp ".param periods=$value"]
        catch {::coirra::decision::deck_periods $path} message
        lappend messages [string map [list $path DECK] $message]
    }
    set messages
} -cleanup {
    removeFile garbled.sp
} -result {{deck DECK: period count 'six' is not a positive whole number} {deck DECK: period count '0' is not a positive whole number} {deck DECK: period count '2.5' is not a positive whole number} {deck DECK: period count '{6}' is not a positive whole number} {deck DECK: period count '-6' is not a positive whole number} {deck DECK: period count '' is not a positive whole number}}

test deck-missing {a missing deck fails} -body {
    ::coirra::decision::deck_periods [file join $cases no_such_deck.sp]
} -returnCodes error -result "no deck [file join $cases no_such_deck.sp]"

# a run folder as signoff lays it out: the deck as run, its log and the bench's table
proc run_folder {name table {statement ""}} {
    set directory [makeDirectory $name]
    if {$statement eq ""} {
        file copy -force $::bench [file join $directory run.sp]
    } else {
        file rename -force [deck_with $name.sp $statement] [file join $directory run.sp]
    }
    close [open [file join $directory run.log] w]
    if {[llength $table] == 1} {
        file copy -force $table [file join $directory decision.dat]
    } elseif {[llength $table] > 1} {
        write_table [file join $directory decision.dat] $table
    }
    return $directory
}

# wrdata's form with wr_singlescale and wr_vecnames
proc write_table {path columns} {
    set names {time v(clk) v(inp) v(inn) v(outp) v(outn) v(rdy)}
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-16s $name}] { }]"
    set count [llength [dict get $columns time]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel " [join [lmap name $names {format %.10e [lindex [dict get $columns $name] $row]}] {  }]"
    }
    close $channel
}

# the post script of the bench, as signoff runs it, from the project's root
proc post {settings} {
    set script [file join $::root benches comparator_decision.tcl]
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_VDD {*}$settings [info nameofexecutable] $script]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

test post-prints-figures {the post script judges the bench's eight periods and prints the three figures} -setup {
    set directory [run_folder post_good [file join $cases decision_ideal.dat]]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_good
} -result {0 {wrong_decisions = 0
decision_ns = 0.7750
outputs_at_ready_vdd = 1.0000}}

test post-late-outputs {the post script prints the level of outputs that follow ready} -setup {
    set directory [run_folder post_late [file join $cases decision_late_outputs.dat]]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_late
} -result {0 {wrong_decisions = 0
decision_ns = 0.7750
outputs_at_ready_vdd = 0.0833}}

test post-no-ready {without ready in one period the post script prints the rest and exits 1} -setup {
    set directory [run_folder post_no_ready [file join $cases decision_no_ready.dat]]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_no_ready
} -result {1 {wrong decision in period 6 (clock rise at 210.050 ns, input -1.000 mV): rdy 0.000 V under 1.080 V (0.9 vdd)
no ready in period 6 (clock rise at 210.050 ns, input -1.000 mV): rdy does not rise through 0.600 V (vdd / 2) before the clock falls
wrong_decisions = 1
decision_ns = 20.0000
comparator_decision: outputs_at_ready_vdd is not measured, because rdy does not rise in 1 of 8 periods
child process exited abnormally}}

test post-supply-at-ready {the post script takes the level at ready as a fraction of SIGNOFF_VDD} -setup {
    set directory [run_folder post_ready_supply \
        [latch_waveform {{1e-3 0.5 0.1 0.4 1.2012} {-1e-3 0.5 0.1 0.4 1.32 0.1452}} 1.32] \
        ".param periods=2"]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.32]
} -cleanup {
    removeDirectory post_ready_supply
} -result {0 {wrong decision in period 2 (clock rise at 49.950 ns, input -1.000 mV): outp 0.145 V over 0.132 V (0.1 vdd)
wrong_decisions = 1
decision_ns = 0.6000
outputs_at_ready_vdd = 0.8900}}

test post-cut-run {the post script fails a run cut at 90 ns} -setup {
    set directory [run_folder post_cut [file join $cases decision_cut.dat]]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_cut
} -result {1 {comparator_decision: waveform has 2 complete clock periods, the deck drives 8
child process exited abnormally}}

test post-appended-run {the post script fails a run appended to itself} -setup {
    set directory [run_folder post_appended [file join $cases decision_appended.dat]]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_appended
} -result {1 {comparator_decision: time does not increase at sample 186 (0 s after 9e-08 s)
child process exited abnormally}}

test post-no-singlescale {the post script fails a table written without wr_singlescale} -setup {
    set directory [run_folder post_single [file join $cases decision_no_singlescale.dat]]
} -body {
    lindex [post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]] 1
} -cleanup {
    removeDirectory post_single
} -match glob -result {comparator_decision: waveform file *decision.dat repeats column time*}

test post-deck-count {the post script takes the count from the deck as run} -setup {
    set directory [run_folder post_count [file join $cases decision_cut.dat] ".param periods=2"]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_count
} -result {0 {wrong_decisions = 0
decision_ns = 0.7250
outputs_at_ready_vdd = 1.0000}}

test post-garbled-count {the post script fails a deck whose count is garbled} -setup {
    set directory [run_folder post_garbled [file join $cases decision_ideal.dat] ".param periods=6x"]
} -body {
    lindex [post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]] 1
} -cleanup {
    removeDirectory post_garbled
} -match glob -result {comparator_decision: deck *run.sp: period count '6x' is not a positive whole number*}

test post-no-count {the post script fails a deck without a count} -setup {
    set directory [run_folder post_uncounted [file join $cases decision_ideal.dat] "* no count"]
} -body {
    lindex [post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]] 1
} -cleanup {
    removeDirectory post_uncounted
} -match glob -result {comparator_decision: deck *run.sp states no period count (.param periods)*}

test post-no-deck {the post script fails a folder without the deck as run} -setup {
    set directory [run_folder post_no_deck [file join $cases decision_ideal.dat]]
    file delete [file join $directory run.sp]
} -body {
    lindex [post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]] 1
} -cleanup {
    removeDirectory post_no_deck
} -match glob -result {comparator_decision: no deck *run.sp*}

test post-missing-data {the post script exits 1 when the bench wrote no table} -setup {
    set directory [run_folder post_empty {}]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_empty
} -match glob -result {1 {comparator_decision: no waveform file *decision.dat
child process exited abnormally}}

test post-extra-column {the post script fails a table with a column beyond the bench's signals} -setup {
    set directory [run_folder post_extra [table_plus post_extra.dat v(vdd) 1.2]]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_extra
} -match glob -result {1 {comparator_decision: waveform file *decision.dat has more columns than time, clk, inp, inn, outp, outn, rdy: v(vdd)
child process exited abnormally}}

test post-nan {the post script fails a table with nan in a signal} -setup {
    set directory [run_folder post_nan [table_with post_nan.dat 4 " 2.0e-09  1.2  0.6005  0.5995  nan  0.0  0.0"]]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]
} -cleanup {
    removeDirectory post_nan
} -match glob -result {1 {comparator_decision: waveform file *decision.dat, line 4: 'nan' is not a number
child process exited abnormally}}

test post-no-folder {the post script fails without SIGNOFF_DIR} -body {
    post [list SIGNOFF_VDD=1.2]
} -result {1 {comparator_decision: SIGNOFF_DIR is not set
child process exited abnormally}}

test post-no-supply {the post script fails without SIGNOFF_VDD} -setup {
    set directory [run_folder post_no_supply [file join $cases decision_ideal.dat]]
} -body {
    post [list SIGNOFF_DIR=$directory]
} -cleanup {
    removeDirectory post_no_supply
} -result {1 {comparator_decision: SIGNOFF_VDD is not set
child process exited abnormally}}

test post-bad-supply {the post script fails a zero, negative or garbled SIGNOFF_VDD} -setup {
    set directory [run_folder post_bad_supply [file join $cases decision_ideal.dat]]
} -body {
    lmap vdd {0 -1.2 1.2V} {post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=$vdd]}
} -cleanup {
    removeDirectory post_bad_supply
} -result {{1 {comparator_decision: supply '0' is not a positive number
child process exited abnormally}} {1 {comparator_decision: supply '-1.2' is not a positive number
child process exited abnormally}} {1 {comparator_decision: supply '1.2V' is not a positive number
child process exited abnormally}}}

# In waveform the outputs switch 1 ns after the clock, after ready, so they are at 0 V
# when ready rises.

test post-high-supply {at SIGNOFF_VDD 1.32 V an output of 1.15 V is a wrong decision, with its reason} -setup {
    set directory [run_folder post_high [waveform {{1e-3 1.15 0 0.4} {-1e-3 0 1.32 0.6}} 1.32] \
        ".param periods=2"]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.32]
} -cleanup {
    removeDirectory post_high
} -result {0 {wrong decision in period 1 (clock rise at 9.950 ns, input +1.000 mV): outp 1.150 V under 1.188 V (0.9 vdd)
wrong_decisions = 1
decision_ns = 0.7000
outputs_at_ready_vdd = 0.0000}}

test post-low-supply {at SIGNOFF_VDD 1.08 V outputs of 1.0 V are decisions} -setup {
    set directory [run_folder post_low [waveform {{1e-3 1.0 0 0.4 1.0} {-1e-3 0 1.0 0.6 1.0}} 1.08] \
        ".param periods=2"]
} -body {
    post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.08]
} -cleanup {
    removeDirectory post_low
} -result {0 {wrong_decisions = 0
decision_ns = 0.7040
outputs_at_ready_vdd = 0.0000}}

# Ready ramps to 1.0 V, so it crosses 0.54 V 54 % into its 0.1 ns ramp: 0.6 + 0.054 + 0.05 ns.

test post-half-supply {at SIGNOFF_VDD 1.32 V the decision time is taken at 0.66 V} -setup {
    set directory [run_folder post_half [waveform {{1e-3 1.32 0 0.4 0.9}} 1.32] ".param periods=1"]
} -body {
    lindex [post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.32]] 1
} -cleanup {
    removeDirectory post_half
} -result {wrong decision in period 1 (clock rise at 9.950 ns, input +1.000 mV): rdy 0.900 V under 1.188 V (0.9 vdd)
wrong_decisions = 1
decision_ns = 0.5233
outputs_at_ready_vdd = 0.0000}

# 0.66 V is 73.3 % of the ramp to 0.9 V: 0.4 + 0.0733 + 0.05 = 0.5233 ns.

test post-figures-only {every line of the post script but the figures has no '='} -setup {
    set missing [run_folder post_lines [waveform {
        {10e-3 1.2 0 0.4} {-1e-3 0.6 0.6 0.4} {1e-3 1.2 0 ""} {-10e-3 1.2 0 0.4}
    }] ".param periods=4"]
    set ready [run_folder post_lines_ready [waveform {
        {10e-3 1.2 0 0.4} {-1e-3 0.6 0.6 0.4} {1e-3 1.2 0 1.5} {-10e-3 1.2 0 0.4}
    }] ".param periods=4"]
} -body {
    lmap directory [list $missing $ready] {
        set lines [split [lindex [post [list SIGNOFF_DIR=$directory SIGNOFF_VDD=1.2]] 1] \n]
        list [llength $lines] [lsearch -all -inline $lines *=*]
    }
} -cleanup {
    removeDirectory post_lines
    removeDirectory post_lines_ready
} -result {{8 {{wrong_decisions = 3} {decision_ns = 20.0000}}} {5 {{wrong_decisions = 2} {decision_ns = 1.6000} {outputs_at_ready_vdd = 0.0000}}}}

cleanupTests
