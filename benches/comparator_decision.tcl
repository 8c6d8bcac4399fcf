set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::decision

if {![info exists ::env(SIGNOFF_DIR)] || ![info exists ::env(SIGNOFF_VDD)]} {
    puts stderr "comparator_decision: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
if {[catch {
    set columns [::coirra::decision::read_table [file join $::env(SIGNOFF_DIR) decision.dat]]
    set result [::coirra::decision::analyse $columns $::env(SIGNOFF_VDD)]
} message]} {
    puts stderr "comparator_decision: $message"
    exit 1
}
puts "wrong_decisions = [dict get $result wrong_decisions]"
puts "decision_ns = [format %.4f [dict get $result decision_ns]]"
