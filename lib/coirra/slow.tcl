package require Tcl 8.6
package require coirra::decision
package provide coirra::slow 0.1

namespace eval ::coirra::slow {
    namespace export measure bisect summary missing_options deck simulate run_name
}

proc ::coirra::slow::millivolts {value} {
    format "%+g mV" [expr {$value * 1e3}]
}

# Names a run by its prior decision, its place in the bisection and its input.
proc ::coirra::slow::run_name {prior index input} {
    format "run %d after %s (input %+.10e V)" $index [millivolts $prior] $input
}

# Level of both outputs at the rising ready of the second evaluation of a two-period run.
# Each output's level is taken towards the level it holds just before the clock falls,
# as a fraction of vdd: v / vdd for the output that ends high and 1 - v / vdd for the
# one that ends low. The decision time runs from the rising clock to the rising ready,
# both at vdd / 2.
proc ::coirra::slow::measure {columns vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    set waveform [::coirra::decision::signals $columns {clk outp outn rdy}]
    dict with waveform {}
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]

    lassign [::coirra::decision::clock_edges $times $clk $half] rises falls
    if {[llength $rises] != 2} {
        error "waveform has [llength $rises] rising clock edges, the run drives 2"
    }
    set rise [lindex $rises 1]
    set fall ""
    foreach candidate $falls {
        if {$candidate > $rise} {
            set fall $candidate
            break
        }
    }
    if {$fall eq ""} {
        error [format "the clock does not fall after its second rise at %.3f ns" [expr {$rise * 1e9}]]
    }

    # final levels, as the decision bench samples them
    set end [expr {$fall - 0.02 * ($fall - $rise)}]
    set outp_end [::coirra::decision::value_at $times $outp $end]
    set outn_end [::coirra::decision::value_at $times $outn $end]
    if {$outp_end > $high && $outn_end < $low} {
        set decision 1
    } elseif {$outn_end > $high && $outp_end < $low} {
        set decision -1
    } else {
        error [format "outputs end between levels: outp %.3f V and outn %.3f V at %.3f ns,\
            just before the clock falls (full levels are over %.3f V and under %.3f V)" \
            $outp_end $outn_end [expr {$end * 1e9}] $high $low]
    }

    set ready [::coirra::decision::rising $times $rdy $half $rise $fall]
    if {$ready eq ""} {
        set highest ""
        foreach time $times value $rdy {
            if {$time >= $rise && $time <= $fall && ($highest eq "" || $value > $highest)} {
                set highest $value
            }
        }
        if {$highest eq ""} {
            set highest [::coirra::decision::value_at $times $rdy $rise]
        }
        error [format "rdy does not rise through %.3f V (vdd / 2) in the second evaluation\
            from %.3f ns to %.3f ns, where its highest level is %.3f V" \
            $half [expr {$rise * 1e9}] [expr {$fall * 1e9}] $highest]
    }
    set outp_ready [::coirra::decision::value_at $times $outp $ready]
    set outn_ready [::coirra::decision::value_at $times $outn $ready]
    if {$decision > 0} {
        set outp_level [expr {$outp_ready / $vdd}]
        set outn_level [expr {1.0 - $outn_ready / $vdd}]
    } else {
        set outp_level [expr {1.0 - $outp_ready / $vdd}]
        set outn_level [expr {$outn_ready / $vdd}]
    }
    return [dict create decision $decision \
        outp_level $outp_level outn_level $outn_level level [expr {min($outp_level, $outn_level)}] \
        decision_ns [expr {($ready - $rise) * 1e9}] rise_ns [expr {$rise * 1e9}] \
        ready_ns [expr {$ready * 1e9}]]
}

# Bisects the input of the second period between low and high for a number of steps.
# run is a command prefix, called with the prior input, the input and the run's index,
# that returns a dict holding decision (1 for outp high, -1 for outn high). Both ends
# run first and must decide apart, so that the balance point lies between them.
proc ::coirra::slow::bisect {run prior low high steps} {
    foreach {name value} [list prior $prior low $low high $high] {
        if {![string is double -strict $value]} {
            error "$name input '$value' is not a number"
        }
    }
    if {$low >= $high} {
        error "bracket from [millivolts $low] to [millivolts $high] is empty"
    }
    if {![string is entier -strict $steps] || $steps <= 0} {
        error "step count '$steps' is not a positive whole number"
    }
    set bottom $low
    set top $high
    set runs {}
    set index 0
    set inputs [list $low $high]
    while {[llength $runs] < $steps + 2} {
        incr index
        if {$index <= 2} {
            set input [lindex $inputs [expr {$index - 1}]]
        } else {
            set input [expr {($bottom + $top) / 2.0}]
        }
        if {[catch {{*}$run $prior $input $index} result]} {
            error "[run_name $prior $index $input]: $result"
        }
        if {![dict exists $result decision] || [dict get $result decision] ni {1 -1}} {
            error "[run_name $prior $index $input]: no decision in the run's result '$result'"
        }
        set decision [dict get $result decision]
        lappend runs [dict merge $result [dict create prior $prior input $input index $index]]
        if {$index == 1 && $decision > 0} {
            error "balance point is not within [millivolts $low] to [millivolts $high]\
                after [millivolts $prior]: [millivolts $low] decides outp high"
        }
        if {$index == 2 && $decision < 0} {
            error "balance point is not within [millivolts $low] to [millivolts $high]\
                after [millivolts $prior]: [millivolts $high] decides outn high"
        }
        if {$index > 2} {
            if {$decision > 0} {
                set top $input
            } else {
                set bottom $input
            }
        }
    }
    return [dict create runs $runs low $bottom high $top]
}

