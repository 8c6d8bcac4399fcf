package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set cases [file join $root tests cases runner]

# exit code, last line and every line of all.tcl on one sample folder
proc run_all {folder args} {
    set command [list [info nameofexecutable] $::runner -directory [file join $::cases $folder] {*}$args]
    set channel [open |[list {*}$command 2>@1] r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code -1
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        }
    }
    set lines [split [string trimright $output \n] \n]
    return [list $code [lindex $lines end] $lines]
}

proc has_line {lines pattern} {
    return [expr {[lsearch -glob $lines $pattern] >= 0}]
}

test runner-passing {passing tests give the totals line and exit 0} -body {
    lrange [run_all passing] 0 1
} -result {0 {2 passed, 0 failed}}

test runner-other-misses {a misses file given by -misses is read instead of the folder's} -body {
    lassign [run_all miss_passing -misses [file join $cases passing misses]] code last lines
    list $code $last [has_line $lines "sample-fixed is listed*"]
} -result {0 {2 passed, 0 failed} 0}

test runner-no-misses-file {a misses file that does not exist is a failure} -body {
    lassign [run_all passing -misses [file join $cases no_such_misses]] code last lines
    list $code $last [has_line $lines "cannot read the list of misses *no_such_misses, counted as one failure"]
} -result {1 {2 passed, 1 failed} 1}

test runner-failing {a failing test counts and is named} -body {
    lassign [run_all failing] code last lines
    list $code $last [has_line $lines "failed: sample-wrong"]
} -result {1 {1 passed, 1 failed} 1}

test runner-skipped {a skipped test counts as a failure} -body {
    lassign [run_all skipped] code last lines
    list $code $last [has_line $lines "sample.test: 1 skipped, counted as failed: sample-skipped"]
} -result {1 {1 passed, 1 failed} 1}

test runner-miss-failing {listed misses that fail are named with their reasons and do not fail} -body {
    lassign [run_all miss_failing] code last lines
    list $code $last [has_line $lines "listed miss sample-wrong failed: the sum is taken as 3"] \
        [has_line $lines "listed miss sample-error failed: the body raises an error"]
} -result {0 {1 passed, 0 failed} 1 1}

test runner-miss-passing {a listed miss that passes is a failure} -body {
    lassign [run_all miss_passing] code last lines
    list $code $last [has_line $lines "sample-fixed is listed in *miss_passing/misses but passed; remove it from the list (counted as failed)"]
} -result {1 {1 passed, 1 failed} 1}

test runner-miss-unknown {a listed miss that no file defines is a failure} -body {
    lassign [run_all miss_unknown] code last lines
    list $code $last [has_line $lines "sample-gone is listed in * but no test file defines it, counted as one failure"]
} -result {1 {1 passed, 1 failed} 1}

test runner-misses-garbled {one space before the reason, or no reason, is a failure} -body {
    lassign [run_all misses_garbled] code last lines
    list $code $last \
        [has_line $lines "*misses:1: cannot read 'sample-wrong one space only' (a test name, two or more spaces and the reason), counted as one failure"] \
        [has_line $lines "*misses:2: cannot read 'sample-one' (a test name, two or more spaces and the reason), counted as one failure"]
} -result {1 {1 passed, 3 failed} 1 1}

test runner-no-totals {a file without a totals line is a failure} -body {
    lassign [run_all no_totals] code last lines
    list $code $last [has_line $lines "sample.test: no totals line, counted as one failure"]
} -result {1 {0 passed, 1 failed} 1}

test runner-two-totals {a file with two totals lines is a failure} -body {
    lassign [run_all two_totals] code last lines
    list $code $last [has_line $lines "sample.test: 2 totals lines, counted as one failure"]
} -result {1 {0 passed, 1 failed} 1}

test runner-crash-before {a file that stops on an error before its totals is a failure} -body {
    lassign [run_all crash_before] code last lines
    list $code $last [has_line $lines "sample.test: no totals line, counted as one failure"] \
        [has_line $lines "sample.test: exited with an error: *"]
} -result {1 {0 passed, 1 failed} 1 1}

test runner-crash-after {a file that exits non-zero after its totals is a failure} -body {
    lassign [run_all crash_after] code last lines
    list $code $last [has_line $lines "sample.test: exited with an error after its tests, counted as one failure: *"]
} -result {1 {1 passed, 1 failed} 1}

test runner-unnamed {failures without a name that can be read count} -body {
    lassign [run_all unnamed] code last lines
    list $code $last [has_line $lines "sample.test: failures without a name that can be read: 1, counted as failed"]
} -result {1 {1 passed, 1 failed} 1}

test runner-names-over-totals {more named failures than the totals line gives is a failure} -body {
    lassign [run_all names_over_totals] code last lines
    list $code $last [has_line $lines "sample.test: the totals line gives 0 failed against 1 named, counted as one failure"]
} -result {1 {0 passed, 2 failed} 1}

test runner-no-tests {a file that loads tcltest and defines no test is a failure} -body {
    lassign [run_all no_tests] code last lines
    list $code $last [has_line $lines "sample.test: no tests, counted as one failure"]
} -result {1 {0 passed, 1 failed} 1}

test runner-no-tests-beside {a file without tests fails beside a file whose tests pass} -body {
    lassign [run_all no_tests_beside] code last lines
    list $code $last [has_line $lines "sample.test: no tests, counted as one failure"]
} -result {1 {2 passed, 1 failed} 1}

test runner-filtered {a file whose tests are all filtered out is a failure} -body {
    lassign [run_all filtered] code last lines
    list $code $last [has_line $lines "sample.test: 2 skipped, counted as failed"]
} -result {1 {0 passed, 2 failed} 1}

test runner-empty {a folder without test files is a failure} -body {
    lassign [run_all empty] code last lines
    list $code $last [has_line $lines "no test files in *empty"]
} -result {1 {0 passed, 1 failed} 1}

test runner-unknown-option {an unknown option is refused} -body {
    lassign [run_all passing -match sample-one] code last lines
    list $code $last [lindex $lines 0]
} -result {1 {0 passed, 1 failed} {usage: tclsh tests/all.tcl ?-directory FOLDER? ?-misses FILE? ?-file NAME ...?}}

test runner-file {-file runs only the file named, and a miss of another file is not looked for} -body {
    lassign [run_all two_files -file good.test] code last lines
    list $code $last [has_line $lines "*bad-listed*"]
} -result {0 {1 passed, 0 failed} 0}

test runner-file-failing {-file on a failing file fails} -body {
    lassign [run_all two_files -file bad.test] code last lines
    list $code $last [has_line $lines "listed miss bad-listed failed: *"]
} -result {1 {0 passed, 1 failed} 1}

test runner-file-both {-file twice runs both files} -body {
    lrange [run_all two_files -file good.test -file bad.test] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-file-missing {-file of a file that does not exist fails} -body {
    lassign [run_all two_files -file none.test] code last lines
    list $code $last [has_line $lines "no test file none.test in *two_files"]
} -result {1 {0 passed, 1 failed} 1}

test runner-last-line {the last line of the suite is the totals line alone} -body {
    set pattern {^[0-9]+ passed, [0-9]+ failed$}
    set bad {}
    foreach folder [glob -tails -directory $cases -type d *] {
        lassign [run_all $folder] code last
        if {![regexp $pattern $last]} {
            lappend bad $folder
        }
    }
    set bad
} -result {}

cleanupTests
