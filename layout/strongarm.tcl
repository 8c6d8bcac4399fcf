source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval strongarm {
    # clearances of the cell in um, beyond the kit's rules

    # rails, rings and well
    variable rail 0.6
    variable edge_to_tap 0.04
    variable rail_to_tap 0.12
    variable ring_metal 0.5
    variable ring_tap 0.36
    variable rail_via_pitch 1.2
    variable rail_via_margin 0.4
    variable rail_overlap 0.1
    variable well_over_rail 0.22
    variable well_over_tap 0.32
    variable well_below_pmos 0.5

    # pair and tail
    variable rail_to_tail 0.25
    variable tail_to_clock 0.35
    variable diffusion_to_bar 0.2
    variable pair_to_shield 0.55
    variable track_pitch 0.5
    variable track_to_rail 0.4

    # latch row
    variable rail_to_latch 0.3
    variable diffusion_to_track 0.4
    variable pmos_to_rail 0.43
    variable row_margin 0.5

    # ports
    variable pin_length 0.3
    variable rail_pin {0.02 0.1}

    # channel tracks of the latch row, bottom to top; the nets of one entry share a track
    variable tracks {{sp sn} outp outn vss on op vdd rdyb clk}

    # pair sides: gate and drain nets
    variable sides {A {inp xn} B {inn xp}}

    variable devices
    variable state
}

# input pair

# The pair's devices in the drawn order, as {side name} from left to right.
proc strongarm::pair_row {devices order} {
    variable sides
    set pool [dict create]
    dict for {side nets} $sides {
        dict set pool $side {}
    }
    foreach name [lsort -dictionary [dict keys $devices]] {
        set gate [lindex [dict get $devices $name nets] 1]
        dict for {side nets} $sides {
            if {$gate eq [lindex $nets 0]} {
                dict lappend pool $side $name
            }
        }
    }
    if {[llength $order] == 0} {
        error "the pair order is empty"
    }
    foreach side $order {
        if {![dict exists $sides $side]} {
            error "the pair order names the side '$side'; the sides are A (gate on inp) and B (gate on inn)"
        }
    }
    dict for {side nets} $sides {
        set drawn [llength [lsearch -all -exact $order $side]]
        set listed [llength [dict get $pool $side]]
        if {$drawn != $listed} {
            error "the pair order has $drawn devices on side $side and the netlist $listed (gate on [lindex $nets 0])"
        }
    }
    set first [lindex [dict get $pool A] 0]
    set placed {}
    foreach side $order {
        set names [lassign [dict get $pool $side] name]
        dict set pool $side $names
        lassign [dict get $sides $side] gate drain
        lassign [dict get $devices $name nets] device_drain device_gate source
        if {$device_drain ne $drain || $source ne "tail"} {
            error "$name: a side $side device must have its drain on $drain and its source on tail"
        }
        if {[dict get $devices $name ng] != 2} {
            error "$name: the pair row is drawn for two-finger devices"
        }
        if {![same_size $devices $name $first]} {
            error "$name: every pair device must have the model, finger and length of $first"
        }
        lappend placed [list $side $name]
    }
    return $placed
}

# The dummies at the two ends of the pair's diffusion: gate and outer side on vss,
# inner side on the tail, the pair's finger and length.
proc strongarm::pair_dummies {devices pair} {
    set first [lindex $pair 0 1]
    set found {}
    dict for {name sizes} $devices {
        lassign [dict get $sizes nets] drain gate source
        if {$gate eq "vss" && "tail" in [list $drain $source]} {
            lappend found $name
        }
    }
    if {[llength $found] != 2} {
        error "the pair row needs one dummy at each end (gate on vss, one side on tail), and the netlist has [llength $found]"
    }
    foreach name $found {
        lassign [dict get $devices $name nets] drain gate source
        if {[lsort [list $drain $source]] ne {tail vss}} {
            error "$name: a pair dummy must have one side on tail and the other on vss"
        }
        if {[dict get $devices $name ng] != 1} {
            error "$name: a pair dummy is one finger"
        }
        if {![same_size $devices $name $first]} {
            error "$name: a pair dummy must have the model, finger and length of $first"
        }
    }
    return [lsort -dictionary $found]
}

