package require Tcl 8.6
package provide coirra::plot 0.1

namespace eval ::coirra::plot {
    namespace export linearity largest
    variable pictures {transfer.png dnl.png inl.png}
    variable script linearity.gp
    variable signature "\x89PNG\r\n\x1a\n"
    variable closing "\x00\x00\x00\x00IEND\xae\x42\x60\x82"
}

# index of the result of largest |DNL|, the first of equal ones
proc ::coirra::plot::largest {results} {
    if {[llength $results] == 0} {
        error "no linearity results to plot"
    }
    set chosen -1
    set index 0
    foreach result $results {
        foreach name {dnl_max dnl_min} {
            if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
                error "linearity result [expr {$index + 1}] has no number $name"
            }
        }
        set magnitude [expr {max(abs([dict get $result dnl_max]), abs([dict get $result dnl_min]))}]
        if {$chosen < 0 || $magnitude > $largest} {
            set chosen $index
            set largest $magnitude
        }
        incr index
    }
    return $chosen
}

proc ::coirra::plot::millivolts {volts} {
    format "%g mV" [expr {1e3 * $volts}]
}

# the step points of the transfer curve, input in V and output code
proc ::coirra::plot::steps {result lsb} {
    set half [dict get $result half]
    set top [expr {2 * round($half) - 1}]
    set transfer [dict get $result transfer]
    if {[llength $transfer] < 2 || [llength $transfer] % 2 != 0} {
        error "the transfer has [llength $transfer] values, not pairs of input and code"
    }
    set points {}
    set last ""
    foreach {place code} $transfer {
        if {![string is double -strict $place]} {
            error "the transfer's input '$place' is not a number"
        }
        if {![string is entier -strict $code] || $code < 0 || $code > $top} {
            error "the transfer's code '$code' is not one of 0 to $top"
        }
        if {$place < -$half || $place > $half || ($last ne "" && $place <= $last)} {
            error "the transfer's input $place does not lie between [expr {$last eq "" ? -$half : $last}] and $half LSB"
        }
        set last $place
        lappend points [expr {$place * $lsb}] $code
    }
    lappend points [expr {$half * $lsb}] [lindex $transfer end]
}

proc ::coirra::plot::check {result early late lsb} {
    foreach {name value} [list vos_early $early vos_late $late] {
        if {![string is double -strict $value]} {
            error "the $name '$value' of the plotted case is not a number"
        }
    }
    if {![string is double -strict $lsb] || $lsb <= 0} {
        error "the LSB '$lsb' is not a voltage above 0"
    }
    foreach name {transfer codes dnl inl half} {
        if {![dict exists $result $name]} {
            error "the linearity result has no $name"
        }
    }
    set half [dict get $result half]
    if {![string is double -strict $half] || $half < 1 || $half != round($half)} {
        error "the result's half scale '$half' is not a whole number of LSB"
    }
    set count [llength [dict get $result codes]]
    foreach name {dnl inl} {
        if {[llength [dict get $result $name]] != $count} {
            error "the result has [llength [dict get $result $name]] values of $name for $count codes"
        }
        foreach value [dict get $result $name] {
            if {![string is double -strict $value]} {
                error "the result's $name value '$value' is not a number"
            }
        }
    }
    foreach code [dict get $result codes] {
        if {![string is entier -strict $code]} {
            error "the result's code '$code' is not an integer"
        }
    }
}

proc ::coirra::plot::folder {path} {
    if {$path eq ""} {
        error "the folder name is empty"
    }
    if {[regexp {[[:cntrl:]]} $path]} {
        error "the folder name '[string map {\n \\n \r \\r \t \\t} $path]' holds a control character"
    }
    if {[file exists $path] && ![file isdirectory $path]} {
        error "$path is not a folder"
    }
    if {[catch {file mkdir $path} message]} {
        error "cannot make the folder $path: $message"
    }
    file normalize $path
}

# gnuplot and the folder, made where it is not there, with every file of a plot
# writable: a list of the gnuplot command and the folder
proc ::coirra::plot::ready {path} {
    variable pictures
    variable script
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        error "gnuplot is not on PATH (Debian package gnuplot-nox, installed by tools/setup.sh)"
    }
    set folder [folder $path]
    foreach name [list transfer.dat dnl.dat inl.dat $script {*}$pictures] {
        set file [file join $folder $name]
        if {[file exists $file] && (![file isfile $file] || ![file writable $file])} {
            error "cannot write $file: it is not a file that can be written"
        }
    }
    # a file made and removed, since permissions do not show a read-only file system
    if {[catch {
        close [file tempfile trial [file join $folder trial]]
        file delete $trial
    } message]} {
        error "cannot write in the folder $folder: $message"
    }
    list $gnuplot $folder
}

