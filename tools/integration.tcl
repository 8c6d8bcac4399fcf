#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::integration

if {[catch {::coirra::integration::main $root $argv} message]} {
    foreach line [split $message \n] {
        puts stderr "integration: $line"
    }
    exit 1
}
puts -nonewline $message
