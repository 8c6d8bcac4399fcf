package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::config
set faults [file join $root tests faults]

# a scratch copy of what make layout reads
proc copy_sources {} {
    set copy [exec mktemp -d]
    foreach folder {layout cells tools lib signoff} {
        file mkdir [file join $copy $folder]
    }
    file copy [file join $::root Makefile] $copy
    file copy [file join $::root lib coirra] [file join $copy lib]
    foreach path [concat [glob -directory [file join $::root layout] *.tcl] \
            [glob -directory [file join $::root cells] *.spice] \
            [glob -directory [file join $::root signoff] *.toml]] {
        file copy $path [file join $copy [file tail [file dirname $path]]]
    }
    file copy [file join $::root tools cells.tcl] [file join $copy tools]
    return $copy
}

# exit code and output of a command
proc run {args} {
    set channel [open |[list {*}$args 2>@1] r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code -1
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        }
    }
    return [list $code $output]
}

# generators in the order make would run them
proc generators {folder} {
    lassign [run make -C $folder -nB layout] code output
    if {$code != 0} {
        error "make -nB layout failed: $output"
    }
    set names {}
    foreach {match name} [regexp -all -inline {/layout/(\w+)\.tcl < /dev/null} $output] {
        lappend names $name
    }
    return $names
}

