package require Tcl 8.6
package require coirra::budget
package require coirra::search
package require coirra::convert
package require coirra::config
package require coirra::results
package provide coirra::study 0.1

namespace eval ::coirra::study {
    namespace export kit unit_capacitance unit_sigma node_units energy area unit pick \
        seed_figures summary run_seeds gather seeds_of read_choice main
    variable kit_name ihp-sg13g2
    # unit rule: no seed's worst |DNL| above this
    variable unit_limit 0.45
    # energies within this share of the least count as equal, and the late comparator alone is kept
    variable energy_tie 0.01
    # switch junctions and comparator gates on each comparator node
    variable node_ff 80.0
    # input common mode of the energy figure
    variable vcm 0.6
    variable plates {2.0 2.3 3.0}
    variable seeds 150
    # inputs of the energy figure at the centre of every 16th code
    variable stride 16
    variable number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    # numbers of the choice and the plates: no sign, exponent or hex
    variable decimal {^[0-9]+(?:\.[0-9]+)?$}
    variable candidate_columns {plate_um unit_ff sigma_percent switch cp_units weights total margin_lsb
        dnl_max dnl_min inl_max inl_min seeds seeds_unit_rule seeds_dnl_row seeds_inl_row
        energy_pj area_um2 unit_chosen}
    variable seed_columns {plate_um switch seed cases dnl_max dnl_min inl_max inl_min dnl_worst inl_worst
        missing ends}
    variable case_columns {plate_um switch seed vos_early vos_late dnl_max dnl_min inl_max inl_min missing ends}
    variable choice_names {switch plate_um unit_ff sigma cp_units cs_units weights}
    # plates in um, ends not taken
    variable plate_range {0 1000}
}

# kit figures

proc ::coirra::study::lines_of {path} {
    if {![file isfile $path]} {
        error "no kit file $path"
    }
    if {[catch {open $path r} channel]} {
        error "kit file $path cannot be read"
    }
    set text [read $channel]
    close $channel
    split $text \n
}

# the lines from one matching start to the next matching end, "" where there is no such part
proc ::coirra::study::part {lines start end} {
    set first [lsearch -regexp -nocase $lines $start]
    if {$first < 0} {
        return ""
    }
    set last [lsearch -regexp -nocase -start $first $lines $end]
    if {$last < 0} {
        return ""
    }
    lrange $lines $first $last
}

# the one value of a line matching pattern, of which there must be exactly one
proc ::coirra::study::one {lines pattern path what {positive 1}} {
    set found [lsearch -all -inline -regexp $lines $pattern]
    if {[llength $found] != 1} {
        error "$path: [expr {[llength $found] == 0 ? "no" : [llength $found]}] lines $what, one expected"
    }
    regexp $pattern [lindex $found 0] -> value
    if {$positive && !($value > 0)} {
        error "$path: $value in $what is not above 0"
    }
    return $value
}

