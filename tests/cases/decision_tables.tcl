# tclsh tests/cases/decision_tables.tcl writes the tables that tests/cases/README.md names
set cases [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $cases]]
set work [file join $root build cases decision]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# the bench's sequence: input in volts, ready delay in ns after the clock starts to rise
set periods {
    {10e-3 0.40} {-1e-3 0.75} {1e-3 0.60} {1e-3 0.65}
    {-10e-3 0.45} {-1e-3 0.80} {-1e-3 0.70} {1e-3 0.55}
}
set vdd 1.2
set vcm 0.6

proc points {list} {
    set text ""
    foreach {time value} $list {
        append text [format "\n+ %.4fn %.6g" $time $value]
    }
    return $text
}

# The outputs start to switch lag ns after ready starts to rise, take ramp ns and hold
# through the reset phase. Ready rises in 50 ps and falls 0.2 ns after the clock, also in
# 50 ps. A ready delay of "" leaves ready low for the whole period.
proc deck {periods stop singlescale {lag -0.1} {ramp 0.05}} {
    global vdd vcm
    set inputs {}
    set outp [list 0 0]
    set outn [list 0 $vdd]
    set ready [list 0 0]
    set index 0
    foreach period $periods {
        lassign $period input delay
        set start [expr {40.0 * $index}]
        set clock [expr {$start + 10.0}]
        if {$index > 0} {
            lappend inputs [expr {$start + 0.1}] $input
        } else {
            lappend inputs 0 $input
        }
        lappend inputs [expr {$start + 40.0}] $input
        if {$delay eq ""} {
            set switch [expr {$clock + 0.6 + $lag}]
        } else {
            set switch [expr {$clock + $delay + $lag}]
        }
        if {$input > 0} {
            set p $vdd
            set n 0
        } else {
            set p 0
            set n $vdd
        }
        lappend outp $switch [lindex $outp end] [expr {$switch + $ramp}] $p
        lappend outn $switch [lindex $outn end] [expr {$switch + $ramp}] $n
        if {$delay ne ""} {
            set rise [expr {$clock + $delay}]
            set fall [expr {$clock + 20.0 + 0.2}]
            lappend ready $rise 0 [expr {$rise + 0.05}] $vdd $fall $vdd [expr {$fall + 0.05}] 0
        }
        incr index
    }
    set count [llength $periods]
    set text "ideal comparator for the decision tables\n"
    append text ".options reltol=1e-4 num_threads=1\n"
    append text "vclk clk 0 pulse(0 $vdd 10n 100p 100p 19.9n 40n $count)\n"
    append text "vdiff d 0 pwl([points $inputs])\n"
    append text "einp inp 0 value={$vcm + v(d)/2}\n"
    append text "einn inn 0 value={$vcm - v(d)/2}\n"
    append text "voutp outp 0 pwl([points $outp])\n"
    append text "voutn outn 0 pwl([points $outn])\n"
    append text "vrdy rdy 0 pwl([points $ready])\n"
    append text ".control\n"
    if {$singlescale} {
        append text "set wr_singlescale\n"
    }
    append text "set wr_vecnames\n"
    append text "tran 5n ${stop}n\n"
    append text "wrdata table.dat v(clk) v(inp) v(inn) v(outp) v(outn) v(rdy)\n"
    append text ".endc\n.end\n"
    return $text
}

proc run {name sequence stop singlescale args} {
    global work cases pdk_root
    set channel [open [file join $work $name.sp] w]
    puts -nonewline $channel [deck $sequence $stop $singlescale {*}$args]
    close $channel
    file delete -force [file join $work table.dat]
    exec env PDK_ROOT=$pdk_root PDK=ihp-sg13g2 ngspice -b $name.sp > [file join $work $name.log] 2>@1
    file copy -force [file join $work table.dat] [file join $cases $name.dat]
}

file mkdir $work
file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $work
cd $work
run decision_ideal $periods 330 1
run decision_no_singlescale $periods 330 0
run decision_cut $periods 90 1

# outputs that start with ready and take 0.3 ns, as the first drawing of the late comparator
run decision_late_outputs $periods 330 1 0.0 0.3

# ready stays low in period 6
run decision_no_ready [lreplace $periods 5 5 {-1e-3 ""}] 330 1

# the cut table with its rows written twice, so that time runs back
set channel [open [file join $cases decision_cut.dat] r]
set lines [split [string trim [read $channel] \n] \n]
close $channel
set channel [open [file join $cases decision_appended.dat] w]
puts $channel [join [concat $lines [lrange $lines 1 end]] \n]
close $channel
