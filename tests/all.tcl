package require Tcl 8.6

set directory [file dirname [file normalize [info script]]]
set misses_path ""
set only {}
set usage "usage: tclsh tests/all.tcl ?-directory FOLDER? ?-misses FILE? ?-file NAME ...?"
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    if {$option ni {-directory -misses -file} || [llength $arguments] == 0} {
        puts $usage
        puts "0 passed, 1 failed"
        exit 1
    }
    set arguments [lassign $arguments value]
    if {$option eq "-directory"} {
        set directory [file normalize $value]
    } elseif {$option eq "-file"} {
        lappend only $value
    } else {
        set misses_path $value
    }
}
if {$misses_path eq ""} {
    set misses_path [file join $directory misses]
}

set passed 0
set failed 0
set failed_names {}

# listed misses: name, two or more spaces, reason
set misses [dict create]
if {[catch {open $misses_path r} channel]} {
    puts "cannot read the list of misses $misses_path, counted as one failure"
    incr failed
} else {
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+) {2,}(\S.*)$} [string trimright $line] -> name reason]} {
            puts "$misses_path:$number: cannot read '$line' (a test name, two or more spaces and the reason), counted as one failure"
            incr failed
            continue
        }
        if {[dict exists $misses $name]} {
            puts "$misses_path:$number: $name is listed twice, counted as one failure"
            incr failed
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

set files [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $files] == 0} {
    puts "no test files in $directory"
    puts "0 passed, 1 failed"
    exit 1
}
# -file runs the files named, each of which must exist
if {[llength $only] > 0} {
    set chosen {}
    foreach name $only {
        set path [file join $directory $name]
        if {$path ni $files} {
            puts "no test file $name in $directory"
            puts "0 passed, 1 failed"
            exit 1
        }
        lappend chosen $path
    }
    set files $chosen
}

# Every file runs in a process of its own and reports each test that starts,
# passes or is skipped. A failure is named by the closing line of its report,
# which repeats the name of the test that started last.
set defined {}
foreach file $files {
    set file_name [file tail $file]
    set channel [open |[list [info nameofexecutable] $file -verbose {body start pass skip} 2>@1] r]
    set output [read $channel]
    set crashed [catch {close $channel} message]

    set started ""
    set passed_names {}
    set skipped_names {}
    set file_failures {}
    set totals {}
    set shown {}
    foreach line [split $output \n] {
        if {[regexp {^---- (.+) start$} $line -> name]} {
            set started $name
            lappend defined $name
            continue
        }
        if {[regexp {^\+\+\+\+ (.+) PASSED$} $line -> name]} {
            lappend passed_names $name
            continue
        }
        if {[regexp {^\+\+\+\+ (.+?) SKIPPED: } $line -> name]} {
            lappend skipped_names $name
            lappend defined $name
        } elseif {$started ne "" && $line eq "==== $started FAILED"} {
            lappend file_failures $started
            set started ""
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total ok skip bad]} {
            lappend totals [list $total $ok $skip $bad]
        }
        lappend shown $line
    }
    set text [join $shown \n]
    if {$text ne "" && ![string match *\n $text]} {
        append text \n
    }
    puts -nonewline $text

    if {[llength $totals] != 1} {
        if {[llength $totals] == 0} {
            puts "$file_name: no totals line, counted as one failure"
        } else {
            puts "$file_name: [llength $totals] totals lines, counted as one failure"
        }
        if {$crashed} {
            puts "$file_name: exited with an error: $message"
        }
        incr failed
        continue
    }
    lassign [lindex $totals 0] total ok skip bad
    if {$total == 0} {
        puts "$file_name: no tests, counted as one failure"
        if {$crashed} {
            puts "$file_name: exited with an error: $message"
        }
        incr failed
        continue
    }

    foreach name $passed_names {
        if {[dict exists $misses $name]} {
            puts "$name is listed in $misses_path but passed; remove it from the list (counted as failed)"
            incr ok -1
            incr failed
            lappend failed_names $name
        }
    }
    incr passed $ok

    if {$skip > 0} {
        if {[llength $skipped_names] > 0} {
            puts "$file_name: $skip skipped, counted as failed: [join $skipped_names {, }]"
        } else {
            puts "$file_name: $skip skipped, counted as failed"
        }
        incr failed $skip
        lappend failed_names {*}$skipped_names
    }

    foreach name $file_failures {
        if {[dict exists $misses $name]} {
            puts "listed miss $name failed: [dict get $misses $name]"
        } else {
            incr failed
            lappend failed_names $name
        }
    }
    set unnamed [expr {$bad - [llength $file_failures]}]
    if {$unnamed > 0} {
        puts "$file_name: failures without a name that can be read: $unnamed, counted as failed"
        incr failed $unnamed
    } elseif {$unnamed < 0} {
        puts "$file_name: the totals line gives $bad failed against [llength $file_failures] named, counted as one failure"
        incr failed
    }

    if {$crashed} {
        puts "$file_name: exited with an error after its tests, counted as one failure: $message"
        incr failed
    }
}

# with -file, a miss of a file that did not run is not looked for
foreach name [dict keys $misses] {
    if {[llength $only] == 0 && $name ni $defined} {
        puts "$name is listed in $misses_path but no test file defines it, counted as one failure"
        incr failed
    }
}
if {[llength $failed_names] > 0} {
    puts "failed: [join $failed_names {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
