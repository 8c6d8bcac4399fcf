package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::slow

set cases [file join $root tests cases]
set bench [file join $root benches comparator_slow.tcl]
set stand_in [file join $cases slow_ngspice.tcl]
source [file join $cases slow_tables.tcl]

proc measure {args} {
    set vdd [expr {[dict exists $args vdd] ? [dict get $args vdd] : 1.2}]
    ::coirra::slow::measure [::slow_tables::run {*}$args] $vdd
}

proc levels {result} {
    format "%.4f %.4f %.4f" [dict get $result outp_level] [dict get $result outn_level] [dict get $result level]
}

# outp ends high
test outp-high-edge {outp at 0.899 and 0.901 vdd at ready gives those levels} -body {
    list [levels [measure outp_ready 0.899]] [levels [measure outp_ready 0.901]]
} -result {{0.8990 0.9800 0.8990} {0.9010 0.9800 0.9010}}

test outn-low-edge {outn at 0.101 and 0.099 vdd at ready gives 0.899 and 0.901} -body {
    list [levels [measure outp_ready 1.0 outn_ready 0.101]] [levels [measure outp_ready 1.0 outn_ready 0.099]]
} -result {{1.0000 0.8990 0.8990} {1.0000 0.9010 0.9010}}

# outn ends high
test outn-high-edge {outn at 0.899 and 0.901 vdd at ready gives those levels} -body {
    set at [measure outp_ready 0.0 outn_ready 0.899 outp_end 0.0 outn_end 1.0]
    set past [measure outp_ready 0.0 outn_ready 0.901 outp_end 0.0 outn_end 1.0]
    list [dict get $at decision] [levels $at] [levels $past]
} -result {-1 {1.0000 0.8990 0.8990} {1.0000 0.9010 0.9010}}

test outp-low-edge {outp at 0.101 and 0.099 vdd at ready gives 0.899 and 0.901} -body {
    set at [measure outp_ready 0.101 outn_ready 1.0 outp_end 0.0 outn_end 1.0]
    set past [measure outp_ready 0.099 outn_ready 1.0 outp_end 0.0 outn_end 1.0]
    list [levels $at] [levels $past]
} -result {{0.8990 1.0000 0.8990} {0.9010 1.0000 0.9010}}

test high-worse {the high output lower than the low one is higher gives the high output's level} -body {
    levels [measure outp_ready 0.93 outn_ready 0.05]
} -result {0.9300 0.9500 0.9300}

test low-worse {the low output further from its end gives the low output's level} -body {
    levels [measure outp_ready 0.97 outn_ready 0.08]
} -result {0.9700 0.9200 0.9200}

test decision-time {ready at vdd / 2 0.8 ns after the clock at vdd / 2} -body {
    set result [measure ready 0.8]
    format "%.4f %.4f %.4f" [dict get $result decision_ns] [dict get $result rise_ns] [dict get $result ready_ns]
} -result {0.8000 50.0500 50.8500}

test low-supply {at 1.08 V the levels are fractions of 1.08 V} -body {
    list [levels [measure vdd 1.08 outp_ready 0.899 outn_ready 0.099]] \
        [levels [measure vdd 1.08 outp_ready 0.0 outn_ready 0.901 outp_end 0.0 outn_end 1.0]]
} -result {{0.8990 0.9010 0.8990} {1.0000 0.9010 0.9010}}

test high-supply {at 1.32 V the levels are fractions of 1.32 V} -body {
    list [levels [measure vdd 1.32 outp_ready 0.901 outn_ready 0.101]] \
        [levels [measure vdd 1.32 outp_ready 0.099 outn_ready 0.899 outp_end 0.0 outn_end 1.0]]
} -result {{0.9010 0.8990 0.8990} {0.9010 0.8990 0.8990}}

test no-ready {a run whose ready does not rise in the second evaluation fails} -body {
    measure ready ""
} -returnCodes error -result {rdy does not rise through 0.600 V (vdd / 2) in the second evaluation from 50.050 ns to 70.050 ns, where its highest level is 0.000 V}

test ready-half-edge {ready rising to 0.51 vdd is timed and to 0.49 vdd is not} -body {
    set at [measure ready 0.8 top 0.51]
    list [format %.4f [dict get $at decision_ns]] [catch {measure ready 0.8 top 0.49} message] $message
} -result {0.8480 1 {rdy does not rise through 0.600 V (vdd / 2) in the second evaluation from 50.050 ns to 70.050 ns, where its highest level is 0.588 V}}

# Ready ramps from 0 to 0.612 V over 0.1 ns from 50.8 ns, so it crosses 0.6 V at 50.898 ns.

test ready-high-supply {at 1.32 V ready must pass 0.66 V} -body {
    measure vdd 1.32 ready 0.8 top 0.49
} -returnCodes error -result {rdy does not rise through 0.660 V (vdd / 2) in the second evaluation from 50.050 ns to 70.050 ns, where its highest level is 0.647 V}

