package require Tcl 8.6
package provide coirra::decision 0.1

namespace eval ::coirra::decision {
    namespace export read_table deck_periods analyse
    variable bench_signals {clk inp inn outp outn rdy}
}

proc ::coirra::decision::text_of {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a finite number in decimal or exponent form, without nan, inf or hexadecimal
proc ::coirra::decision::is_number {text} {
    expr {[regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
        && [string is double -strict $text]}
}

# Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of values; every row must be complete.
# When names are given, the columns must be time and exactly those signals, each
# as NAME or v(NAME).
proc ::coirra::decision::read_table {path {names {}}} {
    set text [text_of $path "waveform file"]

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "waveform file $path has no data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $header]
    set columns [dict create]
    foreach name $header {
        if {[string is double -strict $name]} {
            error "waveform file $path has no line of column names"
        }
        # without wr_singlescale, wrdata writes a time column before every vector
        if {[dict exists $columns $name]} {
            error "waveform file $path repeats column $name"
        }
        dict set columns $name {}
    }
    if {[lindex $header 0] ne "time"} {
        error "waveform file $path starts with column [lindex $header 0], not time"
    }
    if {[llength $names] > 0} {
        set found [lrange $header 1 end]
        foreach name $names {
            set matches {}
            foreach key [list $name "v($name)"] {
                if {$key in $found} {
                    lappend matches $key
                }
            }
            if {[llength $matches] == 0} {
                error "waveform file $path has no column $name"
            }
            if {[llength $matches] > 1} {
                error "waveform file $path has both $name and v($name)"
            }
            set found [lsearch -all -inline -exact -not $found [lindex $matches 0]]
        }
        if {[llength $found] > 0} {
            error "waveform file $path has more columns than time, [join $names {, }]: [join $found {, }]"
        }
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "waveform file $path, line $row: [llength $values] values for $count columns"
        }
        foreach name $header value $values {
            if {![is_number $value]} {
                error "waveform file $path, line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Number of clock periods that a bench deck drives, from its one .param periods=N.
proc ::coirra::decision::deck_periods {path} {
    set text [text_of $path deck]

    # continuation lines
    regsub -all {\n\+} $text { } text

    set values {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {match name value} [regexp -all -inline {([^\s=]+)\s*=\s*(\{[^\}]*\}|[^\s=]*)} $assignments] {
            if {[string equal -nocase $name periods]} {
                lappend values $value
            }
        }
    }
    if {[llength $values] == 0} {
        error "deck $path states no period count (.param periods)"
    }
    if {[llength $values] > 1} {
        error "deck $path states the period count [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "deck $path: period count '$value' is not a positive whole number"
    }
    return $value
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

# The columns time and names of a waveform, as a dict of lists of equal length,
# with time strictly increasing.
proc ::coirra::decision::signals {columns names} {
    set times [column $columns time]
    set result [dict create times $times]
    foreach name $names {
        set values [column $columns $name]
        if {[llength $values] != [llength $times]} {
            error "column $name has [llength $values] values against [llength $times] times"
        }
        dict set result $name $values
    }
    set sample 0
    set previous ""
    foreach time $times {
        incr sample
        if {$previous ne "" && $time <= $previous} {
            error "time does not increase at sample $sample ([format %.6g $time] s after [format %.6g $previous] s)"
        }
        set previous $time
    }
    return $result
}

# Rising and falling crossings of level by a clock, as {rises falls}.
proc ::coirra::decision::clock_edges {times clock level} {
    set rises {}
    set falls {}
    set previous_time ""
    set previous ""
    foreach time $times value $clock {
        if {$previous ne "" && ($previous < $level) != ($value < $level)} {
            set fraction [expr {($level - $previous) / ($value - $previous)}]
            set crossing [expr {$previous_time + $fraction * ($time - $previous_time)}]
            if {$value >= $level} {
                lappend rises $crossing
            } else {
                lappend falls $crossing
            }
        }
        set previous_time $time
        set previous $value
    }
    return [list $rises $falls]
}

# Judges exactly the given number of clock periods of a comparator run.
# A decision is right when the latched outputs are at full level with the sign of
# inp - inn at the rising clock edge, and ready is high, just before the clock falls.
# Decision time is taken from the rising clock to the rising ready, both at vdd / 2,
# over the periods whose input lies within small_input of zero.
# At the first rising crossing of vdd / 2 by ready in each period, the level of each
# output towards its final one is taken as a fraction of vdd, v / vdd for the output that
# must end high and 1 - v / vdd for the other. outputs_at_ready_vdd is the smallest of
# these. It is empty when ready does not rise in a period, which ready_reasons then name.
proc ::coirra::decision::analyse {columns vdd periods {small_input 1.5e-3}} {
    variable bench_signals
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    if {![string is entier -strict $periods] || $periods <= 0} {
        error "period count '$periods' is not a positive whole number"
    }
    set waveform [signals $columns $bench_signals]
    dict with waveform {}
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]

    lassign [clock_edges $times $clk $half] rises falls

    # complete periods, a rise with its fall
    set edges {}
    foreach rise $rises {
        foreach candidate $falls {
            if {$candidate > $rise} {
                lappend edges $rise $candidate
                break
            }
        }
    }
    set found [expr {[llength $edges] / 2}]
    if {$found != $periods} {
        error "waveform has $found complete clock periods, the deck drives $periods"
    }

    set wrong 0
    set reasons {}
    set slowest ""
    set ready_reasons {}
    set lowest ""
    set lowest_where {}
    set index 0
    foreach {rise fall} $edges {
        incr index
        set input [expr {[value_at $times $inp $rise] - [value_at $times $inn $rise]}]
        set sample [expr {$fall - 0.02 * ($fall - $rise)}]
        set levels [dict create \
            outp [value_at $times $outp $sample] \
            outn [value_at $times $outn $sample] \
            rdy [value_at $times $rdy $sample]]
        if {$input > 0} {
            set highs {outp rdy}
            set lows {outn}
        } elseif {$input < 0} {
            set highs {outn rdy}
            set lows {outp}
        } else {
            error "input is zero at the clock edge at [format %.4g $rise] s"
        }
        set misses {}
        foreach name $highs {
            set level [dict get $levels $name]
            if {$level < $high} {
                lappend misses [format "%s %.3f V under %.3f V (0.9 vdd)" $name $level $high]
            }
        }
        foreach name $lows {
            set level [dict get $levels $name]
            if {$level > $low} {
                lappend misses [format "%s %.3f V over %.3f V (0.1 vdd)" $name $level $low]
            }
        }
        set period [format "period %d (clock rise at %.3f ns, input %+.3f mV)" \
            $index [expr {$rise * 1e9}] [expr {$input * 1e3}]]
        if {[llength $misses] > 0} {
            incr wrong
            lappend reasons "$period: [join $misses {, }]"
        }

        # outputs at the first rising ready
        set ready_time [rising $times $rdy $half $rise $fall]
        if {$ready_time eq ""} {
            lappend ready_reasons [format "%s: rdy does not rise through %.3f V (vdd / 2) before the clock falls" \
                $period $half]
        } else {
            foreach name [list [lindex $highs 0] [lindex $lows 0]] {
                set fraction [expr {[value_at $times [set $name] $ready_time] / $vdd}]
                if {$name in $lows} {
                    set fraction [expr {1.0 - $fraction}]
                }
                if {$lowest eq "" || $fraction < $lowest} {
                    set lowest $fraction
                    set lowest_where [list $index $name]
                }
            }
        }
        if {abs($input) <= $small_input} {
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
    if {$slowest eq ""} {
        error "no period with an input within [format %g $small_input] V"
    }
    if {[llength $ready_reasons] > 0} {
        set lowest ""
        set lowest_where {}
    }
    return [dict create periods $periods wrong_decisions $wrong reasons $reasons \
        decision_ns [expr {$slowest * 1e9}] \
        outputs_at_ready_vdd $lowest outputs_at_ready_where $lowest_where \
        ready_reasons $ready_reasons]
}
