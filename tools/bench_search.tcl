set root [file dirname [file dirname [file normalize [info script]]]]
set document [file join $root doc performance.md]
if {[llength $argv] == 1} {
    set document [lindex $argv 0]
} elseif {[llength $argv] > 1} {
    puts stderr "usage: tclsh tools/bench_search.tcl ?DOCUMENT?"
    exit 1
}
set repeats 5

# name, options
set cases {
    {N = 10, M = 11, one comparator at 55 mV} {--vos-late 55m}
    {N = 12, M = 14, Cs = 2048 units, one comparator at 55 mV} {--bits 12 --steps 14 --cs 2048 --vos-late 55m}
    {N = 10, M = 11, both comparators in +-55 mV, switch at 2} {--vos-early 55m --vos-late 55m --switch 2}
    {map, both comparators in +-55 mV} {--vos-early 55m --vos-late 55m --switch all}
    {map, conditions of section 5 of the reference paper} {--vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u --switch all}
}

proc fail {message} {
    puts stderr "bench-search: $message"
    exit 1
}

proc machine {} {
    set model ""
    if {![catch {open /proc/cpuinfo r} channel]} {
        foreach line [split [read $channel] \n] {
            if {[regexp {^model name\s*:\s*(.+)$} $line -> model]} {
                break
            }
        }
        close $channel
    }
    if {$model eq ""} {
        fail "cannot read the processor's model from /proc/cpuinfo"
    }
    set cores [string trim [exec nproc]]
    return "$model, $cores cores, tclsh [info patchlevel]"
}

# the margin of a set, or the steps s at which the map has a set
proc outcome {options output} {
    if {"all" in $options} {
        set lines [split $output \n]
        if {[lindex $lines 0] ne "s\tmargin\ttotal\tweights"} {
            fail "coirra search $options printed no map"
        }
        set steps {}
        foreach line [lrange $lines 1 end] {
            set fields [split $line \t]
            if {[llength $fields] == 4} {
                lappend steps [lindex $fields 0]
            } elseif {[llength $fields] != 2 || [lindex $fields 1] ne "none"} {
                fail "coirra search $options printed the line '$line'"
            }
        }
        if {[llength $steps] == 0} {
            return "no set at any s"
        }
        return "a set at s = [join $steps {, }]"
    }
    if {![regexp -line {^weights\t\S+$} $output] || ![regexp -line {^margin\t(\S+)$} $output -> margin]} {
        fail "coirra search $options printed no weights or no margin"
    }
    return "margin $margin LSB"
}

# the block between its markers, the rest of the document as it is
if {[catch {open $document r} channel]} {
    fail "cannot read $document"
}
set text [read $channel]
close $channel
set start "<!-- bench search -->"
set end "<!-- end bench -->"
set first [string first $start $text]
if {$first < 0} {
    fail "$document has no line '$start'"
}
set last [string first $end $text $first]
if {$last < 0} {
    fail "$document has no line '$end' after '$start'"
}
# one core, where taskset is there to pin it
set pin {}
if {[auto_execok taskset] ne ""} {
    set pin {taskset -c 0}
}

set rows {}
foreach {name options} $cases {
    set times {}
    for {set run 0} {$run < $repeats} {incr run} {
        set start [clock microseconds]
        if {[catch {exec {*}$pin [info nameofexecutable] [file join $root bin coirra] search {*}$options} output]} {
            fail "coirra search $options failed: $output"
        }
        lappend times [expr {([clock microseconds] - $start) / 1e6}]
        set result [outcome $options $output]
    }
    set times [lsort -real $times]
    lappend rows [list $name "`tclsh bin/coirra search $options`" \
        [format %.3f [lindex $times 0]] [format %.3f [lindex $times [expr {$repeats / 2}]]] \
        [format %.3f [lindex $times end]] $result]
}

set lines [list "Written by `make bench-search` (tclsh tools/bench_search.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
    on [machine][expr {$pin eq "" ? "" : ", pinned to one core by `taskset -c 0`"}]. Each command ran $repeats times,\
    and the times are of the whole command, the start of tclsh included." "" \
    "| case | command | least (s) | median (s) | most (s) | result |" \
    "|---|---|---|---|---|---|"]
foreach row $rows {
    lappend lines "| [join $row { | }] |"
}
lappend lines ""

set text "[string range $text 0 [expr {$first + [string length $start]}]][join $lines \n][string range $text $last end]"
set channel [open $document w]
puts -nonewline $channel $text
close $channel
puts "bench-search: $document written"