# ready crosses vdd / 2 at 70.15 ns, 0.1 ns after the clock falls
test ready-after-fall {ready that rises only after the clock falls fails with its highest level before the fall} -body {
    measure ready 20.1
} -returnCodes error -result {rdy does not rise through 0.600 V (vdd / 2) in the second evaluation from 50.050 ns to 70.050 ns, where its highest level is 0.000 V}

test between-levels {outputs that end at 0.6 V fail} -body {
    measure outp_end 0.5 outn_end 0.5
} -returnCodes error -result {outputs end between levels: outp 0.600 V and outn 0.600 V at 69.650 ns, just before the clock falls (full levels are over 1.080 V and under 0.120 V)}

test end-high-edge {a high output ending at 0.901 vdd is full and at 0.899 vdd is not} -body {
    set at [measure outp_end 0.901]
    list [dict get $at decision] [catch {measure outp_end 0.899} message] $message
} -result {1 1 {outputs end between levels: outp 1.079 V and outn 0.000 V at 69.650 ns, just before the clock falls (full levels are over 1.080 V and under 0.120 V)}}

test end-low-edge {a low output ending at 0.099 vdd is full and at 0.101 vdd is not} -body {
    set at [measure outp_ready 0.0 outn_ready 1.0 outp_end 0.099 outn_end 1.0]
    list [dict get $at decision] \
        [catch {measure outp_ready 0.0 outn_ready 1.0 outp_end 0.101 outn_end 1.0} message] $message
} -result {-1 1 {outputs end between levels: outp 0.121 V and outn 1.200 V at 69.650 ns, just before the clock falls (full levels are over 1.080 V and under 0.120 V)}}

test end-exact {outputs ending exactly at 0.9 vdd or 0.1 vdd are not at full level} -body {
    set messages {}
    foreach levels {{outp_end 0.9} {outn_end 0.1}} {
        catch {::coirra::slow::measure [::slow_tables::run vdd 1.32 {*}$levels] 1.32} message
        lappend messages [string range $message 0 25]
    }
    set messages
} -result {{outputs end between levels} {outputs end between levels}}

test end-levels-supply {at 1.08 V an output ending at 0.97 V is full and at 0.96 V is not} -body {
    set at [measure vdd 1.08 outp_end [expr {0.973 / 1.08}]]
    list [dict get $at decision] [catch {measure vdd 1.08 outp_end [expr {0.96 / 1.08}]} message] $message
} -result {1 1 {outputs end between levels: outp 0.960 V and outn 0.000 V at 69.650 ns, just before the clock falls (full levels are over 0.972 V and under 0.108 V)}}

test one-period {a table with one clock period fails} -body {
    set columns [::slow_tables::run]
    set keep {}
    foreach time [dict get $columns time] {
        lappend keep [expr {$time < 45e-9}]
    }
    foreach name [dict keys $columns] {
        set values {}
        foreach value [dict get $columns $name] flag $keep {
            if {$flag} {
                lappend values $value
            }
        }
        dict set columns $name $values
    }
    ::coirra::slow::measure $columns 1.2
} -returnCodes error -result {waveform has 1 rising clock edges, the run drives 2}

test no-second-fall {a table cut before the second clock fall fails} -body {
    set columns [::slow_tables::run]
    set count 0
    foreach time [dict get $columns time] {
        if {$time < 69e-9} {
            incr count
        }
    }
    foreach name [dict keys $columns] {
        dict set columns $name [lrange [dict get $columns $name] 0 [expr {$count - 1}]]
    }
    ::coirra::slow::measure $columns 1.2
} -returnCodes error -result {the clock does not fall after its second rise at 50.050 ns}

test missing-column {a table without ready fails} -body {
    set columns [::slow_tables::run]
    dict unset columns v(rdy)
    ::coirra::slow::measure $columns 1.2
} -returnCodes error -result {waveform has no column rdy}

test short-column {a column shorter than time fails} -body {
    set columns [::slow_tables::run]
    dict set columns v(outn) [lrange [dict get $columns v(outn)] 0 end-1]
    ::coirra::slow::measure $columns 1.2
} -returnCodes error -match glob -result {column outn has * values against * times}

test time-back {time that runs back fails} -body {
    set columns [::slow_tables::run]
    dict set columns time [lreplace [dict get $columns time] 10 10 0.0]
    ::coirra::slow::measure $columns 1.2
} -returnCodes error -result {time does not increase at sample 11 (0 s after 9e-10 s)}

test bad-supply {a supply that is zero, negative or not a number fails} -body {
    set columns [::slow_tables::run]
    set messages {}
    foreach vdd {0 -1.2 abc ""} {
        catch {::coirra::slow::measure $columns $vdd} message
        lappend messages $message
    }
    set messages
} -result {{supply '0' is not a positive number} {supply '-1.2' is not a positive number} {supply 'abc' is not a positive number} {supply '' is not a positive number}}