# The least output level at ready and the slowest decision over every run, with the
# runs that give them; of equal runs the first counts.
proc ::coirra::slow::summary {runs} {
    if {[llength $runs] == 0} {
        error "no runs to judge"
    }
    set lowest ""
    set slowest ""
    foreach run $runs {
        if {$lowest eq "" || [dict get $run level] < [dict get $lowest level]} {
            set lowest $run
        }
        if {$slowest eq "" || [dict get $run decision_ns] > [dict get $slowest decision_ns]} {
            set slowest $run
        }
    }
    return [dict create outputs_at_ready [dict get $lowest level] \
        decision_ns [dict get $slowest decision_ns] lowest $lowest slowest $slowest]
}

# The options of a simulation header that differ from reltol=1e-4 and num_threads=1,
# in the form a deck states them.
proc ::coirra::slow::missing_options {header} {
    regsub -all {\n\+} $header { } header
    set found [dict create]
    foreach line [split $header \n] {
        if {![regexp -nocase {^\s*\.options?\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {match name value} [regexp -all -inline {([^\s=]+)\s*=\s*([^\s=]*)} $assignments] {
            dict set found [string tolower $name] $value
        }
    }
    set missing {}
    foreach {name value} {reltol 1e-4 num_threads 1} {
        if {![dict exists $found $name]} {
            lappend missing $name=$value
            continue
        }
        set given [dict get $found $name]
        if {![string is double -strict $given] || $given != $value} {
            lappend missing $name=$value
        }
    }
    return $missing
}

# Deck of one run: two clock periods, the prior input in the first and the input
# under test in the second, simulated until just after the second clock falls.
proc ::coirra::slow::deck {header netlist options prior input table} {
    foreach path [list $header $netlist $table] {
        if {[regexp {\s} $path]} {
            error "path '$path' holds white space, which a deck line cannot carry"
        }
    }
    set text "comparator slow decision run\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    if {[llength $options] > 0} {
        append text ".options [join $options]\n"
    }
    append text [format {
.param tper=40n
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 10n 100p 100p {tper/2-100p} {tper} 2)
vdiff d 0 pwl(0 %.17g 40n %.17g 40.1n %.17g)
einp inp 0 value={vcm + v(d)/2}
einn inn 0 value={vcm - v(d)/2}

xdut clk inp inn outp outn rdy vdd vss comparator_late

* the load of a sequencer input on each output
cloadp outp 0 5f
cloadn outn 0 5f
cloadr rdy 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 20p 70.2n
wrdata %s v(clk) v(outp) v(outn) v(rdy)
.endc

.end
} $prior $prior $input $table]
    return $text
}

# Writes the deck of one run in directory, runs ngspice on it there and measures its table.
# ngspice is the command prefix that runs a deck in batch mode.
proc ::coirra::slow::simulate {ngspice directory header netlist options vdd prior input index} {
    set name [format "run_%s_%02d" [expr {$prior >= 0 ? "pos" : "neg"}] $index]
    set deck_path [file join $directory $name.sp]
    set table [file join $directory $name.dat]
    set log [file join $directory $name.log]
    file delete -force $table
    set channel [open $deck_path w]
    puts -nonewline $channel [deck $header $netlist $options $prior $input $table]
    close $channel

    set here [pwd]
    cd $directory
    set failed [catch {exec {*}$ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    set errors {}
    if {[file readable $log]} {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp -nocase {^\s*error\M} $line]} {
                lappend errors [string trim $line]
            }
        }
        close $channel
    }
    if {$failed} {
        set seen [expr {[llength $errors] > 0 ? [lindex $errors 0] : [string trim $message]}]
        error "ngspice failed on $deck_path: $seen"
    }
    if {[llength $errors] > 0} {
        error "ngspice reported an error on $deck_path: [lindex $errors 0]"
    }
    if {![file exists $table]} {
        error "ngspice wrote no waveform file $table (see $log)"
    }
    measure [::coirra::decision::read_table $table] $vdd
}