proc strongarm::same_size {devices name other} {
    foreach key {finger l} {
        if {abs([dict get $devices $name $key] - [dict get $devices $other $key]) > 1e-9} {
            return 0
        }
    }
    return [expr {[dict get $devices $name model] eq [dict get $devices $other model]}]
}

proc strongarm::tail_device {devices} {
    set found {}
    dict for {name sizes} $devices {
        lassign [dict get $sizes nets] drain gate source
        if {$gate eq "clk" && $drain eq "tail" && $source eq "vss"} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "the netlist needs exactly one tail device (drain tail, gate clk, source vss), and it has [llength $found]"
    }
    set name [lindex $found 0]
    if {[dict get $devices $name ng] != 2} {
        error "$name: the tail is drawn for two fingers"
    }
    return $name
}

# latch row

# Checks the latch row against the netlist. The row is a list of lanes and the word
# break between diffusion groups. A side lane is {nmos pmos} with the net of each
# diffusion strip, "" for none, - for an uncontacted strip between two gates and a
# trailing * that ties a vss or vdd strip to its shield track. A gate lane is
# {nmos pmos net}. Every device that the pair row does not draw must appear once.
proc strongarm::check_row {devices row drawn} {
    set groups {{}}
    foreach entry $row {
        if {$entry eq "break"} {
            lappend groups {}
            continue
        }
        if {[llength $entry] ni {2 3}} {
            error "the latch row entry {$entry} is neither a side {nmos pmos} nor a gate {nmos pmos net}"
        }
        lset groups end [concat [lindex $groups end] [list $entry]]
    }
    set seen [dict create]
    foreach group $groups {
        if {[llength $group] == 0} {
            error "the latch row has an empty group: a break at its start or end, or two breaks together"
        }
        foreach entry $group number [layout::iota [llength $group]] {
            set kind [expr {$number % 2 == 0 ? 2 : 3}]
            if {[llength $entry] != $kind || ($number == [llength $group] - 1 && $kind == 3)} {
                error "the latch row must alternate sides and gates from a side to a side, and {$entry} breaks that"
            }
        }
        foreach column {0 1} type {nmos pmos} {
            check_column $devices $group $column $type $drawn seen
        }
    }
    set missing {}
    foreach name [lsort -dictionary [dict keys $devices]] {
        if {$name ni $drawn && ![dict exists $seen $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "the latch row leaves out [join $missing {, }]"
    }
}

proc strongarm::check_column {devices group column type drawn seen_name} {
    upvar 1 $seen_name seen
    set resolved [dict create]
    foreach entry $group number [layout::iota [llength $group]] {
        set piece [lindex $entry $column]
        if {[llength $entry] == 2} {
            set net [string trimright $piece *]
            if {$piece ne $net && !(($column == 0 && $net eq "vss") || ($column == 1 && $net eq "vdd"))} {
                error "only an nmos vss or a pmos vdd strip ties to a shield, not the $type strip $piece"
            }
            if {$piece eq ""} {
                continue
            }
            set left [expr {$number > 0 ? [lindex $group [expr {$number - 1}] $column] : ""}]
            set right [lindex $group [expr {$number + 1}] $column]
            if {$piece eq "-" && ($left eq "" || $right eq "")} {
                error "an uncontacted $type strip must lie between two gates"
            }
            if {$piece eq "-" && [dict exists $devices $left] && [dict exists $devices $right]
                    && abs([dict get $devices $left finger] - [dict get $devices $right finger]) > 1e-9} {
                error "$left and $right beside an uncontacted $type strip must have one width"
            }
            if {$left eq "" && $right eq ""} {
                error "the $type strip $piece has no $type gate beside it"
            }
            continue
        }
        if {$piece eq ""} {
            continue
        }
        set name $piece
        if {![dict exists $devices $name]} {
            error "the latch row names $name, which is not a device of the netlist"
        }
        if {$name in $drawn} {
            error "the latch row names $name, which the pair row draws"
        }
        if {[dict exists $seen $name]} {
            error "the latch row draws $name twice"
        }
        dict set seen $name 1
        set model [dict get $devices $name model]
        if {![string match *$type $model]} {
            error "$name is a $model in the $type column of the latch row"
        }
        lassign [dict get $devices $name nets] drain gate source
        if {[lindex $entry 2] ne $gate} {
            error "the latch row gives $name the gate net [lindex $entry 2], and the netlist $gate"
        }
        set left [string trimright [lindex $group [expr {$number - 1}] $column] *]
        set right [string trimright [lindex $group [expr {$number + 1}] $column] *]
        if {$left eq "" || $right eq ""} {
            error "$name has no $type strip on each side in the latch row"
        }
        set terminals [list $drain $source]
        set open {}
        foreach net [list $left $right] place [list [expr {$number - 1}] [expr {$number + 1}]] {
            if {$net eq "-"} {
                lappend open $place
                continue
            }
            set index [lsearch -exact $terminals $net]
            if {$index < 0} {
                error "the latch row puts $name between $left and $right, and the netlist between $drain and $source"
            }
            set terminals [lreplace $terminals $index $index]
        }
        foreach place $open net $terminals {
            set between "[lindex $group [expr {$place - 1}] $column] and [lindex $group [expr {$place + 1}] $column]"
            if {[dict exists $resolved $place] && [dict get $resolved $place] ne $net} {
                error "the uncontacted $type strip between $between would join [dict get $resolved $place] and $net"
            }
            if {[terminals $devices $net] != 2} {
                error "the uncontacted $type strip between $between is $net, which other devices reach too"
            }
            dict set resolved $place $net
        }
    }
}

# drain, gate and source terminals on a net
proc strongarm::terminals {devices net} {
    set count 0
    dict for {name sizes} $devices {
        foreach terminal [lrange [dict get $sizes nets] 0 2] {
            incr count [expr {$terminal eq $net}]
        }
    }
    return $count
}

# lane positions: pitch within a group, break between groups, centred on zero; a break keeps its place in the list
proc strongarm::place_lanes {row pitch gap} {
    set lanes {}
    set x 0
    set previous ""
    foreach entry $row {
        if {$entry eq "break"} {
            lappend lanes [list $x break]
            set previous break
            continue
        }
        if {$previous ne ""} {
            set x [expr {$x + ($previous eq "break" ? $gap : $pitch)}]
        }
        lappend lanes [list $x $entry]
        set previous lane
    }
    set centre [expr {$x / 2.0}]
    set placed {}
    foreach lane $lanes {
        lappend placed [list [format %.3f [expr {[lindex $lane 0] - $centre}]] [lindex $lane 1]]
    }
    return $placed
}

# drawing

proc strongarm::size {name key} {
    variable devices
    return [dict get $devices $name $key]
}

proc strongarm::gate_of {name} {
    return [list [size $name finger] [size $name l]]
}

proc strongarm::level {net} {
    variable state
    return [dict get $state levels $net]
}

proc strongarm::add_via {net x} {
    variable state
    dict with state {
        dict lappend vias $net $x
    }
}

# Draws the cell in Magic and writes its GDS. Returns the cell's width and height in um.
proc strongarm::draw {cell netlist output pair_order row} {
    variable devices
    variable state
    set devices [layout::read_devices $netlist]
    set pair [pair_row $devices $pair_order]
    set dummies [pair_dummies $devices $pair]
    set tail [tail_device $devices]
    set drawn [concat [lmap entry $pair {lindex $entry 1}] $dummies [list $tail]]
    check_row $devices $row $drawn
    layout::load_rules

    set state [dict create cell $cell pair $pair dummies $dummies tail $tail row $row \
        levels {} vias {} extent {} drains {}]
    plan

    drc off
    file delete -force $cell.mag
    load $cell
    box values 0 0 0 0
    draw_rails
    draw_pair
    draw_tail
    draw_row
    wire_row
    wire_drains
    wire_clock
    draw_tracks
    draw_ports

    save $cell
    gds write $output
    return [list [format %.2f [expr {2 * [dict get $state half_width]}]] [format %.2f [dict get $state cell_top]]]
}

# pitches, heights and width
proc strongarm::plan {} {
    variable state
    variable tracks
    variable rail
    variable rail_to_tail
    variable tail_to_clock
    variable track_pitch
    variable pair_to_shield
    variable track_to_rail
    variable rail_to_latch
    variable diffusion_to_track
    variable pmos_to_rail
    variable well_over_rail
    variable edge_to_tap
    variable ring_tap
    variable row_margin
    set pair [dict get $state pair]
    set first [lindex $pair 0 1]
    set tail [dict get $state tail]

    # pitches
    set pair_pitch [layout::grid_up [expr {[size $first l] / 2.0 + [layout::rule gate_to_diffcont]}]]
    set tail_pitch [layout::grid_up [expr {[size $tail l] / 2.0 + [layout::rule gate_to_diffcont]}]]
    set row_pitch [layout::grid_up [expr {[layout::rule pad_width] / 2.0 + [layout::rule stripe] / 2.0
        + [layout::rule metal_spacing]}]]
    foreach entry [dict get $state row] {
        if {[llength $entry] != 3} {
            continue
        }
        foreach name [lrange $entry 0 1] {
            if {$name ne ""} {
                set fit [layout::grid_up [expr {[size $name l] / 2.0 + [layout::rule gate_to_diffcont]}]]
                set row_pitch [expr {max($row_pitch, $fit)}]
            }
        }
    }
    set row_break [layout::grid_up [expr {max(2 * [layout::strip_half] + [layout::rule diff_spacing],
        [layout::rule stripe] + [layout::rule metal_spacing])}]]
    set lanes [place_lanes [dict get $state row] $row_pitch $row_break]
    set nmos_width 0
    set pmos_width 0
    foreach lane $lanes {
        set entry [lindex $lane 1]
        if {[llength $entry] == 3} {
            lassign $entry nmos pmos
            if {$nmos ne ""} {set nmos_width [expr {max($nmos_width, [size $nmos finger])}]}
            if {$pmos ne ""} {set pmos_width [expr {max($pmos_width, [size $pmos finger])}]}
        }
    }
    set device_step [expr {4 * $pair_pitch}]
    set row_left [expr {-[llength $pair] * $device_step / 2.0}]

    # heights
    set tail_bottom [expr {$rail + $rail_to_tail}]
    set tail_top [expr {$tail_bottom + [size $tail finger]}]
    set clock_low [expr {$tail_top + $tail_to_clock}]
    set levels [dict create]
    set y $clock_low
    foreach net {tail inp inn tail_high} {
        set y [expr {$y + $track_pitch}]
        dict set levels $net $y
    }
    set pair_bottom [expr {$y + $track_pitch}]
    set pair_top [expr {$pair_bottom + [size $first finger]}]
    set y [expr {$pair_top + $pair_to_shield}]
    dict set levels shield $y
    foreach net {xn_bus xp_bus} {
        set y [expr {$y + $track_pitch}]
        dict set levels $net $y
    }
    set middle_low [expr {$y + $track_to_rail}]
    set middle_high [expr {$middle_low + $rail}]
    set nmos_top [expr {$middle_high + $rail_to_latch + $nmos_width}]
    set y [expr {$nmos_top + $diffusion_to_track - $track_pitch}]
    foreach entry $tracks {
        set y [expr {$y + $track_pitch}]
        foreach net $entry {
            dict set levels $net $y
        }
    }
    set pmos_bottom [expr {$y + $diffusion_to_track}]
    set pmos_top [expr {$pmos_bottom + $pmos_width}]
    set top_low [expr {$pmos_top + $pmos_to_rail}]
    set top_high [expr {$top_low + $rail}]
    set cell_top [expr {$top_high + $well_over_rail}]

    # width: the wider of the pair row with its ring and the latch row
    set outer [expr {-$row_left + 2 * $pair_pitch}]
    set pair_half [expr {$outer + [layout::strip_half] + [layout::rule diff_spacing] + $ring_tap + $edge_to_tap}]
    set row_half [expr {max(abs([lindex $lanes 0 0]), abs([lindex $lanes end 0])) + $row_margin}]
    set half_width [layout::grid_up [expr {max($pair_half, $row_half)}]]

    dict set state lanes $lanes
    dict set state levels $levels
    foreach name {pair_pitch tail_pitch row_pitch device_step row_left tail_bottom tail_top clock_low
            pair_bottom pair_top middle_low middle_high nmos_top pmos_bottom pmos_top top_low top_high
            cell_top outer half_width} {
        dict set state $name [set $name]
    }
}

proc strongarm::get {args} {
    variable state
    set values {}
    foreach name $args {
        lappend values [dict get $state $name]
    }
    return $values
}

# substrate ring, well and rails
proc strongarm::draw_rails {} {
    variable rail
    variable edge_to_tap
    variable rail_to_tap
    variable well_over_tap
    variable well_below_pmos
    variable ring_metal
    variable ring_tap
    variable rail_via_pitch
    variable rail_via_margin
    lassign [get half_width middle_low middle_high pmos_bottom top_low top_high cell_top] \
        half middle_low middle_high pmos_bottom top_low top_high cell_top
    foreach {low high} [list 0 $rail $middle_low $middle_high] {
        layout::rect m1 -$half $low $half $high
        layout::tie_strip p [expr {-$half + $edge_to_tap}] [expr {$low + $rail_to_tap}] \
            [expr {$half - $edge_to_tap}] [expr {$high - $rail_to_tap}]
    }
    layout::rect m2 -$half $middle_low $half $middle_high
    set reach [expr {floor(($half - $rail_via_margin) / $rail_via_pitch)}]
    for {set step [expr {-$reach}]} {$step <= $reach} {set step [expr {$step + 1}]} {
        layout::via 1 [expr {$step * $rail_via_pitch}] [expr {($middle_low + $middle_high) / 2.0}]
    }
    foreach sign {-1 1} {
        layout::rect m1 [expr {$sign * $half}] 0 [expr {$sign * ($half - $ring_metal)}] $middle_high
        layout::tie_strip p [expr {$sign * ($half - $edge_to_tap)}] $rail_to_tap \
            [expr {$sign * ($half - $edge_to_tap - $ring_tap)}] [expr {$middle_high - $rail_to_tap}]
    }
    layout::rect nwell -$half [expr {$pmos_bottom - $well_below_pmos}] $half $cell_top
    layout::rect m1 -$half $top_low $half $top_high
    layout::tie_strip n [expr {-$half + $well_over_tap}] [expr {$top_low + $rail_to_tap}] \
        [expr {$half - $well_over_tap}] [expr {$top_high - $rail_to_tap}]
}

# input pair on one diffusion with a dummy at each end
proc strongarm::draw_pair {} {
    variable state
    variable sides
    variable diffusion_to_bar
    variable ring_metal
    lassign [get pair dummies pair_pitch device_step row_left pair_bottom pair_top outer half_width] \
        pair dummies pitch step row_left pair_bottom pair_top outer half
    set first [lindex $pair 0 1]
    set length [size $first l]
    set half_length [expr {$length / 2.0}]
    set inset [layout::stripe_inset]
    set reach [layout::rule via_reach]
    set stripe [layout::rule stripe]
    set pad_width [layout::rule pad_width]
    set pad_height [layout::rule pad_height]
    set bar_top [expr {$pair_bottom - $diffusion_to_bar}]
    set bar_half [expr {[layout::rule contact_size] / 2.0 + [layout::rule poly_surround]}]
    set bar_middle [expr {$bar_top - $bar_half}]
    set bar_bottom [expr {$bar_top - 2 * $bar_half}]

    set items [list 1 [gate_of [lindex $dummies 0]] 1]
    foreach entry $pair {
        lappend items [gate_of [lindex $entry 1]] 1 [gate_of [lindex $entry 1]] 1
    }
    lappend items [gate_of [lindex $dummies 1]] 1
    layout::island n bottom $pair_bottom -$outer $pitch $items

    foreach entry $pair number [layout::iota [llength $pair]] {
        lassign $entry side name
        lassign [dict get $sides $side] gate_net drain_net
        set source [expr {$row_left + $number * $step}]
        set drain [expr {$source + 2 * $pitch}]
        layout::rect poly [expr {$source + $pitch - $half_length}] $bar_bottom \
            [expr {$source + 3 * $pitch + $half_length}] $bar_top
        foreach gate [list [expr {$source + $pitch}] [expr {$source + 3 * $pitch}]] {
            layout::rect poly [expr {$gate - $half_length}] $bar_top [expr {$gate + $half_length}] $pair_bottom
        }
        layout::poly_contact $drain $bar_middle
        layout::vertical m1 $drain [expr {[level inp] - $reach}] $bar_middle $pad_width
        layout::vertical m1 $drain [expr {$pair_bottom + $inset}] [expr {[level xp_bus] + $reach}] $stripe
        layout::via 1 $drain [level $gate_net]
        layout::via 1 $drain [level ${drain_net}_bus]
        add_via $gate_net $drain
        add_via ${drain_net}_bus $drain
    }
    for {set number 0} {$number <= [llength $pair]} {incr number} {
        set source [expr {$row_left + $number * $step}]
        layout::vertical m1 $source [expr {[level tail] - $reach}] [expr {$pair_top - $inset}] $stripe
        foreach net {tail tail_high} {
            layout::via 1 $source [level $net]
            add_via $net $source
        }
    }

    # dummies: gate contact below the outer strip, both on the ring
    foreach sign {-1 1} {
        set strip [expr {$sign * $outer}]
        set gate [expr {$strip - $sign * $pitch}]
        layout::rect poly [expr {$gate - $half_length}] $bar_top [expr {$gate + $half_length}] $pair_bottom
        layout::rect poly [expr {$strip + $sign * $bar_half}] $bar_bottom [expr {$gate - $sign * $half_length}] $bar_top
        layout::poly_contact $strip $bar_middle
        layout::rect m1 [expr {$sign * ($half - $ring_metal)}] [expr {$bar_middle - $pad_height / 2.0}] \
            [expr {$strip - $sign * $pad_width / 2.0}] [expr {[level shield] + $reach}]
        layout::via 1 $strip [level shield]
        add_via shield $strip
    }
}

# clocked tail, drains at both ends so that every pair finger meets the tail through the same vias
proc strongarm::draw_tail {} {
    variable rail
    variable diffusion_to_bar
    variable rail_overlap
    lassign [get tail tail_pitch tail_bottom tail_top clock_low] tail pitch tail_bottom tail_top clock_low
    set half_length [expr {[size $tail l] / 2.0}]
    set bar_half [expr {[layout::rule contact_size] / 2.0 + [layout::rule poly_surround]}]
    set inset [layout::stripe_inset]
    set reach [layout::rule via_reach]
    layout::island n bottom $tail_bottom [expr {-2 * $pitch}] $pitch [list 1 [gate_of $tail] 1 [gate_of $tail] 1]
    layout::rect poly [expr {-$pitch - $half_length}] [expr {$tail_top + $diffusion_to_bar}] \
        [expr {$pitch + $half_length}] [expr {$clock_low + $bar_half}]
    foreach gate [list -$pitch $pitch] {
        layout::rect poly [expr {$gate - $half_length}] $tail_top [expr {$gate + $half_length}] [expr {$tail_top + $diffusion_to_bar}]
    }
    layout::poly_contact 0 $clock_low
    layout::stack 0 $clock_low horizontal
    layout::vertical m1 0 [expr {$rail - $rail_overlap}] [expr {$tail_top - $inset}] [layout::rule stripe]
    foreach drain [list [expr {-2 * $pitch}] [expr {2 * $pitch}]] {
        layout::vertical m1 $drain [expr {$tail_bottom + $inset}] [expr {[level tail] + $reach}] [layout::rule stripe]
        layout::via 1 $drain [level tail]
        add_via tail $drain
    }
}

# latch and logic transistors
proc strongarm::draw_row {} {
    variable state
    lassign [get lanes row_pitch nmos_top pmos_bottom] lanes pitch nmos_top pmos_bottom
    set extent [dict create n {} p {}]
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
            foreach strip [layout::island $kind $align $reference [lindex $run 0 0] $pitch $items] {
                dict set extent $kind [format %.3f [lindex $strip 0]] [lrange $strip 1 2]
            }
            set run {}
        }
    }
    dict set state extent $extent
}