# The cap_cmim figures of the kit: area density (fF/um2), perimeter density
# (fF/um), mismatch coefficient (relative x um) and the MIM spacing (um).
proc ::coirra::study::kit {{root ""}} {
    variable kit_name
    variable number
    if {$root eq ""} {
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    }
    set folder [file join $root $kit_name]
    if {![file isdirectory $folder]} {
        error "no kit folder $folder (PDK_ROOT $root)"
    }
    set models [file join $folder libs.tech ngspice models]
    set files [dict create \
        corners [file join $models cornerCAP.lib] \
        model [file join $models capacitors_mod.lib] \
        mismatch [file join $models capacitors_mod_mismatch.lib] \
        rules [file join $folder libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]]

    # The kit's cap_cmim passes w and l in um (w/sf), so CJ is per um2 and CJSW per um.
    set path [dict get $files corners]
    set section [part [lines_of $path] {^\.lib\s+cap_typ\s*$} {^\.endl\s+cap_typ\s*$}]
    if {$section eq ""} {
        error "$path: no section cap_typ from '.LIB cap_typ' to '.ENDL cap_typ'"
    }
    set carea [one $section "^\\.param\\s+cap_carea\\s*=\\s*($number)\\s*$" $path \
        "'.param cap_carea = NUMBER' in section cap_typ"]

    set path [dict get $files model]
    set lines [lines_of $path]
    set pattern {^\.model\s+cmim_core\s+C\s*\((.*)\)\s*$}
    set parameters [one $lines $pattern $path "'.model cmim_core C (...)'" 0]
    if {![regexp -nocase {(?:^|\s)CJ=cap_carea(?:\s|$)} $parameters]} {
        error "$path: the model cmim_core does not take CJ=cap_carea, so cap_carea is not its area density"
    }
    set perimeter [one [list $parameters] "(?:^|\\s)CJSW=($number)(?:\\s|$)" $path \
        "'CJSW=NUMBER' in the model cmim_core"]

    set path [dict get $files mismatch]
    set subcircuit [part [lines_of $path] {^\.subckt\s+cap_cmim\s} {^\.ends\s+cap_cmim\s*$}]
    if {$subcircuit eq ""} {
        error "$path: no subcircuit cap_cmim from '.subckt cap_cmim' to '.ends cap_cmim'"
    }
    set sigma [one $subcircuit \
        "^\\.param\\s+cap_carea_mm\\s*=\\s*'agauss\\(1,\\s*($number),\\s*\\(mm_ok\\s*!=\\s*1\\s*\\?\\s*0\\s*:\\s*1\\)\\)'\\s*$" \
        $path "\".param cap_carea_mm='agauss(1, SIGMA, (mm_ok != 1 ? 0 : 1))'\" in cap_cmim"]
    set capacitors [lsearch -all -regexp $subcircuit {\scmim_core\s}]
    set scaled [lsearch -all -regexp $subcircuit \
        {\scmim_core\s.*\sscale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'\s*$}]
    if {[llength $capacitors] == 0 || [llength $scaled] != [llength $capacitors]} {
        error "$path: not every cmim_core of cap_cmim is scaled by (1+(cap_carea_mm-1)/sqrt(l*w*1e12)), so the sigma is not over the square root of the area in um2"
    }

    set path [dict get $files rules]
    set spacing [one [lines_of $path] "^\\s*\"Mim_b\"\\s*:\\s*($number)\\s*,?\\s*$" $path "'\"Mim_b\": NUMBER'"]

    dict create carea [expr {$carea * 1e15}] perimeter [expr {$perimeter * 1e15}] \
        mismatch $sigma spacing $spacing files [dict values $files]
}

# fF of a square plate
proc ::coirra::study::unit_capacitance {kit plate} {
    expr {[dict get $kit carea] * $plate ** 2 + [dict get $kit perimeter] * 4.0 * $plate}
}

# relative sigma of one square plate
proc ::coirra::study::unit_sigma {kit plate} {
    expr {[dict get $kit mismatch] / $plate}
}

proc ::coirra::study::node_units {kit plate femtofarads} {
    expr {$femtofarads / [unit_capacitance $kit $plate]}
}

# Capacitor energy of a conversion at tt in pJ, averaged over the centres of
# codes 0, stride, 2 stride and on, nominal capacitors and no offsets. vref
# restores each weight's vref capacitor from the final voltage of the node it
# joined. vdd moves each Cs bottom plate from its input (top plate at vss) to
# vdd (top plate at the final node voltage), counted net.
proc ::coirra::study::energy {conditions weights unit {stride 16} {vdd 1.2} {vcm 0.6}} {
    set codes [expr {2 ** [dict get $conditions bits]}]
    if {![string is entier -strict $stride] || $stride < 1 || $stride > $codes} {
        error "the energy takes every code of a stride from 1 to $codes, not '$stride'"
    }
    set machine [::coirra::convert::machine $conditions $weights "" $vdd $vcm]
    lassign [::coirra::convert::comparators $machine 0.0 0.0] offsets
    set capacitors [dict get $machine capacitors]
    lassign [dict get $capacitors cs] csp csn
    set ref [dict get $capacitors ref]
    set vref [dict get $conditions vref]
    set half [expr {0.5 * [dict get $conditions fs]}]
    set lsb [expr {2.0 * $half / $codes}]
    set from_vref 0.0
    set from_vdd 0.0
    set inputs 0
    for {set code 0} {$code < $codes} {incr code $stride} {
        set vin [expr {-$half + ($code + 0.5) * $lsb}]
        lassign [::coirra::convert::convert $machine $vin $offsets "" "" trace] decisions
        set vp [dict get [lindex $trace end] vp]
        set vn [dict get [lindex $trace end] vn]
        foreach decision [lrange $decisions 0 end-1] capacitor $ref {
            set node [expr {$decision ? $vp : $vn}]
            set from_vref [expr {$from_vref + $capacitor * ($vref - $node)}]
        }
        set from_vdd [expr {$from_vdd + $csp * ($vdd - $vp - ($vcm + 0.5 * $vin))
            + $csn * ($vdd - $vn - ($vcm - 0.5 * $vin))}]
        incr inputs
    }
    # units x volts x fF x volts is fJ
    set scale [expr {$unit / (1000.0 * $inputs)}]
    set vref_pj [expr {$vref * $from_vref * $scale}]
    set vdd_pj [expr {$vdd * $from_vdd * $scale}]
    dict create vref_pj $vref_pj vdd_pj $vdd_pj total_pj [expr {$vref_pj + $vdd_pj}] inputs $inputs
}

# Units on a near-square grid with a ring of dummies, at plate + spacing.
proc ::coirra::study::area {count plate spacing} {
    if {![string is entier -strict $count] || $count < 1} {
        error "an array of '$count' units"
    }
    set columns [expr {isqrt($count)}]
    if {$columns ** 2 < $count} {
        incr columns
    }
    set rows [expr {($count + $columns - 1) / $columns}]
    set pitch [expr {$plate + $spacing}]
    set cells [expr {($columns + 2) * ($rows + 2)}]
    dict create columns $columns rows $rows cells $cells pitch $pitch area [expr {$cells * $pitch ** 2}]
}

# The smallest plate at which no seed's worst |DNL| passes the limit, "" where
# none holds it. worsts holds for each plate the worst |DNL| of every seed.
proc ::coirra::study::unit {worsts {limit ""}} {
    variable unit_limit
    if {$limit eq ""} {
        set limit $unit_limit
    }
    set chosen ""
    dict for {plate values} $worsts {
        if {[llength $values] == 0} {
            error "plate $plate has no seeds"
        }
        if {[tcl::mathfunc::max {*}$values] > $limit} {
            continue
        }
        if {$chosen eq "" || $plate < $chosen} {
            set chosen $plate
        }
    }
    return $chosen
}

# Of the switch-over steps that have a unit, the one of least capacitor
# energy. Within the tie of the least, the late comparator alone (switch 1) is
# kept. Each candidate is a dict of switch, plate ("" where none) and energy.
proc ::coirra::study::pick {candidates {tie ""}} {
    variable energy_tie
    variable unit_limit
    if {$tie eq ""} {
        set tie $energy_tie
    }
    set least ""
    set alone ""
    foreach candidate $candidates {
        if {[dict get $candidate plate] eq ""} {
            continue
        }
        if {[dict get $candidate switch] == 1} {
            set alone $candidate
        }
        if {$least eq "" || [dict get $candidate energy] < [dict get $least energy]
                || ([dict get $candidate energy] == [dict get $least energy]
                    && [dict get $candidate switch] < [dict get $least switch])} {
            set least $candidate
        }
    }
    if {$least eq ""} {
        error "no switch-over step has a unit at which every seed keeps |DNL| within $unit_limit LSB, so none is picked"
    }
    if {$alone ne "" && [dict get $alone energy] <= [dict get $least energy] * (1.0 + $tie)} {
        return $alone
    }
    return $least
}

# seeds

# the worst of each figure of one seed over its offset cases
proc ::coirra::study::seed_figures {cases} {
    if {[llength $cases] == 0} {
        error "a seed without offset cases"
    }
    set figures [dict create cases [llength $cases]]
    foreach {name pick} {dnl_max max dnl_min min inl_max max inl_min min missing max ends min} {
        dict set figures $name [tcl::mathfunc::$pick {*}[lmap case $cases {dict get $case $name}]]
    }
    dict set figures dnl_worst [expr {max([dict get $figures dnl_max], -[dict get $figures dnl_min])}]
    dict set figures inl_worst [expr {max([dict get $figures inl_max], -[dict get $figures inl_min])}]
    return $figures
}

# The worst figures over the seeds of a candidate and the seeds within each limit.
proc ::coirra::study::summary {seeds unit_limit dnl_limit inl_limit} {
    if {[llength $seeds] == 0} {
        error "a candidate without seeds"
    }
    set figures [dict create seeds [llength $seeds]]
    foreach {name pick} {dnl_max max dnl_min min inl_max max inl_min min} {
        dict set figures $name [tcl::mathfunc::$pick {*}[lmap seed $seeds {dict get $seed $name}]]
    }
    foreach {name figure limit} [list seeds_unit_rule dnl_worst $unit_limit seeds_dnl_row dnl_worst $dnl_limit \
            seeds_inl_row inl_worst $inl_limit] {
        dict set figures $name [llength [lmap seed $seeds {
            expr {[dict get $seed $figure] <= $limit ? 1 : [continue]}
        }]]
    }
    return $figures
}

# conditions of a candidate: N = 10, M = 11, Cs = 512, both offset ranges at the box
proc ::coirra::study::conditions {switch cp offsets} {
    set conditions [::coirra::budget::defaults]
    dict set conditions switch $switch
    dict set conditions cp $cp
    dict set conditions vos_early [list [tcl::mathfunc::min {*}$offsets] [tcl::mathfunc::max {*}$offsets]]
    dict set conditions vos_late [dict get $conditions vos_early]
    return $conditions
}

# Linearity of seeds first to last of every candidate of a plan, one dict a
# case. With the switch at 1 no comparison is early, so only the late offsets are run.
proc ::coirra::study::run_seeds {plan first last offsets} {
    set cases {}
    foreach candidate $plan {
        dict with candidate {}
        set conditions [conditions $switch $cp $offsets]
        set nominal [::coirra::convert::nominal $conditions $weights]
        set early [expr {$switch == 1 ? {unused} : $offsets}]
        for {set seed $first} {$seed <= $last} {incr seed} {
            set machine [::coirra::convert::machine $conditions $weights \
                [::coirra::convert::perturb $nominal $sigma $seed]]
            foreach vos_early $early {
                foreach vos_late $offsets {
                    set result [::coirra::convert::linearity $machine \
                        [expr {$vos_early eq "unused" ? 0.0 : $vos_early}] $vos_late]
                    set case [dict create plate_um $plate_um switch $switch seed $seed \
                        vos_early $vos_early vos_late $vos_late]
                    foreach name {dnl_max dnl_min inl_max inl_min missing ends} {
                        dict set case $name [dict get $result $name]
                    }
                    lappend cases $case
                }
            }
        }
    }
    return $cases
}

# files

proc ::coirra::study::write_tsv {path columns rows} {
    set lines [list [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# rows of a tab-separated file with exactly the given columns, as dicts;
# numbers names the columns that must hold finite numbers
proc ::coirra::study::read_tsv {path columns numbers} {
    lassign [::coirra::results::read_tsv $path $columns $numbers] names rows
    lmap fields $rows {
        set row [dict create]
        foreach name $names field $fields {
            dict set row $name $field
        }
        set row
    }
}

proc ::coirra::study::write_plan {path plan} {
    write_tsv $path {plate_um switch sigma cp weights} [lmap candidate $plan {
        dict create plate_um [dict get $candidate plate_um] switch [dict get $candidate switch] \
            sigma [format %.17g [dict get $candidate sigma]] cp [format %.17g [dict get $candidate cp]] \
            weights [join [dict get $candidate weights] ,]
    }]
}

proc ::coirra::study::read_plan {path} {
    lmap row [read_tsv $path {plate_um switch sigma cp weights} {plate_um switch sigma cp}] {
        dict set row weights [split [dict get $row weights] ,]
    }
}

# The cases of every worker file, held to the plan: every seed of every
# candidate at each of its offset cases, exactly once. Returns the per-seed
# figures, one dict a seed and candidate, in the order of the plan.
proc ::coirra::study::gather {plan paths seeds offsets} {
    variable case_columns
    set found [dict create]
    foreach path $paths {
        foreach case [read_tsv $path $case_columns {plate_um switch seed vos_late dnl_max dnl_min inl_max inl_min missing ends}] {
            dict with case {}
            set key [list $plate_um $switch $seed $vos_early $vos_late]
            if {[dict exists $found $key]} {
                error "$path: plate $plate_um, switch $switch, seed $seed at $vos_early and $vos_late a second time"
            }
            dict set found $key $case
        }
    }
    set figures {}
    foreach candidate $plan {
        set plate [dict get $candidate plate_um]
        set switch [dict get $candidate switch]
        set early [expr {$switch == 1 ? {unused} : $offsets}]
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set cases {}
            foreach vos_early $early {
                foreach vos_late $offsets {
                    set key [list $plate $switch $seed $vos_early $vos_late]
                    if {![dict exists $found $key]} {
                        error "no worker file holds plate $plate, switch $switch, seed $seed at vos_early $vos_early and vos_late $vos_late"
                    }
                    lappend cases [dict get $found $key]
                    dict unset found $key
                }
            }
            lappend figures [dict merge [dict create plate_um $plate switch $switch seed $seed] [seed_figures $cases]]
        }
    }
    if {[dict size $found] > 0} {
        lassign [lindex [dict keys $found] 0] plate switch seed
        error "the worker files hold plate $plate, switch $switch, seed $seed, which the plan does not ask for"
    }
    return $figures
}

# The chosen switch-over and unit as written by the study, each value held to
# its range. unit_ff and sigma must be those of plate_um in the kit, which is
# read from PDK_ROOT where none is given.
proc ::coirra::study::read_choice {path {kit ""}} {
    variable choice_names
    variable plate_range
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "no study choice $path, which `make study` writes"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![string match "# written by tools/study.tcl*" [lindex $lines 0]]} {
        error "$path:1: not the line that names tools/study.tcl as its writer"
    }
    set choice [dict create]
    set numbers [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^([a-z_]+)\t(\S+)$} $line -> name value]} {
            error "$path:$number: cannot read '$line' (a name, a tab and a value)"
        }
        if {$name ni $choice_names} {
            error "$path:$number: unknown name $name"
        }
        if {[dict exists $choice $name]} {
            error "$path:$number: $name a second time"
        }
        dict set choice $name $value
        dict set numbers $name $number
    }
    foreach name $choice_names {
        if {![dict exists $choice $name]} {
            error "$path has no $name"
        }
    }

    # ranges of the budget and of the study's plates
    set steps [dict get [::coirra::budget::defaults] steps]
    lassign [dict get $::coirra::budget::ranges cs] - cs_high cs_unit
    lassign [dict get $::coirra::budget::ranges cp] cp_low cp_high cp_unit
    lassign [dict get $::coirra::budget::ranges weight] weight_low weight_high weight_unit
    lassign $plate_range plate_low plate_high
    set weights [split [dict get $choice weights] ,]
    set checks {}
    foreach {name form low high unit} [list switch whole 1 $steps "" plate_um size $plate_low $plate_high " um" \
            cp_units decimal $cp_low $cp_high " $cp_unit" cs_units whole 1 $cs_high " $cs_unit"] {
        lappend checks $name [dict get $choice $name] $form $low $high $unit
    }
    foreach weight $weights {
        lappend checks weights $weight whole $weight_low $weight_high " $weight_unit"
    }
    foreach {name value form low high unit} $checks {
        check $path [dict get $numbers $name] $name $value $form $low $high $unit
    }
    if {[llength $weights] != $steps - 1} {
        error "$path:[dict get $numbers weights]: [llength $weights] weights, where $steps steps take exactly [expr {$steps - 1}]"
    }
    dict set choice weights $weights

    # unit and sigma of the plate, to the digits the study writes
    if {$kit eq ""} {
        set kit [kit]
    }
    set plate [dict get $choice plate_um]
    foreach {name expected digits unit what} [list unit_ff [unit_capacitance $kit $plate] 6 " fF" unit \
            sigma [unit_sigma $kit $plate] 8 "" "relative sigma"] {
        set half [expr {0.5 * 10.0 ** -$digits}]
        set low [format %.[expr {$digits + 1}]f [expr {$expected - $half}]]
        set high [format %.[expr {$digits + 1}]f [expr {$expected + $half}]]
        check $path [dict get $numbers $name] $name [dict get $choice $name] decimal $low $high \
            "$unit, the $what of the $plate um plate in the kit"
    }
    return $choice
}

