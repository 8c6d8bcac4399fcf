package require Tcl 8.6
package provide coirra::decision 0.1

namespace eval ::coirra::decision {
    namespace export read_table analyse
}

# Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of values; every row must be complete.
proc ::coirra::decision::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "waveform file $path, line $row: [llength $values] values for $count columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "waveform file $path, line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# time at which a rising crossing of level happens first in (start, stop), or "" if none
proc ::coirra::decision::rising {times values level start stop} {
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$time > $stop} {
            break
        }
        if {$previous_time ne "" && $time > $start
                && $previous_value < $level && $value >= $level} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            return [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return ""
}

proc ::coirra::decision::value_at {times values at} {
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq ""} {
                return $value
            }
            set fraction [expr {($at - $previous_time) / ($time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "no sample at [format %.3g $at] s"
}

proc ::coirra::decision::column {columns name} {
    foreach key [list $name "v($name)"] {
        if {[dict exists $columns $key]} {
            return [dict get $columns $key]
        }
    }
    error "waveform has no column $name"
}

# Judges every clock period of a comparator run.
# A decision is right when the latched outputs are at full level with the sign of
# inp - inn at the rising clock edge, and ready is high, just before the clock falls.
# Decision time is taken from the rising clock to the rising ready, both at vdd / 2,
# over the periods whose input lies within small_input of zero.
proc ::coirra::decision::analyse {columns vdd {small_input 1.5e-3}} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    set times [column $columns time]
    set clk [column $columns clk]
    set inp [column $columns inp]
    set inn [column $columns inn]
    set outp [column $columns outp]
    set outn [column $columns outn]
    set rdy [column $columns rdy]
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]

    # clock edges
    set rises {}
    set falls {}
    set previous_time ""
    set previous ""
    foreach time $times value $clk {
        if {$previous ne "" && ($previous < $half) != ($value < $half)} {
            set fraction [expr {($half - $previous) / ($value - $previous)}]
            set crossing [expr {$previous_time + $fraction * ($time - $previous_time)}]
            if {$value >= $half} {
                lappend rises $crossing
            } else {
                lappend falls $crossing
            }
        }
        set previous_time $time
        set previous $value
    }

    set periods 0
    set wrong 0
    set slowest ""
    foreach rise $rises {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            continue
        }
        incr periods
        set input [expr {[value_at $times $inp $rise] - [value_at $times $inn $rise]}]
        set sample [expr {$fall - 0.02 * ($fall - $rise)}]
        set p [value_at $times $outp $sample]
        set n [value_at $times $outn $sample]
        set ready [value_at $times $rdy $sample]
        if {$input > 0} {
            set right [expr {$p >= $high && $n <= $low}]
        } elseif {$input < 0} {
            set right [expr {$n >= $high && $p <= $low}]
        } else {
            error "input is zero at the clock edge at [format %.4g $rise] s"
        }
        if {!$right || $ready < $high} {
            incr wrong
        }
        if {abs($input) <= $small_input} {
            set ready_time [rising $times $rdy $half $rise $fall]
            if {$ready_time eq ""} {
                set delay [expr {$fall - $rise}]
            } else {
                set delay [expr {$ready_time - $rise}]
            }
            if {$slowest eq "" || $delay > $slowest} {
                set slowest $delay
            }
        }
    }
    if {$periods == 0} {
        error "no complete clock period in the waveform"
    }
    if {$slowest eq ""} {
        error "no period with an input within [format %g $small_input] V"
    }
    return [dict create periods $periods wrong_decisions $wrong decision_ns [expr {$slowest * 1e9}]]
}
