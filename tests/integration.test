package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
package require coirra::config
if {[catch {package require coirra::integration} message]} {
    puts "coirra::integration: $message"
}

set tool [file join $root tools integration.tcl]
set limits [file join $root signoff sar_adc.limits.toml]
set work [file join $root build integration]
set scratch [file join $root build integration_test]
file delete -force $scratch
file mkdir $scratch
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run_tool {args} {
    set status [catch {exec tclsh $::tool {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# a stand-in for ngspice, first on PATH, that runs a shell line
proc with_ngspice {script body} {
    set folder [file join $::scratch fake]
    file mkdir $folder
    spill [file join $folder ngspice] "#!/bin/sh\n$script\n"
    file attributes [file join $folder ngspice] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
    }
}

if {[catch {exec tclsh $tool} output]} {
    puts "integration tool failed: $output"
    set output ""
}
set lines [split [string trimright $output \n] \n]
set header [lindex $lines 0]
set rows {}
foreach line [lrange $lines 1 end] {
    lappend rows [split $line \t]
}
set corners [::coirra::config::corners $limits]

proc row_of {corner vcm} {
    foreach row $::rows {
        if {[lindex $row 0] eq $corner && [lindex $row 1] eq $vcm} {
            return $row
        }
    }
    error "no row $corner $vcm"
}

test integration-rows {one row for each corner and common mode} -body {
    list $header [llength $rows]
} -result [list [join {corner vcm_v vdd_v temp_c window_ps gm_integral_ff gm_over_id noise_uv end_common_v} \t] 6]

test integration-table-file {the printed table is the table in build/integration} -body {
    string equal [slurp [file join $work integration.tsv]] $output\n
} -result 1

# The corner, supply and temperature of a row come from the log of its run,
# so a deck written for the wrong corner shows here.
test integration-corners {every row has the supply and temperature of its corner} -body {
    set bad {}
    set seen {}
    foreach corner $corners {
        foreach vcm {0.48 0.72} {
            set matches {}
            foreach row $rows {
                if {[lindex $row 0] eq [dict get $corner name] && [lindex $row 1] == $vcm} {
                    lappend matches $row
                }
            }
            if {[llength $matches] != 1} {
                lappend bad "[dict get $corner name] $vcm: [llength $matches] rows"
                continue
            }
            lassign [lindex $matches 0] name common vdd temp
            if {abs($vdd - [dict get $corner vdd]) > 0.5e-3} {
                lappend bad "$name $vcm: vdd $vdd"
            }
            if {abs($temp - [dict get $corner temp]) > 0.01} {
                lappend bad "$name $vcm: temp $temp"
            }
            lappend seen $name/$vcm
        }
    }
    list [llength $seen] $bad
} -result {6 {}}

test integration-decks {each deck loads the model section of its corner's process} -body {
    set bad {}
    foreach corner $corners {
        foreach vcm {0.48 0.72} {
            set name [dict get $corner name]_$vcm
            set text [slurp [file join $work $name.sp]]
            set sections [lmap {line section} [regexp -all -inline -line {^\.lib\s+cornerMOSlv\.lib\s+(\S+)\s*$} $text] {set section}]
            if {$sections ne [list mos_[dict get $corner process]]} {
                lappend bad "$name: $sections"
            }
            if {![regexp -line {^\.options reltol=1e-4} $text]} {
                lappend bad "$name: no reltol=1e-4"
            }
            if {[regexp -line {^\.include .*benches} $text]} {
                lappend bad "$name: includes a bench"
            }
        }
    }
    set bad
} -result {}

test integration-deck-alone {a deck copied to an empty folder runs by itself} -body {
    set folder [file join $scratch alone]
    file mkdir $folder
    file copy -force [file join $work ss_0.72.sp] [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set log [exec sh -c "cd '$folder' && ngspice -b ss_0.72.sp" 2>@1]
    set result [::coirra::integration::read_log $log]
    list [dict get $result corner] [dict get $result temp_c] [dict get $result vdd_v] \
        [expr {abs(1e15 * [dict get $result gm_integral_s] - [lindex [row_of ss 0.72] 5]) < 0.1}]
} -result {ss 125.000000 1.08 1}

# Hand calculation at ss, 0.72 V: vn = sqrt(4 k T / G) with T = 398.15 K.
# For G = 240 fF this is sqrt(2.199e-20 / 2.40e-13) = 303 uV.
test integration-noise-hand {the noise follows 4kT over the integral at ss, 0.72 V} -body {
    lassign [row_of ss 0.72] corner vcm vdd temp window integral ratio noise
    set kelvin [expr {$temp + 273.15}]
    set hand [expr {1e6 * sqrt(4 * 1.380649e-23 * $kelvin / ($integral * 1e-15))}]
    list [expr {abs($noise / $hand - 1) < 0.01}] [expr {$noise > 200 && $noise < 400}]
} -result {1 1}

test integration-window {each window lasts 50 ps to 1 ns and gm over Id lies between 3 and 30} -body {
    set bad {}
    foreach row $rows {
        lassign $row corner vcm vdd temp window integral ratio
        if {!($window > 50 && $window < 1000) || !($ratio > 3 && $ratio < 30)} {
            lappend bad $corner/$vcm
        }
    }
    list [llength $rows] $bad
} -result {6 {}}

# Most of G is gathered early (a window cut to half its length keeps about 0.8
# of G at ss, 0.72 V), so the end of the window is checked on its own: on and
# op must average vdd / 2 there.
test integration-window-end {every window ends with on and op at vdd / 2} -body {
    set bad {}
    foreach row $rows {
        lassign $row corner vcm vdd temp window integral ratio noise end
        if {abs($end / $vdd - 0.5) > 0.01} {
            lappend bad "$corner/$vcm $end"
        }
    }
    list [llength $rows] $bad
} -result {6 {}}

# Hand estimate of G at ss, 1.08 V, 125 C, vcm 0.72 V, from two operating
# points of the cell's own devices, G_hand = (gm/Id) x (Cx x vdd + Con x vdd / 2).
#
# gm/Id, integration phase: with clk high the tail sits near 0.2 V, so the pair
# has 0.51 V of gate drive against a threshold near 0.36 V at ss and 125 C. The
# weak-inversion bound 1 / (n kT/q) is 22 /V (n = 1.3, kT/q = 34.3 mV) and the
# square law gives 2 / 0.15 V = 13 /V; moderate inversion and velocity
# saturation at l = 0.26 um put it below both, at about 9 /V. The drains are
# held at 3/4 vdd (0.81 V), 0.6 V above the tail and well past the saturation
# voltage of about 0.2 V.
#
# Cx and Con, reset: each terminal on the node adds its intrinsic, overlap and
# junction capacitance. Cx holds six input drains of two 2 um fingers sharing
# one drain, about 1.9 fF of overlap and fringe and 0.7 fF of junction each
# (15.6 fF), the source of xm3 (2 um, 1.8 fF) and the drain of xm9 (1 um,
# 1.2 fF), so about 19 fF. Con holds the drains of xm3, xm5 and xm7 (1.8, 1.8 and
# 1.2 fF), the gates of xm4 and xm6 (2 um, about 2.5 and 2.1 fF) and those of the
# buffer xm11 and xm12 (about 1 fF each), so about 11 fF.
#
# Q = 19 fF x 1.08 V + 11 fF x 0.54 V = 26.5 fC and G_hand = 9 x 26.5 fC, about
# 240 fF. The measured G must lie within 0.7 to 1.4 of G_hand, so a G of twice or
# half the true one fails.

proc cell_devices {path} {
    set text [slurp $path]
    regsub -all {\n\+} $text " " text
    set devices {}
    set inside 0
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {set inside 1; continue}
            .ends {set inside 0; continue}
        }
        if {$inside && [string match x* [lindex $words 0]]} {
            lappend devices $words
        }
    }
    return $devices
}

proc hand_run {name text} {
    set folder [file join $::scratch hand]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    spill [file join $folder $name.sp] $text
    set log [exec sh -c "cd '$folder' && ngspice -b $name.sp" 2>@1]
    set values {}
    foreach {line key value} [regexp -all -inline -line {^(\S+) = (\S+)$} $log] {
        dict set values $key $value
    }
    return $values
}

proc hand_estimate {process vdd temp vcm} {
    set netlist [file join $::root cells comparator_late.spice]
    set devices [cell_devices $netlist]
    set models ".lib cornerMOSlv.lib mos_$process\n.temp $temp\n.options reltol=1e-4 num_threads=1\n"

    # integration phase: pair and tail alone, drains held
    set hold [expr {0.75 * $vdd}]
    set lines {}
    set probe ""
    foreach device $devices {
        lassign $device name drain gate source bulk model
        if {$gate in {inp inn} || ($gate eq "clk" && $drain eq "tail")} {
            lappend lines [join $device " "]
            if {$gate eq "inp" && $probe eq ""} {
                set probe "@n.$name.n$model"
            }
        }
    }
    set deck "gm over id of the input pair, integration phase\n$models"
    append deck "vvss vss 0 0\nvclk clk 0 $vdd\nvinp inp 0 $vcm\nvinn inn 0 $vcm\n"
    append deck "vxn xn 0 $hold\nvxp xp 0 $hold\n[join $lines \n]\n"
    append deck ".control\nop\nprint $probe\[gm\]\nprint $probe\[ids\]\n.endc\n.end\n"
    set values [hand_run integration $deck]
    set ratio [expr {[dict get $values $probe\[gm\]] / [dict get $values $probe\[ids\]]}]

    # reset: terminal capacitances of every device on xn and on
    set capacitances {d {cdd cgdol cjd} g {cgg cgsol cgdol} s {css cgsol cjs}}
    set prints {}
    set terms {xn {} on {}}
    foreach device $devices {
        lassign $device name drain gate source bulk model
        foreach terminal {d g s} node [list $drain $gate $source] {
            if {$node in {xn on}} {
                foreach quantity [dict get $capacitances $terminal] {
                    set vector "@n.xdut.$name.n$model\[$quantity\]"
                    lappend prints "print $vector"
                    dict lappend terms $node $vector
                }
            }
        }
    }
    set deck "terminal capacitances of the late comparator in reset\n$models"
    append deck ".include $netlist\nvvdd vdd 0 $vdd\nvvss vss 0 0\nvclk clk 0 0\n"
    append deck "vinp inp 0 $vcm\nvinn inn 0 $vcm\n"
    append deck "xdut clk inp inn outp outn rdy vdd vss comparator_late\n"
    append deck ".control\nop\n[join $prints \n]\n.endc\n.end\n"
    set values [hand_run reset $deck]
    foreach node {xn on} {
        set sum($node) 0.0
        foreach vector [dict get $terms $node] {
            set sum($node) [expr {$sum($node) + [dict get $values $vector]}]
        }
    }
    set charge [expr {$sum(xn) * $vdd + $sum(on) * $vdd / 2}]
    return [dict create gm_over_id $ratio cx_ff [expr {1e15 * $sum(xn)}] \
        con_ff [expr {1e15 * $sum(on)}] q_fc [expr {1e15 * $charge}] \
        g_ff [expr {1e15 * $ratio * $charge}]]
}

if {[catch {hand_estimate ss 1.08 125 0.72} hand]} {
    puts "hand estimate failed: $hand"
    set hand {gm_over_id 0 cx_ff 0 con_ff 0 q_fc 0 g_ff 0}
}

test integration-hand-parts {the parts of the hand estimate have the magnitudes worked out above} -body {
    dict with hand {}
    list [expr {$gm_over_id > 6 && $gm_over_id < 12}] [expr {$cx_ff > 13 && $cx_ff < 27}] \
        [expr {$con_ff > 7 && $con_ff < 16}] [expr {$g_ff > 170 && $g_ff < 340}]
} -result {1 1 1 1}

test integration-hand-gain {G at ss, 1.08 V, 125 C, 0.72 V lies within 0.7 to 1.4 of the hand estimate} -body {
    set ratio [expr {[lindex [row_of ss 0.72] 5] / [dict get $hand g_ff]}]
    expr {$ratio >= 0.7 && $ratio <= 1.4 ? "within" : "ratio $ratio"}
} -result within

test integration-no-kit {the tool fails without the kit's models} -body {
    set status [catch {exec env PDK_ROOT=/nokit tclsh $tool -work [file join $scratch nokit] 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    list $status $message
} -result {1 {integration: no ngspice start-up file of ihp-sg13g2 at /nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit}}

test integration-no-limits {a missing limits file fails with its name} -body {
    run_tool -limits [file join $scratch missing.toml] -work [file join $scratch missing]
} -result [list 1 "integration: no configuration file [file join $scratch missing.toml]"]

test integration-no-corner {a limits file without a corner fails} -body {
    run_tool -limits [file join $cases integration_no_corner.toml] -work [file join $scratch empty]
} -result [list 1 "integration: [file join $cases integration_no_corner.toml] defines no \[\[corner\]\]"]

test integration-bad-jobs {a job count below one fails} -body {
    list [run_tool -jobs 0] [lindex [run_tool -jobs x] 0]
} -result {{1 {integration: -jobs takes a count of 1 or more, not '0'}} 1}

test integration-unknown-option {an unknown option fails} -body {
    lindex [run_tool -corner tt] 1
} -result {integration: unknown option -corner (options: -limits, -work, -jobs)}

test integration-run-fails {a run whose ngspice exits non-zero fails the tool} -body {
    set folder [file join $scratch failed]
    with_ngspice {echo "ERROR: fatal error in ngspice, exit(1)"; exit 1} {
        lassign [run_tool -work $folder] status message
    }
    list $status [lindex [split $message \n] 0] [llength [split $message \n]]
} -result [list 1 "integration: tt_0.48: ngspice failed (exit 1), see [file join $scratch failed tt_0.48.log]" 2]

test integration-jobs-one {one job at a time runs every deck} -body {
    set folder [file join $scratch one]
    with_ngspice "cat '[file join $cases integration_good.txt]'" {
        lassign [run_tool -jobs 1 -work $folder] status table
    }
    list $status [llength [split $table \n]] [lsort [glob -tails -directory $folder *.log]]
} -result {0 7 {ff_0.48.log ff_0.72.log ss_0.48.log ss_0.72.log tt_0.48.log tt_0.72.log}}

test integration-no-ngspice {a missing ngspice fails the tool} -body {
    set folder [file join $scratch empty_path]
    file mkdir $folder
    set status [catch {exec env PATH=$folder [info nameofexecutable] $tool -work $folder 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    list $status $message
} -result {1 {integration: tt_0.48: ngspice did not start: couldn't execute "ngspice": no such file or directory}}

test integration-run-no-result {an aborted run, whose log stops before its result line, fails the tool} -body {
    set folder [file join $scratch noresult]
    with_ngspice "cat '[file join $cases integration_no_result.txt]'" {
        lassign [run_tool -work $folder] status message
    }
    list $status [lindex [split $message \n] 0]
} -result [list 1 "integration: tt_0.48: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 1.21433e-09, timestep = 1.25e-22: trouble with node \"xdut.xn\"', see [file join $scratch noresult tt_0.48.log]"]

test integration-run-garbled {a run whose measurements failed fails the tool} -body {
    set folder [file join $scratch garbled]
    with_ngspice "cat '[file join $cases integration_garbled.txt]'" {
        lassign [run_tool -work $folder] status message
    }
    list $status [lindex [split $message \n] 0]
} -result [list 1 "integration: tt_0.48: ngspice reported 'Error: measure  t_end  when(WHEN) : out of interval', see [file join $scratch garbled tt_0.48.log]"]

test integration-run-result-only {a clean log without its result line fails the tool} -body {
    set folder [file join $scratch resultless]
    set log [file join $scratch resultless.txt]
    spill $log [regsub -line {^result .*$} [slurp [file join $cases integration_good.txt]] ""]
    with_ngspice "cat '$log'" {
        run_tool -work $folder
    }
} -result [list 1 "integration: tt_0.48: no result line in the log, see [file join $scratch resultless tt_0.48.log]"]

test integration-run-wrong-decision {a run that decides outn high for inp above inn fails the tool} -body {
    set folder [file join $scratch wrong]
    set log [file join $scratch wrong.txt]
    spill $log [string map {"decision outp_v 1.07998 outn_v 1.22941E-06" "decision outp_v 1.22941E-06 outn_v 1.07998"} \
        [slurp [file join $cases integration_good.txt]]]
    with_ngspice "cat '$log'" {
        run_tool -work $folder
    }
} -result [list 1 "integration: tt_0.48: the comparator did not decide outp high for inp 0.5 mV above inn: outp 0.000 V and outn 1.080 V at 5.9 ns (full levels are over 0.972 V and under 0.108 V), see [file join $scratch wrong tt_0.48.log]"]

# ngspice's stderr belongs in the log
test integration-run-stderr-kept {a note that ngspice writes on stderr lands in its log and fails nothing} -body {
    set folder [file join $scratch stderr]
    with_ngspice "echo 'stand-in: a note on stderr' >&2; cat '[file join $cases integration_good.txt]'" {
        lassign [run_tool -jobs 1 -work $folder] status table
    }
    list $status [llength [split $table \n]] \
        [regexp -line {^stand-in: a note on stderr$} [slurp [file join $folder ss_0.72.log]]]
} -result {0 7 1}

test integration-run-stderr-error {an error that ngspice writes only on stderr fails the tool} -body {
    set folder [file join $scratch stderr_error]
    with_ngspice "echo 'Error: no such vector v(outp)' >&2; cat '[file join $cases integration_good.txt]'" {
        lassign [run_tool -work $folder] status message
    }
    list $status [lindex [split $message \n] 0]
} -result [list 1 "integration: tt_0.48: ngspice reported 'Error: no such vector v(outp)', see [file join $scratch stderr_error tt_0.48.log]"]

# lines that void a run whose log is complete and whose exit code is 0
foreach {name line} {
    timestep {doAnalyses: TRAN:  Timestep too small; time = 1.21433e-09, timestep = 1.25e-22: trouble with node "xdut.xn"}
    aborted {tran simulation(s) aborted}
    interrupted {Simulation interrupted due to error!}
    fatal {Fatal error: no memory}
    stdin {stdin: Error: unknown command}
    mif {MIF-ERROR - unable to find definition of model}
    parsed {Circuit not parsed.}
} {
    test integration-run-log-$name "a log with '$line' fails the tool" -body {
        set folder [file join $scratch log_$name]
        set log [file join $scratch log_$name.txt]
        spill $log "[slurp [file join $cases integration_good.txt]]$line\n"
        with_ngspice "cat '$log'" {
            lassign [run_tool -work $folder] status message
        }
        list $status [lindex [split $message \n] 0]
    } -result [list 1 "integration: tt_0.48: ngspice reported '$line', see [file join $scratch log_$name tt_0.48.log]"]
}

test integration-log-good {a whole log gives the figures of its result line} -body {
    ::coirra::integration::read_log [slurp [file join $cases integration_good.txt]]
} -result {corner ss temp_c 125.000000 vdd_v 1.08 vcm_v 0.72 window_s 3.02906E-10 gm_integral_s 2.39665E-13 id_integral_c 3.20283E-14 end_common_v 0.54 outp_v 1.07998 outn_v 1.22941E-06}

test integration-log-row {a row of the table from a log} -body {
    ::coirra::integration::row [::coirra::integration::read_log [slurp [file join $cases integration_good.txt]]]
} -result {ss 0.72 1.08 125 303 239.7 7.5 303 0.540}

test integration-log-no-result {a log cut before its result line fails} -body {
    ::coirra::integration::read_log [slurp [file join $cases integration_no_result.txt]]
} -returnCodes error -result {no result line in the log}

test integration-log-garbled {a result line with failed measurements fails} -body {
    ::coirra::integration::read_log [slurp [file join $cases integration_garbled.txt]]
} -returnCodes error -result {garbled result line 'result vdd_v 1.08 vcm_v 0.72 window_s  gm_integral_s  id_integral_c  end_common_v'}

test integration-log-no-temperature {a log without the analysis temperature fails} -body {
    ::coirra::integration::read_log [slurp [file join $cases integration_no_temp.txt]]
} -returnCodes error -result {no analysis temperature in the log}

set good [slurp [file join $cases integration_good.txt]]

test integration-log-no-title {a log without the circuit title fails} -body {
    ::coirra::integration::read_log [regsub -line {^Circuit: .*$} $good ""]
} -returnCodes error -result {no circuit title in the log}

test integration-log-other-title {a title without a corner fails} -body {
    ::coirra::integration::read_log [string map {"corner ss, " ""} $good]
} -returnCodes error -result {no corner in the circuit title 'late comparator integration gain, vcm 0.72 v'}

test integration-log-two-results {a log with two result lines fails} -body {
    set line [lindex [regexp -inline -line {^result .*$} $good] 0]
    ::coirra::integration::read_log "$good$line\n"
} -returnCodes error -result {more than one result line in the log}

test integration-log-nan {a result that is not a number fails} -body {
    ::coirra::integration::read_log [string map {2.39665E-13 nan} $good]
} -returnCodes error -result {garbled result line 'result vdd_v 1.08 vcm_v 0.72 window_s 3.02906E-10 gm_integral_s nan id_integral_c 3.20283E-14 end_common_v 0.54'}

test integration-log-garbled-temperature {an analysis temperature that is not a number fails} -body {
    ::coirra::integration::read_log [string map {"TEMP = 125.000000" "TEMP = 125.0.0"} $good]
} -returnCodes error -result {garbled analysis temperature '125.0.0'}

test integration-log-window-zero {a window of zero fails and the shortest positive one passes} -body {
    set zero [catch {::coirra::integration::read_log [string map {3.02906E-10 0.0} $good]} message]
    set small [::coirra::integration::read_log [string map {3.02906E-10 1e-300} $good]]
    list $zero $message [dict get $small window_s]
} -result {1 {result line with a window_s that is not positive: 'result vdd_v 1.08 vcm_v 0.72 window_s 0.0 gm_integral_s 2.39665E-13 id_integral_c 3.20283E-14 end_common_v 0.54'} 1e-300}

test integration-log-decision-edge {outp at 0.901 vdd and outn at 0.099 vdd decide, 0.899 vdd and 0.101 vdd do not} -body {
    set messages {}
    foreach {outp outn} {0.97308 0.0 1.08 0.10692} {
        set text [string map [list "outp_v 1.07998 outn_v 1.22941E-06" "outp_v $outp outn_v $outn"] $good]
        lappend messages [dict get [::coirra::integration::read_log $text] outp_v]
    }
    foreach {outp outn} {0.97092 0.0 1.08 0.10908} {
        set text [string map [list "outp_v 1.07998 outn_v 1.22941E-06" "outp_v $outp outn_v $outn"] $good]
        catch {::coirra::integration::read_log $text} message
        lappend messages $message
    }
    set messages
} -result {0.97308 1.08 {the comparator did not decide outp high for inp 0.5 mV above inn: outp 0.971 V and outn 0.000 V at 5.9 ns (full levels are over 0.972 V and under 0.108 V)} {the comparator did not decide outp high for inp 0.5 mV above inn: outp 1.080 V and outn 0.109 V at 5.9 ns (full levels are over 0.972 V and under 0.108 V)}}

test integration-log-no-decision {a log without its decision line fails} -body {
    ::coirra::integration::read_log [regsub -line {^decision .*$} $good ""]
} -returnCodes error -result {no decision line in the log}

test integration-log-garbled-decision {a decision line with failed measurements fails} -body {
    ::coirra::integration::read_log [string map {"outp_v 1.07998 outn_v 1.22941E-06" "outp_v  outn_v "} $good]
} -returnCodes error -result {garbled decision line 'decision outp_v  outn_v'}

# With inp moved to 1 mV below inn, and inn where it was, the deck must decide outn
# high and its log must fail. The deck as written decides outp high in every row.
# Only inp moves, so that a deck whose pair sees inn alone gives the same decision twice.
test integration-deck-inp-below {the tt deck with inp 1 mV below inn decides outn high} -body {
    set folder [file join $scratch below]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    spill [file join $folder tt_0.48.sp] [string map {"vinp inp 0 {vcm + 0.5m}" "vinp inp 0 {vcm - 1.5m}"} \
        [slurp [file join $work tt_0.48.sp]]]
    set log [exec sh -c "cd '$folder' && ngspice -b tt_0.48.sp" 2>@1]
    list [regexp -all -inline -line {^vin[pn] .*$} [slurp [file join $folder tt_0.48.sp]]] \
        [catch {::coirra::integration::read_log $log} message] $message
} -result {{{vinp inp 0 {vcm - 1.5m}} {vinn inn 0 {vcm - 0.5m}}} 1 {the comparator did not decide outp high for inp 0.5 mV above inn: outp 0.000 V and outn 1.200 V at 5.9 ns (full levels are over 1.080 V and under 0.120 V)}}

test integration-deck-sections {a corner without res and cap loads the typical sections, and its params are set} -body {
    set devices {inp {{xm1a sg13_lv_nmos}} inn {{xm2a sg13_lv_nmos}}}
    set corner {name slow process ss vdd 1.08 temp 125 params {vddio 3.0}}
    set text [::coirra::integration::deck $corner 0.72 /cells/comparator_late.spice $devices]
    list [lindex [split $text \n] 0] [regexp -all -inline -line {^\.(?:lib|temp|param|include) .*$} $text]
} -result {{late comparator integration gain, corner slow, vcm 0.72 V} {{.lib cornerMOSlv.lib mos_ss} {.lib cornerRES.lib res_typ} {.lib cornerCAP.lib cap_typ} {.temp 125} {.param vdd=1.08 vcm=0.72} {.param vddio=3.0} {.include /cells/comparator_late.spice}}}

test integration-devices {the input devices of the cell by side} -body {
    set sides [::coirra::integration::input_devices [file join $root cells comparator_late.spice] comparator_late]
    list [lmap device [dict get $sides inp] {lindex $device 0}] [lmap device [dict get $sides inn] {lindex $device 0}] \
        [lsort -unique [lmap device [concat {*}[dict values $sides]] {lindex $device 1}]]
} -result {{xm1a xm1b xm1c xm1d xm1e xm1f} {xm2a xm2b xm2c xm2d xm2e xm2f} sg13_lv_nmos}

test integration-devices-one-side {a cell without devices on inn fails} -body {
    ::coirra::integration::input_devices [file join $cases integration_one_side.spice] comparator_late
} -returnCodes error -result "comparator_late in [file join $cases integration_one_side.spice] has no device with its gate on inn"

test integration-devices-no-cell {a netlist without the cell fails} -body {
    ::coirra::integration::input_devices [file join $cases integration_one_side.spice] comparator_early
} -returnCodes error -result "[file join $cases integration_one_side.spice] holds no subcircuit comparator_early"

test integration-devices-no-netlist {a missing netlist fails} -body {
    ::coirra::integration::input_devices [file join $scratch missing.spice] comparator_late
} -returnCodes error -result "no netlist [file join $scratch missing.spice]"

cleanupTests
