package require Tcl 8.6
package provide coirra::ngspice 0.1

namespace eval ::coirra::ngspice {
    namespace export failures run number line_values
    # Any of these in a log voids the run, wherever it stands in the line, because
    # ngspice can write a complete table and exit 0 after an aborted analysis.
    variable patterns {
        {\merrors?\M}
        {\mfatal\M}
        {\maborted\M}
        {\minterrupted\M}
        {timestep too small}
        {not parsed}
    }
    variable output
    variable finished {}
}

# lines of a log that void the run
proc ::coirra::ngspice::failures {text} {
    variable patterns
    set found {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# a number as ngspice prints it, without unit letters
proc ::coirra::ngspice::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# The figures of the one line of a log that starts with word, in the order of keys.
proc ::coirra::ngspice::line_values {text word keys} {
    set lines [regexp -all -inline -line "^$word\\M.*\$" $text]
    if {[llength $lines] == 0} {
        error "no $word line in the log"
    }
    if {[llength $lines] > 1} {
        error "more than one $word line in the log"
    }
    set line [string trim [lindex $lines 0]]
    set words [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {[llength $words] != 2 * [llength $keys]} {
        error "garbled $word line '$line'"
    }
    set values [dict create]
    foreach key $keys {name value} $words {
        if {$name ne $key || ![number $value]} {
            error "garbled $word line '$line'"
        }
        dict set values $key $value
    }
    return $values
}

proc ::coirra::ngspice::start {command work name} {
    variable output
    set here [pwd]
    cd $work
    try {
        set channel [open |[list {*}$command -b $name.sp 2>@1] r]
    } finally {
        cd $here
    }
    chan configure $channel -blocking 0
    set output($name) ""
    chan event $channel readable [list [namespace current]::collect $channel $name]
}

proc ::coirra::ngspice::collect {channel name} {
    variable output
    variable finished
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    chan configure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set status "killed by [lindex $code 2]"
        } else {
            set status $message
        }
    }
    lappend finished [list $name $status]
}

# Runs command -b NAME.sp in work for every name, at most jobs at once, and
# returns each log's text. Each log, stderr included, is kept as NAME.log.
proc ::coirra::ngspice::run {command work names jobs} {
    variable output
    variable finished
    array unset output
    set finished {}
    set queue $names
    set active 0
    set logs [dict create]
    set failures [dict create]
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $jobs && [llength $queue] > 0 && [dict size $failures] == 0} {
            set queue [lassign $queue name]
            if {[catch {start $command $work $name} message]} {
                dict set failures $name "ngspice did not start: $message"
                break
            }
            incr active
        }
        if {$active == 0} {
            break
        }
        vwait [namespace current]::finished
        foreach entry $finished {
            lassign $entry name status
            incr active -1
            set log [file join $work $name.log]
            set channel [open $log w]
            puts -nonewline $channel $output($name)
            close $channel
            set lines [failures $output($name)]
            if {$status ne "ok"} {
                dict set failures $name "ngspice failed ($status), see $log"
            } elseif {[llength $lines] > 0} {
                dict set failures $name "ngspice reported '[lindex $lines 0]', see $log"
            }
            dict set logs $name $output($name)
        }
        set finished {}
    }
    if {[dict size $failures] > 0} {
        set messages {}
        foreach name $names {
            if {[dict exists $failures $name]} {
                lappend messages "$name: [dict get $failures $name]"
            }
        }
        error [join $messages \n]
    }
    return $logs
}
