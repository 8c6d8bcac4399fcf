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

# A scratch folder outside the worktree, for copies of runs and for projects
# that are git checkouts of their own.
set scratch [exec mktemp -d]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of results_run with its report and values changed by string maps, and
# its values file without the lines that match drop
proc run_copy {name {report_map {}} {values_map {}} {drop ""}} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file copy [file join $::cases results_run] $directory
    set report [file join $directory report.json]
    write $report [string map $report_map [text_of $report]]
    set values [file join $directory spec values.csv]
    set lines [split [string trimright [string map $values_map [text_of $values]] \n] \n]
    if {$drop ne ""} {
        set lines [lsearch -all -inline -not -regexp $lines $drop]
    }
    write $values "[join $lines \n]\n"
    file mtime $report 1798049100
    return $directory
}

proc signoff_table {directory args} {
    ::coirra::results::signoff_table $directory $::config [list {*}$args]
}

test results-signoff-table {a line for each corner and common mode, the limits first, the run named} -body {
    signoff_table [run_copy table] late_decisions late_decision_time late_outputs_at_ready
} -result [list \
    "Written by `tclsh tools/results.tcl` from the figures of the extracted netlists in the `signoff run signoff/sar_adc.toml` that ended 2026-12-23 18:05 UTC (signoff 1.6c, verdict OPEN)." \
    "" \
    "| corner | vcm | late_decisions | late_decision_time | late_outputs_at_ready |" \
    "|---|---|---|---|---|" \
    "| limit |  | at most 0 decisions | at most 17 ns | at least 0.9 vdd |" \
    "| tt, 1.2 V, 27 C | 0.48 | 0 | 0.5275 | 0.9776 |" \
    "| tt, 1.2 V, 27 C | 0.72 | 0 | 0.4811 | 0.9778 |" \
    "| ss, 1.08 V, 125 C | 0.48 | 1 | 0.7765 | 0.9841 |" \
    "| ss, 1.08 V, 125 C | 0.72 | 0 | 0.7012 | 0.9841 |" \
    "| ff, 1.32 V, -40 C | 0.48 | 0 | 0.3604 | 0.9512 |" \
    "| ff, 1.32 V, -40 C | 0.72 | 0 | 0.3321 | 0.9748 |" \
    ""]

test results-signoff-order {values in another order give the lines in the order of the corners} -body {
    set directory [run_copy order]
    set values [file join $directory spec values.csv]
    set lines [split [string trim [text_of $values]] \n]
    write $values "[join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n"
    lrange [signoff_table $directory late_decisions late_decision_time] 5 end-1
} -result {{| tt, 1.2 V, 27 C | 0.48 | 0 | 0.5275 |} {| tt, 1.2 V, 27 C | 0.72 | 0 | 0.4811 |} {| ss, 1.08 V, 125 C | 0.48 | 1 | 0.7765 |} {| ss, 1.08 V, 125 C | 0.72 | 0 | 0.7012 |} {| ff, 1.32 V, -40 C | 0.48 | 0 | 0.3604 |} {| ff, 1.32 V, -40 C | 0.72 | 0 | 0.3321 |}}

test results-no-ff {values without the ff rows fail} -body {
    signoff_table [run_copy no_ff {} {} {,ff }] late_decisions
} -returnCodes error -match glob -result {values file *values.csv has no figure of row late_decisions at ff vcm=0.48}

test results-no-vcm-high {values without the rows at vcm 0.72 V fail} -body {
    signoff_table [run_copy no_high {} {} {vcm=0.72}] late_decisions late_decision_time
} -returnCodes error -match glob -result {values file *values.csv has no figure of row late_decisions at tt vcm=0.72}

test results-one-place-missing {values without one place of the second row fail} -body {
    signoff_table [run_copy one_missing {} {} {^late_decision_time,ff vcm=0.72}] late_decisions late_decision_time
} -returnCodes error -match glob -result {values file *values.csv has no figure of row late_decision_time at ff vcm=0.72}

test results-unknown-place {a figure at a corner or common mode that the configuration does not ask for fails} -body {
    lmap where {{xx vcm=0.48} {tt vcm=0.60} {tt vcm=0.48 vdd=1.0} tt} {
        set directory [run_copy unknown_place {} [list "late_decisions,tt vcm=0.48," "late_decisions,$where,"]]
        catch {signoff_table $directory late_decisions} message
        string range $message [string first line $message] end
    }
} -result [lmap where {{xx vcm=0.48} {tt vcm=0.60} {tt vcm=0.48 vdd=1.0} tt} {
    format "line 2: row late_decisions at %s, a place that %s does not ask for" $where $config
}]

