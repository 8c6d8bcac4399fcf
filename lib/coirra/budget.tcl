package require Tcl 8.6
package provide coirra::budget 0.1

namespace eval ::coirra::budget {
    namespace export number options evaluate fields report defaults accepted magnitude lsb levels figure
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # option ranges, low high unit. Every figure stays below about 1e26 inside them.
    variable ranges {
        bits {1 24 ""}
        steps {2 64 ""}
        cs {0.001 1e9 units}
        cp {0 1e9 units}
        fs {0.001 100 V}
        vref {0.001 100 V}
        vos_early {-10 10 V}
        vos_late {-10 10 V}
        noise_early {0 10 V}
        noise_late {0 10 V}
        weight {1 1e9 units}
    }
}

# A number as SPICE writes it: 55m, 0.4e-3, 333.3u. No unit letters may follow.
proc ::coirra::budget::number {text {name value}} {
    variable suffixes
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "$name '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    return $value
}

# decimal, of any length, so that a range check sees the value as typed
proc ::coirra::budget::integer {text name} {
    if {![regexp {^([+-]?)0*([0-9]+)$} $text -> sign digits]} {
        error "$name '$text' is not an integer"
    }
    return [expr {$sign eq "-" ? -$digits : $digits}]
}

# An offset range: a value V stands for -|V| to +|V|, LO:HI for that range.
proc ::coirra::budget::range {text name} {
    set parts [split $text :]
    if {[llength $parts] == 1} {
        set value [expr {abs([number $text $name])}]
        return [list [expr {-$value}] $value]
    }
    if {[llength $parts] != 2} {
        error "$name '$text' is neither a value nor a range LO:HI"
    }
    lassign $parts low high
    set low [number $low $name]
    set high [number $high $name]
    if {$low > $high} {
        error "$name '$text' has its low end above its high end"
    }
    return [list $low $high]
}

proc ::coirra::budget::defaults {} {
    dict create bits 10 steps 11 cs 512.0 fs 2.0 vref 1.0 cp 0.0 switch 1 \
        vos_early {0.0 0.0} vos_late {0.0 0.0} noise_early 0.0 noise_late 0.0 mode design
}

# Reads command-line options into conditions and weights. allowed lists the
# options a command takes; weights is "" where --weights is not allowed.
proc ::coirra::budget::options {arguments {allowed {}}} {
    set known {--bits --steps --cs --fs --vref --cp --weights --switch --vos-early --vos-late
        --noise-early --noise-late --mode}
    if {[llength $allowed] == 0} {
        set allowed $known
    }
    set conditions [defaults]
    set given {}
    set typed {}
    set weights ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option ni $allowed} {
            error "unknown option '$option'"
        }
        if {$option in $given} {
            error "option $option is given twice"
        }
        lappend given $option
        if {[llength $arguments] == 0} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set typed [string map {- _} [string range $option 2 end]] "$option $value"
        switch -- $option {
            --bits { dict set conditions bits [integer $value $option] }
            --steps { dict set conditions steps [integer $value $option] }
            --switch { dict set conditions switch [integer $value $option] }
            --cs { dict set conditions cs [number $value $option] }
            --fs { dict set conditions fs [number $value $option] }
            --vref { dict set conditions vref [number $value $option] }
            --cp { dict set conditions cp [number $value $option] }
            --vos-early { dict set conditions vos_early [range $value $option] }
            --vos-late { dict set conditions vos_late [range $value $option] }
            --noise-early { dict set conditions noise_early [number $value $option] }
            --noise-late { dict set conditions noise_late [number $value $option] }
            --mode { dict set conditions mode $value }
            --weights { set weights [weight_list $value] }
        }
    }
    if {"--weights" in $allowed && "--weights" ni $given} {
        error "option --weights is missing"
    }
    check $conditions $weights [expr {"--weights" in $allowed}] $typed
    return [list $conditions $weights]
}

proc ::coirra::budget::weight_list {text} {
    set weights {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![regexp {^0*([0-9]+)$} $field -> digits]} {
            error "--weights $text has the weight '$field', which is not a positive integer"
        }
        lappend weights $digits
    }
    return $weights
}

# an option and its value, as typed where typed holds it
proc ::coirra::budget::shown {typed name value} {
    if {[dict exists $typed $name]} {
        return [dict get $typed $name]
    }
    return "--[string map {_ -} $name] $value"
}

proc ::coirra::budget::outside {typed name value} {
    variable ranges
    lassign [dict get $ranges $name] low high unit
    if {$value >= $low && $value <= $high} {
        return
    }
    error [string trimright "[shown $typed $name $value] is outside $low to $high $unit"]
}

# typed holds the options as given, so that a message repeats them
proc ::coirra::budget::check {conditions weights {with_weights 1} {typed {}}} {
    variable ranges
    dict with conditions {}
    foreach name {bits steps} {
        outside $typed $name [set $name]
    }
    if {$steps < $bits} {
        error "[shown $typed steps $steps] is below [shown $typed bits $bits], M must be at least N"
    }
    foreach name {cs cp fs vref noise_early noise_late} {
        outside $typed $name [set $name]
    }
    foreach name {vos_early vos_late} {
        foreach end [set $name] {
            outside $typed $name $end
        }
    }
    if {$switch < 1 || $switch > $steps} {
        error "[shown $typed switch $switch] is outside 1 to $steps, the first late comparison"
    }
    if {$mode ni {design table}} {
        error "--mode '$mode' is neither design nor table"
    }
    if {$with_weights && [llength $weights] != $steps - 1} {
        error "[llength $weights] weights given, [expr {$steps - 1}] needed for $steps comparisons"
    }
    lassign [dict get $ranges weight] low high unit
    foreach weight $weights {
        if {![string is entier -strict $weight]} {
            error "weight '$weight' is not a positive integer"
        }
        if {$weight >= $low && $weight <= $high} {
            continue
        }
        if {[dict exists $typed weights]} {
            error "[dict get $typed weights] has the weight $weight, outside $low to $high $unit"
        }
        error "weight $weight is outside $low to $high $unit"
    }
}

