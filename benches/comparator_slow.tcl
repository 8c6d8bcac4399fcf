set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::slow

# Each bisection stops at a bracket of 2 mV / 2^14 = 1.2e-7 V, because the balance
# point itself moves by about that much between runs and with the prior decision.
set steps 14
set priors {bisect_pos 10e-3 bisect_neg -10e-3}
set low -1e-3
set high 1e-3

foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "comparator_slow: $name is not set"
        exit 1
    }
}
# the machine may set PDK to another kit; .spiceinit needs this one
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}

if {[catch {
    set directory [file normalize $::env(SIGNOFF_DIR)]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set result [::coirra::slow::run ngspice $directory $header $netlist $::env(SIGNOFF_VDD) \
        $priors $low $high $steps]
} message]} {
    foreach line [split $message \n] {
        puts stderr "comparator_slow: $line"
    }
    exit 1
}

# lines without '=', so signoff reads no figure from them
dict for {name bisection} [dict get $result bisections] {
    set these [dict get $bisection runs]
    puts [format "after %+g mV the balance point lies from %+.7f mV to %+.7f mV\
        (width %.3g V, %d runs), decision %.3f ns at -1 mV, %.3f ns at +1 mV and %.3f ns in the last run" \
        [expr {[dict get $bisection prior] * 1e3}] \
        [expr {[dict get $bisection low] * 1e3}] [expr {[dict get $bisection high] * 1e3}] \
        [expr {[dict get $bisection high] - [dict get $bisection low]}] [llength $these] \
        [dict get [lindex $these 0] decision_ns] [dict get [lindex $these 1] decision_ns] \
        [dict get [lindex $these end] decision_ns]]
}
set summary [dict get $result summary]
foreach {key what} {lowest "least output level at ready" slowest "slowest decision"} {
    set worst [dict get $summary $key]
    puts [format "%s in %s: outp %.4f and outn %.4f of vdd at ready, %.3f ns" $what \
        [::coirra::slow::run_name [dict get $worst prior] [dict get $worst index] [dict get $worst input]] \
        [dict get $worst outp_level] [dict get $worst outn_level] [dict get $worst decision_ns]]
}
set balance [dict get $result balance]
puts [format "resting point with clk high and equal inputs: on %.4f V and op %.4f V, sp %.4f V and sn %.4f V, rdy %.3g V" \
    [dict get $balance on_v] [dict get $balance op_v] [dict get $balance sp_v] [dict get $balance sn_v] \
    [dict get $balance rdy_v]]
puts "slow_outputs_at_ready_vdd = [format %.4f [dict get $summary outputs_at_ready]]"
puts "slow_decision_ns = [format %.4f [dict get $summary decision_ns]]"
puts "balance_ready_vdd = [format %.3g [dict get $balance ready]]"