# latch and logic wiring: gates to their tracks, strips to tracks, rails and straps
proc strongarm::wire_row {} {
    variable state
    variable rail_overlap
    lassign [get lanes extent nmos_top pmos_bottom middle_high top_low levels] \
        lanes extent nmos_top pmos_bottom middle_high top_low levels
    set inset [layout::stripe_inset]
    set reach [layout::rule via_reach]
    set stripe [layout::rule stripe]
    set drains [dict create]
    set loose [dict create]
    foreach lane $lanes {
        lassign $lane x entry
        if {$entry eq "break"} {
            continue
        }
        if {[llength $entry] == 3} {
            lassign $entry nmos pmos net
            set y [level $net]
            if {$nmos ne ""} {
                layout::vertical poly $x $nmos_top $y [size $nmos l]
            }
            if {$pmos ne ""} {
                layout::vertical poly $x $y $pmos_bottom [size $pmos l]
            }
            layout::poly_contact $x $y
            layout::via 1 $x $y
            add_via $net $x
            continue
        }
        lassign [string map {* {}} $entry] nmos pmos
        set key [format %.3f $x]
        if {[dict exists $extent n $key]} {
            lassign [dict get $extent n $key] nmos_low nmos_high
        }
        if {[dict exists $extent p $key]} {
            lassign [dict get $extent p $key] pmos_low pmos_high
        }
        if {[string match {*\*} [lindex $entry 0]]} {
            layout::vertical m1 $x [expr {$nmos_high - $inset}] [expr {[level vss] + $reach}] $stripe
            layout::vertical m1 $x [expr {[level vdd] - $reach}] [expr {$pmos_low + $inset}] $stripe
            foreach net {vss vdd} {
                layout::via 1 $x [level $net]
                add_via $net $x
            }
        }
        if {$nmos eq "vss"} {
            layout::vertical m1 $x [expr {$middle_high - $rail_overlap}] [expr {$nmos_high - $inset}] $stripe
        }
        if {$pmos eq "vdd"} {
            layout::vertical m1 $x [expr {$pmos_low + $inset}] [expr {$top_low + $rail_overlap}] $stripe
        }
        if {$nmos in {xn xp}} {
            layout::stack $x [expr {($nmos_low + $nmos_high) / 2.0}]
            dict set drains $nmos latch $x
            set nmos ""
        }
        if {$pmos in {xn xp}} {
            set y [expr {($pmos_low + $pmos_high) / 2.0}]
            layout::stack $x $y
            dict set drains $pmos reset [list $x $y]
            set pmos ""
        }
        if {$nmos eq $pmos && $nmos ni {vss vdd - {}}} {
            layout::vertical m1 $x [expr {$nmos_low + $inset}] [expr {$pmos_high - $inset}] $stripe
            if {[dict exists $levels $nmos]} {
                layout::via 1 $x [level $nmos]
                add_via $nmos $x
            } else {
                dict set state stripes $nmos $x
            }
            continue
        }
        if {$nmos ni {vss vdd - {}}} {
            if {[dict exists $levels $nmos]} {
                set y [level $nmos]
                layout::vertical m1 $x [expr {$nmos_low + $inset}] [expr {$y + $reach}] $stripe
                layout::via 1 $x $y
                add_via $nmos $x
            } else {
                dict lappend loose n,$nmos [list $x $nmos_low $nmos_high]
            }
        }
        if {$pmos ni {vss vdd - {}}} {
            if {[dict exists $levels $pmos]} {
                set y [level $pmos]
                layout::vertical m1 $x [expr {$y - $reach}] [expr {$pmos_high - $inset}] $stripe
                layout::via 1 $x $y
                add_via $pmos $x
            } else {
                dict lappend loose p,$pmos [list $x $pmos_low $pmos_high]
            }
        }
    }

    # straps: a net without a track joins its strips on metal2 across their common middle
    dict for {key strips} $loose {
        lassign [split $key ,] kind net
        if {[llength $strips] < 2} {
            error "the net $net of the latch row has one strip and no track"
        }
        set low -1e9
        set high 1e9
        foreach strip $strips {
            lassign $strip x bottom top
            set low [expr {max($low, $bottom)}]
            set high [expr {min($high, $top)}]
        }
        set y [expr {($low + $high) / 2.0}]
        dict set state levels $net $y
        foreach strip $strips {
            layout::via 1 [lindex $strip 0] $y
            add_via $net [lindex $strip 0]
        }
    }
    dict set state drains $drains
}

