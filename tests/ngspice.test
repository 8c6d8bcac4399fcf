package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::ngspice
package require coirra::config
package require coirra::slow

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2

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

# real logs of the kit, one step of both bisections and the resting point at every corner
proc corner_header {path corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* [dict get $corner name] vcm=0.48"]
    foreach {file section default} {cornerMOSlv.lib process tt cornerRES.lib res typ cornerCAP.lib cap typ} {
        set prefix [dict get {process mos res res cap cap} $section]
        set value [expr {[dict exists $corner $section] ? [dict get $corner $section] : $default}]
        lappend lines ".lib [file join $models $file] ${prefix}_$value"
    }
    lappend lines ".option seed=1 reltol=1e-4 num_threads=1" ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" ".param vcm=0.48"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test ngspice-real-logs {logs of the kit at every corner of the specification void nothing} -setup {
    set work [exec mktemp -d]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
} -body {
    set seen {}
    foreach corner [::coirra::config::corners [file join $root signoff sar_adc.limits.toml]] {
        set header [file join $work [dict get $corner name].spice]
        corner_header $header $corner
        ::coirra::slow::run ngspice $work $header [file join $root cells comparator_late.spice] \
            [dict get $corner vdd] {bisect_pos 10e-3 bisect_neg -10e-3} -1e-3 1e-3 1
        foreach name {bisect_pos bisect_neg balance} {
            set channel [open [file join $work $name.log] r]
            set log [read $channel]
            close $channel
            regexp -line {^Doing analysis at TEMP = (\S+)} $log -> temperature
            lappend seen [dict get $corner name] $name [format %g $temperature] [::coirra::ngspice::failures $log]
        }
    }
    set seen
} -cleanup {
    file delete -force $work
} -result {tt bisect_pos 27 {} tt bisect_neg 27 {} tt balance 27 {} ss bisect_pos 125 {} ss bisect_neg 125 {} ss balance 125 {} ff bisect_pos -40 {} ff bisect_neg -40 {} ff balance -40 {}}

cleanupTests
