namespace eval layout {
    variable rules {}

    # values the kit's rule set does not give, in um
    variable own_rules {
        stripe 0.21
        pad_width 0.29
        pad_height 0.32
        via_reach 0.145
        track_width 0.2
        landing_long 0.5
        landing_short 0.3
        tap_inset 0.1
    }
}

# rule values: the kit's rule set, read in a Magic session started with the kit's magicrc

proc layout::load_rules {} {
    variable rules
    variable own_rules
    if {![info exists ::sg13g2::ruleset]} {
        error "the kit's rule set sg13g2::ruleset is missing: start Magic with the kit's magicrc"
    }
    set kit $::sg13g2::ruleset
    foreach key {contact_size diff_surround gate_to_diffcont gate_extension poly_surround
            metal_surround metal_spacing diff_spacing sub_surround via_size} {
        if {![dict exists $kit $key]} {
            error "the kit's rule set has no $key"
        }
        if {![string is double -strict [dict get $kit $key]] || [dict get $kit $key] <= 0} {
            error "the kit's rule $key is not a size: [dict get $kit $key]"
        }
    }
    set rules [dict merge $kit $own_rules]
    return $rules
}

proc layout::rule {name} {
    variable rules
    if {[dict size $rules] == 0} {
        error "the rule values are not loaded: call layout::load_rules first"
    }
    if {![dict exists $rules $name]} {
        error "no rule $name"
    }
    return [dict get $rules $name]
}

# a size rounded up to the 10 nm grid of the cell's pitches
proc layout::grid_up {value} {
    return [expr {ceil(round($value * 1e5) / 1e3) / 100.0}]
}

# sizes from the schematic

proc layout::micron {text} {
    set scales {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]
            || ![string is double -strict $number] || $number <= 0} {
        error "cannot read the size $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number) * 1e6}]
    }
    return [expr {double($number) * [dict get $scales [string tolower $suffix]]}]
}

proc layout::read_devices {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![regexp {^x} [lindex $words 0]]} {
            continue
        }
        set sizes [dict create ng 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set sizes $key $value
            }
        }
        if {[dict exists $sizes m]} {
            error "[lindex $words 0] uses m=, which the layout does not draw"
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "[lindex $words 0] has no $key"
            }
        }
        set ng [dict get $sizes ng]
        dict set devices [lindex $words 0] [dict create \
            nets [lrange $words 1 4] model [lindex $words 5] ng $ng \
            w [micron [dict get $sizes w]] l [micron [dict get $sizes l]] \
            finger [expr {[micron [dict get $sizes w]] / $ng}]]
    }
    return $devices
}

# drawing, on the kit's 5 nm grid

proc layout::coordinate {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [coordinate [expr {min($x1, $x2)}]] [coordinate [expr {min($y1, $y2)}]] \
        [coordinate [expr {max($x1, $x2)}]] [coordinate [expr {max($y1, $y2)}]]
    paint $layer
}