proc replace_in {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$path does not hold '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

test build-cells-same {make builds the [library] cells of signoff/sar_adc.toml} -body {
    set expected [::coirra::config::cells [file join $root signoff sar_adc.toml]]
    list [expr {[generators $root] eq $expected}] [llength $expected]
} -result {1 1}

test build-cells-follow {a cell added to the configuration is built by make, in its order} -setup {
    set copy [copy_sources]
} -body {
    foreach {folder extension} {layout tcl cells spice} {
        file copy [file join $copy $folder comparator_late.$extension] [file join $copy $folder comparator_copy.$extension]
    }
    replace_in [file join $copy signoff sar_adc.toml] {cells = ["comparator_late"]} {cells = ["comparator_copy", "comparator_late"]}
    generators $copy
} -cleanup {
    file delete -force $copy
} -result {comparator_copy comparator_late}

test build-cells-empty {an empty cell list stops make with the reader's message} -setup {
    set copy [copy_sources]
} -body {
    replace_in [file join $copy signoff sar_adc.toml] {cells = ["comparator_late"]} {cells = []}
    lassign [run make -C $copy layout] code output
    list $code [string match "*cells: signoff/sar_adc.toml lists no cells in \\\[library\\\]*" $output] \
        [string match "*tools/cells.tcl cannot give the cell list of signoff/sar_adc.toml*" $output] \
        [file exists [file join $copy build]]
} -cleanup {
    file delete -force $copy
} -result {2 1 1 0}

test build-cells-garbled {a configuration that cannot be read stops make} -setup {
    set copy [copy_sources]
} -body {
    replace_in [file join $copy signoff sar_adc.toml] {cells = ["comparator_late"]} {cells = ["comparator_late"}
    lassign [run make -C $copy layout] code output
    list $code [string match "*cells: signoff/sar_adc.toml:*: *" $output] \
        [string match "*tools/cells.tcl cannot give the cell list*" $output]
} -cleanup {
    file delete -force $copy
} -result {2 1 1}

test build-cells-missing {a missing configuration stops make} -setup {
    set copy [copy_sources]
} -body {
    file delete [file join $copy signoff sar_adc.toml]
    lassign [run make -C $copy layout] code output
    list $code [string match "*cells: no configuration file signoff/sar_adc.toml*" $output]
} -cleanup {
    file delete -force $copy
} -result {2 1}

test build-cells-reader {the reader prints the cells on one line} -body {
    run tclsh [file join $root tools cells.tcl] [file join $root signoff sar_adc.toml]
} -result [list 0 "comparator_late\n"]

test build-cells-word {a cell name that is not a plain word fails} -setup {
    set copy [copy_sources]
} -body {
    replace_in [file join $copy signoff sar_adc.toml] {cells = ["comparator_late"]} {cells = ["comparator late"]}
    run tclsh [file join $copy tools cells.tcl] [file join $copy signoff sar_adc.toml]
} -cleanup {
    file delete -force $copy
} -match glob -result {1 {cells: */signoff/sar_adc.toml lists the cell 'comparator late', which is not a plain word*}}

test build-cells-twice {a cell listed twice fails} -setup {
    set copy [copy_sources]
} -body {
    replace_in [file join $copy signoff sar_adc.toml] {cells = ["comparator_late"]} {cells = ["comparator_late", "comparator_late"]}
    run tclsh [file join $copy tools cells.tcl] [file join $copy signoff sar_adc.toml]
} -cleanup {
    file delete -force $copy
} -match glob -result {1 {cells: */signoff/sar_adc.toml lists the cell comparator_late twice*}}

test build-cells-usage {the reader wants exactly one configuration} -body {
    run tclsh [file join $root tools cells.tcl]
} -result [list 1 "usage: tclsh tools/cells.tcl signoff/NAME.toml\n"]

test build-layout {an unchanged copy builds every layout, and a second make finds it up to date} -setup {
    set copy [copy_sources]
} -body {
    lassign [run make -C $copy layout] first output
    set gds [file join $copy build gds comparator_late.gds]
    lassign [run make -C $copy layout] second again
    list $first [expr {[file size $gds] > 0}] $second [string match "*Nothing to be done for 'layout'*" $again]
} -cleanup {
    file delete -force $copy
} -result {0 1 0 1}

test build-layout-prerequisites {every generator file and the schematic put the GDS out of date} -setup {
    set copy [copy_sources]
} -body {
    lassign [run make -C $copy layout] built
    set cells [::coirra::config::cells [file join $copy signoff sar_adc.toml]]
    set library {}
    foreach path [lsort [glob -directory [file join $copy layout] *.tcl]] {
        if {[file rootname [file tail $path]] ni $cells} {
            lappend library [file tail $path]
        }
    }
    set stale {}
    foreach path [concat [lmap name $library {file join layout $name}] {layout/comparator_late.tcl cells/comparator_late.spice}] {
        set full [file join $copy $path]
        set before [file mtime $full]
        file mtime $full [expr {[clock seconds] + 100}]
        lassign [run make -C $copy -q layout] code
        lappend stale $path $code
        file mtime $full $before
    }
    lassign [run make -C $copy -q layout] fresh
    list $built $library $stale $fresh
} -cleanup {
    file delete -force $copy
} -result {0 {common.tcl strongarm.tcl} {layout/common.tcl 1 layout/strongarm.tcl 1 layout/comparator_late.tcl 1 cells/comparator_late.spice 1} 0}

test build-layout-order-error {a pair order that does not match the schematic stops the generator before it writes the GDS} -setup {
    set copy [copy_sources]
} -body {
    replace_in [file join $copy layout comparator_late.tcl] {{B A B A A A B B B A B A}} {{B A B A A A B B B B A}}
    lassign [run make -C $copy layout] code output
    list $code [string match "*the pair order has 5 devices on side A and the netlist 6 (gate on inp)*" $output] \
        [string match "*layout/comparator_late.tcl did not run to its end (Magic exit 0)*" $output] \
        [file exists [file join $copy build gds comparator_late.gds]]
} -cleanup {
    file delete -force $copy
} -result {2 1 1 0}

test build-layout-sizes {the drawing follows the schematic's sizes: a narrower, longer pair and a wider tail give another cell} -setup {
    set copy [copy_sources]
} -body {
    lassign [run make -C $copy layout] first
    set log [file join $copy build mag comparator_late magic.log]
    set before [exec grep {^cell } $log]
    set netlist [file join $copy cells comparator_late.spice]
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    regsub -all -line {^(xm[12][a-f] .*) w=4u l=0.26u} $text {\1 w=3u l=0.3u} text
    regsub -all -line {^(xmd[12] .*) w=2u l=0.26u} $text {\1 w=1.5u l=0.3u} text
    regsub -all -line {^(xm0 .*) w=4u l=0.13u} $text {\1 w=6u l=0.15u} text
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    # the kernel's coarse clock can give both files the same time stamp
    file mtime $netlist [expr {[file mtime [file join $copy build gds comparator_late.gds]] + 2}]
    lassign [run make -C $copy layout] second
    list $first $before $second [exec grep {^cell } $log] [expr {[file size [file join $copy build gds comparator_late.gds]] > 0}]
} -cleanup {
    file delete -force $copy
} -result {0 {cell 18.68 x 20.60 um} 0 {cell 19.20 x 21.10 um} 1}

test build-generator-error {an error after gds write fails make, names the generator and leaves no GDS} -setup {
    set copy [copy_sources]
} -body {
    lassign [run patch -p1 -d $copy -i [file join $faults generator_error_after_write.patch]] patched
    lassign [run make -C $copy layout] first output
    set gds [file join $copy build gds comparator_late.gds]
    set left [file exists $gds]
    lassign [run make -C $copy layout] second again
    list $patched $first \
        [string match "*layout/comparator_late.tcl did not run to its end (Magic exit 0)*" $output] \
        [string match {*invalid command name "no_such_command"*} $output] \
        $left $second [string match "*layout/comparator_late.tcl did not run to its end*" $again] \
        [file exists $gds]
} -cleanup {
    file delete -force $copy
} -result {0 2 1 1 0 2 1 0}

cleanupTests
