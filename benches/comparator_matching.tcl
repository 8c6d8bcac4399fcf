set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::matching

set matched {{xn xp} {on op} {sp sn} {inp inn}}
set clock clk
set inputs {inp inn}

if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
    puts stderr "comparator_matching: SIGNOFF_NETLIST is not set"
    exit 1
}
if {[catch {
    set wiring [::coirra::matching::wiring $::env(SIGNOFF_NETLIST) $matched]
    set coupling [::coirra::matching::coupling $::env(SIGNOFF_NETLIST) $clock $inputs]
} message]} {
    puts stderr "comparator_matching: $message"
    exit 1
}

# lines without '=', so signoff reads no figure from them
puts [format "largest wiring difference between %s: %.3f fF against %.3f fF" \
    [join [dict get $wiring pair] " and "] {*}[dict get $wiring values]]
puts [format "coupling from %s: %.4f fF to %s, %.4f fF to %s" $clock \
    [lindex [dict get $coupling values] 0] [lindex $inputs 0] [lindex [dict get $coupling values] 1] [lindex $inputs 1]]
puts "wiring_difference_percent = [format %.3f [dict get $wiring percent]]"
puts "clock_coupling_difference_ff = [format %.4f [dict get $coupling difference]]"
