package require Tcl 8.6
package require coirra::budget
package provide coirra::convert 0.1

namespace eval ::coirra::convert {
    namespace export machine analog perturb convert code offset linearity energy random gauss
    # halvings of the full scale before a change of output is placed, about 1e-6 LSB at 10 bits
    variable halvings 30
    # grid inputs a code, as a power of 2: a quarter LSB
    variable grid 2
    # most comparisons of one code search
    variable comparisons 16777216
    # halvings for the mid-scale crossing of the offset estimate
    variable offset_halvings 48
    # relative, of 2^N x vref against Cs x fs
    variable step_tolerance 1e-9
}

# seeded generator (splitmix64), so that a seed gives the same draws on every machine
proc ::coirra::convert::random {seed {name seed}} {
    if {![regexp {^0*([0-9]+)$} $seed -> digits] || $digits >= 2 ** 63} {
        error "$name '$seed' is not an integer from 0 to 2^63 - 1"
    }
    dict create state $digits spare ""
}

proc ::coirra::convert::uniform {generatorName} {
    upvar 1 $generatorName generator
    set mask 0xFFFFFFFFFFFFFFFF
    set state [expr {([dict get $generator state] + 0x9E3779B97F4A7C15) & $mask}]
    dict set generator state $state
    set z $state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    set z [expr {$z ^ ($z >> 31)}]
    # 53 bits, never 0
    expr {(($z >> 11) + 0.5) / 9007199254740992.0}
}

# unit normal draw, Box-Muller, the second value kept for the next call
proc ::coirra::convert::gauss {generatorName} {
    upvar 1 $generatorName generator
    set spare [dict get $generator spare]
    if {$spare ne ""} {
        dict set generator spare ""
        return $spare
    }
    set radius [expr {sqrt(-2.0 * log([uniform generator]))}]
    set angle [expr {2.0 * acos(-1.0) * [uniform generator]}]
    dict set generator spare [expr {$radius * sin($angle)}]
    expr {$radius * cos($angle)}
}

# Nominal analog capacitors of a weight set in units: Cs and Cp of each side,
# and for each weight the capacitor precharged to vref and the one to vss.
proc ::coirra::convert::nominal {conditions weights} {
    set cs [dict get $conditions cs]
    set cp [dict get $conditions cp]
    dict create cs [list $cs $cs] cp [list $cp $cp] ref $weights vss $weights
}

# Each unit of a capacitor varies by sigma (relative), independently, so a
# capacitor of n units varies by sigma x sqrt(n) units. Cp is left as it is.
proc ::coirra::convert::perturb {capacitors sigma seed} {
    set generator [random $seed]
    set drawn {}
    foreach name {cs ref vss} {
        set values {}
        foreach value [dict get $capacitors $name] {
            lappend values [expr {$value + $sigma * sqrt($value) * [gauss generator]}]
        }
        dict set drawn $name $values
    }
    dict set drawn cp [dict get $capacitors cp]
    return $drawn
}

# Capacitors from a file, in units: "cs P N", "cp P N" and "weight K REF VSS"
# for every weight, blank lines and # comments aside.
proc ::coirra::convert::analog {path steps} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "--analog $path cannot be read"
    }
    set text [read $channel]
    close $channel
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set where "--analog $path:$number"
        switch -- [lindex $fields 0] {
            cs - cp {
                if {[llength $fields] != 3} {
                    error "$where: '$line' is not '[lindex $fields 0] P N'"
                }
                set key [lindex $fields 0]
            }
            weight {
                if {[llength $fields] != 4} {
                    error "$where: '$line' is not 'weight K REF VSS'"
                }
                set k [lindex $fields 1]
                if {![regexp {^[1-9][0-9]*$} $k] || $k >= $steps} {
                    error "$where: weight number '$k' is not one of 1 to [expr {$steps - 1}]"
                }
                set key "weight $k"
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
        if {[dict exists $found $key]} {
            error "$where: $key is given twice"
        }
        # a node may have no fixed capacitance, every other capacitor must be there
        set least [expr {$key eq "cp" ? "0" : "above 0"}]
        set values {}
        foreach field [lrange $fields end-1 end] {
            if {[catch {::coirra::budget::number $field} value] || $value < 0 || $value > 1e9
                    || ($key ne "cp" && $value == 0)} {
                error "$where: '$field' is not a capacitance of $least to 1e9 units"
            }
            lappend values $value
        }
        dict set found $key $values
    }
    foreach key {cs cp} {
        if {![dict exists $found $key]} {
            error "--analog $path has no '$key' line"
        }
    }
    set ref {}
    set vss {}
    for {set k 1} {$k < $steps} {incr k} {
        if {![dict exists $found "weight $k"]} {
            error "--analog $path has no line for weight $k"
        }
        lassign [dict get $found "weight $k"] high low
        lappend ref $high
        lappend vss $low
    }
    dict create cs [dict get $found cs] cp [dict get $found cp] ref $ref vss $vss
}

