set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools bench.tcl]

set options {--weights 268,144,76,40,21,11,6,3,2,1 --vos-late 55m}
set repeats 5
set opening "<!-- bench linearity -->"
set closing "<!-- end bench -->"

# the worst figures printed by one offset case
proc outcome {output} {
    set lines [split $output \n]
    if {[lindex $lines 0] ne [join {vos_early vos_late offset_lsb dnl_max dnl_min inl_max inl_min missing ends gain_error spanned} \t]} {
        error "coirra linearity printed no table of cases"
    }
    if {[llength [split [lindex $lines 1] \t]] != 11} {
        error "coirra linearity printed no case"
    }
    set figures [dict create]
    foreach line [lrange $lines 2 end] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "coirra linearity printed the line '$line'"
        }
        dict set figures $name $value
    }
    foreach name {dnl_max_lsb dnl_min_lsb inl_max_lsb inl_min_lsb missing_codes} {
        if {![dict exists $figures $name]} {
            error "coirra linearity printed no $name"
        }
    }
    dict with figures {}
    return "DNL $dnl_max_lsb to $dnl_min_lsb LSB, INL $inl_max_lsb to $inl_min_lsb LSB, $missing_codes missing codes"
}

# least, median and most of an odd count of times
proc summary {times} {
    if {[llength $times] % 2 != 1} {
        error "[llength $times] times have no single median"
    }
    set times [lsort -real $times]
    list [lindex $times 0] [lindex $times [expr {[llength $times] / 2}]] [lindex $times end]
}

proc main {document} {
    global root options repeats

    lassign [prepare $document] text machine pin
    set times {}
    for {set run 0} {$run < $repeats} {incr run} {
        lassign [timed $pin linearity $options] seconds output
        lappend times $seconds
        set result [outcome $output]
    }
    lassign [summary $times] least median most

    set lines [list "Written by `make bench-linearity` (tclsh tools/bench_linearity.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        on $machine[expr {$pin eq "" ? ", not pinned to a core because taskset is not on PATH" : ", pinned to one core by `taskset -c 0`"}].\
        The command ran $repeats times, and the times are of the whole command, the start of tclsh included." "" \
        "| case | command | least (s) | median (s) | most (s) | result |" \
        "|---|---|---|---|---|---|" \
        "| N = 10, M = 11, weights of the search at 55 mV, late comparator at 55 mV | `tclsh bin/coirra linearity $options` |\
        [format %.3f $least] | [format %.3f $median] | [format %.3f $most] | $result |"]
    set text [replace_block $text $lines $document]
    write_document $document $text bench-linearity
}

command_line bench-linearity [info script]
