set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::decision

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "comparator_decision: $name is not set"
        exit 1
    }
}
if {[catch {
    set periods [::coirra::decision::deck_periods [file join $::env(SIGNOFF_DIR) run.sp]]
    set columns [::coirra::decision::read_table [file join $::env(SIGNOFF_DIR) decision.dat] \
        $::coirra::decision::bench_signals]
    set result [::coirra::decision::analyse $columns $::env(SIGNOFF_VDD) $periods]
} message]} {
    puts stderr "comparator_decision: $message"
    exit 1
}

# reasons carry no '=', so signoff reads no figure from them
foreach reason [dict get $result reasons] {
    puts "wrong decision in $reason"
}
foreach reason [dict get $result ready_reasons] {
    puts "no ready in $reason"
}
puts "wrong_decisions = [dict get $result wrong_decisions]"
puts "decision_ns = [format %.4f [dict get $result decision_ns]]"

# without a rising ready in every period the level at ready is not measured
set missing [llength [dict get $result ready_reasons]]
if {$missing > 0} {
    puts stderr "comparator_decision: outputs_at_ready_vdd is not measured, because rdy does not rise in $missing of $periods periods"
    exit 1
}
puts "outputs_at_ready_vdd = [format %.4f [dict get $result outputs_at_ready_vdd]]"
