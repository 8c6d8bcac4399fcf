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
} -returnCodes error -match glob -result {*results_garbled.spice:2: capacitor Cw0: cannot read the capacitance 1.5q}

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

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set scratch [exec mktemp -d]

test results-values-one-row {a values file of exactly one data line is read} -body {
    set path [file join $scratch one_row.csv]
    write $path "row,where,value\nlate_decisions,tt vcm=0.48,0.0\n"
    ::coirra::results::read_csv $path {row where value} {value}
} -result {{row late_decisions where {tt vcm=0.48} value 0.0}}

test results-values-header-only {a values file of its header alone fails} -body {
    set path [file join $scratch header_only.csv]
    write $path "row,where,value\n"
    ::coirra::results::read_csv $path {row where value} {value}
} -returnCodes error -match glob -result {values file *header_only.csv has no rows}

test results-values-nan {nan, inf or an empty value in a column of numbers fails} -body {
    lmap value {nan inf {}} {
        set path [file join $scratch nan.csv]
        write $path "row,where,value\nlate_decisions,tt vcm=0.48,$value\n"
        catch {::coirra::results::read_csv $path {row where value} {value}} message
        string range $message [string first line $message] end
    }
} -result {{line 2: value 'nan' is not a number} {line 2: value 'inf' is not a number} {line 2: column value is empty}}

test results-values-columns {a values file with a column missing, added or named twice fails} -body {
    lmap header {row,where row,where,value,sample row,where,where} {
        set path [file join $scratch columns.csv]
        write $path "$header\nlate_decisions,tt vcm=0.48,0.0\n"
        catch {::coirra::results::read_csv $path {row where value} {value}} message
        string range $message [string first columns.csv $message]+12 end
    }
} -result {{has no column value} {has a column 'sample' besides row, where, value} {names column 'where' twice}}

# integration table
set integration_columns {corner vcm_v vdd_v temp_c window_ps gm_integral_ff gm_over_id noise_uv end_common_v}

proc integration_file {name lines} {
    set path [file join $::scratch $name.tsv]
    write $path "[join [lmap line $lines {join $line \t}] \n]\n"
    return $path
}

test results-integration-one-row {a table of exactly one data line is read} -body {
    lassign [::coirra::results::read_tsv [integration_file one [list {a b} {x 1}]] {a b} {b}] names rows
    list $names $rows
} -result {{a b} {{x 1}}}

test results-integration-bad {nan, an empty field, a missing, an added or a repeated column fails} -body {
    set good {ss 0.72 1.08 125 298 240.5 7.5 302 0.540}
    set tables [list \
        [list $integration_columns [lreplace $good 5 5 nan]] \
        [list $integration_columns [lreplace $good 8 8 ""]] \
        [list [lrange $integration_columns 0 end-1] [lrange $good 0 end-1]] \
        [list [concat $integration_columns extra] [concat $good 1]] \
        [list [lreplace $integration_columns end end noise_uv] $good]]
    set index 0
    lmap lines $tables {
        catch {::coirra::results::integration_table [integration_file bad[incr index] $lines]} message
        string range $message [string first .tsv $message]+4 end
    }
} -result {{, line 2: gm_integral_ff 'nan' is not a number} {, line 2: column end_common_v is empty} { has no column end_common_v} { has a column 'extra' besides corner, vcm_v, vdd_v, temp_c, window_ps, gm_integral_ff, gm_over_id, noise_uv, end_common_v} { names column 'noise_uv' twice}}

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

# weight engine and reference tables
test results-budget-table {a budget block gives the rows and the five figures of coirra budget} -body {
    set lines [::coirra::results::budget_table {--weights 237,127,69,37,20,11,6,3,2,1 --vos-late 55m}]
    list [lindex $lines 0] [lindex $lines 4] [lrange $lines end-7 end-1]
} -result [list {Written by `tclsh tools/results.tcl` from `tclsh bin/coirra budget --weights 237,127,69,37,20,11,6,3,2,1 --vos-late 55m`.} \
    {| 1 | 237 | 512 | 28.1600 | 28.2150 | 40 | -11.7850 |} \
    {{| figure | value |} |---|---| {| Dos (LSB) | 56.3750 |} {| levels provided | 1028 |} {| levels needed | 1138.7500 |} {| transition noise (LSB rms) | 0.0000 |} {| margin (LSB) | 0.3350 |}}]

test results-budget-bad {a budget block with bad options fails} -body {
    ::coirra::results::budget_table {--weights 1,2 --vos-late 55m}
} -returnCodes error -result {2 weights given, 10 needed for 11 comparisons}

test results-reference-table {the reference block has a line for each of the 69 printed values} -body {
    set lines [::coirra::results::reference_table [file join $root tests fixtures reference_tables.tsv]]
    list [llength $lines] [lindex $lines 4] [lindex $lines 13]
} -result {74 {| 3 | 1 | er | 28.1 | 28.1050 | yes |} {| 4 | 1 | er | 31.4 | 28.2150 | no |}}

test results-implied-table {the implied block names the printed and the implied weights} -body {
    lrange [::coirra::results::implied_table [file join $root tests fixtures reference_tables.tsv] 4] 4 5
} -result {{| printed | 237 | 127 | 69 | 37 | 20 | 11 | 6 | 3 | 2 | 1 | 513 |} {| implied | 270 | 142 | 75 | 40 | 21 | 11 | 6 | 3 | 2 | 1 | 571 |}}

test results-implied-missing {an implied block for a table that is not in the fixture fails} -body {
    ::coirra::results::implied_table [file join $root tests fixtures reference_tables.tsv] 7
} -returnCodes error -match glob -result {table 7 is missing from *reference_tables.tsv}

file delete -force $scratch
cleanupTests
