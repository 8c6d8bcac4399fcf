package require Tcl 8.6
package require coirra::decision
package require coirra::ngspice
package provide coirra::slow 0.1

namespace eval ::coirra::slow {
    namespace export measure bisect summary missing_options bisection_deck balance_deck balance replay run run_name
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
# both at vdd / 2. The input (differential, inp - inn) and the decision that the
# outputs hold are those at the second rising clock.
proc ::coirra::slow::measure {columns vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    set waveform [::coirra::decision::signals $columns {clk outp outn rdy differential}]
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
    set input [::coirra::decision::value_at $times $differential $rise]
    set outp_rise [::coirra::decision::value_at $times $outp $rise]
    set outn_rise [::coirra::decision::value_at $times $outn $rise]
    set held [expr {$outp_rise > $outn_rise ? 1 : -1}]
    return [dict create decision $decision held $held input $input \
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

proc ::coirra::slow::deck_head {title header netlist options} {
    foreach path [list $header $netlist] {
        if {[regexp {\s} $path]} {
            error "path '$path' holds white space, which a deck line cannot carry"
        }
    }
    set text "$title\n.include $header\n.include $netlist\n"
    if {[llength $options] > 0} {
        append text ".options [join $options]\n"
    }
    return $text
}

# Deck of one bisection in one ngspice process. Each run has two clock periods, the
# prior input in the first and the input under test in the second, and writes its
# table as NAME_INDEX.dat. The loop takes the decision just before the second fall of
# the clock, where measure takes the final levels.
proc ::coirra::slow::bisection_deck {header netlist options name prior low high steps} {
    foreach {what value} [list prior $prior low $low high $high] {
        if {![string is double -strict $value]} {
            error "$what input '$value' is not a number"
        }
    }
    if {![string is entier -strict $steps] || $steps <= 0} {
        error "step count '$steps' is not a positive whole number"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "table name '$name' is not a lower-case word"
    }
    set text [deck_head "comparator slow decision, bisection after [millivolts $prior]" \
        $header $netlist $options]
    append text [format {
* first evaluation from 0.5 ns, reset from 3 ns, second evaluation from 5.5 ns to 11.5 ns
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0 5.5n 0 5.6n {vdd} 11.5n {vdd} 11.6n 0)

* the prior input, then from 4.3 ns the input under test, which the loop sets on vstep
vprior prior 0 %.17g
vstep step 0 0
vgate gate 0 pwl(0 0 4.3n 0 4.4n 1)
bdiff d 0 v=v(prior)*(1-v(gate))+v(step)*v(gate)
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
save v(clk) v(inp) v(inn) v(outp) v(outn) v(rdy)
let bottom = %.17g
let top = %.17g
let index = 1
while index le %d
  if index eq 1
    let input = bottom
  else
    if index eq 2
      let input = top
    else
      let input = (bottom + top) / 2
    end
  end
  alter vstep dc = input
  tran 20p 11.7n
  let differential = v(inp) - v(inn)
  wrdata %s_{$&index}.dat v(clk) differential v(outp) v(outn) v(rdy)
  meas tran outp_end find v(outp) at=11.43n
  meas tran outn_end find v(outn) at=11.43n
  if index gt 2
    if outp_end gt outn_end
      let top = input
    else
      let bottom = input
    end
  end
  destroy $curplot
  let index = index + 1
end
.endc

.end
} $prior $low $high [expr {$steps + 2}] $name]
    return $text
}

# Deck of the latch's resting point, an operating point with clk high and both inputs at vcm.
proc ::coirra::slow::balance_deck {header netlist options} {
    set text [deck_head "comparator_late resting point with clk high and equal inputs" \
        $header $netlist $options]
    append text {
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}

xdut clk inp inn outp outn rdy vdd vss comparator_late

* the load of a sequencer input on each output
cloadp outp 0 5f
cloadn outn 0 5f
cloadr rdy 0 5f

.control
op
let latch_on = v(xdut.on)
let latch_op = v(xdut.op)
let buffer_sp = v(xdut.sp)
let buffer_sn = v(xdut.sn)
let ready = v(rdy)
echo "balance on_v $&latch_on op_v $&latch_op sp_v $&buffer_sp sn_v $&buffer_sn rdy_v $&ready"
.endc

.end
}
    return $text
}

# The resting point from the balance line of a log, with rdy as a fraction of vdd.
# on and op must lie within 0.01 vdd of each other and between 0.1 vdd and 0.9 vdd,
# or the operating point is not the balanced latch.
proc ::coirra::slow::balance {text vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    set result [::coirra::ngspice::line_values $text balance {on_v op_v sp_v sn_v rdy_v}]
    dict with result {}
    if {abs($on_v - $op_v) > 0.01 * $vdd} {
        error [format "on %.4f V and op %.4f V lie more than 0.01 vdd apart, so the operating point\
            is not the latch's resting point" $on_v $op_v]
    }
    foreach node {on op} value [list $on_v $op_v] {
        if {$value < 0.1 * $vdd || $value > 0.9 * $vdd} {
            error [format "%s at %.4f V lies outside 0.1 vdd to 0.9 vdd, so the operating point\
                is not the latch's resting point" $node $value]
        }
    }
    dict set result ready [expr {$rdy_v / $vdd}]
    return $result
}

# The result of run index of a bisection that ngspice has made, from its table, as
# bisect's run command. The table must hold the input that bisect asks for, and the
# outputs must hold the prior's decision when the second evaluation starts.
proc ::coirra::slow::replay {directory name vdd prior input index} {
    set table [file join $directory ${name}_$index.dat]
    set result [measure [::coirra::decision::read_table $table {clk differential outp outn rdy}] $vdd]
    if {abs([dict get $result input] - $input) > 1e-9} {
        error [format "the table holds an input of %+.10e V where the bisection takes %+.10e V" \
            [dict get $result input] $input]
    }
    if {[dict get $result held] != ($prior > 0 ? 1 : -1)} {
        error "the outputs do not hold the decision of the prior input when the second evaluation starts"
    }
    return $result
}

# Runs a bisection for every prior and the resting point in directory, all at once,
# and returns each bisection by name, the summary of their runs and the resting point.
# priors holds a table name and a prior input for each bisection.
proc ::coirra::slow::run {ngspice directory header netlist vdd priors low high steps} {
    set channel [open $header r]
    set options [missing_options [read $channel]]
    close $channel

    set names {}
    foreach {name prior} $priors {
        foreach path [glob -nocomplain -directory $directory ${name}_*.dat] {
            file delete $path
        }
        set channel [open [file join $directory $name.sp] w]
        puts -nonewline $channel [bisection_deck $header $netlist $options $name $prior $low $high $steps]
        close $channel
        lappend names $name
    }
    set channel [open [file join $directory balance.sp] w]
    puts -nonewline $channel [balance_deck $header $netlist $options]
    close $channel
    lappend names balance

    set logs [::coirra::ngspice::run $ngspice $directory $names [llength $names]]

    set bisections [dict create]
    set runs {}
    foreach {name prior} $priors {
        set result [bisect [list [namespace current]::replay $directory $name $vdd] $prior $low $high $steps]
        dict set bisections $name [dict merge $result [dict create prior $prior]]
        lappend runs {*}[dict get $result runs]
    }
    if {[catch {balance [dict get $logs balance] $vdd} resting]} {
        error "balance: $resting, see [file join $directory balance.log]"
    }
    return [dict create bisections $bisections summary [summary $runs] balance $resting]
}