# pair drains up to the latch sources and reset drains, mirrored
proc strongarm::wire_drains {} {
    variable state
    set reach [layout::rule via_reach]
    set half [expr {[layout::rule via_size] / 2.0}]
    dict for {net ends} [dict get $state drains] {
        set latch [dict get $ends latch]
        lassign [dict get $ends reset] reset y
        layout::vertical m3 $latch [expr {[level xn_bus] - $reach}] [expr {$y + $half}] [layout::rule track_width]
        set outward [expr {$reset < $latch ? -$reach : $reach}]
        layout::horizontal m3 $y [expr {$reset + $outward}] $latch [layout::rule track_width]
        layout::via 2 $latch [level ${net}_bus]
        add_via ${net}_bus $latch
    }
}

# clock from the top edge down the middle to the tail gate, across the reset gates' track
proc strongarm::wire_clock {} {
    lassign [get clock_low top_high] clock_low top_high
    layout::vertical m3 0 [expr {$clock_low - [layout::rule via_reach]}] $top_high [layout::rule track_width]
    layout::via 2 0 [level clk]
    add_via clk 0
}

# metal2 tracks, both drain buses as long
proc strongarm::draw_tracks {} {
    variable state
    set half [dict get $state half_width]
    set reach [layout::rule via_reach]
    set vias [dict get $state vias]
    set bus_places [concat [dict get $vias xn_bus] [dict get $vias xp_bus]]
    dict set vias xn_bus $bus_places
    dict set vias xp_bus $bus_places
    set ends [dict create inp [list -$half $half] inn [list -$half $half] \
        outp [list {} $half] outn [list -$half {}]]
    dict for {net places} $vias {
        set places [lsort -real $places]
        set left [expr {[lindex $places 0] - $reach}]
        set right [expr {[lindex $places end] + $reach}]
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] far_left far_right
            if {$far_left ne ""} {set left $far_left}
            if {$far_right ne ""} {set right $far_right}
        }
        layout::horizontal m2 [level $net] $left $right [layout::rule track_width]
    }
}

