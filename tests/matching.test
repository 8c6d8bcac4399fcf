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
} -returnCodes error -match glob -result {*results_garbled.spice:2: capacitor Cw0: cannot read the capacitance 1.5q}

test matching-wiring-missing-file {a missing netlist fails} -body {
    ::coirra::matching::wiring [file join $cases matching_none.spice] $matched
} -returnCodes error -match glob -result {no netlist *matching_none.spice}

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

# the generated extraction, whose figures matching_netlist.tcl adds up by hand,
# and copies of it with one fault each
set extracted [file join $cases matching_extracted.spice]

proc extracted_lines {} {
    set channel [open $::extracted r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc extracted_case {name lines} {
    makeFile [join $lines \n] $name
}

# the lines of the extraction with the line of one capacitor replaced by text
proc capacitor_with {name capacitor text} {
    set lines [extracted_lines]
    set index [lsearch -regexp $lines "^$capacitor "]
    extracted_case $name [lreplace $lines $index $index {*}$text]
}

test matching-extracted-generated {the generator writes the committed extraction byte for byte} -body {
    set path [makeFile "" generated.spice]
    exec tclsh [file join $cases matching_netlist.tcl] $path
    expr {[bytes $path] eq [bytes $extracted]}
} -result 1

test matching-extracted {the generated extraction gives 0.284 % and 0.0001 fF} -body {
    lassign [bench_run $extracted] code output
    list $code [regexp -all -inline -line {^\S+ = \S+$} $output]
} -result {0 {{wiring_difference_percent = 0.284} {clock_coupling_difference_ff = 0.0001}}}

test matching-extracted-exact {the totals of the four pairs and the clock couplings as added by hand} -body {
    set worst [::coirra::matching::wiring $extracted $matched]
    set totals [::coirra::results::net_capacitance $extracted]
    list [dict get $worst pair] [format %.4f [dict get $worst percent]] \
        [lmap net {xn xp on op sp sn inp inn} {format %.5f [dict get $totals $net]}] \
        [lmap net {inp inn} {format %.5f [::coirra::results::coupling $extracted clk $net]}]
} -result {{xn xp} 0.2841 {10.05280 10.08140 6.00360 6.00300 3.44600 3.45000 9.44382 9.45148} {0.05862 0.05848}}

test matching-cut {the extraction without its last three lines fails} -body {
    lassign [bench_run [extracted_case cut.spice [lrange [extracted_lines] 0 end-3]]] code output
    list $code [regexp -all -inline -line {^\S+ = \S+$} $output] [lindex [split $output \n] 0]
} -match glob -result {1 {} {comparator_matching: *cut.spice: subcircuit comparator_late has no .ends, so the netlist may be cut short}}

test matching-no-ends {the extraction without .ends fails} -body {
    ::coirra::matching::wiring [extracted_case no_ends.spice [lrange [extracted_lines] 0 end-1]] $matched
} -returnCodes error -match glob -result {*no_ends.spice: subcircuit comparator_late has no .ends, so the netlist may be cut short}

test matching-no-exponent {a capacitance that lost its exponent fails} -body {
    lassign [bench_run [capacitor_with no_exponent.spice Cw91 \
        [list "Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1 6.843"]]] code output
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {comparator_matching: *no_exponent.spice:222: capacitor Cw91: capacitance 6.843 has neither an exponent nor a unit letter}}

test matching-twice {a capacitor listed twice fails} -body {
    set line "Cw8 clk__label4xn1 xp__a_n1446_1140n1 5.57e-17"
    lassign [bench_run [capacitor_with twice.spice Cw8 [list $line $line]]] code output
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {comparator_matching: *twice.spice:140: Cw8 is named a second time (first at line 139)}}

test matching-same-name-other-case {a capacitor named again in other letter case fails} -body {
    set line "Cw8 clk__label4xn1 xp__a_n1446_1140n1 5.57e-17"
    ::coirra::matching::wiring [capacitor_with case.spice Cw8 [list $line "cw8 xn vss 1e-16"]] $matched
} -returnCodes error -match glob -result {*case.spice:140: cw8 is named a second time (first at line 139)}

test matching-negative {a negative capacitance fails} -body {
    lassign [bench_run [capacitor_with negative.spice Cw91 \
        [list "Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1 -6.843e-16"]]] code output
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {comparator_matching: *negative.spice:222: capacitor Cw91: capacitance -6.843e-16 is negative}}

test matching-zero {a capacitance of zero fails, with and without its exponent} -body {
    lmap value {0 0.0e-15} {
        set path [capacitor_with zero.spice Cw91 [list "Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1 $value"]]
        catch {::coirra::matching::wiring $path $matched} message
        string range $message [string first Cw91: $message] end
    }
} -result {{Cw91: capacitance 0 is zero} {Cw91: capacitance 0.0e-15 is zero}}

test matching-multiplier {a capacitor with m=2 fails} -body {
    lassign [bench_run [capacitor_with multiplied.spice Cw91 \
        [list "Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1 6.843e-16 m=2"]]] code output
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {comparator_matching: *multiplied.spice:222: capacitor Cw91 has more than two nets and a value ('m=2')}}

test matching-multiplier-continued {m=2 on a continuation line fails} -body {
    ::coirra::matching::wiring [capacitor_with continued.spice Cw91 \
        [list "Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1 6.843e-16" "+ m=2"]] $matched
} -returnCodes error -match glob -result {*continued.spice:222: capacitor Cw91 has more than two nets and a value ('m=2')}

test matching-value-continued {a value on a continuation line is read} -body {
    set worst [::coirra::matching::wiring [capacitor_with value_continued.spice Cw91 \
        [list "Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1" "+ 6.843e-16"]] $matched]
    format %.3f [dict get $worst percent]
} -result 0.284

test matching-leading-blank {a capacitor line that starts with a blank fails} -body {
    lassign [bench_run [capacitor_with blank.spice Cw91 \
        [list " Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1 6.843e-16"]]] code output
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {comparator_matching: *blank.spice:222: a line that starts with a blank ('Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1 6.843e-16')}}

test matching-short-capacitor {a capacitor without its value fails} -body {
    ::coirra::matching::wiring [capacitor_with short.spice Cw91 \
        [list "Cw91 xn__a_n1190_1140n2 xp__a_n1446_1140n1"]] $matched
} -returnCodes error -match glob -result {*short.spice:222: capacitor Cw91 has not two nets and a value}

test matching-unknown-line {a line of another kind fails} -body {
    lmap line {"M1 xn xp vss vss nmos" ".include more.spice" "V1 xn 0 1"} {
        set path [capacitor_with unknown.spice Cw91 [list $line]]
        catch {::coirra::matching::wiring $path $matched} message
        string range $message [string first 222 $message] end
    }
} -result {{222: cannot read 'M1 xn xp vss vss nmos'} {222: cannot read '.include more.spice'} {222: cannot read 'V1 xn 0 1'}}

test matching-after-ends {a capacitor after .ends fails} -body {
    ::coirra::matching::wiring [extracted_case after.spice [linsert [extracted_lines] end "C1 xn vss 1f"]] $matched
} -returnCodes error -match glob -result {*after.spice:225: 'C1 xn vss 1f' after the .ends of comparator_late}

test matching-second-subcircuit {a second .subckt inside the first fails} -body {
    ::coirra::matching::wiring [capacitor_with nested.spice Cw91 [list ".subckt other a b"]] $matched
} -returnCodes error -match glob -result {*nested.spice:222: a second .subckt inside comparator_late}

test matching-before-subcircuit {a capacitor before the .subckt fails} -body {
    ::coirra::matching::wiring [extracted_case before.spice [linsert [extracted_lines] 1 "C1 xn vss 1f"]] $matched
} -returnCodes error -match glob -result {*before.spice:2: 'C1 xn vss 1f' before the .subckt}

test matching-other-ends {an .ends that names another subcircuit fails} -body {
    ::coirra::matching::wiring [extracted_case other_ends.spice [lreplace [extracted_lines] end end ".ends other"]] $matched
} -returnCodes error -match glob -result {*other_ends.spice:224: '.ends other' does not close comparator_late}

test matching-no-subcircuit {a netlist of capacitors without .subckt fails} -body {
    ::coirra::matching::wiring [extracted_case bare.spice [list "* bare" "C1 xn vss 1f" "C2 xp vss 1f"]] $matched
} -returnCodes error -match glob -result {*bare.spice:2: 'C1 xn vss 1f' before the .subckt}

test matching-units {a unit letter and an exponent give the same figure} -body {
    set path [extracted_case units.spice [list ".subckt pair xn xp vss" "C1 xn vss 10f" "C2 xp vss 10.099e-15" "C3 xn xp 0.5f" ".ends"]]
    set worst [::coirra::matching::wiring $path {{xn xp}}]
    lmap value [dict get $worst values] {format %.3f $value}
} -result {10.500 10.599}

cleanupTests
