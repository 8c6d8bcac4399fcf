set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::slow

# bisection of the second period's input from -1 mV to +1 mV after each prior input
set steps 24
set priors {10e-3 -10e-3}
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
    set channel [open $header r]
    set options [::coirra::slow::missing_options [read $channel]]
    close $channel
    set run [list ::coirra::slow::simulate ngspice $directory $header $netlist $options $::env(SIGNOFF_VDD)]

    set runs {}
    set lines {}
    foreach prior $priors {
        set result [::coirra::slow::bisect $run $prior $low $high $steps]
        set these [dict get $result runs]
        lappend runs {*}$these
        lappend lines [format "after %+g mV the balance point lies from %+.9f mV to %+.9f mV\
            (width %.3g V, %d runs), decision %.3f ns at -1 mV, %.3f ns at +1 mV and %.3f ns in the last run" \
            [expr {$prior * 1e3}] [expr {[dict get $result low] * 1e3}] [expr {[dict get $result high] * 1e3}] \
            [expr {[dict get $result high] - [dict get $result low]}] [llength $these] \
            [dict get [lindex $these 0] decision_ns] [dict get [lindex $these 1] decision_ns] \
            [dict get [lindex $these end] decision_ns]]
    }
    set summary [::coirra::slow::summary $runs]
} message]} {
    puts stderr "comparator_slow: $message"
    exit 1
}

# lines without '=', so signoff reads no figure from them
foreach line $lines {
    puts $line
}
foreach {key what} {lowest "least output level at ready" slowest "slowest decision"} {
    set worst [dict get $summary $key]
    puts [format "%s in %s: outp %.4f and outn %.4f of vdd at ready, %.3f ns" $what \
        [::coirra::slow::run_name [dict get $worst prior] [dict get $worst index] [dict get $worst input]] \
        [dict get $worst outp_level] [dict get $worst outn_level] [dict get $worst decision_ns]]
}
puts "slow_outputs_at_ready_vdd = [format %.4f [dict get $summary outputs_at_ready]]"
puts "slow_decision_ns = [format %.4f [dict get $summary decision_ns]]"
