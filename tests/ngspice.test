package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::ngspice

# lines that void a run
foreach {name line} {
    timestep {doAnalyses: TRAN:  Timestep too small; time = 1.21433e-09, timestep = 1.25e-22: trouble with node "xdut.xn"}
    aborted {tran simulation(s) aborted}
    interrupted {Simulation interrupted due to error!}
    fatal {Fatal error: no memory}
    stdin {stdin: Error: unknown command}
    mif {MIF-ERROR - unable to find definition of model}
    parsed {Circuit not parsed.}
} {
    test ngspice-line-$name "'$line' voids a run" -body {
        ::coirra::ngspice::failures "Circuit: x\n\n  $line  \nNo. of Data Rows : 623\n"
    } -result [list $line]
}

test ngspice-error-forms {error in any case and place of a line voids a run} -body {
    ::coirra::ngspice::failures "Error: unknown subckt\nERROR: fatal\nthe analysis stopped on an error\n2 errors\n"
} -result {{Error: unknown subckt} {ERROR: fatal} {the analysis stopped on an error} {2 errors}}

test ngspice-good-lines {what ngspice prints in a good run voids nothing} -body {
    ::coirra::ngspice::failures [join {
        "Note: No compatibility mode selected!"
        "Circuit: comparator slow decision, bisection after +10 mv"
        "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"
        "Using SPARSE 1.3 as Direct Linear Solver"
        "Note: Starting dynamic gmin stepping"
        "Note: Dynamic gmin stepping completed"
        "Initial Transient Solution"
        "xdut.vss__label7xt17               3.29349e-09"
        " Reference value :  1.94560e-09"
        "No. of Data Rows : 623"
        "outp_end            =  1.079986e+00"
        "Note: Simulation executed from .control section "
        "errorless_node                     0.5"
    } \n]
} -result {}

test ngspice-number {numbers as ngspice prints them pass, others fail} -body {
    list [lmap text {1.2 -2.4259E-06 .5 7 1e-05 +3.0} {::coirra::ngspice::number $text}] \
        [lmap text {nan inf 1e-05m 1.2.3 "" 5u} {::coirra::ngspice::number $text}]
} -result {{1 1 1 1 1 1} {0 0 0 0 0 0}}

# the runner, with a shell line as ngspice
proc fake {script} {
    set path [file join [exec mktemp -d] ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    return $path
}

test ngspice-run-logs {every deck runs in the work folder and its log, stderr included, is kept} -setup {
    set work [exec mktemp -d]
    set command [fake {echo "ran $2 in $(basename $(pwd))"; echo "note on stderr" >&2}]
} -body {
    set logs [::coirra::ngspice::run $command $work {a b c} 2]
    set channel [open [file join $work b.log] r]
    set kept [read $channel]
    close $channel
    list [lsort [dict keys $logs]] [string map [list [file tail $work] WORK] [string trim [dict get $logs a]]] \
        [expr {$kept eq [dict get $logs b]}]
} -cleanup {
    file delete -force $work [file dirname $command]
} -result {{a b c} {ran a.sp in WORK
note on stderr} 1}

test ngspice-run-stops {after a failure no further deck starts, and the failures come in the order of the names} -setup {
    set work [exec mktemp -d]
    set command [fake {echo "$2" >> ../started; exit 3}]
    file mkdir [file join $work inner]
} -body {
    catch {::coirra::ngspice::run $command [file join $work inner] {a b c d} 2} message
    set channel [open [file join $work started] r]
    set started [lsort [split [string trim [read $channel]] \n]]
    close $channel
    list $started [regsub -all { see \S+} $message {}]
} -cleanup {
    file delete -force $work [file dirname $command]
} -result {{a.sp b.sp} {a: ngspice failed (exit 3),
b: ngspice failed (exit 3),}}

cleanupTests
