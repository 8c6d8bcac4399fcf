namespace eval layout {
    variable contact 0.16
    variable diffusion_over_contact 0.07
    variable gate_to_contact 0.11
    variable poly_endcap 0.18
    variable stripe 0.21
    variable pad_half_width 0.145
    variable pad_half_height 0.16
    variable via_reach 0.145
    variable track_width 0.2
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

# drawing

proc layout::coordinate {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [coordinate [expr {min($x1, $x2)}]] [coordinate [expr {min($y1, $y2)}]] \
        [coordinate [expr {max($x1, $x2)}]] [coordinate [expr {max($y1, $y2)}]]
    paint $layer
}

proc layout::vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc layout::horizontal {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc layout::via {level x y} {
    rect [expr {$level == 1 ? "via1" : "via2"}] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc layout::stack {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 1 $x $y
    via 2 $x $y
}

proc layout::poly_contact {x y} {
    variable pad_half_width
    variable pad_half_height
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - $pad_half_width}] [expr {$y - $pad_half_height}] \
        [expr {$x + $pad_half_width}] [expr {$y + $pad_half_height}]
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
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $cut [expr {$x1 + 0.1}] [expr {$middle - 0.08}] [expr {$x2 - 0.1}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $cut [expr {$middle - 0.08}] [expr {$y1 + 0.1}] [expr {$middle + 0.08}] [expr {$y2 - 0.1}]
    }
}

# diffusion island: sides (1 contacted, 0 not) between gates {width length}, aligned at reference

proc layout::island {kind align reference start pitch items} {
    variable contact
    variable diffusion_over_contact
    variable poly_endcap
    variable stripe
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cut [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set channel [expr {$kind eq "n" ? "nfet" : "pfet"}]
    set half [expr {$contact / 2.0}]
    set edge [expr {$half + $diffusion_over_contact}]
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
            rect $cut [expr {$x - $half}] [expr {$low + $diffusion_over_contact}] \
                [expr {$x + $half}] [expr {$high - $diffusion_over_contact}]
            vertical m1 $x [expr {$low + 0.02}] [expr {$high - 0.02}] $stripe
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
        rect poly $left [expr {$bottom - $poly_endcap}] $right $bottom
        rect poly $left $top $right [expr {$top + $poly_endcap}]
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