# The correction counts one LSB for each unit of weight. That holds only where
# a unit at vref moves the node as far as one LSB at the input, 2^N x vref = Cs x fs.
proc ::coirra::convert::step {conditions} {
    variable step_tolerance
    dict with conditions {}
    set levels [expr {2.0 ** $bits * $vref}]
    set sampled [expr {$cs * $fs}]
    if {abs($levels - $sampled) > $step_tolerance * max($levels, $sampled)} {
        error [format "2^N x vref (2^%d x %.10g V = %.10g) differs from Cs x fs (%.10g units x %.10g V = %.10g),\
            and the digital correction, which counts one LSB for each unit of weight, holds only where the two are equal" \
            $bits $vref $levels $cs $fs $sampled]
    }
}

# Everything one conversion needs. The input common mode and vdd set where the
# nodes start, which matters only where the two sides differ.
proc ::coirra::convert::machine {conditions weights {capacitors ""} {vdd 1.2} {vcm 0.6}} {
    ::coirra::budget::check $conditions $weights
    step $conditions
    if {$capacitors eq ""} {
        set capacitors [nominal $conditions $weights]
    }
    set steps [dict get $conditions steps]
    set bits [dict get $conditions bits]
    # digital correction: 2 Cu(k) for each weighted comparison, 1 for the last
    set digital {}
    foreach weight $weights {
        lappend digital [expr {2 * $weight}]
    }
    lappend digital 1
    set total [tcl::mathop::+ {*}$weights]
    lassign [dict get $capacitors cs] csp csn
    lassign [dict get $capacitors cp] cpp cpn
    set kernel [list $csp $csn $cpp $cpn $vdd $vcm [dict get $conditions vref] \
        [expr {2 ** ($bits - 1) - 1 - $total}] \
        [concat [dict get $capacitors ref] 0.0] [concat [dict get $capacitors vss] 0.0] $digital]
    dict create conditions $conditions weights $weights capacitors $capacitors \
        steps $steps bits $bits switch [dict get $conditions switch] vdd $vdd vcm $vcm \
        lsb_volts [expr {[dict get $conditions fs] / 2.0 ** $bits}] kernel $kernel
}

# comparator offset and noise sigma of every comparison
proc ::coirra::convert::comparators {machine early late {noise_early 0.0} {noise_late 0.0}} {
    set offsets {}
    set sigmas {}
    for {set k 1} {$k <= [dict get $machine steps]} {incr k} {
        if {$k < [dict get $machine switch]} {
            lappend offsets $early
            lappend sigmas $noise_early
        } else {
            lappend offsets $late
            lappend sigmas $noise_late
        }
    }
    list $offsets $sigmas
}

