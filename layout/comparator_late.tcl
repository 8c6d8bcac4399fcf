set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here common.tcl]
set devices [layout::read_devices [file join $root cells comparator_late.spice]]
set output [file join $root build gds comparator_late.gds]

proc size {name key} {
    return [dict get $::devices $name $key]
}

proc gate_of {name} {
    return [list [size $name finger] [size $name l]]
}

drc off
file delete -force comparator_late.mag
load comparator_late
box values 0 0 0 0

# input pair in the order A B B A ..., A on inp

set pair {A {} B {}}
foreach name [lsort [dict keys $devices]] {
    switch [lindex [size $name nets] 1] {
        inp {dict lappend pair A $name}
        inn {dict lappend pair B $name}
    }
}
set order {}
foreach side {A B B A A B B A A B B A} {
    set names [lassign [dict get $pair $side] name]
    dict set pair $side $names
    if {[size $name ng] != 2} {
        error "$name: the pair row is drawn for two-finger devices"
    }
    lappend order [list $side $name]
}
set side_nets {A {inp xn} B {inn xp}}
set pair_length [size [lindex $order 0 1] l]
set pair_width [size [lindex $order 0 1] finger]
set pair_pitch [expr {ceil(($pair_length / 2.0 + $layout::gate_to_contact + 0.08) * 100.0) / 100.0}]
set device_step [expr {4 * $pair_pitch}]
set row_left [expr {-[llength $order] * $device_step / 2.0}]

# latch and logic row: sides {nmos net, pmos net}, gates {nmos, pmos, net}; a * also ties the shields

set row {
    {vss outn} {xm20 xm21 outp} {outn -} {xm19 xm22 sp} {vss* vdd*} {xm11 xm12 on} {sp sp}
    break
    {{} xn} {{} xm9 clk} {{} vdd} {{} xm7 clk} {on on} {xm3 xm5 op} {xn vdd}
    break
    {vss vdd} {xm23 xm26 sp} {rdyb -} {xm24 xm25 sn} {vss rdyb}
    break
    {xp vdd} {xm4 xm6 on} {op op} {{} xm8 clk} {{} vdd} {{} xm10 clk} {{} xp}
    break
    {sn sn} {xm13 xm14 op} {vss* vdd*} {xm15 xm18 sn} {outp -} {xm16 xm17 outn} {vss outp}
    break
    {vss vdd} {xm27 xm28 rdyb} {rdy rdy}
}
set row_pitch 0.45
set row_break 0.6
set lanes {}
set x 0
set previous ""
set nmos_width 0
set pmos_width 0
foreach entry $row {
    if {$entry eq "break"} {
        lappend lanes [list $x break]
        set previous break
        continue
    }
    if {$previous ne ""} {
        set x [expr {$x + ($previous eq "break" ? $row_break : $row_pitch)}]
    }
    lappend lanes [list $x $entry]
    set previous lane
    if {$entry eq {rdyb -}} {
        set centre $x
    }
    if {[llength $entry] == 3} {
        lassign $entry nmos pmos
        if {$nmos ne ""} {set nmos_width [expr {max($nmos_width, [size $nmos finger])}]}
        if {$pmos ne ""} {set pmos_width [expr {max($pmos_width, [size $pmos finger])}]}
    }
}
set shifted {}
foreach lane $lanes {
    lappend shifted [list [format %.3f [expr {[lindex $lane 0] - $centre}]] [lindex $lane 1]]
}
set lanes $shifted

# heights

set rail 0.6
set tail_bottom 0.85
set tail_top [expr {$tail_bottom + [size xm0 finger]}]
set clock_low [expr {$tail_top + 0.35}]
set levels [dict create tail [expr {$clock_low + 0.5}]]
foreach net {inp inn tail_high} {
    dict set levels $net [expr {[lindex [dict values $levels] end] + 0.5}]
}
set pair_bottom [expr {[dict get $levels tail_high] + 0.5}]
set pair_top [expr {$pair_bottom + $pair_width}]
dict set levels shield [expr {$pair_top + 0.55}]
dict set levels xn_bus [expr {[dict get $levels shield] + 0.5}]
dict set levels xp_bus [expr {[dict get $levels xn_bus] + 0.5}]
set middle_low [expr {[dict get $levels xp_bus] + 0.4}]
set middle_high [expr {$middle_low + $rail}]
set nmos_top [expr {$middle_high + 0.3 + $nmos_width}]
foreach net {rdyb outp outn {sp sn} vss on op vdd clk} number [layout::iota 9] {
    foreach one $net {
        dict set levels $one [expr {$nmos_top + 0.4 + 0.5 * $number}]
    }
}
set pmos_bottom [expr {[dict get $levels clk] + 0.4}]
set pmos_top [expr {$pmos_bottom + $pmos_width}]
set top_low [expr {$pmos_top + 0.43}]
set top_high [expr {$top_low + $rail}]
set cell_top [expr {$top_high + 0.22}]