test table-file {the committed table of a run is read and measured} -body {
    set result [::coirra::slow::measure [::coirra::decision::read_table [file join $cases slow_run.dat]] 1.2]
    list [dict get $result decision] [levels $result] [format %.4f [dict get $result decision_ns]]
} -result {1 {0.9700 0.9800 0.9700} 0.8000}

test garbled-file {a table with a garbled value fails} -body {
    ::coirra::decision::read_table [file join $cases slow_garbled.dat]
} -returnCodes error -match glob -result {*slow_garbled.dat, line 5: '3.00000000e-1O' is not a number}

test missing-file {a missing table fails} -body {
    ::coirra::decision::read_table [file join $cases slow_none.dat]
} -returnCodes error -result "no waveform file [file join $cases slow_none.dat]"

# worst of several runs
proc runs {pairs} {
    set runs {}
    set index 0
    foreach {level time} $pairs {
        incr index
        lappend runs [dict create index $index prior 0.01 input 0.0 level $level decision_ns $time \
            outp_level $level outn_level 1.0]
    }
    return $runs
}

test worst-first {the lowest level and the slowest time are found in the first run} -body {
    set summary [::coirra::slow::summary [runs {0.91 1.9 0.97 0.6 0.99 0.7}]]
    list [dict get $summary outputs_at_ready] [dict get $summary decision_ns] \
        [dict get $summary lowest index] [dict get $summary slowest index]
} -result {0.91 1.9 1 1}

test worst-last {the lowest level and the slowest time are found in the last run} -body {
    set summary [::coirra::slow::summary [runs {0.99 0.7 0.97 0.6 0.91 1.9}]]
    list [dict get $summary outputs_at_ready] [dict get $summary decision_ns] \
        [dict get $summary lowest index] [dict get $summary slowest index]
} -result {0.91 1.9 3 3}

test worst-apart {the lowest level and the slowest time may come from different runs} -body {
    set summary [::coirra::slow::summary [runs {0.95 1.2 0.89 0.6 0.97 1.4}]]
    list [dict get $summary outputs_at_ready] [dict get $summary decision_ns] \
        [dict get $summary lowest index] [dict get $summary slowest index]
} -result {0.89 1.4 2 3}

test no-runs {a summary of no runs fails} -body {
    ::coirra::slow::summary {}
} -returnCodes error -result {no runs to judge}

# A comparator with a known balance point; its decision time grows by 50 ps for every
# halving of the distance from it.
proc balanced {balance prior input index} {
    lappend ::calls $index $input
    set distance [expr {max(abs($input - $balance), 1e-18)}]
    dict create decision [expr {$input > $balance ? 1 : -1}] level 0.97 \
        decision_ns [expr {0.5 + 0.05 * log(1e-3 / $distance) / log(2.0)}]
}

test bisect-bracket {24 steps narrow the bracket to 2 mV / 2^24 around the balance point} -body {
    set ::calls {}
    set result [::coirra::slow::bisect {balanced 0.123456e-3} 10e-3 -1e-3 1e-3 24]
    set low [dict get $result low]
    set high [dict get $result high]
    list [expr {$low < 0.123456e-3 && 0.123456e-3 <= $high}] \
        [format %.6e [expr {$high - $low}]] [format %.6e [expr {2e-3 / 2**24}]] \
        [llength [dict get $result runs]] [lrange $::calls 0 5] [expr {[llength $::calls] / 2}]
} -result {1 1.192093e-10 1.192093e-10 26 {1 -1e-3 2 1e-3 3 0.0} 26}

test bisect-bracket-negative {the bracket narrows to a balance point below zero after a negative prior} -body {
    set result [::coirra::slow::bisect {balanced -0.7e-3} -10e-3 -1e-3 1e-3 10]
    set low [dict get $result low]
    set high [dict get $result high]
    set prior [lsort -unique [lmap run [dict get $result runs] {dict get $run prior}]]
    list [expr {$low < -0.7e-3 && -0.7e-3 <= $high}] [format %.6e [expr {$high - $low}]] \
        [llength [dict get $result runs]] $prior
} -result {1 1.953125e-06 12 -10e-3}

test bisect-slowest {the run nearest the balance point is the slowest} -body {
    set runs [dict get [::coirra::slow::bisect {balanced 0.3e-3} 10e-3 -1e-3 1e-3 16] runs]
    set nearest ""
    foreach run $runs {
        set distance [expr {abs([dict get $run input] - 0.3e-3)}]
        if {$nearest eq "" || $distance < $closest} {
            set nearest [dict get $run index]
            set closest $distance
        }
    }
    set summary [::coirra::slow::summary $runs]
    list [expr {[dict get $summary slowest index] == $nearest}] [expr {[dict get $summary decision_ns] > 1.2}]
} -result {1 1}

