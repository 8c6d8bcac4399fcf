set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::results

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tools/results.tcl DOCUMENT ..."
    exit 1
}

# every document is rendered before any is written, so a failure leaves all as they were
set texts {}
foreach document $argv {
    if {[catch {::coirra::results::render $document $root} text]} {
        puts stderr "results: $text"
        exit 1
    }
    lappend texts $text
}
foreach document $argv text $texts {
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
    puts "results: $document written"
}
