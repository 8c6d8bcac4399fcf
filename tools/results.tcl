set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::results

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tools/results.tcl DOCUMENT ..."
    exit 1
}
foreach document $argv {
    if {[catch {::coirra::results::render $document $root} text]} {
        puts stderr "results: $text"
        exit 1
    }
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
    puts "results: $document written"
}