proc layout::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc layout::horizontal {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc layout::via {level x y} {
    square [expr {$level == 1 ? "via1" : "via2"}] $x $y [expr {[rule via_size] / 2.0}]
}

# metal1 to metal3, with a metal2 landing of the minimum area; direction is the long side
proc layout::stack {x y {direction vertical}} {
    set long [expr {[rule landing_long] / 2.0}]
    set short [expr {[rule landing_short] / 2.0}]
    if {$direction eq "vertical"} {
        rect m2 [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    } else {
        rect m2 [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    }
    via 1 $x $y
    via 2 $x $y
}

proc layout::poly_contact {x y} {
    set half [expr {[rule contact_size] / 2.0}]
    square poly $x $y [expr {$half + [rule poly_surround]}]
    square pc $x $y $half
    rect m1 [expr {$x - [rule pad_width] / 2.0}] [expr {$y - [rule pad_height] / 2.0}] \
        [expr {$x + [rule pad_width] / 2.0}] [expr {$y + [rule pad_height] / 2.0}]
}

proc layout::pin {name layer x1 y1 x2 y2} {
    box values [coordinate $x1] [coordinate $y1] [coordinate $x2] [coordinate $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc layout::tie_strip {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut [expr {$kind eq "p" ? "psc" : "nsc"}]
    set inset [rule tap_inset]
    set half [expr {[rule contact_size] / 2.0}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $cut [expr {min($x1, $x2) + $inset}] [expr {$middle - $half}] \
            [expr {max($x1, $x2) - $inset}] [expr {$middle + $half}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $cut [expr {$middle - $half}] [expr {min($y1, $y2) + $inset}] \
            [expr {$middle + $half}] [expr {max($y1, $y2) - $inset}]
    }
}

# half width of a contacted diffusion strip
proc layout::strip_half {} {
    return [expr {[rule contact_size] / 2.0 + [rule diff_surround]}]
}

# metal1 stripes end this far inside their diffusion strip
proc layout::stripe_inset {} {
    return [expr {[rule diff_surround] - [rule metal_surround]}]
}

# diffusion island: sides (1 contacted, 0 not) between gates {width length}, aligned at reference

proc layout::island {kind align reference start pitch items} {
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cut [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set channel [expr {$kind eq "n" ? "nfet" : "pfet"}]
    set half [expr {[rule contact_size] / 2.0}]
    set edge [strip_half]
    set surround [rule diff_surround]
    set inset [stripe_inset]
    set endcap [rule gate_extension]
    set gates {}
    set sides {}
    set index 0
    foreach item $items {
        set x [expr {$start + $pitch * $index}]
        if {$index % 2 == 0} {
            lappend sides [list $x $item]
        } else {
            lassign $item width length
            if {$align eq "bottom"} {
                set span [list $reference [expr {$reference + $width}]]
            } else {
                set span [list [expr {$reference - $width}] $reference]
            }
            lappend gates [list $x $length $span]
        }
        incr index
    }
    set strips {}
    foreach side $sides number [iota [llength $sides]] {
        lassign $side x contacted
        set neighbours {}
        if {$number > 0} {lappend neighbours [lindex $gates [expr {$number - 1}]]}
        if {$number < [llength $gates]} {lappend neighbours [lindex $gates $number]}
        set low 1e9
        set high -1e9
        foreach gate $neighbours {
            lassign [lindex $gate 2] bottom top
            set low [expr {min($low, $bottom)}]
            set high [expr {max($high, $top)}]
        }
        if {$contacted} {
            rect $diffusion [expr {$x - $edge}] $low [expr {$x + $edge}] $high
            foreach gate $neighbours {
                lassign $gate centre length span
                lassign $span bottom top
                if {$centre < $x} {
                    rect $diffusion [expr {$centre + $length / 2.0}] $bottom [expr {$x - $edge}] $top
                } else {
                    rect $diffusion [expr {$x + $edge}] $bottom [expr {$centre - $length / 2.0}] $top
                }
            }
            rect $cut [expr {$x - $half}] [expr {$low + $surround}] \
                [expr {$x + $half}] [expr {$high - $surround}]
            vertical m1 $x [expr {$low + $inset}] [expr {$high - $inset}] [rule stripe]
            lappend strips [list $x $low $high]
        } else {
            lassign [lindex $neighbours 0] left left_length span
            lassign [lindex $neighbours 1] right right_length
            lassign $span bottom top
            rect $diffusion [expr {$left + $left_length / 2.0}] $bottom [expr {$right - $right_length / 2.0}] $top
            lappend strips [list $x $bottom $top]
        }
    }
    foreach gate $gates {
        lassign $gate centre length span
        lassign $span bottom top
        set left [expr {$centre - $length / 2.0}]
        set right [expr {$centre + $length / 2.0}]
        rect $channel $left $bottom $right $top
        rect poly $left [expr {$bottom - $endcap}] $right $bottom
        rect poly $left $top $right [expr {$top + $endcap}]
    }
    return $strips
}

proc layout::iota {count} {
    set numbers {}
    for {set number 0} {$number < $count} {incr number} {
        lappend numbers $number
    }
    return $numbers
}
