package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout common.tcl]
set cases [file join $root tests cases]

test devices-read {sizes in microns, fingers and a continued line} -body {
    set devices [layout::read_devices [file join $cases devices_good.spice]]
    set first [dict get $devices xm1]
    set second [dict get $devices xm2]
    list [dict keys $devices] [dict get $first nets] [dict get $first model] \
        [format %.3f [dict get $first w]] [format %.3f [dict get $first l]] [dict get $first ng] \
        [format %.3f [dict get $first finger]] [format %.3f [dict get $second w]] [dict get $second ng]
} -result {{xm1 xm2} {a b c vss} sg13_lv_nmos 4.000 0.260 2 2.000 1.000 1}

test devices-one-finger {the finger of a single-finger device is its whole width, with or without ng} -body {
    set devices [layout::read_devices [file join $cases devices_suffixes.spice]]
    set result {}
    foreach name {xm1 xm2} {
        set sizes [dict get $devices $name]
        lappend result [dict get $sizes ng] [format %.3f [dict get $sizes w]] \
            [format %.3f [dict get $sizes finger]] [format %.3f [dict get $sizes l]]
    }
    set result
} -result {1 1.500 1.500 0.130 1 3.000 3.000 0.130}

test devices-odd-fingers {a width that the fingers do not divide evenly gives fractional fingers} -body {
    set devices [layout::read_devices [file join $cases devices_odd_fingers.spice]]
    lmap name {xm1 xm2} {format %.3f [dict get $devices $name finger]}
} -result {1.500 1.000}

test devices-milli {the m suffix is milli, in either case} -body {
    set result {}
    foreach size {0.002m 0.002M 1.3e-4m} {
        lappend result [format %.3f [layout::micron $size]]
    }
    set result
} -result {2.000 2.000 0.130}

test devices-mega {the meg suffix is not a layout size} -body {
    layout::micron 1meg
} -returnCodes error -result {cannot read the size 1meg}

test devices-garbled-number {a number with two points fails with the reader's message} -body {
    layout::micron 1.2.3u
} -returnCodes error -result {cannot read the size 1.2.3u}

test devices-negative {a size below zero fails} -body {
    layout::micron -1u
} -returnCodes error -result {cannot read the size -1u}

test devices-bare-exponent {an exponent without digits fails} -body {
    layout::micron 2e
} -returnCodes error -result {cannot read the size 2e}

test devices-schematic {the late comparator has 45 devices, 12 pair devices of 2 um fingers and 2 dummies of the pair's finger} -body {
    set devices [layout::read_devices [file join $root cells comparator_late.spice]]
    set pair 0
    set dummies 0
    dict for {name sizes} $devices {
        if {[lindex [dict get $sizes nets] 1] in {inp inn} && [dict get $sizes finger] == 2.0} {
            incr pair
        }
        if {[dict get $sizes nets] eq {tail vss vss vss} && [dict get $sizes finger] == 2.0} {
            incr dummies
        }
    }
    list [dict size $devices] $pair $dummies
} -result {45 12 2}

test devices-multiplied {m= is refused} -body {
    layout::read_devices [file join $cases devices_multiplied.spice]
} -returnCodes error -result {xm1 uses m=, which the layout does not draw}

test devices-garbled {a size that is not a number fails} -body {
    layout::read_devices [file join $cases devices_garbled.spice]
} -returnCodes error -result {cannot read the size 4q}

test devices-no-length {a device without l fails} -body {
    layout::read_devices [file join $cases devices_no_length.spice]
} -returnCodes error -result {xm1 has no l}

test devices-missing-file {a missing schematic fails} -body {
    layout::read_devices [file join $cases no_such.spice]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