# A value of the choice in its form and range, or an error on its line: whole
# numbers and decimals from low to high, sizes above low and below high.
proc ::coirra::study::check {path number name value form low high unit} {
    variable decimal
    set pattern [expr {$form eq "whole" ? {^[1-9][0-9]*$} : $decimal}]
    if {$form eq "size"} {
        set within [expr {[regexp $pattern $value] && $value > $low && $value < $high}]
        set range "a decimal number above $low and below $high$unit"
    } else {
        set within [expr {[regexp $pattern $value] && $value >= $low && $value <= $high}]
        set range "a [expr {$form eq "whole" ? "whole" : "decimal"}] number from $low to $high$unit"
    }
    if {!$within} {
        set what [expr {$name eq "weights" ? "the weight" : $name}]
        error "$path:$number: $what '$value' is not $range"
    }
}

proc ::coirra::study::write_choice {path choice} {
    variable choice_names
    set lines [list "# written by tools/study.tcl, make study"]
    foreach name $choice_names {
        lappend lines "$name\t[dict get $choice $name]"
    }
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# limits of the study from the specification: the mismatch rows and their
# offset box, and the array area row
proc ::coirra::study::limits {config} {
    set specs [dict create]
    foreach spec [::coirra::config::specs $config] {
        dict set specs [dict get $spec name] $spec
    }
    foreach name {dnl_max_mismatch dnl_min_mismatch inl_max_mismatch inl_min_mismatch array_area} {
        if {![dict exists $specs $name]} {
            error "$config has no row $name"
        }
    }
    set dnl [dict get $specs dnl_max_mismatch max]
    set inl [dict get $specs inl_max_mismatch max]
    if {[dict get $specs dnl_min_mismatch min] != -$dnl || [dict get $specs inl_min_mismatch min] != -$inl} {
        error "$config holds DNL or INL with mismatch to limits that are not symmetric, which the study counts as one"
    }
    set at [dict get $specs dnl_max_mismatch at]
    set offsets {}
    foreach name {vos_early vos_late} {
        if {![dict exists $at $name]} {
            error "row dnl_max_mismatch of $config has no $name in its at list"
        }
        lappend offsets [lsort -real [lmap value [dict get $at $name] {::coirra::budget::number $value $name}]]
    }
    if {[lindex $offsets 0] ne [lindex $offsets 1]} {
        error "row dnl_max_mismatch of $config puts the two comparators at different offsets, which the study does not take"
    }
    set vdd ""
    foreach corner [::coirra::config::corners $config] {
        if {[dict get $corner name] eq "tt"} {
            set vdd [dict get $corner vdd]
        }
    }
    if {$vdd eq ""} {
        error "$config has no corner tt"
    }
    dict create dnl $dnl inl $inl offsets [lindex $offsets 0] area [dict get $specs array_area max] vdd $vdd
}

# the study

proc ::coirra::study::figure {value {digits 4}} {
    format %.${digits}f $value
}

# every candidate of every plate and switch-over: unit, Cp, weights and margin
proc ::coirra::study::candidates {kit plates switches offsets} {
    variable node_ff
    set candidates {}
    foreach plate $plates {
        set unit [unit_capacitance $kit $plate]
        set sigma [unit_sigma $kit $plate]
        set cp [node_units $kit $plate $node_ff]
        foreach switch $switches {
            set conditions [conditions $switch $cp $offsets]
            set found [::coirra::search::best $conditions]
            set candidate [dict create plate_um $plate unit $unit sigma $sigma switch $switch cp $cp weights ""]
            if {$found ne ""} {
                set result [::coirra::budget::evaluate $conditions [dict get $found weights]]
                dict set candidate weights [dict get $found weights]
                dict set candidate total [dict get $found total]
                dict set candidate margin [dict get $result margin]
            }
            lappend candidates $candidate
        }
    }
    return $candidates
}

# the seed figures of one plate and switch-over
proc ::coirra::study::seeds_of {figures plate switch} {
    lmap seed $figures {
        expr {[dict get $seed plate_um] == $plate && [dict get $seed switch] == $switch ? $seed : [continue]}
    }
}

proc ::coirra::study::option_values {arguments} {
    variable plates
    variable seeds
    variable plate_range
    variable decimal
    set values [dict create --jobs 1 --seeds $seeds --plates [join $plates ,] --switches "" \
        --folder build/study --choice cells/cdac_study.tsv --config signoff/sar_adc.toml]
    foreach {option value} $arguments {
        if {![dict exists $values $option] || $value eq ""} {
            error "usage: tclsh tools/study.tcl ?--jobs N? ?--seeds N? ?--plates P,P? ?--switches S,S? ?--folder F? ?--choice FILE? ?--config FILE?"
        }
        dict set values $option $value
    }
    foreach option {--jobs --seeds} {
        if {![regexp {^[1-9][0-9]*$} [dict get $values $option]]} {
            error "$option '[dict get $values $option]' is not a positive integer"
        }
    }
    lassign $plate_range low high
    set list {}
    foreach plate [split [dict get $values --plates] ,] {
        if {![regexp $decimal $plate] || !($plate > $low && $plate < $high)} {
            error "--plates has the plate '$plate', which is not a decimal number above $low and below $high um"
        }
        lappend list $plate
    }
    dict set values --plates $list
    foreach switch [split [dict get $values --switches] ,] {
        if {![regexp {^[1-9][0-9]*$} $switch]} {
            error "--switches has the step '$switch', which is not a positive integer"
        }
    }
    return $values
}

# The study of `make study`: candidates, seeds over jobs workers, and the tables.
proc ::coirra::study::main {root arguments} {
    variable unit_limit
    variable stride
    variable vcm
    variable candidate_columns
    variable seed_columns
    if {[lindex $arguments 0] eq "--worker"} {
        lassign $arguments - plan first last path offsets
        set cases [run_seeds [read_plan $plan] $first $last $offsets]
        variable case_columns
        write_tsv $path $case_columns $cases
        return ""
    }
    set values [option_values $arguments]
    dict with values {}
    set folder [file join $root ${--folder}]
    set limits [limits [file join $root ${--config}]]
    set offsets [dict get $limits offsets]
    set kit [kit]
    set switches [split ${--switches} ,]
    if {$switches eq ""} {
        for {set switch 1} {$switch <= [dict get [::coirra::budget::defaults] steps]} {incr switch} {
            lappend switches $switch
        }
    }
    set candidates [candidates $kit ${--plates} $switches $offsets]
    set plan [lmap candidate $candidates {expr {[dict get $candidate weights] eq "" ? [continue] : $candidate}}]

    # workers, each its own slice of seeds
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder worker_*.tsv] {
        file delete $old
    }
    write_plan [file join $folder plan.tsv] $plan
    set jobs [expr {min(${--jobs}, ${--seeds})}]
    set workers {}
    set paths {}
    for {set job 0} {$job < $jobs} {incr job} {
        set first [expr {1 + $job * ${--seeds} / $jobs}]
        set last [expr {($job + 1) * ${--seeds} / $jobs}]
        set path [file join $folder worker_[expr {$job + 1}].tsv]
        lappend paths $path
        lappend workers [open |[list [info nameofexecutable] [file join $root tools study.tcl] --worker \
            [file join $folder plan.tsv] $first $last $path $offsets 2>@1] r]
    }
    set failures {}
    foreach worker $workers path $paths {
        set output [read $worker]
        if {[catch {close $worker} message]} {
            lappend failures "worker of [file tail $path]: [string trim "$output $message"]"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    set figures [gather $plan $paths ${--seeds} $offsets]

    # summaries, units and the pick
    set rows {}
    set by_switch [dict create]
    foreach candidate $candidates {
        dict with candidate {}
        set row [dict create plate_um $plate_um unit_ff [figure $unit 3] sigma_percent [figure [expr {100 * $sigma}] 3] \
            switch $switch cp_units [figure $cp] weights none]
        foreach column [lrange $candidate_columns 6 end] {
            dict set row $column -
        }
        if {$weights ne ""} {
            set seeds [seeds_of $figures $plate_um $switch]
            set summary [summary $seeds $unit_limit [dict get $limits dnl] [dict get $limits inl]]
            set conditions [conditions $switch $cp $offsets]
            set energy [dict get [energy $conditions $weights $unit $stride [dict get $limits vdd] $vcm] total_pj]
            set count [expr {2 * (int([dict get $conditions cs]) + $total)}]
            set area [dict get [area $count $plate_um [dict get $kit spacing]] area]
            dict set row weights [join $weights ,]
            dict set row total $total
            dict set row margin_lsb [figure $margin]
            foreach name {dnl_max dnl_min inl_max inl_min} {
                dict set row $name [figure [dict get $summary $name]]
            }
            foreach name {seeds seeds_unit_rule seeds_dnl_row seeds_inl_row} {
                dict set row $name [dict get $summary $name]
            }
            dict set row energy_pj [figure $energy 3]
            dict set row area_um2 [figure $area 0]
            dict set row unit_chosen no
            dict lappend by_switch $switch [dict create plate $plate_um \
                worsts [lmap seed $seeds {dict get $seed dnl_worst}] energy $energy candidate $candidate]
        }
        lappend rows $row
    }
    set choices {}
    dict for {switch entries} $by_switch {
        set worsts [dict create]
        foreach entry $entries {
            dict set worsts [dict get $entry plate] [dict get $entry worsts]
        }
        set plate [unit $worsts]
        set energy ""
        foreach entry $entries {
            if {[dict get $entry plate] eq $plate} {
                set energy [dict get $entry energy]
                set chosen [dict get $entry candidate]
            }
        }
        lappend choices [dict create switch $switch plate $plate energy $energy \
            candidate [expr {$plate eq "" ? "" : $chosen}]]
        set rows [lmap row $rows {
            if {[dict get $row switch] == $switch && $plate ne "" && [dict get $row plate_um] == $plate} {
                dict set row unit_chosen yes
            }
            set row
        }]
    }
    write_tsv [file join $folder seeds.tsv] $seed_columns [lmap seed $figures {
        foreach name {dnl_max dnl_min inl_max inl_min dnl_worst inl_worst} {
            dict set seed $name [figure [dict get $seed $name] 6]
        }
        set seed
    }]
    write_tsv [file join $folder candidates.tsv] $candidate_columns $rows
    set picked [dict get [pick $choices] candidate]
    dict with picked {}
    write_choice [file join $root ${--choice}] [dict create switch $switch plate_um $plate_um \
        unit_ff [format %.6f $unit] sigma [format %.8f $sigma] cp_units [format %.6f $cp] \
        cs_units [expr {int([dict get [::coirra::budget::defaults] cs])}] weights [join $weights ,]]
    format "study: switch-over %s, plate %s um (%.3f fF, sigma %.3f %%), Cp %.4f units, weights %s\n" \
        $switch $plate_um $unit [expr {100 * $sigma}] $cp [join $weights ,]
}

# document

# Ranges of consecutive integers as text: 3 to 11, 1, 4 and 6 to 8.
proc ::coirra::study::ranges {numbers} {
    set parts {}
    set numbers [lsort -integer $numbers]
    while {[llength $numbers] > 0} {
        set first [lindex $numbers 0]
        set last $first
        set numbers [lrange $numbers 1 end]
        while {[llength $numbers] > 0 && [lindex $numbers 0] == $last + 1} {
            set last [lindex $numbers 0]
            set numbers [lrange $numbers 1 end]
        }
        lappend parts [expr {$first == $last ? $first : "$first to $last"}]
    }
    ::coirra::results::and_list $parts
}

# The candidates of a finished study as {header rows sentences}. The units and
# the pick are worked again from the table and held to its unit column and to
# the committed choice.
proc ::coirra::study::table {folder choice_path config} {
    variable candidate_columns
    variable unit_limit
    set limits [limits $config]
    set path [file join $folder candidates.tsv]
    set rows [read_tsv $path $candidate_columns {plate_um unit_ff sigma_percent switch cp_units}]
    if {[llength $rows] == 0} {
        error "$path has no candidates"
    }
    set header [list {plate (um)} {unit (fF)} {sigma (%)} s {Cp (units)} weights {total (units)} {margin (LSB)} \
        {DNL max (LSB)} {DNL min (LSB)} {INL max (LSB)} {INL min (LSB)} seeds \
        "seeds within $unit_limit LSB" "seeds within [format %g [dict get $limits dnl]] LSB" \
        "seeds with abs(INL) within [format %g [dict get $limits inl]] LSB" {energy (pJ)} {area (um2)} {unit chosen}]
    set lines {}
    set none [dict create]
    set worsts [dict create]
    set found [dict create]
    set number 1
    foreach row $rows {
        incr number
        dict with row {}
        if {$weights eq "none"} {
            foreach column [lrange $candidate_columns 6 end] {
                if {[dict get $row $column] ne "-"} {
                    error "$path:$number: switch $switch has no weights but $column '[dict get $row $column]'"
                }
            }
            dict lappend none $plate_um $switch
            continue
        }
        foreach column [lrange $candidate_columns 6 end] {
            set value [dict get $row $column]
            if {$column eq "weights"} {
                if {![regexp {^[1-9][0-9]*(,[1-9][0-9]*)*$} $value]} {
                    error "$path:$number: weights '$value' are not positive integers"
                }
            } elseif {$column eq "unit_chosen"} {
                if {$value ni {yes no}} {
                    error "$path:$number: unit_chosen '$value' is neither yes nor no"
                }
            } elseif {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path:$number: $column '$value' is not a number"
            }
        }
        if {$seeds_unit_rule > $seeds || $seeds_dnl_row > $seeds || $seeds_inl_row > $seeds} {
            error "$path:$number: more seeds within a limit than the $seeds run"
        }
        # every seed within the rule stands for the largest worst |DNL| within it
        dict set worsts $switch $plate_um [expr {$seeds_unit_rule == $seeds ? 0.0 : "Inf"}]
        dict set found $switch $plate_um $row
        lappend lines [list $plate_um $unit_ff $sigma_percent $switch $cp_units [join [split $weights ,] {, }] \
            $total $margin_lsb $dnl_max $dnl_min $inl_max $inl_min $seeds $seeds_unit_rule $seeds_dnl_row \
            $seeds_inl_row $energy_pj $area_um2 $unit_chosen]
    }

    set choices {}
    dict for {switch plates} $worsts {
        set plate [unit [dict map {plate worst} $plates {list $worst}]]
        dict for {each row} [dict get $found $switch] {
            set marked [expr {[dict get $row unit_chosen] eq "yes"}]
            if {$marked != ($plate ne "" && $each == $plate)} {
                error "$path: the unit column of switch $switch does not follow the rule of $unit_limit LSB"
            }
        }
        lappend choices [dict create switch $switch plate $plate \
            energy [expr {$plate eq "" ? "" : [dict get $found $switch $plate energy_pj]}]]
    }
    set picked [pick $choices]
    set row [dict get $found [dict get $picked switch] [dict get $picked plate]]
    set choice [read_choice $choice_path]
    foreach {name column} {switch switch plate_um plate_um weights weights} {
        set value [dict get $choice $name]
        if {$name eq "weights"} {
            set value [join $value ,]
        }
        if {$value != [dict get $row $column] && $value ne [dict get $row $column]} {
            error "$choice_path gives $name [dict get $choice $name], but the pick of $path is [dict get $row $column]"
        }
    }

    dict with row {}
    set sentences {}
    if {[dict size $none] > 0} {
        set groups [dict create]
        dict for {plate switches} $none {
            dict lappend groups [ranges $switches] "$plate um"
        }
        set parts {}
        dict for {text plates} $groups {
            lappend parts "at s = $text with the [::coirra::results::and_list $plates] [expr {[llength $plates] > 1 ? "plates" : "plate"}]"
        }
        lappend sentences "The search finds no weight set [::coirra::results::and_list $parts]."
    }
    if {$switch == 1} {
        set who "the late comparator makes every decision"
    } else {
        set who "the early comparator makes comparisons 1 to [expr {$switch - 1}]"
    }
    lappend sentences "By the rule the switch-over is s = $switch ($who), with the $plate_um um plate ($unit_ff fF,\
        sigma $sigma_percent %), Cp of $cp_units units and the weights [join [split $weights ,] {, }]\
        (a total of $total units), at $energy_pj pJ."
    set limit [format %g [dict get $limits area]]
    if {$area_um2 <= $limit} {
        lappend sentences "Its array takes $area_um2 um2 with its ring of dummies, within the $limit um2 of the array area row (stretch)."
    } else {
        set meeting {}
        dict for {plate each} [dict get $found $switch] {
            if {[dict get $each area_um2] <= $limit} {
                lappend meeting "$plate um"
            }
        }
        if {[llength $meeting] == 0} {
            set others "No plate of the study meets it at this switch-over."
        } else {
            set others "At this switch-over only the [::coirra::results::and_list $meeting] [expr {[llength $meeting] > 1 ? "plates meet" : "plate meets"}] it,\
                and [expr {[llength $meeting] > 1 ? "they do" : "it does"}] not keep every seed within $unit_limit LSB of DNL."
        }
        lappend sentences "Its array takes $area_um2 um2 with its ring of dummies, against at most $limit um2 in the array area row (stretch),\
            so that row cannot be met with this unit. $others"
    }
    list $header $lines $sentences
}
