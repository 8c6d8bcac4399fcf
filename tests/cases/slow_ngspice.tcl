# tclsh tests/cases/slow_ngspice.tcl MODE BALANCE -b DECK stands in for ngspice in tests/slow.test.
# It writes the table of a comparator whose balance point lies at BALANCE volts, for a deck that
# ::coirra::slow::deck wrote, and ready comes 0.5 ns after the clock plus 50 ps for every halving
# of the input's distance from the balance point under 1 mV.
source [file join [file dirname [file normalize [info script]]] slow_tables.tcl]

lassign $argv mode balance flag deck
if {$mode ni {good no_ready between none garbled error warning}} {
    puts "stand-in: unknown mode '$mode'"
    exit 1
}
set channel [open $deck r]
set text [read $channel]
close $channel
if {![regexp {pwl\(0 (\S+) 40n \S+ 40.1n (\S+)\)} $text -> prior input]} {
    puts "stand-in: no input in $deck"
    exit 1
}
if {![regexp -line {^wrdata (\S+) } $text -> table]} {
    puts "stand-in: no wrdata line in $deck"
    exit 1
}
regexp -line {^\.include (\S+)$} $text -> header
set channel [open $header r]
regexp -line {^\.param vdd=(\S+)$} [read $channel] -> vdd
close $channel

# modes that write no table
switch -- $mode {
    error {
        puts "Error: unknown subckt: xdut clk inp inn outp outn rdy vdd vss comparator_late"
        exit 1
    }
    warning {
        puts "Error: no such vector v(rdy)"
        exit 0
    }
    none {
        exit 0
    }
}

set distance [expr {max(abs($input - $balance), 1e-18)}]
set ready [expr {0.5 + 0.05 * max(0.0, log(1e-3 / $distance) / log(2.0))}]
if {$input > $balance} {
    set levels {outp_ready 0.96 outn_ready 0.03 outp_end 1.0 outn_end 0.0}
} else {
    set levels {outp_ready 0.04 outn_ready 0.97 outp_end 0.0 outn_end 1.0}
}
# good, no_ready, between and garbled write a table
switch -- $mode {
    no_ready {
        set ready ""
    }
    between {
        set levels [list outp_end [expr {0.6 / $vdd}] outn_end [expr {0.6 / $vdd}]]
    }
}
set columns [::slow_tables::run vdd $vdd ready $ready {*}$levels]
::slow_tables::write $table $columns
if {$mode eq "garbled"} {
    set channel [open $table a]
    puts $channel " 7.1e-08 1.2 1.2x 0.0 1.2"
    close $channel
}
puts "stand-in: input $input after $prior, table $table"