proc ::coirra::plot::save {path text} {
    if {[catch {open $path w} channel]} {
        error "cannot write $path: $channel"
    }
    if {[catch {puts -nonewline $channel $text; close $channel} message]} {
        catch {close $channel}
        error "cannot write $path: $message"
    }
}

proc ::coirra::plot::table {path header rows} {
    set text "# $header\n"
    foreach row $rows {
        append text [join $row \t] \n
    }
    save $path $text
}

proc ::coirra::plot::script {title lsb half} {
    string map [list @TITLE@ $title @LSB@ $lsb @HALF@ $half] {set terminal pngcairo noenhanced size 900,600 font "sans,11"
set grid
set key top left
set title "@TITLE@"
lsb = @LSB@
half = @HALF@
top = 2 * half - 1

# transfer
set output "transfer.png"
set xlabel "input (V)"
set ylabel "output code"
set xrange [-half * lsb : half * lsb]
set yrange [-1 : top + 1]
ideal(x) = x / lsb + half - 0.5
plot "transfer.dat" using 1:2 with steps lw 1.5 title "converter", ideal(x) with lines dt 2 title "ideal"

# dnl
set output "dnl.png"
set xlabel "output code"
set ylabel "DNL (LSB)"
set xrange [0 : top]
set autoscale y
plot "dnl.dat" using 1:2 with impulses lw 1.5 title "DNL"

# inl
set output "inl.png"
set ylabel "INL (LSB)"
plot "inl.dat" using 1:2 with lines lw 1.5 title "INL"
}
}

# the gist of gnuplot's complaint in one line
proc ::coirra::plot::complaint {output} {
    set lines [lmap line [split $output \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    set first [lsearch -regexp $lines {line [0-9]+:}]
    if {$first >= 0} {
        return [join [lrange $lines $first end] "; "]
    }
    if {[llength $lines] > 0} {
        return [lindex $lines end]
    }
    return "no message"
}

proc ::coirra::plot::picture {path} {
    variable signature
    variable closing
    if {![file isfile $path]} {
        error "gnuplot wrote no $path"
    }
    if {[file size $path] == 0} {
        error "gnuplot left $path empty"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 0 7] ne $signature} {
        error "$path is not a PNG file"
    }
    if {[string range $data end-11 end] ne $closing} {
        error "$path is a PNG file cut short"
    }
}

# Transfer curve, DNL and INL of one linearity result, with the comparator
# offsets of its case (V) and the LSB (V), as PNG files, data and script in folder.
proc ::coirra::plot::linearity {result path early late lsb} {
    variable pictures
    variable script
    check $result $early $late $lsb
    set points [steps $result $lsb]
    lassign [ready $path] gnuplot folder

    set case "vos_early [millivolts $early], vos_late [millivolts $late]"
    set rows {}
    foreach {input code} $points {
        lappend rows [list $input $code]
    }
    table [file join $folder transfer.dat] "coirra linearity --plot, $case\n# input_V code" $rows
    foreach name {dnl inl} {
        set rows {}
        foreach code [dict get $result codes] value [dict get $result $name] {
            lappend rows [list $code $value]
        }
        table [file join $folder $name.dat] "coirra linearity --plot, $case\n# code ${name}_LSB" $rows
    }
    set text [script "coirra linearity, $case" $lsb [expr {round([dict get $result half])}]]
    save [file join $folder $script] $text

    # stale pictures would pass for new ones
    foreach name $pictures {
        if {[catch {file delete [file join $folder $name]} message]} {
            error "cannot remove the old [file join $folder $name]: $message"
        }
    }
    set here [pwd]
    if {[catch {cd $folder} message]} {
        error "cannot enter the folder $folder: $message"
    }
    try {
        set failed [catch {exec {*}$gnuplot $script 2>@1} output options]
    } finally {
        cd $here
    }
    if {$failed} {
        set status [dict get $options -errorcode]
        set how [expr {[lindex $status 0] eq "CHILDSTATUS" ? "exit [lindex $status 2]" : [lindex $status 0]}]
        regsub {\n?child process exited abnormally$} $output {} output
        error "gnuplot failed on [file join $folder $script] ($how): [complaint $output]"
    }
    foreach name $pictures {
        picture [file join $folder $name]
    }
    lmap name $pictures {file join $folder $name}
}
