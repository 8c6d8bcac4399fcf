package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc integration_table {} {
    set output [exec bash [file join $::root tools integration.sh] 2>@1]
    set rows {}
    foreach line [lrange [split [string trim $output] \n] 1 end] {
        lappend rows [split $line \t]
    }
    return [list [lindex [split $output \n] 0] $rows]
}

set table [integration_table]

test integration-rows {one row for each corner and common mode} -body {
    list [lindex $table 0] [llength [lindex $table 1]]
} -result [list [join {corner vcm_v vdd_v temp_c window_ps gm_integral_ff gm_over_id noise_uv} \t] 6]

# Hand calculation at ss, 0.72 V: vn = sqrt(4 k T / G) with T = 398.15 K.
# For G = 240 fF this is sqrt(2.199e-20 / 2.40e-13) = 303 uV.
test integration-noise-hand {the noise follows 4kT over the integral at ss, 0.72 V} -body {
    foreach row [lindex $table 1] {
        lassign $row corner vcm vdd temp window integral ratio noise
        if {$corner eq "ss" && $vcm eq "0.72"} {
            set kelvin [expr {$temp + 273.15}]
            set hand [expr {1e6 * sqrt(4 * 1.380649e-23 * $kelvin / ($integral * 1e-15))}]
            return [list [expr {abs($noise / $hand - 1) < 0.01}] [expr {$noise > 200 && $noise < 400}]]
        }
    }
    return "no ss row"
} -result {1 1}

test integration-window {each window lasts 50 ps to 1 ns and gm over Id lies between 3 and 30} -body {
    set bad {}
    foreach row [lindex $table 1] {
        lassign $row corner vcm vdd temp window integral ratio
        if {!($window > 50 && $window < 1000) || !($ratio > 3 && $ratio < 30)} {
            lappend bad $corner/$vcm
        }
    }
    set bad
} -result {}

test integration-no-kit {the script fails without the kit's models} -body {
    set command [list env PDK_ROOT=/nokit bash [file join $::root tools integration.sh]]
    list [catch {exec {*}$command 2>@1}]
} -result 1

cleanupTests