# width

set dummy_left [expr {$row_left - 4 * $pair_pitch}]
set dummy_right [expr {-$row_left + 2 * $pair_pitch}]
set tie_inner [expr {-$dummy_left + 0.15 + 0.21}]
set half_width [expr {$tie_inner + 0.4}]
foreach lane [list [lindex $lanes 0] [lindex $lanes end]] {
    if {abs([lindex $lane 0]) + 0.5 > $half_width} {
        error "the latch row is wider than the pair row"
    }
}

# substrate ring, well and rails

foreach {low high} [list 0 $rail $middle_low $middle_high] {
    layout::rect m1 -$half_width $low $half_width $high
    layout::tie_strip p [expr {-$half_width + 0.04}] [expr {$low + 0.12}] [expr {$half_width - 0.04}] [expr {$high - 0.12}]
}
layout::rect m2 -$half_width $middle_low $half_width $middle_high
for {set x [expr {-$half_width + 0.4}]} {$x < $half_width - 0.3} {set x [expr {$x + 1.2}]} {
    layout::via 1 $x [expr {($middle_low + $middle_high) / 2.0}]
}
foreach sign {-1 1} {
    layout::rect m1 [expr {$sign * $half_width}] 0 [expr {$sign * ($half_width - 0.5)}] $middle_high
    layout::tie_strip p [expr {$sign * ($half_width - 0.04)}] 0.12 [expr {$sign * $tie_inner}] [expr {$middle_high - 0.12}]
}
layout::rect nwell -$half_width [expr {$pmos_bottom - 0.5}] $half_width $cell_top
layout::rect m1 -$half_width $top_low $half_width $top_high
layout::tie_strip n [expr {-$half_width + 0.32}] [expr {$top_low + 0.12}] [expr {$half_width - 0.32}] [expr {$top_high - 0.12}]

# pair row

set items {1}
foreach entry $order {
    lappend items [gate_of [lindex $entry 1]] 1 [gate_of [lindex $entry 1]] 1
}
layout::island n bottom $pair_bottom $row_left $pair_pitch $items
set bar_top [expr {$pair_bottom - 0.2}]
set bar_middle [expr {$bar_top - 0.15}]
set vias [dict create]
foreach entry $order number [layout::iota [llength $order]] {
    lassign $entry side name
    lassign [dict get $side_nets $side] gate_net drain_net
    set source [expr {$row_left + $number * $device_step}]
    set drain [expr {$source + 2 * $pair_pitch}]
    set half_length [expr {[size $name l] / 2.0}]
    layout::rect poly [expr {$source + $pair_pitch - $half_length}] [expr {$bar_middle - 0.15}] \
        [expr {$source + 3 * $pair_pitch + $half_length}] $bar_top
    foreach gate [list [expr {$source + $pair_pitch}] [expr {$source + 3 * $pair_pitch}]] {
        layout::rect poly [expr {$gate - $half_length}] $bar_top [expr {$gate + $half_length}] $pair_bottom
    }
    layout::poly_contact $drain $bar_middle
    layout::vertical m1 $drain [expr {[dict get $levels inp] - $layout::via_reach}] $bar_middle [expr {2 * $layout::pad_half_width}]
    layout::vertical m1 $drain [expr {$pair_bottom + 0.02}] [expr {[dict get $levels xp_bus] + $layout::via_reach}] $layout::stripe
    layout::via 1 $drain [dict get $levels $gate_net]
    layout::via 1 $drain [dict get $levels ${drain_net}_bus]
    dict lappend vias $gate_net $drain
    dict lappend vias ${drain_net}_bus $drain
}
for {set number 0} {$number <= [llength $order]} {incr number} {
    set source [expr {$row_left + $number * $device_step}]
    layout::vertical m1 $source [expr {[dict get $levels tail] - $layout::via_reach}] [expr {$pair_top - 0.02}] $layout::stripe
    foreach net {tail tail_high} {
        layout::via 1 $source [dict get $levels $net]
        dict lappend vias $net $source
    }
}

# dummies tied to vss