# One conversion of a differential input vin. Each side's node charge is
# counted as Q = C x V against vss, starting from Cs (vdd - vin of the side).
# A decision of 1 (vn - vp above the offset) puts the vref capacitor on the
# p side and the vss capacitor on the n side. Returns the decisions and the
# corrected code before offset subtraction and clipping. With traceName the
# node voltages of each comparison are kept there.
proc ::coirra::convert::convert {machine vin offsets {sigmas ""} {generatorName ""} {traceName ""}} {
    lassign [dict get $machine kernel] csp csn cpp cpn vdd vcm vref shift ref vss digital
    if {$generatorName ne ""} {
        upvar 1 $generatorName generator
    }
    if {$traceName ne ""} {
        upvar 1 $traceName trace
        set trace {}
    }
    set charge_p [expr {$csp * ($vdd - $vcm - 0.5 * $vin)}]
    set charge_n [expr {$csn * ($vdd - $vcm + 0.5 * $vin)}]
    set total_p [expr {$csp + $cpp}]
    set total_n [expr {$csn + $cpn}]
    set decisions {}
    set code $shift
    foreach offset $offsets high $ref low $vss weight $digital sigma $sigmas {
        set difference [expr {$charge_n / $total_n - $charge_p / $total_p}]
        set seen $difference
        if {$sigma ne "" && $sigma > 0} {
            set seen [expr {$difference + $sigma * [gauss generator]}]
        }
        if {$traceName ne ""} {
            lappend trace [dict create vp [expr {$charge_p / $total_p}] vn [expr {$charge_n / $total_n}] \
                difference $difference seen $seen offset $offset]
        }
        if {$seen > $offset} {
            lappend decisions 1
            incr code $weight
            set charge_p [expr {$charge_p + $high * $vref}]
            set total_p [expr {$total_p + $high}]
            set total_n [expr {$total_n + $low}]
        } else {
            lappend decisions 0
            set charge_n [expr {$charge_n + $high * $vref}]
            set total_n [expr {$total_n + $high}]
            set total_p [expr {$total_p + $low}]
        }
    }
    if {$traceName ne ""} {
        lappend trace [dict create vp [expr {$charge_p / $total_p}] vn [expr {$charge_n / $total_n}]]
    }
    list $decisions $code
}

# corrected code of an input, noise off, before offset subtraction and clipping
proc ::coirra::convert::code {machine vin offsets} {
    lindex [convert $machine $vin $offsets] 1
}

proc ::coirra::convert::clip {machine code} {
    expr {min(max($code, 0), 2 ** [dict get $machine bits] - 1)}
}

# The converter offset in LSB: the input at which the code, before offset
# subtraction, first reaches mid-scale, found by bisection with noise off.
proc ::coirra::convert::offset {machine offsets} {
    variable offset_halvings
    set middle [expr {2 ** ([dict get $machine bits] - 1)}]
    set high [expr {0.5 * [dict get $machine conditions fs]}]
    set low [expr {-$high}]
    if {[code $machine $low $offsets] >= $middle || [code $machine $high $offsets] < $middle} {
        error "the code does not cross mid-scale between [format %g $low] V and [format %g $high] V, so the converter offset cannot be estimated"
    }
    for {set halving 0} {$halving < $offset_halvings} {incr halving} {
        set between [expr {0.5 * ($low + $high)}]
        if {[code $machine $between $offsets] >= $middle} {
            set high $between
        } else {
            set low $between
        }
    }
    expr {0.5 * ($low + $high) / [dict get $machine lsb_volts]}
}

# output code after subtraction of the rounded offset estimate and clipping
proc ::coirra::convert::output {machine code correction} {
    clip $machine [expr {$code + $correction}]
}

# The output over -fs/2 to +fs/2, noise off, as input in LSB and the code from
# there on, first at -fs/2. Every interval of a quarter-LSB grid whose ends give
# different codes is bisected until each change lies within the finest step. A
# code that comes and goes inside one grid interval of equal end codes is not seen.
proc ::coirra::convert::transfer {machine offsets correction} {
    variable halvings
    variable grid
    set bits [dict get $machine bits]
    set half [expr {0.5 * [dict get $machine conditions fs]}]
    set lsb [dict get $machine lsb_volts]
    set count [expr {2 ** ($bits + $grid)}]
    set step [expr {2.0 * $half / $count}]
    set finest [expr {2.0 * $half / 2.0 ** max($halvings, $bits + $grid)}]

    set low [expr {-$half}]
    set low_code [output $machine [code $machine $low $offsets] $correction]
    set transfer [list [expr {$low / $lsb}] $low_code]
    for {set index 1} {$index <= $count} {incr index} {
        set high [expr {$low + $step}]
        if {$index == $count} {
            set high $half
        }
        set high_code [output $machine [code $machine $high $offsets] $correction]
        set stack [list [list $low $low_code $high $high_code]]
        while {[llength $stack] > 0} {
            lassign [lindex $stack end] left left_code right right_code
            set stack [lreplace $stack end end]
            if {$left_code == $right_code} {
                continue
            }
            if {$right - $left <= $finest} {
                lappend transfer [expr {0.5 * ($left + $right) / $lsb}] $right_code
                continue
            }
            set between [expr {0.5 * ($left + $right)}]
            set between_code [output $machine [code $machine $between $offsets] $correction]
            # the upper half waits below the lower one, so changes come in order of input
            lappend stack [list $between $between_code $right $right_code] [list $left $left_code $between $between_code]
        }
        set low $high
        set low_code $high_code
    }
    return $transfer
}