# The worst magnitude of a*x + b*y over the corners of x in xs and y in ys.
proc ::coirra::budget::corners {a xs b ys} {
    set worst 0.0
    foreach x $xs {
        foreach y $ys {
            set value [expr {abs($a * $x + $b * $y)}]
            if {$value > $worst} {
                set worst $value
            }
        }
    }
    return $worst
}

proc ::coirra::budget::magnitude {range} {
    lassign $range low high
    expr {max(abs($low), abs($high))}
}

# LSB per unit x volt, 2^N / (Cs x VinFS)
proc ::coirra::budget::lsb {conditions} {
    expr {2.0 ** [dict get $conditions bits] / ([dict get $conditions cs] * [dict get $conditions fs])}
}

# The error budget of one weight set. Charges are counted in units x volts and
# turned into LSB by 2^N / (Cs x VinFS), so that with Cs = 512 units, a 2 V
# full scale and a 1 V reference one unit carries one LSB.
proc ::coirra::budget::evaluate {conditions weights} {
    check $conditions $weights
    dict with conditions {}
    set lsb [lsb $conditions]
    set unit [expr {$vref * $lsb}]

    # node capacitance before each comparison
    set csums [list [expr {$cs + $cp}]]
    foreach weight $weights {
        lappend csums [expr {[lindex $csums end] + $weight}]
    }
    set last [lindex $csums end]
    set total [tcl::mathop::+ {*}$weights]

    # remaining weight after each comparison
    set remaining 0
    set after {}
    for {set index [llength $weights]} {$index > 0} {incr index -1} {
        set after [linsert $after 0 $remaining]
        incr remaining [lindex $weights $index-1]
    }

    set early_noise [expr {$mode eq "design" ? 3.0 * $noise_early : 0.0}]
    set early_offsets {}
    foreach offset $vos_early {
        lappend early_offsets [expr {$offset - $early_noise}] [expr {$offset + $early_noise}]
    }

    set rows {}
    set worst ""
    for {set k 1} {$k < $steps} {incr k} {
        set csum [lindex $csums $k-1]
        set weight [lindex $weights $k-1]
        if {$k < $switch} {
            set qos [expr {$csum * [magnitude $vos_early] * $lsb}]
            set er [expr {[corners $csum $early_offsets [expr {-$last}] $vos_late] * $lsb}]
        } else {
            set qos [expr {$csum * [magnitude $vos_late] * $lsb}]
            set er [expr {[corners [expr {$csum - $last}] $vos_late 0.0 {0.0}] * $lsb}]
            if {$mode eq "table"} {
                set er [expr {$er + 3.0 * $noise_late * $csum * $lsb}]
            }
        }
        set tolerance [expr {$unit * ([lindex $after $k-1] - $weight + 1)}]
        set excess [expr {$er - $tolerance}]
        lappend rows [dict create k $k cu $weight csum $csum qos $qos er $er \
            tolerance $tolerance excess $excess]
        if {$worst eq "" || $excess > [dict get $worst excess]} {
            set worst [dict create k $k excess $excess]
        }
    }

    dict create rows $rows {*}[levels $conditions $total] \
        transition_noise [expr {$last * $noise_late * $lsb}] \
        margin [expr {0.5 - [dict get $worst excess]}] \
        worst_k [dict get $worst k]
}

# Dos, the levels and the levels needed of a weight set of a total, which
# depend on nothing else of the set
proc ::coirra::budget::levels {conditions total} {
    dict with conditions {}
    set lsb [lsb $conditions]
    set dos [expr {($cs + $cp + $total) * [magnitude $vos_late] * $lsb}]
    dict create dos $dos levels [expr {$vref * $lsb * (2 * $total + 2)}] \
        levels_needed [expr {2.0 ** $bits + 2.0 * $dos + 2.0}]
}

proc ::coirra::budget::figure {value} {
    if {abs($value - round($value)) < 1e-9} {
        return [format %.0f $value]
    }
    format %.4f $value
}

# The rows and the summary of a result as printed: a list of row field lists
# and a list of name, value pairs.
proc ::coirra::budget::fields {result} {
    set rows {}
    foreach row [dict get $result rows] {
        dict with row {}
        lappend rows [list $k $cu [figure $csum] [format %.4f $qos] [format %.4f $er] \
            [figure $tolerance] [format %.4f $excess]]
    }
    set summary {}
    foreach name {dos levels levels_needed transition_noise margin} {
        set value [dict get $result $name]
        if {$name eq "levels"} {
            lappend summary $name [figure $value]
        } else {
            lappend summary $name [format %.4f $value]
        }
    }
    list $rows $summary
}

proc ::coirra::budget::report {result} {
    lassign [fields $result] rows summary
    set lines [list [join {k cu csum qos er tolerance excess} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    foreach {name value} $summary {
        lappend lines "$name\t$value"
    }
    join $lines \n
}

# A set is accepted when no excess passes 0.5 LSB and the output has the levels needed.
proc ::coirra::budget::accepted {result} {
    expr {[dict get $result margin] >= 0 && [dict get $result levels] >= [dict get $result levels_needed]}
}