foreach start [list $dummy_left $dummy_right] outer [list -$half_width $half_width] {
    layout::island n bottom $pair_bottom $start $pair_pitch [list 1 [list $pair_width $pair_length] 1]
    set gate [expr {$start + $pair_pitch}]
    layout::rect poly [expr {$gate - $pair_length / 2.0}] $bar_top [expr {$gate + $pair_length / 2.0}] $pair_bottom
    layout::poly_contact $gate $bar_middle
    set inner [expr {$start < 0 ? $start + 2 * $pair_pitch + 0.105 : $start - 0.105}]
    layout::rect m1 $outer [expr {$bar_middle - $layout::pad_half_height}] $inner [expr {[dict get $levels shield] + $layout::via_reach}]
    layout::via 1 $gate [dict get $levels shield]
    dict lappend vias shield $gate
}

# clocked tail, drains at both ends so that every pair finger meets the tail through the same vias

set tail_pitch 0.3
set tail_length [size xm0 l]
layout::island n bottom $tail_bottom [expr {-2 * $tail_pitch}] $tail_pitch [list 1 [gate_of xm0] 1 [gate_of xm0] 1]
layout::rect poly [expr {-$tail_pitch - $tail_length / 2.0}] [expr {$tail_top + 0.2}] \
    [expr {$tail_pitch + $tail_length / 2.0}] [expr {$clock_low + 0.15}]
foreach gate [list -$tail_pitch $tail_pitch] {
    layout::rect poly [expr {$gate - $tail_length / 2.0}] $tail_top [expr {$gate + $tail_length / 2.0}] [expr {$tail_top + 0.2}]
}
layout::poly_contact 0 $clock_low
layout::via 1 0 $clock_low
layout::via 2 0 $clock_low
layout::vertical m1 0 [expr {$rail - 0.1}] [expr {$tail_top - 0.02}] $layout::stripe
foreach drain [list [expr {-2 * $tail_pitch}] [expr {2 * $tail_pitch}]] {
    layout::vertical m1 $drain [expr {$tail_bottom + 0.02}] [expr {[dict get $levels tail] + $layout::via_reach}] $layout::stripe
    layout::via 1 $drain [dict get $levels tail]
    dict lappend vias tail $drain
}
layout::horizontal m2 $clock_low -$half_width $layout::via_reach $layout::track_width

# latch and logic transistors

foreach kind {n p} column {0 1} align {top bottom} reference [list $nmos_top $pmos_bottom] {
    set run {}
    foreach lane [concat $lanes {{0 break}}] {
        lassign $lane x entry
        if {$entry ne "break" && [lindex $entry $column] ne ""} {
            lappend run [list $x $entry]
            continue
        }
        if {[llength $run] == 0} {
            continue
        }
        set items {}
        foreach member $run {
            set piece [lindex $member 1]
            if {[llength $piece] == 2} {
                lappend items [expr {[lindex $piece $column] ne "-"}]
            } else {
                lappend items [gate_of [lindex $piece $column]]
            }
        }
        foreach strip [layout::island $kind $align $reference [lindex $run 0 0] $row_pitch $items] {
            dict set extent $kind [format %.3f [lindex $strip 0]] [lrange $strip 1 2]
        }
        set run {}
    }
}

# latch and logic wiring