# For each code from 1 to 2^N - 1 the input in LSB at which the output first
# reaches it, below where the output at -fs/2 already has, above where it never does.
proc ::coirra::convert::edges {transfer top} {
    set transfer [lassign $transfer start reached]
    set edges [dict create]
    for {set c 1} {$c <= $reached} {incr c} {
        dict set edges $c below
    }
    foreach {place code} $transfer {
        for {set c [expr {$reached + 1}]} {$c <= $code} {incr c} {
            dict set edges $c $place
        }
        set reached [expr {max($reached, $code)}]
    }
    for {set c [expr {$reached + 1}]} {$c <= $top} {incr c} {
        dict set edges $c above
    }
    return $edges
}

# The measure in LSB of the inputs inside +-fs/2 that give each code, as a
# code-density test sees it, and the codes that the output steps down into.
proc ::coirra::convert::density {transfer half} {
    set widths [dict create]
    set entered [dict create]
    set previous ""
    foreach {place code} $transfer {next_place next_code} [lrange $transfer 2 end] {
        if {$next_place eq ""} {
            set next_place $half
        }
        if {![dict exists $widths $code]} {
            dict set widths $code 0.0
        }
        dict set widths $code [expr {[dict get $widths $code] + $next_place - $place}]
        if {$previous ne "" && $code < $previous} {
            dict set entered $code 1
        }
        set previous $code
    }
    list $widths [dict keys $entered]
}

# the conversions one offset case costs, about: the grid and the bisection of each code
proc ::coirra::convert::work {machine} {
    variable halvings
    variable grid
    set bits [dict get $machine bits]
    set codes [expr {2 ** $bits}]
    expr {($codes * 2 ** $grid + $codes * max(0, $halvings - $bits - $grid)) * [dict get $machine steps]}
}

# refuses offset cases of a machine past the comparisons a code search takes
proc ::coirra::convert::affordable {machine cases} {
    variable comparisons
    set work [expr {$cases * [work $machine]}]
    if {$work > $comparisons} {
        error "the code search would make about $work comparisons\
            ([dict get $machine bits] bits, [dict get $machine steps] comparisons a conversion,\
            $cases offset [expr {$cases == 1 ? "case" : "cases"}]),\
            more than the $comparisons it takes"
    }
}

# DNL, INL and the figures beside them for one pair of comparator offsets. The
# width of a code is the measure of the inputs that give it, so a transfer that
# is not monotone is judged as a code-density test would judge it.
proc ::coirra::convert::linearity {machine early late} {
    affordable $machine 1
    lassign [comparators $machine $early $late] offsets
    set estimate [offset $machine $offsets]
    set correction [expr {round($estimate)}]
    set transfer [transfer $machine $offsets $correction]
    set top [expr {2 ** [dict get $machine bits] - 1}]
    set half [expr {0.5 * [dict get $machine conditions fs] / [dict get $machine lsb_volts]}]
    set edges [edges $transfer $top]
    lassign [density $transfer $half] measure entered

    # codes between those at -fs/2 and +fs/2, whose inputs all lie inside
    set widths {}
    set codes {}
    for {set c [expr {[lindex $transfer 1] + 1}]} {$c < [lindex $transfer end]} {incr c} {
        lappend codes $c
        lappend widths [expr {[dict exists $measure $c] ? [dict get $measure $c] : 0.0}]
    }
    if {[llength $codes] < 2} {
        error "fewer than two codes lie between the codes at -fs/2 and +fs/2"
    }
    set mean [expr {[tcl::mathop::+ {*}$widths] / double([llength $widths])}]
    if {$mean == 0} {
        error "every code between the codes at -fs/2 and +fs/2 is missing, so no code width can be normalised"
    }
    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    foreach width $widths {
        set value [expr {$width / $mean - 1.0}]
        if {$width == 0} {
            set value -1.0
            incr missing
        }
        lappend dnl $value
        set sum [expr {$sum + $value}]
        lappend inl $sum
    }

    # the edges nearest -fs/2 and +fs/2, among those inside
    set inside {}
    dict for {c place} $edges {
        if {[string is double -strict $place]} {
            lappend inside $c $place
        }
    }
    set ends [expr {([dict get $edges 1] ne "below") + ([dict get $edges $top] ne "above")}]
    set nearest_low [lindex $inside 0]
    set nearest_high [lindex $inside end-1]

    dict create estimate $estimate correction $correction transfer $transfer edges $edges codes $codes \
        widths $widths dnl $dnl inl $inl \
        dnl_max [tcl::mathfunc::max {*}$dnl] dnl_min [tcl::mathfunc::min {*}$dnl] \
        inl_max [tcl::mathfunc::max {*}$inl] inl_min [tcl::mathfunc::min {*}$inl] \
        missing $missing non_monotone [llength $entered] ends $ends \
        gain_error [expr {2.0 ** [dict get $machine bits] / $mean - 2.0 ** [dict get $machine bits]}] \
        spanned [expr {$nearest_high - $nearest_low}] half $half
}

