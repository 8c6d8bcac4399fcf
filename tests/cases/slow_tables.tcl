# tclsh tests/cases/slow_tables.tcl writes the tables of the slow-decision tests that
# tests/cases/README.md names; tests/slow.test and slow_ngspice.tcl source it for its procedures.

namespace eval ::slow_tables {}

# value of a piecewise-linear list {time value ...} at a time
proc ::slow_tables::pwl {points at} {
    set previous_time ""
    set previous_value ""
    foreach {time value} $points {
        if {$at <= $time} {
            if {$previous_time eq ""} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}

# Columns of a two-period run in the form read_table gives, sampled every 0.1 ns to 70.2 ns and
# at every corner of the waveforms. The clock rises at 10 ns and 50 ns and falls at 30 ns and 70 ns
# with 100 ps edges, so that it crosses vdd / 2 at 10.05, 30.05, 50.05 and 70.05 ns. The input
# (inp - inn) is the prior input until 40 ns and the input under test from 40.1 ns. The first
# period leaves outp high, or outn for held -1 (by default the sign of the prior input). In the
# second, outp and outn move from there to the level given for the ready time (a fraction of vdd)
# over 0.2 ns, and from there to their end levels over 0.2 ns more. Ready crosses vdd / 2 at the
# ready time, in ns after 50.05 ns ("" for never), and rises to top x vdd.
proc ::slow_tables::run {args} {
    set options [dict merge {
        vdd 1.2 ready 0.8 top 1.0 outp_ready 0.97 outn_ready 0.02 outp_end 1.0 outn_end 0.0
        prior 10e-3 input 0.25e-3 held ""
    } $args]
    dict with options {}
    if {$held eq ""} {
        set held [expr {$prior > 0 ? 1 : -1}]
    }
    set held_p [expr {$held > 0 ? $vdd : 0.0}]
    set held_n [expr {$held > 0 ? 0.0 : $vdd}]
    set clk [list 0 0 10.0 0 10.1 $vdd 30.0 $vdd 30.1 0 50.0 0 50.1 $vdd 70.0 $vdd 70.1 0 70.2 0]
    set corners [list 10.0 10.1 10.4 10.5 10.55 30.0 30.1 30.2 30.25 40.0 40.1 50.0 50.1 70.0 70.1]
    if {$ready eq ""} {
        set at 51.0
    } else {
        set at [expr {50.05 + $ready}]
    }
    set outp [list 0 0 10.4 0 10.5 $held_p [expr {$at - 0.2}] $held_p $at [expr {$outp_ready * $vdd}] \
        [expr {$at + 0.2}] [expr {$outp_end * $vdd}]]
    set outn [list 0 0 10.4 0 10.5 $held_n [expr {$at - 0.2}] $held_n $at [expr {$outn_ready * $vdd}] \
        [expr {$at + 0.2}] [expr {$outn_end * $vdd}]]
    lappend corners [expr {$at - 0.2}] $at [expr {$at + 0.2}]
    set rdy [list 0 0 10.5 0 10.55 $vdd 30.2 $vdd 30.25 0]
    if {$ready ne ""} {
        # crosses vdd / 2 at the ready time when top is 1
        lappend rdy [expr {$at - 0.05}] 0 [expr {$at + 0.05}] [expr {$top * $vdd}]
        lappend corners [expr {$at - 0.05}] [expr {$at + 0.05}]
    }
    set differential [list 0 $prior 40.0 $prior 40.1 $input]

    set grid {}
    for {set step 0} {$step <= 702} {incr step} {
        lappend grid [expr {$step / 10.0}]
    }
    # rounded, so that a corner on the grid gives one sample
    set times [lsort -real -unique [lmap time [concat $grid $corners] {format %.6f $time}]]
    set columns [dict create time {} v(clk) {} differential {} v(outp) {} v(outn) {} v(rdy) {}]
    foreach time $times {
        dict lappend columns time [expr {$time * 1e-9}]
        foreach name {clk outp outn rdy} {
            dict lappend columns v($name) [pwl [set $name] $time]
        }
        dict lappend columns differential [pwl $differential $time]
    }
    return $columns
}

# a table in the form of ngspice's wrdata with wr_singlescale and wr_vecnames
proc ::slow_tables::write {path columns} {
    set names [dict keys $columns]
    set channel [open $path w]
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    puts $channel $line
    set count [llength [dict get $columns time]]
    for {set row 0} {$row < $count} {incr row} {
        set line ""
        foreach name $names {
            append line [format " %.8e" [lindex [dict get $columns $name] $row]]
        }
        puts $channel $line
    }
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set cases [file dirname [file normalize [info script]]]
    ::slow_tables::write [file join $cases slow_run.dat] [::slow_tables::run]

    # the same run with a value on line 5 garbled
    set channel [open [file join $cases slow_run.dat] r]
    set lines [split [string trim [read $channel] \n] \n]
    close $channel
    set row [lindex $lines 4]
    set lines [lreplace $lines 4 4 [regsub {e-10} $row {e-1O}]]
    set channel [open [file join $cases slow_garbled.dat] w]
    puts $channel [join $lines \n]
    close $channel
}