foreach lane $lanes {
    lassign $lane x entry
    if {$entry eq "break"} {
        continue
    }
    if {[llength $entry] == 3} {
        lassign $entry nmos pmos net
        set y [dict get $levels $net]
        set length [size [expr {$nmos ne "" ? $nmos : $pmos}] l]
        if {$nmos ne ""} {
            layout::vertical poly $x $nmos_top $y $length
        }
        if {$pmos ne ""} {
            layout::vertical poly $x $y $pmos_bottom $length
        }
        layout::poly_contact $x $y
        layout::via 1 $x $y
        dict lappend vias $net $x
        continue
    }
    lassign [string map {* {}} $entry] nmos pmos
    if {[dict exists $extent n $x]} {
        lassign [dict get $extent n $x] nmos_low nmos_high
    }
    if {[dict exists $extent p $x]} {
        lassign [dict get $extent p $x] pmos_low pmos_high
    }
    if {[string match {*\*} [lindex $entry 0]]} {
        layout::vertical m1 $x [expr {$nmos_high - 0.02}] [expr {[dict get $levels vss] + $layout::via_reach}] $layout::stripe
        layout::vertical m1 $x [expr {[dict get $levels vdd] - $layout::via_reach}] [expr {$pmos_low + 0.02}] $layout::stripe
        foreach net {vss vdd} {
            layout::via 1 $x [dict get $levels $net]
            dict lappend vias $net $x
        }
    }
    if {$nmos eq "vss"} {
        layout::vertical m1 $x [expr {$middle_high - 0.1}] [expr {$nmos_high - 0.02}] $layout::stripe
    }
    if {$pmos eq "vdd"} {
        layout::vertical m1 $x [expr {$pmos_low + 0.02}] [expr {$top_low + 0.1}] $layout::stripe
    }
    if {$nmos in {xn xp}} {
        layout::stack $x [expr {($nmos_low + $nmos_high) / 2.0}]
        dict set drains $nmos latch $x
        continue
    }
    if {$pmos in {xn xp}} {
        set y [expr {($pmos_low + $pmos_high) / 2.0}]
        layout::stack $x $y
        dict set drains $pmos reset [list $x $y]
        continue
    }
    if {$nmos eq $pmos && $nmos ni {vss vdd - {}}} {
        layout::vertical m1 $x [expr {$nmos_low + 0.02}] [expr {$pmos_high - 0.02}] $layout::stripe
        if {[dict exists $levels $nmos]} {
            layout::via 1 $x [dict get $levels $nmos]
            dict lappend vias $nmos $x
        }
        continue
    }
    if {$nmos ni {vss - {}}} {
        set y [dict get $levels $nmos]
        layout::vertical m1 $x [expr {$nmos_low + 0.02}] [expr {$y + $layout::via_reach}] $layout::stripe
        layout::via 1 $x $y
        dict lappend vias $nmos $x
    }
    if {$pmos ni {vdd - {}}} {
        set y [dict get $levels $pmos]
        layout::vertical m1 $x [expr {$y - $layout::via_reach}] [expr {$pmos_high - 0.02}] $layout::stripe
        layout::via 1 $x $y
        dict lappend vias $pmos $x
    }
}

# pair drains up to the latch sources and reset drains, mirrored

dict for {net ends} $drains {
    set latch [dict get $ends latch]
    lassign [dict get $ends reset] reset y
    layout::vertical m3 $latch [expr {[dict get $levels xn_bus] - $layout::via_reach}] [expr {$y + 0.1}] $layout::track_width
    set outward [expr {$reset < $latch ? -$layout::via_reach : $layout::via_reach}]
    layout::horizontal m3 $y [expr {$reset + $outward}] $latch $layout::track_width
    layout::via 2 $latch [dict get $levels ${net}_bus]
    dict lappend vias ${net}_bus $latch
}

# clock from the tail gate up to the reset gates

layout::vertical m3 0 [expr {$clock_low - $layout::via_reach}] [expr {[dict get $levels clk] + $layout::via_reach}] $layout::track_width
layout::via 2 0 [dict get $levels clk]
dict lappend vias clk 0

# metal2 tracks, both drain buses as long

set bus_places [concat [dict get $vias xn_bus] [dict get $vias xp_bus]]
dict set vias xn_bus $bus_places
dict set vias xp_bus $bus_places
set ends [dict create inp [list -$half_width $half_width] inn [list -$half_width $half_width] \
    outp [list {} $half_width] outn [list -$half_width {}]]
dict for {net places} $vias {
    set places [lsort -real $places]
    set left [expr {[lindex $places 0] - $layout::via_reach}]
    set right [expr {[lindex $places end] + $layout::via_reach}]
    if {[dict exists $ends $net]} {
        lassign [dict get $ends $net] far_left far_right
        if {$far_left ne ""} {set left $far_left}
        if {$far_right ne ""} {set right $far_right}
    }
    layout::horizontal m2 [dict get $levels $net] $left $right $layout::track_width
}

# ports

set edge [expr {$half_width - 0.3}]
foreach net {clk inp inn outp outn} {
    set y [expr {$net eq "clk" ? $clock_low : [dict get $levels $net]}]
    if {$net eq "outp"} {
        layout::pin $net m2 $edge [expr {$y - 0.1}] $half_width [expr {$y + 0.1}]
    } else {
        layout::pin $net m2 -$half_width [expr {$y - 0.1}] -$edge [expr {$y + 0.1}]
    }
}
set x [lindex [lsearch -inline -index 1 $lanes {rdy rdy}] 0]
set y [expr {([dict get $levels outp] + [dict get $levels outn]) / 2.0}]
layout::pin rdy m1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
layout::pin vdd m1 [expr {-$half_width + 0.1}] [expr {$top_high - 0.1}] [expr {$half_width - 0.1}] [expr {$top_high - 0.02}]
layout::pin vss m1 [expr {-$half_width + 0.1}] 0.02 [expr {$half_width - 0.1}] 0.1

# write

save comparator_late
gds write $output
puts "cell [format %.2f [expr {2 * $half_width}]] x [format %.2f $cell_top] um"
puts "generated comparator_late"
quit -noprompt
