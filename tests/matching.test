package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::matching

set cases [file join $root tests cases]
set bench [file join $root benches comparator_matching.tcl]
set matched {{xn xp} {on op} {sp sn} {inp inn}}

proc bench_run {netlist} {
    set command [list tclsh $::bench]
    if {$netlist ne ""} {
        set command [list env SIGNOFF_NETLIST=$netlist {*}$command]
    } else {
        set command [list env -u SIGNOFF_NETLIST {*}$command]
    }
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

# By hand: xn 10 fF and xp 10.099 fF differ by 0.099 fF, 0.985 % of their mean;
# inp and inn each carry 10.059 fF, 0.050 and 0.059 fF of it from clk.
test matching-wiring-inside {0.985 % between xn and xp, the worst of the four pairs} -body {
    set worst [::coirra::matching::wiring [file join $cases matching_good.spice] $matched]
    list [format %.3f [dict get $worst percent]] [dict get $worst pair] \
        [lmap value [dict get $worst values] {format %.3f $value}]
} -result {0.985 {xn xp} {10.000 10.099}}

test matching-wiring-past {xp 10.102 fF against xn 10 fF is 1.015 %, past 1 %} -body {
    set worst [::coirra::matching::wiring [file join $cases matching_past.spice] $matched]
    list [format %.3f [dict get $worst percent]] [expr {[dict get $worst percent] > 1}]
} -result {1.015 1}

test matching-wiring-reversed {the larger net on the other side gives the same difference} -body {
    set worst [::coirra::matching::wiring [file join $cases matching_reversed.spice] $matched]
    list [format %.3f [dict get $worst percent]] [dict get $worst pair]
} -result {1.015 {xn xp}}

test matching-wiring-last {the worst pair is found when it is named last} -body {
    set worst [::coirra::matching::wiring [file join $cases matching_last_worst.spice] $matched]
    list [format %.2f [dict get $worst percent]] [dict get $worst pair]
} -result {1.99 {inp inn}}

test matching-wiring-first {the worst pair is found when it is named first} -body {
    set worst [::coirra::matching::wiring [file join $cases matching_last_worst.spice] [lreverse $matched]]
    list [format %.2f [dict get $worst percent]] [dict get $worst pair]
} -result {1.99 {inp inn}}

test matching-wiring-missing-net {a net that the netlist does not have fails} -body {
    ::coirra::matching::wiring [file join $cases matching_good.spice] {{xn xp} {outp outn}}
} -returnCodes error -match glob -result {net outp has no wiring capacitance in *}

test matching-wiring-no-pairs {an empty list of pairs fails} -body {
    ::coirra::matching::wiring [file join $cases matching_good.spice] {}
} -returnCodes error -result {no pair of matched nets}

test matching-wiring-not-pair {three nets in one entry fail} -body {
    ::coirra::matching::wiring [file join $cases matching_good.spice] {{xn xp on}}
} -returnCodes error -result {'xn xp on' is not a pair of nets}

test matching-wiring-garbled {a capacitance that is not a number fails} -body {
    ::coirra::matching::wiring [file join $cases results_garbled.spice] {{a b}}
} -returnCodes error -result {cannot read the capacitance 1.5q}

test matching-wiring-missing-file {a missing netlist fails} -body {
    ::coirra::matching::wiring [file join $cases matching_none.spice] $matched
} -returnCodes error -match glob -result {couldn't open *matching_none.spice*}

test matching-coupling-inside {clk couples 0.050 fF to inp and 0.059 fF to inn, 0.009 fF apart} -body {
    set result [::coirra::matching::coupling [file join $cases matching_good.spice] clk {inp inn}]
    list [format %.4f [dict get $result difference]] [lmap value [dict get $result values] {format %.4f $value}]
} -result {0.0090 {0.0500 0.0590}}

test matching-coupling-past {0.0605 fF against 0.050 fF is 0.0105 fF apart, past 0.01 fF} -body {
    set result [::coirra::matching::coupling [file join $cases matching_past.spice] clk {inp inn}]
    list [format %.4f [dict get $result difference]] [expr {[dict get $result difference] > 0.01}]
} -result {0.0105 1}

test matching-coupling-reversed {the larger coupling on inp gives the same difference} -body {
    set result [::coirra::matching::coupling [file join $cases matching_reversed.spice] clk {inp inn}]
    list [format %.4f [dict get $result difference]] [lmap value [dict get $result values] {format %.4f $value}]
} -result {0.0105 {0.0605 0.0500}}

test matching-coupling-no-clock {a clock without capacitors fails} -body {
    ::coirra::matching::coupling [file join $cases matching_no_clock.spice] clk {inp inn}
} -returnCodes error -match glob -result {net clk has no wiring capacitance in *}

test matching-coupling-one-net {coupling to one net only fails} -body {
    ::coirra::matching::coupling [file join $cases matching_good.spice] clk {inp}
} -returnCodes error -result {coupling is compared between two nets, not 'inp'}

test matching-bench-figures {the bench prints both figures and no other line of the form name = number} -body {
    lassign [bench_run [file join $cases matching_good.spice]] code output
    list $code [regexp -all -inline -line {^\S+ = \S+$} $output]
} -result {0 {{wiring_difference_percent = 0.985} {clock_coupling_difference_ff = 0.0090}}}

test matching-bench-no-netlist {the bench without SIGNOFF_NETLIST fails} -body {
    bench_run ""
} -result {1 {comparator_matching: SIGNOFF_NETLIST is not set
child process exited abnormally}}

test matching-bench-no-clock {the bench on a netlist without clock capacitors fails and prints no figure} -body {
    lassign [bench_run [file join $cases matching_no_clock.spice]] code output
    list $code [regexp -all -inline -line {^\S+ = \S+$} $output] [string match {*net clk has no wiring*} $output]
} -result {1 {} 1}

cleanupTests
