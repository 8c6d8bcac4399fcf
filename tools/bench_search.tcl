set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools bench.tcl]

# name, options
set cases {
    {N = 10, M = 11, one comparator at 55 mV} {--vos-late 55m}
    {N = 12, M = 14, Cs = 2048 units, one comparator at 55 mV} {--bits 12 --steps 14 --cs 2048 --vos-late 55m}
    {N = 10, M = 11, both comparators in +-55 mV, switch at 2} {--vos-early 55m --vos-late 55m --switch 2}
    {map, both comparators in +-55 mV} {--vos-early 55m --vos-late 55m --switch all}
    {map, conditions of section 5 of the reference paper} {--vos-early 8m:8m --vos-late -7m:-7m --noise-early 333.3333u --noise-late 66.6667u --switch all}
}
set repeats 5
set opening "<!-- bench search -->"
set closing "<!-- end bench -->"

# the margin of a set, or the steps s at which the map has a set
proc outcome {options output} {
    if {"all" in $options} {
        set lines [split $output \n]
        if {[lindex $lines 0] ne "s\tmargin\ttotal\tweights"} {
            error "coirra search $options printed no map"
        }
        set steps {}
        foreach line [lrange $lines 1 end] {
            set fields [split $line \t]
            if {[llength $fields] == 4} {
                lappend steps [lindex $fields 0]
            } elseif {[llength $fields] != 2 || [lindex $fields 1] ne "none"} {
                error "coirra search $options printed the line '$line'"
            }
        }
        if {[llength $steps] == 0} {
            return "no set at any s"
        }
        return "a set at s = [join $steps {, }]"
    }
    if {![regexp -line {^weights\t\S+$} $output] || ![regexp -line {^margin\t(\S+)$} $output -> margin]} {
        error "coirra search $options printed no weights or no margin"
    }
    return "margin $margin LSB"
}

proc main {document} {
    global root cases repeats

    lassign [prepare $document] text machine pin
    set rows {}
    foreach {name options} $cases {
        set times {}
        for {set run 0} {$run < $repeats} {incr run} {
            lassign [timed $pin search $options] seconds output
            lappend times $seconds
            set result [outcome $options $output]
        }
        set times [lsort -real $times]
        lappend rows [list $name "`tclsh bin/coirra search $options`" \
            [format %.3f [lindex $times 0]] [format %.3f [lindex $times [expr {$repeats / 2}]]] \
            [format %.3f [lindex $times end]] $result]
    }

    set lines [list "Written by `make bench-search` (tclsh tools/bench_search.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        on $machine[expr {$pin eq "" ? "" : ", pinned to one core by `taskset -c 0`"}]. Each command ran $repeats times,\
        and the times are of the whole command, the start of tclsh included." "" \
        "| case | command | least (s) | median (s) | most (s) | result |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    set text [replace_block $text $lines $document]
    write_document $document $text bench-search
}

command_line bench-search [info script]