# Offsets of a comparator as typed: V for that one offset, LO:HI for both ends.
proc ::coirra::convert::offsets {text name} {
    set parts [split $text :]
    if {[llength $parts] < 1 || [llength $parts] > 2} {
        error "$name '$text' is neither an offset nor a range LO:HI"
    }
    set values {}
    foreach part $parts {
        if {[catch {::coirra::budget::number $part} value]} {
            if {[llength $parts] == 1} {
                error "$name '$text' is not a number"
            }
            error "$name '$text' has the end '$part', which is not a number"
        }
        lappend values $value
    }
    if {[llength $values] == 2} {
        lassign $values low high
        if {$low > $high} {
            error "$name '$text' has its low end above its high end"
        }
        if {$low == $high} {
            set values [list $low]
        }
    }
    return $values
}

# The worst of each figure over the results of several offset cases, as name
# and printed value: the largest DNL and INL, the smallest, the most missing
# codes and codes stepped down into, the fewest end codes reached, the gain error of largest magnitude and
# the fewest codes spanned.
proc ::coirra::convert::worst {results} {
    if {[llength $results] == 0} {
        error "no linearity results to take the worst of"
    }
    set picks {
        dnl_max_lsb dnl_max max
        dnl_min_lsb dnl_min min
        inl_max_lsb inl_max max
        inl_min_lsb inl_min min
        missing_codes missing max
        non_monotone_codes non_monotone max
        end_codes_reached ends min
        gain_error_lsb gain_error magnitude
        codes_spanned spanned min
    }
    set figures {}
    foreach {figure name pick} $picks {
        set chosen ""
        foreach result $results {
            set value [dict get $result $name]
            if {$chosen eq "" || ($pick eq "max" && $value > $chosen) || ($pick eq "min" && $value < $chosen)
                    || ($pick eq "magnitude" && abs($value) > abs($chosen))} {
                set chosen $value
            }
        }
        if {$name in {missing non_monotone ends spanned}} {
            lappend figures $figure $chosen
        } else {
            lappend figures $figure [format %.4f $chosen]
        }
    }
    return $figures
}

proc ::coirra::convert::count {text {name count}} {
    if {![regexp {^0*([0-9]+)$} $text -> digits] || $digits < 1 || $digits > 1000000} {
        error "$name '$text' is not an integer from 1 to 1000000"
    }
    return $digits
}

# Conversions of count inputs spread evenly over -fs/2 to +fs/2, with the
# comparators' noise drawn from seed, against the code of an ideal converter.
# The offset is subtracted as estimated with noise off.
proc ::coirra::convert::ramp {machine offsets sigmas seed count} {
    set count [count $count]
    set generator [random $seed]
    set correction [expr {round([offset $machine $offsets])}]
    set fs [dict get $machine conditions fs]
    set lsb [dict get $machine lsb_volts]
    set middle [expr {2 ** ([dict get $machine bits] - 1)}]
    set largest 0
    set above 0
    for {set index 0} {$index < $count} {incr index} {
        set vin [expr {-0.5 * $fs + ($index + 0.5) * $fs / $count}]
        set code [lindex [convert $machine $vin $offsets $sigmas generator] 1]
        set ideal [clip $machine [expr {int(floor($vin / $lsb)) + $middle}]]
        set error [expr {abs([output $machine $code $correction] - $ideal)}]
        set largest [expr {max($largest, $error)}]
        if {$error > 1} {
            incr above
        }
    }
    dict create inputs $count largest $largest above $above correction $correction
}