test results-place-twice {a figure given twice at one place fails} -body {
    signoff_table [run_copy twice {} {"late_decisions,tt vcm=0.72," "late_decisions,tt vcm=0.480,"}] late_decisions
} -returnCodes error -match glob -result {values file *values.csv, line 3: row late_decisions at tt vcm=0.480 a second time}

test results-different-places {rows measured at different places cannot share a table} -body {
    signoff_table [run_copy different] late_decisions late_wiring_match
} -returnCodes error -result {rows late_decisions and late_wiring_match are not measured at the same places, so they cannot share a table}

test results-schematic-figures {figures from the schematic netlist are refused} -body {
    signoff_table [run_copy schematic {} {",decisions,layout" ",decisions,schematic"}] late_decisions
} -returnCodes error -result {row late_decisions was measured on the schematic netlist, not the extracted one}

test results-short-row {a values line with a missing field fails} -body {
    signoff_table [run_copy short {} {",0.4811,ns,layout" ",0.4811,ns"}] late_decisions
} -returnCodes error -match glob -result {values file *values.csv, line 9: 4 fields for 5 columns}

test results-unknown-row {a row that the configuration does not have fails} -body {
    signoff_table [run_copy unknown_row] late_speed
} -returnCodes error -match glob -result {no row late_speed in *}

test results-unmeasured-row {a row without figures fails} -body {
    signoff_table [run_copy unmeasured] late_slow_decision_time
} -returnCodes error -match glob -result {values file *values.csv has no figure of row late_slow_decision_time at tt vcm=0.48}

test results-no-report {a run folder without its report fails} -body {
    signoff_table [file join $cases no_such_run] late_decisions
} -returnCodes error -match glob -result {no report *report.json, which `make signoff` writes}

test results-other-configuration {a report of another configuration fails} -body {
    signoff_table [run_copy dense {{"name": "sar_adc"} {"name": "sar_adc-dense"}}] late_decisions
} -returnCodes error -match glob -result {report *report.json is of configuration sar_adc-dense, not sar_adc}

test results-version-verdict-only {a report of only a version and a verdict fails} -body {
    set directory [run_copy bare]
    write [file join $directory report.json] "{\"version\": \"1.6c\", \"verdict\": \"OPEN\"}\n"
    signoff_table $directory late_decisions
} -returnCodes error -match glob -result {report *report.json has no name}

test results-emptied {a report with its figures, its checks or its inputs emptied fails} -body {
    set directory [run_copy emptied]
    set report [file join $directory report.json]
    set text [text_of $report]
    set messages {}
    foreach key {figures checks inputs} {
        regsub "\"$key\": \\{.*?\n \\}" $text "\"$key\": {}" changed
        write $report $changed
        catch {signoff_table $directory late_decisions} message
        lappend messages [string range $message [string first has $message] end]
    }
    set messages
} -result {{has no figures} {has no checks} {has no inputs}}

