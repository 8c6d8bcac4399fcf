# tclsh tests/cases/slow_ngspice.tcl MODE BALANCE ?LINE? -b DECK stands in for ngspice in tests/slow.test.
# For a bisection deck that ::coirra::slow::bisection_deck wrote, it bisects as the deck's loop does
# and writes the table of every run for a comparator whose balance point lies at BALANCE volts. Ready
# comes 0.5 ns after the clock plus 50 ps for every halving of the input's distance from the balance
# point under 1 mV. For the deck of the resting point it prints the balance line. LINE is the text
# that the modes log and stderr_only print.
source [file join [file dirname [file normalize [info script]]] slow_tables.tcl]

set modes {good no_ready between none garbled error log stderr stderr_only wrong_input not_held
    apart reset no_balance}
if {[llength $argv] == 5} {
    lassign $argv mode balance line flag deck
} else {
    lassign $argv mode balance flag deck
    set line ""
}
if {$mode ni $modes} {
    puts "stand-in: unknown mode '$mode'"
    exit 1
}
set channel [open $deck r]
set text [read $channel]
close $channel
regexp -line {^\.include (\S+)$} $text -> header
set channel [open $header r]
regexp -line {^\.param vdd=(\S+)$} [read $channel] -> vdd
close $channel

switch -- $mode {
    error {
        puts "Error: unknown subckt: xdut clk inp inn outp outn rdy vdd vss comparator_late"
        exit 1
    }
    log {
        puts $line
    }
    stderr {
        puts stderr "stand-in: a note on stderr"
    }
    stderr_only {
        puts stderr $line
    }
}

# the resting point, on and op as fractions of vdd
if {[regexp -line {^op$} $text]} {
    switch -- $mode {
        apart {
            lassign {0.0 1.0} on op
        }
        reset {
            lassign {1.0 1.0} on op
        }
        default {
            lassign {0.49 0.49} on op
        }
    }
    if {$mode ne "no_balance"} {
        puts [format "balance on_v %g op_v %g sp_v %g sn_v %g rdy_v %g" \
            [expr {$on * $vdd}] [expr {$op * $vdd}] [expr {0.027 * $vdd}] [expr {0.027 * $vdd}] 6e-06]
    }
    exit 0
}

foreach {name pattern} {
    prior {^vprior prior 0 (\S+)$}
    bottom {^let bottom = (\S+)$}
    top {^let top = (\S+)$}
    count {^while index le (\d+)$}
    table {^\s*wrdata (\S+)_\{\$&index\}\.dat }
} {
    if {![regexp -line $pattern $text -> $name]} {
        puts "stand-in: no $name in $deck"
        exit 1
    }
}

for {set index 1} {$index <= $count} {incr index} {
    if {$index == 1} {
        set input $bottom
    } elseif {$index == 2} {
        set input $top
    } else {
        set input [expr {($bottom + $top) / 2.0}]
    }
    set distance [expr {max(abs($input - $balance), 1e-18)}]
    set ready [expr {0.5 + 0.05 * max(0.0, log(1e-3 / $distance) / log(2.0))}]
    set decision [expr {$input > $balance ? 1 : -1}]
    if {$decision > 0} {
        set levels {outp_ready 0.96 outn_ready 0.03 outp_end 1.0 outn_end 0.0}
    } else {
        set levels {outp_ready 0.04 outn_ready 0.97 outp_end 0.0 outn_end 1.0}
    }
    set written $input
    set held ""
    switch -- $mode {
        none {
            continue
        }
        no_ready {
            set ready ""
        }
        between {
            set levels [list outp_end [expr {0.6 / $vdd}] outn_end [expr {0.6 / $vdd}]]
        }
        wrong_input {
            set written [expr {$input + 2e-9}]
        }
        not_held {
            set held [expr {$prior > 0 ? -1 : 1}]
        }
    }
    set path ${table}_$index.dat
    ::slow_tables::write $path [::slow_tables::run vdd $vdd ready $ready prior $prior input $written \
        held $held {*}$levels]
    if {$mode eq "garbled"} {
        set channel [open $path a]
        puts $channel " 7.1e-08 1.2 0.0 1.2x 0.0 1.2"
        close $channel
    }
    if {$index > 2} {
        if {$decision > 0} {
            set top $input
        } else {
            set bottom $input
        }
    }
}
puts "stand-in: $count runs after $prior"
