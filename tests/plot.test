package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::convert
package require coirra::plot

set coirra [file join $root bin coirra]
set work [makeDirectory plot_work]
set signature "\x89PNG\r\n\x1a\n"
# 3 bits, 1 LSB = Cs x 0.25 V / vref = 1 unit
set small {--bits 3 --steps 4 --cs 4 --weights 2,1,1}

# runs bin/coirra with PATH set to path where given: exit code, standard output, standard error
proc coirra {path args} {
    set outputs [file join $::work output.txt]
    set errors [file join $::work errors.txt]
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::coirra {*}$args > $outputs 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code "crashed: $message"
        }
    }
    set ::env(PATH) $saved
    set texts {}
    foreach file [list $outputs $errors] {
        set channel [open $file r]
        lappend texts [string trimright [read $channel] \n]
        close $channel
    }
    list $code {*}$texts
}

# a folder for PATH with tclsh and, where given, a gnuplot that runs body in sh
proc bin {name {body ""}} {
    set folder [file join $::work $name]
    file mkdir $folder
    file link -symbolic [file join $folder tclsh] [info nameofexecutable]
    if {$body ne ""} {
        set path [file join $folder gnuplot]
        set channel [open $path w]
        puts $channel "#!/bin/sh\n$body"
        close $channel
        file attributes $path -permissions 0755
    }
    return $folder
}

proc rows {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {$line ne "" && ![string match #* $line]} {
            lappend rows [split $line \t]
        }
    }
    close $channel
    return $rows
}

proc result {early late} {
    set conditions [dict merge [::coirra::budget::defaults] {bits 3 steps 4 cs 4.0}]
    ::coirra::convert::linearity [::coirra::convert::machine $conditions {2 1 1}] $early $late
}

set hand [file join $work hand]
set run [coirra "" linearity {*}$small --vos-late 0.1 --plot $hand]

# pictures and data
test plot-pictures {the three pictures are written and begin with the PNG signature} -body {
    set heads {}
    foreach name {transfer dnl inl} {
        set channel [open [file join $hand $name.png] rb]
        lappend heads [expr {[read $channel 8] eq $signature}]
        close $channel
    }
    list [lindex $run 0] [lindex $run 2] $heads
} -result {0 {} {1 1 1}}

test plot-dnl-data {the DNL data are exactly the codes and DNL of the result} -body {
    set result [result 0.0 0.1]
    set rows [rows [file join $hand dnl.dat]]
    list [expr {[lmap row $rows {lindex $row 0}] eq [dict get $result codes]}] \
        [expr {[lmap row $rows {lindex $row 1}] eq [dict get $result dnl]}] [llength $rows]
} -result {1 1 6}

test plot-inl-data {the INL data are exactly the codes and INL of the result} -body {
    set result [result 0.0 0.1]
    set rows [rows [file join $hand inl.dat]]
    list [expr {[lmap row $rows {lindex $row 0}] eq [dict get $result codes]}] \
        [expr {[lmap row $rows {lindex $row 1}] eq [dict get $result inl]}]
} -result {1 1}

test plot-dnl-hand {100 mV late: thresholds in LSB at the sum plus 0.1 x 4, 6, 7, 8 units; code 2 from -3 + 0.7 to -2 + 0.8, codes 1 to 6 from -4 + 0.8 to 2 + 0.8, so DNL 2 = 1.1 / 1.0 - 1 = 0.1 and DNL 3 = 0.9 - 1} -body {
    set rows [rows [file join $hand dnl.dat]]
    set width [expr {(-2 + 0.8) - (-3 + 0.7)}]
    set mean [expr {((2 + 0.8) - (-4 + 0.8)) / 6.0}]
    set hand_dnl [expr {$width / $mean - 1}]
    list [format %.4f $hand_dnl] [expr {abs([lindex $rows 1 1] - $hand_dnl) < 1e-6}] \
        [expr {abs([lindex $rows 2 1] - (0.9 / $mean - 1)) < 1e-6}]
} -result {0.1000 1 1}

test plot-transfer-hand {the transfer curve starts at code 0 at -1 V, code 2 begins where comparison 3 turns at -3 + 0.7 LSB x 0.25 V = -0.575 V, and code 7 holds to +1 V} -body {
    set rows [rows [file join $hand transfer.dat]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 2 1] \
        [expr {abs([lindex $rows 2 0] - (-3 + 0.7) * 0.25) < 1e-6}] [lindex $rows end]
} -result {9 {-1.0 0} 2 1 {1.0 7}}

