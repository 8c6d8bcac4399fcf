set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::reference
fconfigure stderr -encoding utf-8

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/reference_tables.tcl SOURCE.md OUTPUT.tsv"
    exit 1
}
lassign $argv source output

# the whole text is built before the output is opened, so a failure leaves no file
if {[catch {
    set text [::coirra::reference::tsv [::coirra::reference::paper $source] $source $output]
} message]} {
    puts stderr "reference_tables: $message"
    exit 1
}
if {[catch {
    set channel [open $output w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
} message]} {
    catch {close $channel}
    file delete -force $output
    puts stderr "reference_tables: cannot write $output: [lindex [split $message \n] 0]"
    exit 1
}