test results-no-spec-items {a report whose check spec has no items fails} -body {
    signoff_table [run_copy no_items {{"items": [} {"items": [], "was": [}}] late_decisions
} -returnCodes error -match glob -result {report *report.json has no items of the check spec}

test results-partial {a report of a partial run fails} -body {
    signoff_table [run_copy partial {{"verdict": "OPEN"} {"verdict": "PARTIAL"}}] late_decisions
} -returnCodes error -match glob -result {report *report.json has the verdict 'PARTIAL', which a whole run never gives}

test results-not-json {a report that is not JSON fails} -body {
    signoff_table [run_copy garbled {{"version": "1.6c",} {"version" "1.6c",}}] late_decisions
} -returnCodes error -match glob -result {report *report.json is not a JSON object}

test results-garbled-hash {an input hash that is not a sha256 fails} -body {
    signoff_table [run_copy hash {1111111111111111111111111111111111111111111111111111111111111111 11111}] late_decisions
} -returnCodes error -match glob -result {report *report.json gives its input cells/comparator_late.spice the sha256 '11111'}

test results-no-row-figure {a report without the figure of a row fails} -body {
    signoff_table [run_copy no_figure {{"spec.late_decision_time": 0.7765,} {}}] late_decision_time
} -returnCodes error -match glob -result {report *report.json has no figure spec.late_decision_time}

test results-row-not-judged {a report whose check spec does not judge a row fails} -body {
    signoff_table [run_copy not_judged {{"name": "late_decision_time"} {"name": "late_speed"}}] late_decision_time
} -returnCodes error -match glob -result {report *report.json does not judge row late_decision_time}

test results-row-judged-badly {a report that judges a row twice or without a status fails} -body {
    set item {{"name": "late_decision_time", "status": "pass", "text": "0.7765 ns, at most 17"},}
    lmap changed [list "$item\n    $item" [string map {{"status": "pass", } {}} $item]] {
        set directory [run_copy judged_badly [list $item $changed]]
        catch {signoff_table $directory late_decision_time} message
        string range $message [string first "does not" $message] end
    }
} -result {{does not judge row late_decision_time} {does not judge row late_decision_time}}

test results-other-figure {a report figure that is not the worst of the values fails} -body {
    signoff_table [run_copy other_figure {{"spec.late_decision_time": 0.7765} {"spec.late_decision_time": 0.7012}}] late_decision_time
} -returnCodes error -match glob -result {report *report.json gives row late_decision_time the figure 0.7012, which is not the worst of *values.csv (0.7765), so the two are not of one run}

test results-other-least {a report figure that is not the least of the values of a min row fails} -body {
    signoff_table [run_copy other_least {{"spec.late_outputs_at_ready": 0.9512} {"spec.late_outputs_at_ready": 0.9748}}] late_outputs_at_ready
} -returnCodes error -match glob -result {*gives row late_outputs_at_ready the figure 0.9748, which is not the worst of *values.csv (0.9512)*}

# A row with both limits has no worst figure, so the report's figure must be one of its values.
test results-window-figure {the figure of a row with both limits is taken when it is the first or the last value and fails when it is none} -body {
    lmap figure {0.5275 0.3321 0.6} {
        set directory [run_copy window [list {"name": "sar_adc"} {"name": "results_window"} 0.7765, $figure,]]
        if {[catch {::coirra::results::signoff_table $directory [file join $cases results_window.toml] late_decision_time} result]} {
            string range $result [string first "the figure" $result] end
        } else {
            lindex $result 4
        }
    }
} -result [list {| limit |  | at least 0.2 ns, at most 17 ns |} {| limit |  | at least 0.2 ns, at most 17 ns |} \
    "the figure 0.6, which is not the worst of [file join $scratch window spec values.csv] (0.5275, 0.4811, 0.7765, 0.7012, 0.3604, 0.3321), so the two are not of one run"]

test results-worst-orders {the worst of unequal values in both orders, largest for a max and least for a min} -body {
    list [::coirra::results::worst {max 17} {0.7765 0.5275}] [::coirra::results::worst {max 17} {0.5275 0.7765}] \
        [::coirra::results::worst {min 0.9} {0.9512 0.9748}] [::coirra::results::worst {min 0.9} {0.9748 0.9512}] \
        [::coirra::results::worst {min 0 max 1} {0.2 0.4}]
} -result {0.7765 0.7765 0.9512 0.9512 {}}

test results-nan-value {nan, inf or an empty value in the values file fails} -body {
    lmap value {nan inf {}} {
        set directory [run_copy nan_value {} [list ",tt vcm=0.72,0.0," ",tt vcm=0.72,$value,"]]
        catch {signoff_table $directory late_decisions} message
        string range $message [string first line $message] end
    }
} -result {{line 3: value 'nan' is not a number} {line 3: value 'inf' is not a number} {line 3: column value is empty}}

test results-signoff-columns {a values file of a run with a column missing, added or named twice fails} -body {
    lmap header {row,where,value,netlist row,where,value,unit,netlist,sample row,where,value,unit,unit} {
        set directory [run_copy columns {} [list row,where,value,unit,netlist $header]]
        catch {signoff_table $directory late_decisions} message
        string range $message [string first values.csv $message]+11 end
    }
} -result {{has no column unit} {has a column 'sample' besides row, where, value, unit, netlist} {names column 'unit' twice}}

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

test results-integration-table {the study's table with its headings} -body {
    set path [integration_file good [list $integration_columns {ss 0.72 1.08 125 298 240.5 7.5 302 0.540}]]
    lrange [::coirra::results::integration_table $path] 2 end
} -result {{| corner | vcm (V) | vdd (V) | temp (C) | window (ps) | G (fF) | gm/Id (1/V) | vn, gamma = 1 (uV rms) | latch common mode at the end (V) |} |---|---|---|---|---|---|---|---|---| {| ss | 0.72 | 1.08 | 125 | 298 | 240.5 | 7.5 | 302 | 0.540 |} {}}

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

# projects that are git checkouts of their own

proc git_in {directory args} {
    exec git -C $directory -c user.name=tests -c user.email=tests@localhost {*}$args 2>@1
}

proc sha256 {path} {
    lindex [exec sha256sum $path] 0
}

# a committed project with a signoff run of its cell and layout, and the record of
# an integration study
proc project {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    write [file join $directory .gitignore] "build/\n"
    write [file join $directory cells comparator_late.spice] "* the cell\n"
    write [file join $directory lib coirra engine.tcl] "# the engine\n"
    write [file join $directory build gds comparator_late.gds] "the layout\n"
    file mkdir [file join $directory signoff]
    file copy $::config [file join $directory signoff sar_adc.toml]
    file copy [file join $::root signoff sar_adc.limits.toml] [file join $directory signoff]
    git_in $directory init -q
    git_in $directory add -A
    git_in $directory commit -q -m project
    set build [file join $directory build signoff sar_adc]
    file mkdir [file dirname $build]
    file copy [file join $::cases results_run] $build
    file mkdir [file join $build netlists]
    file copy [file join $::cases results_netlist.spice] [file join $build netlists pair.spice]
    set report [file join $build report.json]
    write $report [string map [list \
        [string repeat 1 64] [sha256 [file join $directory cells comparator_late.spice]] \
        [string repeat 2 64] [sha256 [file join $directory build gds comparator_late.gds]]] [text_of $report]]
    file mtime $report 1798049100

    set study [file join $directory build integration]
    write [file join $study integration.tsv] "[join $::integration_columns \t]\n[join {tt 0.48 1.2 27 293 396.3 13.7 205 0.600} \t]\n"
    set record {}
    foreach path {cells/comparator_late.spice signoff/sar_adc.toml build/integration/integration.tsv} {
        lappend record "[sha256 [file join $directory $path]]  $path"
    }
    write [file join $study run.sha256] "[join $record \n]\n"
    file mtime [file join $study run.sha256] 1798050660
    file mtime [file join $study integration.tsv] 1798050000
    return $directory
}

proc head {directory} {
    string range [git_in $directory rev-parse HEAD] 0 11
}

proc inputs {directory} {
    ::coirra::results::signoff_inputs $directory [file join $directory build signoff sar_adc] \
        [file join $directory signoff sar_adc.toml]
}

test results-inputs-named {the inputs of a run: the committed ones by commit, the layout by sha256} -body {
    set directory [project named]
    list [expr {[inputs $directory] eq "Its inputs were cells/comparator_late.spice as committed in [head $directory], and build/gds/comparator_late.gds with sha256 [sha256 [file join $directory build gds comparator_late.gds]]."}] [string length [head $directory]]
} -result {1 12}

test results-gds-changed {a layout that has changed since the run fails} -body {
    set directory [project gds_changed]
    write [file join $directory build gds comparator_late.gds] "another layout\n"
    inputs $directory
} -returnCodes error -match glob -result {input build/gds/comparator_late.gds has changed since the run in * (sha256 * in its report, * now)}

test results-input-missing {an input that is gone fails} -body {
    set directory [project input_missing]
    file delete [file join $directory build gds comparator_late.gds]
    inputs $directory
} -returnCodes error -match glob -result {input build/gds/comparator_late.gds of the run in * is missing}

test results-input-uncommitted {a run on a cell that differs from the commit names no commit} -body {
    set directory [project uncommitted]
    set cell [file join $directory cells comparator_late.spice]
    set report [file join $directory build signoff sar_adc report.json]
    set before [sha256 $cell]
    write $cell "* the cell, changed\n"
    write $report [string map [list $before [sha256 $cell]] [text_of $report]]
    inputs $directory
} -returnCodes error -match glob -result {cells/comparator_late.spice is not as committed in * (' M cells/comparator_late.spice'), so the table cannot name a commit}

test results-input-staged {a change that is staged but not committed names no commit} -body {
    set directory [project staged]
    set cell [file join $directory cells comparator_late.spice]
    set report [file join $directory build signoff sar_adc report.json]
    set before [sha256 $cell]
    write $cell "* the cell, staged\n"
    git_in $directory add cells/comparator_late.spice
    write $report [string map [list $before [sha256 $cell]] [text_of $report]]
    inputs $directory
} -returnCodes error -match glob -result {cells/comparator_late.spice is not as committed in * ('M  cells/comparator_late.spice'), so the table cannot name a commit}

test results-input-untracked {an input that git neither tracks nor ignores names no commit} -body {
    set directory [project untracked]
    git_in $directory rm -q --cached cells/comparator_late.spice
    git_in $directory commit -q -m "cell removed"
    inputs $directory
} -returnCodes error -match glob -result {cells/comparator_late.spice is not as committed in * ('?? cells/comparator_late.spice'), so the table cannot name a commit}

test results-not-checkout {a project that is not a git checkout names no commit} -body {
    set directory [project not_checkout]
    file delete -force [file join $directory .git]
    inputs $directory
} -returnCodes error -match glob -result {* is not a git checkout with a commit, so no commit can be named}

test results-integration-run {the study is named by the date of its record and the commit of its inputs} -body {
    set directory [project study]
    expr {[::coirra::results::integration_run $directory [file join $directory build integration]] eq
        "The study ended 2026-12-23 18:31 UTC, on cells/comparator_late.spice and signoff/sar_adc.toml as committed in [head $directory]."}
} -result 1

test results-integration-no-record {a study without the record of make integration fails} -body {
    set directory [project no_record]
    file delete [file join $directory build integration run.sha256]
    ::coirra::results::integration_run $directory [file join $directory build integration]
} -returnCodes error -match glob -result {no record *run.sha256, which `make integration` writes}

test results-integration-table-changed {a table written after the record fails} -body {
    set directory [project table_changed]
    write [file join $directory build integration integration.tsv] "[join $integration_columns \t]\n"
    ::coirra::results::integration_run $directory [file join $directory build integration]
} -returnCodes error -match glob -result {build/integration/integration.tsv has changed since `make integration` wrote *run.sha256}

test results-integration-input-changed {a cell changed since the study fails} -body {
    set directory [project input_changed]
    write [file join $directory cells comparator_late.spice] "* the cell, changed\n"
    ::coirra::results::integration_run $directory [file join $directory build integration]
} -returnCodes error -match glob -result {cells/comparator_late.spice has changed since `make integration` wrote *run.sha256}

test results-integration-garbled-record {a record line that is not a sha256 and a path fails} -body {
    set directory [project garbled_record]
    set record [file join $directory build integration run.sha256]
    write $record "[text_of $record]not a hash\n"
    ::coirra::results::integration_run $directory [file join $directory build integration]
} -returnCodes error -match glob -result {*run.sha256:4: cannot read 'not a hash'}

test results-integration-no-table-hash {a record without the table's hash fails} -body {
    set directory [project no_table_hash]
    set record [file join $directory build integration run.sha256]
    write $record "[join [lrange [split [text_of $record] \n] 0 1] \n]\n"
    ::coirra::results::integration_run $directory [file join $directory build integration]
} -returnCodes error -match glob -result {record *run.sha256 has no sha256 of build/integration/integration.tsv}

test results-source-commit {a computed table names the commit of its sources} -body {
    set directory [project sources]
    expr {[::coirra::results::source_commit $directory {lib/coirra}] eq
        "Its sources are those of commit [head $directory] ([git_in $directory log -1 --date=short --format=%cd])."}
} -result 1

test results-source-dirty {a changed or an added source names no commit} -body {
    set directory [project dirty]
    write [file join $directory lib coirra added.tcl] "# added\n"
    catch {::coirra::results::source_commit $directory {lib/coirra}} added
    file delete [file join $directory lib coirra added.tcl]
    write [file join $directory lib coirra engine.tcl] "# changed\n"
    catch {::coirra::results::source_commit $directory {lib/coirra}} changed
    list [string range $added [string first ( $added] end] [string range $changed [string first ( $changed] end]
} -result {{('?? lib/coirra/added.tcl'), so the table cannot name a commit} {(' M lib/coirra/engine.tcl'), so the table cannot name a commit}}

test results-render {a block is replaced by its table and the run it names, the text around it kept} -setup {
    set directory [project render_good]
} -body {
    set text [::coirra::results::render [file join $cases results_document.md] $directory]
    string map [list [head $directory] COMMIT [sha256 [file join $directory build gds comparator_late.gds]] HASH] $text
} -result [join [list "# Probe" "" "Text before." "" \
    "<!-- results coupling pair a b vss -->" \
    "Written by `tclsh tools/results.tcl` from the extracted netlist of the `signoff run signoff/sar_adc.toml` that ended 2026-12-23 18:05 UTC (signoff 1.6c, verdict OPEN). Its inputs were cells/comparator_late.spice as committed in COMMIT, and build/gds/comparator_late.gds with sha256 HASH." \
    "" "| from | to | coupling capacitance (fF) |" "|---|---|---|" "| a | b | 3.50000 |" "| a | vss | 0.50000 |" "| a | difference | 3.00000 |" "" \
    "<!-- end results -->" "" "Text after." ""] \n]

test results-render-gds-changed {a document with a signoff block fails on a layout changed since the run} -setup {
    set directory [project render_changed]
    write [file join $directory build gds comparator_late.gds] "another layout\n"
} -body {
    ::coirra::results::render [file join $cases results_document.md] $directory
} -returnCodes error -match glob -result {input build/gds/comparator_late.gds has changed since the run in *}

test results-render-open {a block without its end fails} -setup {
    set directory [project render_open]
} -body {
    ::coirra::results::render [file join $cases results_open.md] $directory
} -returnCodes error -match glob -result {*results_open.md: a results block is not closed}

test results-render-unknown {an unknown kind of table fails} -setup {
    set directory [project render_unknown]
} -body {
    ::coirra::results::render [file join $cases results_unknown.md] $directory
} -returnCodes error -match glob -result {*results_unknown.md:1: unknown kind of results 'plot'}

test results-render-nothing {a document without a block fails} -setup {
    set directory [project render_nothing]
} -body {
    ::coirra::results::render [file join $cases devices_good.spice] $directory
} -returnCodes error -match glob -result {*has no results block}

# wiring and coupling of the generated extraction, added up by hand in matching_netlist.tcl
set extracted [file join $cases matching_extracted.spice]

test results-wiring-table {each pair with both figures and its difference in percent of the mean} -body {
    lrange [::coirra::results::wiring_table $extracted {xn,xp sp,sn} "the run"] 0 end-1
} -result {{Written by `tclsh tools/results.tcl` from the extracted netlist of the run.} {} {| nets | wiring capacitance (fF) | difference (% of mean) |} |---|---|---| {| xn, xp | 10.053, 10.081 | 0.284 |} {| sp, sn | 3.446, 3.450 | 0.116 |}}

test results-wiring-not-pair {a group of three nets fails} -body {
    ::coirra::results::wiring_table $extracted {xn,xp,on} "the run"
} -returnCodes error -result {'xn,xp,on' is not a pair of nets}

test results-coupling-table {both couplings of the clock and their difference, in five decimals} -body {
    lrange [::coirra::results::coupling_table $extracted clk {inp inn} "the run"] 2 end-1
} -result {{| from | to | coupling capacitance (fF) |} |---|---|---| {| clk | inp | 0.05862 |} {| clk | inn | 0.05848 |} {| clk | difference | 0.00014 |}}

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

test results-search-table {a search block names the weights and gives the budget of that set} -body {
    set lines [::coirra::results::search_table {--vos-late 55m}]
    list [lindex $lines 0] [lindex $lines 4] [lindex $lines end-1]
} -result [list {Written by `tclsh tools/results.tcl` from `tclsh bin/coirra search --vos-late 55m`. The weights are 268, 144, 76, 40, 21, 11, 6, 3, 2, 1 (a total of 572 units).} \
    {| 1 | 268 | 512 | 28.1600 | 31.4600 | 37 | -5.5400 |} {| margin (LSB) | 0.3350 |}]

test results-search-none {a search block where no set meets the budget fails} -body {
    ::coirra::results::search_table {--vos-late 55m --steps 10}
} -returnCodes error -result {coirra search --vos-late 55m --steps 10 finds no weight set}

test results-search-weights {a search block takes no weights} -body {
    ::coirra::results::search_table {--weights 1,2 --vos-late 55m}
} -returnCodes error -result {unknown option '--weights'}

test results-map-table {a map block has a row for every s, none where no set meets the budget} -body {
    set lines [::coirra::results::map_table {--vos-early 55m --vos-late 55m}]
    list [llength $lines] [lindex $lines 5] [lindex $lines 6] [lindex $lines end-1]
} -result {16 {| 2 | 0.1150 | 572 | 215, 169, 89, 47, 25, 13, 7, 4, 2, 1 |} {| 3 | none |  |  |} {| 11 | none |  |  |}}

test results-map-switch {a map block takes no --switch, since it covers every s} -body {
    ::coirra::results::map_table {--switch 2 --vos-late 55m}
} -returnCodes error -result {unknown option '--switch'}

test results-rule-table {a rule block names the weights and the switch} -body {
    lindex [::coirra::results::rule_table {--vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u}] 0
} -result {Written by `tclsh tools/results.tcl` from `tclsh bin/coirra rule --vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u`. The weights are 256, 128, 64, 32, 16, 16, 8, 4, 2, 1 with the switch at comparison 6.}

test results-rule-none {a rule block where no repeated weight meets the budget fails} -body {
    ::coirra::results::rule_table {--vos-early 55m --vos-late 55m}
} -returnCodes error -result {coirra rule --vos-early 55m --vos-late 55m gives no weight set that meets the budget}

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

# behavioural converter
test results-linearity-table {a linearity block gives the offset cases and the worst figures of coirra linearity} -body {
    set lines [::coirra::results::command_table $root linearity [list --bits 3 --steps 3 --weights 2,1 \
        --analog tests/cases/analog_small.txt]]
    list [lindex $lines 2] [lindex $lines 4] [lindex $lines 8] [lindex $lines end-1]
} -result {{| early offset (V) | late offset (V) | offset (LSB) | DNL max | DNL min | INL max | INL min | missing codes | end codes | gain error (LSB) | codes spanned |} {| 0.0 | 0.0 | 0.0000 | 0.2857 | -0.5714 | 0.5714 | -0.5714 | 0 | 2 | -1.1429 | 6 |} {| dnl_max_lsb | 0.2857 |} {| codes_spanned | 6 |}}

test results-ramp-table {a ramp block gives the figures of coirra ramp} -body {
    set lines [::coirra::results::command_table $root ramp [list --bits 3 --steps 3 --weights 2,1 \
        --analog tests/cases/analog_small.txt --seed 1 --count 8]]
    lrange $lines 2 end-1
} -result {{| figure | value |} |---|---| {| inputs | 8 |} {| offset_correction | 0 |} {| largest_error_lsb | 1 |} {| errors_above_1_lsb | 0 |}}

test results-command-failing {a command block whose command fails gives its message} -body {
    ::coirra::results::command_table [file join $root tests cases results_fake] failing {}
} -returnCodes error -result {coirra failing failed: coirra: no such set}

test results-command-garbled {a command block fails on a line that is neither a figure nor a table row} -body {
    ::coirra::results::command_table [file join $root tests cases results_fake] garbled {}
} -returnCodes error -result {coirra garbled printed a line that cannot be read: 'this line is no figure'}

test results-command-empty {a command block fails where the command prints no figure} -body {
    ::coirra::results::command_table [file join $root tests cases results_fake] empty {}
} -returnCodes error -result {coirra empty printed no figures}

test results-switchmap-table {a switchmap block gives the latest switch, the offset share and the loop's DNL} -body {
    lindex [::coirra::results::switchmap_table {55m 55m}] 4
} -result {| 55m | 55m | 2 | 0.3850 | 0.3850 | 215, 169, 89, 47, 25, 13, 7, 4, 2, 1 |}

test results-switchmap-none {a switchmap block names a box where no switch-over has a set} -body {
    lindex [::coirra::results::switchmap_table {55m 55m,100m}] 5
} -result {| 55m | 100m | none |  |  |  |}

test results-switchmap-arguments {a switchmap block needs both lists} -body {
    ::coirra::results::switchmap_table {55m}
} -returnCodes error -result {a switchmap block takes the early and the late offsets, each a comma-separated list}

file delete -force $scratch
cleanupTests