test plot-title {the script's title and the data files name the offsets of the case} -body {
    set channel [open [file join $hand linearity.gp] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $hand dnl.dat] r]
    set first [gets $channel]
    close $channel
    list [regexp -line {^set title "coirra linearity, vos_early 0 mV, vos_late 100 mV"$} $text] $first
} -result {1 {# coirra linearity --plot, vos_early 0 mV, vos_late 100 mV}}

# the case plotted
proc title {folder} {
    set channel [open [file join $folder linearity.gp] r]
    set text [read $channel]
    close $channel
    regexp -line {^set title "(.*)"$} $text -> title
    return $title
}

test plot-largest-last {of 0 and 100 mV late, the case of 100 mV has the larger |DNL| and is plotted} -body {
    set folder [file join $work last]
    lassign [coirra "" linearity {*}$small --vos-late 0:0.1 --plot $folder] code
    list $code [title $folder]
} -result {0 {coirra linearity, vos_early 0 mV, vos_late 100 mV}}

test plot-largest-first {of -100 and 0 mV late, the case of -100 mV has the larger |DNL| and is plotted} -body {
    set folder [file join $work first]
    lassign [coirra "" linearity {*}$small --vos-late -0.1:0 --plot $folder] code
    list $code [title $folder]
} -result {0 {coirra linearity, vos_early 0 mV, vos_late -100 mV}}

test plot-largest-order {a DNL of -0.5 outweighs one of +0.4 in either order} -body {
    set low {dnl_max 0.3 dnl_min -0.5}
    set high {dnl_max 0.4 dnl_min -0.1}
    list [::coirra::plot::largest [list $low $high]] [::coirra::plot::largest [list $high $low]]
} -result {0 1}

test plot-largest-tie {of equal magnitudes the first is taken} -body {
    ::coirra::plot::largest {{dnl_max 0.5 dnl_min 0.0} {dnl_max 0.1 dnl_min -0.5}}
} -result 0

test plot-largest-none {no results fail} -body {
    ::coirra::plot::largest {}
} -returnCodes error -result {no linearity results to plot}

test plot-largest-garbled {a result without its DNL figures fails} -body {
    ::coirra::plot::largest {{dnl_max 0.5 dnl_min 0.0} {dnl_max 0.1}}
} -returnCodes error -result {linearity result 2 has no number dnl_min}

# gnuplot
test plot-no-gnuplot {a PATH with tclsh and without gnuplot fails with one line} -body {
    coirra [bin plain] linearity {*}$small --plot [file join $work plain_out]
} -match glob -result {1 * {coirra: --plot: gnuplot is not on PATH (Debian package gnuplot-nox, installed by tools/setup.sh)}}

test plot-gnuplot-fails {a gnuplot that exits 1 fails with its message} -body {
    set folder [file join $work failing_out]
    set path [bin failing {echo 'set output "x"' >&2; echo '"linearity.gp" line 3: boom' >&2; exit 1}]
    lassign [coirra $path linearity {*}$small --plot $folder] code output errors
    list $code $errors
} -result [list 1 "coirra: --plot: gnuplot failed on [file join $work failing_out linearity.gp] (exit 1): \"linearity.gp\" line 3: boom"]

test plot-gnuplot-silent {a gnuplot that writes nothing fails, though earlier pictures are in the folder} -body {
    set folder [file join $work silent_out]
    file mkdir $folder
    foreach name {transfer dnl inl} {
        file copy [file join $hand $name.png] $folder
    }
    lassign [coirra [bin silent {exit 0}] linearity {*}$small --plot $folder] code output errors
    list $code $errors
} -result [list 1 "coirra: --plot: gnuplot wrote no [file join $work silent_out transfer.png]"]

test plot-gnuplot-empty {an empty picture fails} -body {
    set folder [file join $work empty_out]
    lassign [coirra [bin empty {: > transfer.png; : > dnl.png; : > inl.png}] linearity {*}$small --plot $folder] code output errors
    list $code $errors
} -result [list 1 "coirra: --plot: gnuplot left [file join $work empty_out transfer.png] empty"]

test plot-gnuplot-text {a picture that is not PNG fails} -body {
    set folder [file join $work text_out]
    lassign [coirra [bin text {for f in transfer dnl inl; do echo plot > $f.png; done}] linearity {*}$small --plot $folder] code output errors
    list $code $errors
} -result [list 1 "coirra: --plot: [file join $work text_out transfer.png] is not a PNG file"]

test plot-gnuplot-short {a PNG file cut short after its signature fails} -body {
    set folder [file join $work short_out]
    lassign [coirra [bin short {for f in transfer dnl inl; do printf '\211PNG\r\n\032\nIHDR' > $f.png; done}] linearity {*}$small --plot $folder] code output errors
    list $code $errors
} -result [list 1 "coirra: --plot: [file join $work short_out transfer.png] is a PNG file cut short"]

# folders
test plot-folder-file {a folder that is a file fails} -setup {
    set path [makeFile {} plot_file.txt]
} -body {
    lassign [coirra "" linearity {*}$small --plot $path] code output errors
    list $code $errors
} -cleanup {
    removeFile plot_file.txt
} -result [list 1 "coirra: --plot: [file join [temporaryDirectory] plot_file.txt] is not a folder"]

test plot-folder-under-file {a folder under a file cannot be made} -setup {
    set path [makeFile {} plot_file.txt]
} -body {
    lassign [coirra "" linearity {*}$small --plot [file join $path sub]] code output errors
    list $code $errors
} -cleanup {
    removeFile plot_file.txt
} -match glob -result [list 1 "coirra: --plot: cannot make the folder [file join [temporaryDirectory] plot_file.txt sub]: *"]

test plot-folder-unwritable {a data file that cannot be written fails} -body {
    set folder [file join $work blocked_out]
    file mkdir [file join $folder dnl.dat]
    lassign [coirra "" linearity {*}$small --plot $folder] code output errors
    list $code $errors
} -match glob -result [list 1 "coirra: --plot: cannot write [file join $work blocked_out dnl.dat]: *"]

test plot-folder-empty {an empty folder name fails} -body {
    lassign [coirra "" linearity {*}$small --plot ""] code output errors
    list $code $errors
} -result {1 {coirra: --plot: the folder name is empty}}

test plot-folder-control {a folder name with a line break fails} -body {
    lassign [coirra "" linearity {*}$small --plot "a\nb"] code output errors
    list $code $errors
} -result {1 {coirra: --plot: the folder name 'a\nb' holds a control character}}

# garbled results
proc plot {result} {
    ::coirra::plot::linearity $result [file join $::work garbled_out] 0.0 0.1 0.25
}

test plot-result-no-dnl {a result without DNL fails} -body {
    plot [dict remove [result 0.0 0.1] dnl]
} -returnCodes error -result {the linearity result has no dnl}

test plot-result-short {a DNL list shorter than the codes fails} -body {
    set result [result 0.0 0.1]
    dict set result dnl [lrange [dict get $result dnl] 1 end]
    plot $result
} -returnCodes error -result {the result has 5 values of dnl for 6 codes}

test plot-result-garbled-value {a DNL value that is not a number fails} -body {
    set result [result 0.0 0.1]
    dict set result dnl [lreplace [dict get $result dnl] 2 2 x]
    plot $result
} -returnCodes error -result {the result's dnl value 'x' is not a number}

test plot-result-transfer-input {a transfer input that is not a number fails} -body {
    set result [result 0.0 0.1]
    dict set result transfer [lreplace [dict get $result transfer] 4 4 somewhere]
    plot $result
} -returnCodes error -result {the transfer's input 'somewhere' is not a number}

test plot-result-transfer-order {a transfer input below the one before fails} -body {
    set result [result 0.0 0.1]
    dict set result transfer [lreplace [dict get $result transfer] 4 4 -3.5]
    plot $result
} -returnCodes error -match glob -result {the transfer's input -3.5 does not lie between -*.* and 4.0 LSB}

test plot-result-transfer-outside {a transfer input past +fs/2 fails} -body {
    set result [result 0.0 0.1]
    dict set result transfer [concat [dict get $result transfer] 4.5 7]
    plot $result
} -returnCodes error -match glob -result {the transfer's input 4.5 does not lie between *.* and 4.0 LSB}

test plot-result-transfer-code {a transfer code past the top code fails} -body {
    set result [result 0.0 0.1]
    dict set result transfer [lreplace [dict get $result transfer] end end 8]
    plot $result
} -returnCodes error -result {the transfer's code '8' is not one of 0 to 7}

test plot-result-transfer-odd {a transfer input without its code fails} -body {
    set result [result 0.0 0.1]
    dict set result transfer [lrange [dict get $result transfer] 0 end-1]
    plot $result
} -returnCodes error -result {the transfer has 15 values, not pairs of input and code}

test plot-result-offset {an offset that is not a number fails} -body {
    ::coirra::plot::linearity [result 0.0 0.1] [file join $::work garbled_out] 0.0 55m 0.25
} -returnCodes error -result {the vos_late '55m' of the plotted case is not a number}

removeDirectory plot_work
cleanupTests
