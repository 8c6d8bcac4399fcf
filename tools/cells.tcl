set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::config

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/cells.tcl signoff/NAME.toml"
    exit 1
}
set path [lindex $argv 0]
if {[catch {::coirra::config::cells $path} cells]} {
    puts stderr "cells: $cells"
    exit 1
}

# every cell becomes a make target and a file name
set seen {}
foreach cell $cells {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        puts stderr "cells: $path lists the cell '$cell', which is not a plain word"
        exit 1
    }
    if {$cell in $seen} {
        puts stderr "cells: $path lists the cell $cell twice"
        exit 1
    }
    lappend seen $cell
}
puts [join $cells " "]
