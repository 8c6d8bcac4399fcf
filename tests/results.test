package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::results

set cases [file join $root tests cases]
set config [file join $root signoff sar_adc.toml]

# By hand: a carries 1.5 + 2 fF to b and 0.5 fF to vss, 4.0 fF in all;
# b carries 3.5 fF to a and 1 fF to vss, 4.5 fF; the coupling of a and b is 3.5 fF.
test results-net-capacitance {each net sums its capacitors, coupling counted on both nets} -body {
    set totals [::coirra::results::net_capacitance [file join $cases results_netlist.spice]]
    lmap net {a b vss} {format %.3f [dict get $totals $net]}
} -result {4.000 4.500 1.500}

test results-coupling {the coupling of two nets in either order} -body {
    set netlist [file join $cases results_netlist.spice]
    list [format %.3f [::coirra::results::coupling $netlist a b]] \
        [format %.3f [::coirra::results::coupling $netlist b a]] \
        [format %.3f [::coirra::results::coupling $netlist a vss]]
} -result {3.500 3.500 0.500}

test results-coupling-unknown-net {a net that the netlist does not have fails} -body {
    ::coirra::results::coupling [file join $cases results_netlist.spice] a clk
} -returnCodes error -match glob -result {net clk has no wiring capacitance in *}

test results-garbled-capacitor {a capacitance that is not a number fails} -body {
    ::coirra::results::net_capacitance [file join $cases results_garbled.spice]
} -returnCodes error -result {cannot read the capacitance 1.5q}

test results-no-capacitor {a netlist without capacitors fails} -body {
    ::coirra::results::net_capacitance [file join $cases devices_good.spice]
} -returnCodes error -match glob -result {no capacitor in *}

test results-signoff-table {a line for each place, the limits first, the verdict named} -body {
    ::coirra::results::signoff_table [file join $cases results_run] $config \
        {late_decisions late_decision_time}
} -result [list \
    "Written by `tclsh tools/results.tcl` from the last `signoff run signoff/sar_adc.toml` (signoff 1.6c, extracted netlists, verdict OPEN)." \
    "" \
    "| corner | vcm | late_decisions | late_decision_time |" \
    "|---|---|---|---|" \
    "| limit |  | at most 0 decisions | at most 17 ns |" \
    "| tt, 1.2 V, 27 C | 0.48 | 0 | 0.5275 |" \
    "| ss, 1.08 V, 125 C | 0.48 | 1 | 0.7765 |" \
    ""]

test results-schematic-figures {figures from the schematic netlist are refused} -body {
    ::coirra::results::signoff_table [file join $cases results_schematic] $config late_decisions
} -returnCodes error -result {row late_decisions was measured on the schematic netlist, not the extracted one}

test results-short-row {a values line with a missing field fails} -body {
    ::coirra::results::signoff_table [file join $cases results_short] $config late_decisions
} -returnCodes error -match glob -result {values file *values.csv, line 3: 4 fields for 5 columns}

test results-unknown-row {a row that the configuration does not have fails} -body {
    ::coirra::results::signoff_table [file join $cases results_run] $config late_speed
} -returnCodes error -match glob -result {no row late_speed in *}

test results-unmeasured-row {a row without figures fails} -body {
    ::coirra::results::signoff_table [file join $cases results_run] $config late_offset
} -returnCodes error -match glob -result {no figure of row late_offset in *}

test results-no-report {a run folder without its report fails} -body {
    ::coirra::results::signoff_table [file join $cases no_such_run] $config late_decisions
} -returnCodes error -match glob -result {no report *}

proc project {name} {
    set directory [makeDirectory $name]
    file mkdir [file join $directory build signoff sar_adc netlists] [file join $directory signoff]
    file copy [file join $::cases results_netlist.spice] \
        [file join $directory build signoff sar_adc netlists pair.spice]
    file copy $::config [file join $directory signoff sar_adc.toml]
    file copy [file join $::root signoff sar_adc.limits.toml] [file join $directory signoff]
    return $directory
}

test results-render {a block is replaced and the text around it is kept} -setup {
    set directory [project render_good]
} -body {
    ::coirra::results::render [file join $cases results_document.md] $directory
} -cleanup {
    removeDirectory render_good
} -result [join [list "# Probe" "" "Text before." "" \
    "<!-- results coupling pair a b -->" \
    "Written by `tclsh tools/results.tcl` from the extracted netlist of the last `signoff run signoff/sar_adc.toml`." \
    "" "| from | to | coupling capacitance (fF) |" "|---|---|---|" "| a | b | 3.500 |" "" \
    "<!-- end results -->" "" "Text after." ""] \n]

test results-render-open {a block without its end fails} -setup {
    set directory [project render_open]
} -body {
    ::coirra::results::render [file join $cases results_open.md] $directory
} -cleanup {
    removeDirectory render_open
} -returnCodes error -match glob -result {*results_open.md: a results block is not closed}

test results-render-unknown {an unknown kind of table fails} -setup {
    set directory [project render_unknown]
} -body {
    ::coirra::results::render [file join $cases results_unknown.md] $directory
} -cleanup {
    removeDirectory render_unknown
} -returnCodes error -match glob -result {*results_unknown.md:1: unknown kind of results 'plot'}

test results-render-nothing {a document without a block fails} -setup {
    set directory [project render_nothing]
} -body {
    ::coirra::results::render [file join $cases devices_good.spice] $directory
} -cleanup {
    removeDirectory render_nothing
} -returnCodes error -match glob -result {*has no results block}

cleanupTests
