#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::study

if {[catch {::coirra::study::main $root $argv} message]} {
    foreach line [split $message \n] {
        puts stderr "study: $line"
    }
    exit 1
}
puts -nonewline $message