test balance-over {a balance point over the bracket fails after the first two runs} -body {
    set ::calls {}
    list [catch {::coirra::slow::bisect {balanced 1.5e-3} 10e-3 -1e-3 1e-3 24} message] $message \
        [expr {[llength $::calls] / 2}]
} -result {1 {balance point is not within -1 mV to +1 mV after +10 mV: +1 mV decides outn high} 2}

test balance-under {a balance point under the bracket fails after the first run} -body {
    set ::calls {}
    list [catch {::coirra::slow::bisect {balanced -1.5e-3} -10e-3 -1e-3 1e-3 24} message] $message \
        [expr {[llength $::calls] / 2}]
} -result {1 {balance point is not within -1 mV to +1 mV after -10 mV: -1 mV decides outp high} 1}

proc failing {at prior input index} {
    if {$index == $at} {
        error "rdy does not rise"
    }
    balanced 0.0 $prior $input $index
}

test failing-run {a run that fails stops the bisection and is named with its input} -body {
    ::coirra::slow::bisect {failing 4} -10e-3 -1e-3 1e-3 24
} -returnCodes error -result {run 4 after -10 mV (input +5.0000000000e-04 V): rdy does not rise}

proc undecided {prior input index} {
    dict create level 0.97
}

test no-decision {a run result without a decision fails} -body {
    ::coirra::slow::bisect undecided 10e-3 -1e-3 1e-3 4
} -returnCodes error -result {run 1 after +10 mV (input -1.0000000000e-03 V): no decision in the run's result 'level 0.97'}

test bad-steps {a step count that is not a positive whole number fails} -body {
    set messages {}
    foreach steps {0 -3 2.5 many ""} {
        catch {::coirra::slow::bisect {balanced 0.0} 10e-3 -1e-3 1e-3 $steps} message
        lappend messages $message
    }
    set messages
} -result {{step count '0' is not a positive whole number} {step count '-3' is not a positive whole number} {step count '2.5' is not a positive whole number} {step count 'many' is not a positive whole number} {step count '' is not a positive whole number}}

test bad-bracket {an empty bracket or an input that is not a number fails} -body {
    list [catch {::coirra::slow::bisect {balanced 0.0} 10e-3 1e-3 -1e-3 4} empty] $empty \
        [catch {::coirra::slow::bisect {balanced 0.0} 10e-3 -1m 1e-3 4} garbled] $garbled
} -result {1 {bracket from +1 mV to -1 mV is empty} 1 {low input '-1m' is not a number}}

# options of the simulation header
test options-present {a header with reltol=1e-4 and num_threads=1 needs no options} -body {
    ::coirra::slow::missing_options "* tt\n.option seed=1 reltol=1e-4 num_threads=1\n.temp 27\n"
} -result {}

test options-forms {options in capitals, as .options, in another notation or on a continuation line are found} -body {
    list [::coirra::slow::missing_options ".OPTIONS RELTOL=0.0001 NUM_THREADS=1"] \
        [::coirra::slow::missing_options ".options reltol = 1e-4\n+ num_threads=1"]
} -result {{} {}}

test options-missing {a header without options gets both} -body {
    ::coirra::slow::missing_options "* tt\n.temp 27\n.param vdd=1.2\n"
} -result {reltol=1e-4 num_threads=1}

test options-other {other values and garbled values are replaced} -body {
    list [::coirra::slow::missing_options ".option reltol=1e-3 num_threads=1"] \
        [::coirra::slow::missing_options ".option reltol=1e-4 num_threads=4"] \
        [::coirra::slow::missing_options ".option reltol=1e-4x num_threads="]
} -result {reltol=1e-4 num_threads=1 {reltol=1e-4 num_threads=1}}

# input and prior decision of a run
test measure-input {a run gives the input at the second rising clock and the decision held from the first period} -body {
    set after [measure prior 10e-3 input -0.3e-3]
    set before [measure prior -10e-3 input 0.7e-3]
    list [dict get $after input] [dict get $after held] [dict get $before input] [dict get $before held]
} -result {-0.0003 1 0.0007 -1}

test measure-no-input {a table without the input column fails} -body {
    set columns [::slow_tables::run]
    dict unset columns differential
    ::coirra::slow::measure $columns 1.2
} -returnCodes error -result {waveform has no column differential}

# decks
test bisection-deck-head {the deck states the missing options after both includes} -body {
    set text [::coirra::slow::bisection_deck /h/header.spice /h/cells.spice {reltol=1e-4 num_threads=1} \
        bisect_pos 10e-3 -1e-3 1e-3 14]
    lrange [split $text \n] 0 3
} -result {{comparator slow decision, bisection after +10 mV} {.include /h/header.spice} {.include /h/cells.spice} {.options reltol=1e-4 num_threads=1}}

test bisection-deck-loop {the deck carries the prior, the bracket, the run count and the table name exactly} -body {
    set low [expr {-1e-3 / 3.0}]
    set text [::coirra::slow::bisection_deck /h/header.spice /h/cells.spice {} bisect_neg -10e-3 $low 1e-3 14]
    regexp -line {^vprior prior 0 (\S+)$} $text -> prior
    regexp -line {^let bottom = (\S+)$} $text -> bottom
    regexp -line {^let top = (\S+)$} $text -> top
    list [regexp {\.options} $text] $prior [expr {$bottom == $low}] $top \
        [regexp -line {^while index le 16$} $text] \
        [regexp -line {^  wrdata bisect_neg_\{\$&index\}\.dat v\(clk\) differential v\(outp\) v\(outn\) v\(rdy\)$} $text] \
        [regexp -line {^  tran 20p 11.7n$} $text]
} -result {0 -0.01 1 0.001 1 1 1}

test bisection-deck-bad {a bad prior, step count or table name fails} -body {
    set messages {}
    foreach {prior steps name} {10m 14 pos 10e-3 0 pos 10e-3 14 {two words}} {
        catch {::coirra::slow::bisection_deck /h/header.spice /h/cells.spice {} $name $prior -1e-3 1e-3 $steps} message
        lappend messages $message
    }
    set messages
} -result {{prior input '10m' is not a number} {step count '0' is not a positive whole number} {table name 'two words' is not a lower-case word}}

test deck-space {a path with white space fails} -body {
    list [catch {::coirra::slow::bisection_deck {/h/a b/header.spice} /h/cells.spice {} pos 0.01 -1e-3 1e-3 2} message] \
        $message [catch {::coirra::slow::balance_deck /h/header.spice {/h/a b/cells.spice} {}} message] $message
} -result {1 {path '/h/a b/header.spice' holds white space, which a deck line cannot carry} 1 {path '/h/a b/cells.spice' holds white space, which a deck line cannot carry}}

test balance-deck {the resting point is an operating point with clk at vdd and both inputs at vcm} -body {
    set text [::coirra::slow::balance_deck /h/header.spice /h/cells.spice {reltol=1e-4 num_threads=1}]
    list [lrange [split $text \n] 1 3] [regexp -all -inline -line {^v(?:clk|inp|inn) .*$} $text] \
        [regexp -line {^op$} $text] [regexp -line {^echo "balance on_v } $text]
} -result {{{.include /h/header.spice} {.include /h/cells.spice} {.options reltol=1e-4 num_threads=1}} {{vclk clk 0 {vdd}} {vinp inp 0 {vcm}} {vinn inn 0 {vcm}}} 1 1}

# resting point
proc resting {on op {rdy 6e-06} {vdd 1.2}} {
    ::coirra::slow::balance "Circuit: x\nbalance on_v $on op_v $op sp_v 0.03 sn_v 0.03 rdy_v $rdy\n" $vdd
}

test resting-good {a resting point gives rdy as a fraction of vdd} -body {
    set result [resting 0.5898 0.5897 1.2e-3]
    list [dict get $result on_v] [dict get $result sp_v] [format %.4f [dict get $result ready]]
} -result {0.5898 0.03 0.0010}

test resting-apart-edge {on and op 0.0119 V apart at 1.2 V rest and 0.0121 V apart do not} -body {
    set near [resting 0.6 0.6119]
    list [dict get $near op_v] [catch {resting 0.6 0.6121} message] $message \
        [catch {resting 0.6121 0.6} message] $message
} -result {0.6119 1 {on 0.6000 V and op 0.6121 V lie more than 0.01 vdd apart, so the operating point is not the latch's resting point} 1 {on 0.6121 V and op 0.6000 V lie more than 0.01 vdd apart, so the operating point is not the latch's resting point}}

test resting-far-apart {a latch that has decided is not at its resting point} -body {
    resting 0.0 1.2
} -returnCodes error -result {on 0.0000 V and op 1.2000 V lie more than 0.01 vdd apart, so the operating point is not the latch's resting point}

test resting-range-edge {on and op between 0.121 V and 1.079 V at 1.2 V rest, 0.119 V and 1.081 V do not} -body {
    set messages {}
    foreach level {0.121 1.079} {
        lappend messages [dict get [resting $level $level] on_v]
    }
    foreach level {0.119 1.081} {
        catch {resting $level $level} message
        lappend messages $message
    }
    set messages
} -result {0.121 1.079 {on at 0.1190 V lies outside 0.1 vdd to 0.9 vdd, so the operating point is not the latch's resting point} {on at 1.0810 V lies outside 0.1 vdd to 0.9 vdd, so the operating point is not the latch's resting point}}

test resting-op-range {op alone outside the range fails} -body {
    resting 0.125 0.118
} -returnCodes error -result {op at 0.1180 V lies outside 0.1 vdd to 0.9 vdd, so the operating point is not the latch's resting point}

test resting-reset {a latch held in reset, with on and op at vdd, is not at its resting point} -body {
    resting 1.2 1.2
} -returnCodes error -result {on at 1.2000 V lies outside 0.1 vdd to 0.9 vdd, so the operating point is not the latch's resting point}

test resting-no-line {a log without the balance line fails} -body {
    ::coirra::slow::balance "Circuit: x\nop simulation(s) aborted\n" 1.2
} -returnCodes error -result {no balance line in the log}

test resting-two-lines {a log with two balance lines fails} -body {
    set line "balance on_v 0.6 op_v 0.6 sp_v 0.03 sn_v 0.03 rdy_v 1e-05"
    ::coirra::slow::balance "$line\n$line\n" 1.2
} -returnCodes error -result {more than one balance line in the log}

test resting-garbled {a balance line with a value that is not a number or a missing value fails} -body {
    set messages {}
    foreach line {
        "balance on_v 0.6 op_v nan sp_v 0.03 sn_v 0.03 rdy_v 1e-05"
        "balance on_v 0.6 op_v 0.6 sp_v 0.03 sn_v 0.03 rdy_v "
        "balance on_v 0.6 op_v 0.6 sp_v 0.03 sn_v 0.03 rdy_v 1e-05m"
    } {
        catch {::coirra::slow::balance $line 1.2} message
        lappend messages $message
    }
    set messages
} -result {{garbled balance line 'balance on_v 0.6 op_v nan sp_v 0.03 sn_v 0.03 rdy_v 1e-05'} {garbled balance line 'balance on_v 0.6 op_v 0.6 sp_v 0.03 sn_v 0.03 rdy_v'} {garbled balance line 'balance on_v 0.6 op_v 0.6 sp_v 0.03 sn_v 0.03 rdy_v 1e-05m'}}

test resting-bad-supply {a supply that is not a positive number fails} -body {
    resting 0.6 0.6 6e-06 0
} -returnCodes error -result {supply '0' is not a positive number}

# replay of the tables that a bisection has written
proc scratch {} {
    set directory [exec mktemp -d]
    set channel [open [file join $directory header.spice] w]
    puts $channel "* stand-in header\n.option seed=1 reltol=1e-4 num_threads=1\n.param vdd=1.2\n.param vcm=0.6"
    close $channel
    set channel [open [file join $directory cells.spice] w]
    puts $channel ".subckt comparator_late clk inp inn outp outn rdy vdd vss\n.ends"
    close $channel
    return $directory
}

proc table {directory index args} {
    ::slow_tables::write [file join $directory pos_$index.dat] [::slow_tables::run {*}$args]
}

test replay-input-edge {a table input 0.9 nV from the bisection's is taken and 1.1 nV is not} -setup {
    set directory [scratch]
} -body {
    table $directory 3 input [expr {0.25e-3 + 0.9e-9}]
    table $directory 4 input [expr {0.25e-3 - 1.1e-9}]
    set result [::coirra::slow::replay $directory pos 1.2 10e-3 0.25e-3 3]
    list [dict get $result decision] [catch {::coirra::slow::replay $directory pos 1.2 10e-3 0.25e-3 4} message] $message
} -cleanup {
    file delete -force $directory
} -result {1 1 {the table holds an input of +2.4999890000e-04 V where the bisection takes +2.5000000000e-04 V}}

test replay-held {outputs that do not hold the prior's decision fail, after either prior} -setup {
    set directory [scratch]
} -body {
    table $directory 1 prior 10e-3 held -1
    table $directory 2 prior -10e-3 held 1
    list [catch {::coirra::slow::replay $directory pos 1.2 10e-3 0.25e-3 1} message] $message \
        [catch {::coirra::slow::replay $directory pos 1.2 -10e-3 0.25e-3 2} message] $message
} -cleanup {
    file delete -force $directory
} -result {1 {the outputs do not hold the decision of the prior input when the second evaluation starts} 1 {the outputs do not hold the decision of the prior input when the second evaluation starts}}

test replay-no-table {a run without its table fails} -setup {
    set directory [scratch]
} -body {
    ::coirra::slow::replay $directory pos 1.2 10e-3 0.25e-3 5
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {no waveform file */pos_5.dat}

test replay-columns {a table with a column more, or without one, fails} -setup {
    set directory [scratch]
} -body {
    table $directory 1
    table $directory 2
    foreach {index change} {1 add 2 drop} {
        set path [file join $directory pos_$index.dat]
        set channel [open $path r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set lines [lmap line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {$change eq "add"} {
                lappend words [expr {[string is double -strict [lindex $words 0]] ? "0.0" : "v(inp)"}]
            } else {
                set words [lrange $words 0 end-1]
            }
            join $words " "
        }]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }
    lmap index {1 2} {
        catch {::coirra::slow::replay $directory pos 1.2 10e-3 0.25e-3 $index} message
        regsub {^waveform file \S+ } $message {} message
        set message
    }
} -cleanup {
    file delete -force $directory
} -result {{has more columns than time, clk, differential, outp, outn, rdy: v(inp)} {has no column rdy}}

# the bench, with the stand-in as ngspice on the path, or none for an empty mode
proc bench {mode directory {netlist cells.spice} {line ""}} {
    set bin [file join $directory bin]
    file mkdir $bin
    if {$mode ne ""} {
        set arguments [list $::stand_in $mode 0.2e-3]
        if {$line ne ""} {
            lappend arguments $line
        }
        set quoted [lmap argument $arguments {format '%s' [string map {' '\\''} $argument]}]
        set channel [open [file join $bin ngspice] w]
        puts $channel "#!/bin/sh\nexec [info nameofexecutable] [join $quoted] \"\$@\""
        close $channel
        file attributes [file join $bin ngspice] -permissions 0755
        set path $bin:$::env(PATH)
    } else {
        set path $bin
    }
    set work [file join $directory work]
    file mkdir $work
    set channel [open |[list env SIGNOFF_DIR=$work SIGNOFF_VDD=1.2 \
        SIGNOFF_HEADER=[file join $directory header.spice] \
        SIGNOFF_NETLIST=[file join $directory $netlist] PATH=$path \
        [info nameofexecutable] $::bench 2>@1] r]
    set output [read $channel]
    set code [catch {close $channel}]
    return [list $code $output]
}

test bench-figures {the bench prints three figures from two bisections of 16 runs and the resting point} -setup {
    set directory [scratch]
} -body {
    lassign [bench good $directory] code output
    set figures [regexp -all -inline -line {^\S+ = \S+$} $output]
    set work [file join $directory work]
    list $code $figures [llength [glob -directory $work bisect_pos_*.dat]] \
        [llength [glob -directory $work bisect_neg_*.dat]] \
        [regexp {after \+10 mV the balance point lies from \+0.1999\d* mV to \+0.2000\d* mV \(width 1.22e-07 V, 16 runs\)} $output] \
        [regexp {resting point with clk high and equal inputs: on 0.5880 V and op 0.5880 V} $output]
} -cleanup {
    file delete -force $directory
} -result {0 {{slow_outputs_at_ready_vdd = 0.9600} {slow_decision_ns = 1.2161} {balance_ready_vdd = 5e-06}} 16 16 1 1}

# The nearest run lies 4.88e-8 V from the balance point, 14.32 halvings under 1 mV:
# 0.5 + 14.32 x 0.05 ns. The stand-in's rdy of 6e-6 V is 5e-6 of vdd.

test bench-no-ready {a run without ready fails the bench with a line naming it} -setup {
    set directory [scratch]
} -body {
    lassign [bench no_ready $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -result {1 {comparator_slow: run 1 after +10 mV (input -1.0000000000e-03 V): rdy does not rise through 0.600 V (vdd / 2) in the second evaluation from 50.050 ns to 70.050 ns, where its highest level is 0.000 V}}

test bench-no-ngspice {the bench fails when ngspice cannot be started} -setup {
    set directory [scratch]
} -body {
    lassign [bench "" $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -result {1 {comparator_slow: bisect_pos: ngspice did not start: couldn't execute "ngspice": no such file or directory}}

test bench-no-netlist {the bench fails without its netlist} -setup {
    set directory [scratch]
} -body {
    lassign [bench good $directory missing.spice] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {comparator_slow: cannot read */missing.spice}}

test bench-exit {an ngspice that exits with an error fails the bench for every deck} -setup {
    set directory [scratch]
} -body {
    lassign [bench error $directory] code output
    list $code [lmap line [split [string trim $output] \n] {regsub { see \S+$} $line { see LOG}}]
} -cleanup {
    file delete -force $directory
} -result {1 {{comparator_slow: bisect_pos: ngspice failed (exit 1), see LOG} {comparator_slow: bisect_neg: ngspice failed (exit 1), see LOG} {comparator_slow: balance: ngspice failed (exit 1), see LOG}}}

test bench-no-tables {a bisection that writes no tables fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench none $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {comparator_slow: run 1 after +10 mV (input -1.0000000000e-03 V): no waveform file */work/bisect_pos_1.dat}}

test bench-stale-tables {tables left by an earlier bench are not read} -setup {
    set directory [scratch]
} -body {
    bench good $directory
    lassign [bench none $directory] code output
    list $code [glob -nocomplain -directory [file join $directory work] bisect_*.dat]
} -cleanup {
    file delete -force $directory
} -result {1 {}}

test bench-garbled {a garbled table fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench garbled $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {comparator_slow: run 1 after +10 mV (input -1.0000000000e-03 V): waveform file */bisect_pos_1.dat, line *: '1.2x' is not a number}}

test bench-between {a run whose outputs end between levels fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench between $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -result {1 {comparator_slow: run 1 after +10 mV (input -1.0000000000e-03 V): outputs end between levels: outp 0.600 V and outn 0.600 V at 69.650 ns, just before the clock falls (full levels are over 1.080 V and under 0.120 V)}}

test bench-wrong-input {a run whose input is not the bisection's fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench wrong_input $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -result {1 {comparator_slow: run 1 after +10 mV (input -1.0000000000e-03 V): the table holds an input of -9.9999800000e-04 V where the bisection takes -1.0000000000e-03 V}}

test bench-not-held {a run whose first period does not leave the prior's decision fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench not_held $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -result {1 {comparator_slow: run 1 after +10 mV (input -1.0000000000e-03 V): the outputs do not hold the decision of the prior input when the second evaluation starts}}

test bench-apart {a resting point with on and op apart fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench apart $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {comparator_slow: balance: on 0.0000 V and op 1.2000 V lie more than 0.01 vdd apart, so the operating point is not the latch's resting point, see */work/balance.log}}

test bench-reset {a resting point with on and op at vdd fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench reset $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {comparator_slow: balance: on at 1.2000 V lies outside 0.1 vdd to 0.9 vdd, so the operating point is not the latch's resting point, see */work/balance.log}}

test bench-no-balance {a resting-point log without its balance line fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench no_balance $directory] code output
    list $code [string trim $output]
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {comparator_slow: balance: no balance line in the log, see */work/balance.log}}

# ngspice's stderr belongs in the log
test bench-stderr-kept {a note that ngspice writes on stderr lands in its log and fails nothing} -setup {
    set directory [scratch]
} -body {
    lassign [bench stderr $directory] code output
    set channel [open [file join $directory work bisect_pos.log] r]
    set log [read $channel]
    close $channel
    list $code [regexp -line {^stand-in: a note on stderr$} $log] [regexp -line {^stand-in: 16 runs after 0.01$} $log]
} -cleanup {
    file delete -force $directory
} -result {0 1 1}

test bench-stderr-error {an error that ngspice writes only on stderr fails the bench} -setup {
    set directory [scratch]
} -body {
    lassign [bench stderr_only $directory cells.spice "Error: no such vector v(rdy)"] code output
    list $code [lindex [split [string trim $output] \n] 0]
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {comparator_slow: bisect_pos: ngspice reported 'Error: no such vector v(rdy)', see */work/bisect_pos.log}}

# lines that void a run whose tables are complete and whose exit code is 0
foreach {name line} {
    timestep {doAnalyses: TRAN:  Timestep too small; time = 1.21433e-09, timestep = 1.25e-22: trouble with node "xdut.xn"}
    aborted {tran simulation(s) aborted}
    interrupted {Simulation interrupted due to error!}
    fatal {Fatal error: no memory}
    stdin {stdin: Error: unknown command}
    mif {MIF-ERROR - unable to find definition of model}
    parsed {Circuit not parsed.}
} {
    test bench-log-$name "a log with '$line' fails the bench" -setup {
        set directory [scratch]
    } -body {
        lassign [bench log $directory cells.spice $line] code output
        list $code [lindex [split [string trim $output] \n] 0] \
            [llength [glob -nocomplain -directory [file join $directory work] bisect_pos_*.dat]]
    } -cleanup {
        file delete -force $directory
    } -match glob -result [list 1 "comparator_slow: bisect_pos: ngspice reported '$line', see */work/bisect_pos.log" 16]
}

# short runs of the schematic at tt, 0.48 V
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc real_scratch {} {
    set directory [exec mktemp -d]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
    set channel [open [file join $directory header.spice] w]
    puts $channel "* tt vcm=0.48\n.lib [file join $::models cornerMOSlv.lib] mos_tt\n.option seed=1 reltol=1e-4 num_threads=1\n.temp 27\n.param vdd=1.2\n.param vcm=0.48"
    close $channel
    return $directory
}

test real-bisection {two steps of both bisections and the resting point of the schematic decide with the input} -setup {
    set directory [real_scratch]
} -body {
    set result [::coirra::slow::run ngspice $directory [file join $directory header.spice] \
        [file join $root cells comparator_late.spice] 1.2 {bisect_pos 10e-3 bisect_neg -10e-3} -1e-3 1e-3 2]
    set checks {}
    dict for {name bisection} [dict get $result bisections] {
        set runs [dict get $bisection runs]
        set low [dict get $bisection low]
        set high [dict get $bisection high]
        lappend checks $name [llength $runs] [lmap run [lrange $runs 0 1] {dict get $run decision}] \
            [expr {$high - $low == 0.5e-3 && $low >= -0.5e-3 && $high <= 0.5e-3}] \
            [lsort -unique [lmap run $runs {dict get $run held}]]
    }
    set balance [dict get $result balance]
    lappend checks [expr {abs([dict get $balance on_v] - [dict get $balance op_v]) < 1e-3}] \
        [expr {[dict get $balance ready] < 1e-3}]
} -cleanup {
    file delete -force $directory
} -result {bisect_pos 4 {-1 1} 1 1 bisect_neg 4 {-1 1} 1 -1 1 1}

cleanupTests
