package require Tcl 8.6

set directory [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $files] == 0} {
    puts "no test files in $directory"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set skipped 0
foreach file $files {
    set name [file tail $file]
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    set output [read $channel]
    set crashed [catch {close $channel} message]
    puts -nonewline $output

    # each file ends with the totals line of tcltest's cleanupTests
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skip bad]} {
        puts "$name: no totals line, counted as one failure"
        incr failed
        continue
    }
    incr passed $ok
    incr skipped $skip
    incr failed $bad
    if {$crashed && $bad == 0} {
        puts "$name: exited with an error after its tests: $message"
        incr failed
    }
}

if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