proc strongarm::draw_ports {} {
    variable state
    variable pin_length
    variable rail_pin
    lassign [get half_width top_high] half top_high
    set width [layout::rule track_width]
    set edge [expr {$half - $pin_length}]
    foreach net {inp inn outn} {
        set y [level $net]
        layout::pin $net m2 -$half [expr {$y - $width / 2.0}] -$edge [expr {$y + $width / 2.0}]
    }
    set y [level outp]
    layout::pin outp m2 $edge [expr {$y - $width / 2.0}] $half [expr {$y + $width / 2.0}]
    layout::pin clk m3 [expr {-$width / 2.0}] [expr {$top_high - $pin_length}] [expr {$width / 2.0}] $top_high
    if {![dict exists $state stripes rdy]} {
        error "the latch row has no strip that joins the rdy nmos and pmos"
    }
    set x [dict get $state stripes rdy]
    set y [expr {([level outp] + [level outn]) / 2.0}]
    layout::pin rdy m1 [expr {$x - $width / 2.0}] [expr {$y - $width / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $width / 2.0}]
    lassign $rail_pin outer inner
    layout::pin vdd m1 [expr {-$half + $inner}] [expr {$top_high - $inner}] [expr {$half - $inner}] [expr {$top_high - $outer}]
    layout::pin vss m1 [expr {-$half + $inner}] $outer [expr {$half - $inner}] $inner
}
