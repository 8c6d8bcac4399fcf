package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::study
package require coirra::budget

set cases [file join $root tests cases]
set scratch [exec mktemp -d]
set kit_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A PDK_ROOT of the four kit files of tests/cases under the kit name, each
# replaced by its garbled copy where named, or left out where its copy is "".
proc kit_copy {name {kit ihp-sg13g2} {replaced {}}} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    set models [file join $directory $kit libs.tech ngspice models]
    set files [dict create \
        study_cornerCAP.lib [file join $models cornerCAP.lib] \
        study_capacitors_mod.lib [file join $models capacitors_mod.lib] \
        study_capacitors_mod_mismatch.lib [file join $models capacitors_mod_mismatch.lib] \
        study_tech.json [file join $directory $kit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]]
    dict for {case path} $files {
        if {[dict exists $replaced $case]} {
            set case [dict get $replaced $case]
        }
        if {$case ne ""} {
            file mkdir [file dirname $path]
            file copy [file join $::cases $case] $path
        }
    }
    return $directory
}

proc figures {kit} {
    lmap name {carea perimeter mismatch spacing} {format %.6g [dict get $kit $name]}
}

# kit figures

# The kit's cap_typ gives 1.5 fF/um2, cmim_core 40 aF/um of perimeter, the
# mismatch 1 % over the square root of the area, and Mim.b 0.6 um.
test study-kit {the cap_cmim figures of the installed kit} -body {
    figures [::coirra::study::kit $kit_root]
} -result {1.5 0.04 0.01 0.6}

test study-kit-cases {the figures of a small made-up kit, not of the installed one} -body {
    figures [::coirra::study::kit [kit_copy cases]]
} -result {2 0.05 0.02 0.7}

test study-kit-nokit {a PDK_ROOT that holds only the kit nokit fails} -body {
    ::coirra::study::kit [kit_copy nokit nokit]
} -returnCodes error -match glob -result {no kit folder */nokit/ihp-sg13g2 (PDK_ROOT */nokit)}

test study-kit-missing {each kit file that is missing is named} -body {
    lmap case {study_cornerCAP.lib study_capacitors_mod.lib study_capacitors_mod_mismatch.lib study_tech.json} {
        catch {::coirra::study::kit [kit_copy missing ihp-sg13g2 [list $case ""]]} message
        file tail $message
    }
} -result {cornerCAP.lib capacitors_mod.lib capacitors_mod_mismatch.lib sg13g2_tech_default.json}

test study-kit-garbled {each garbled kit file fails on the line it cannot read} -body {
    set index 0
    lmap case {study_cornerCAP.lib study_capacitors_mod.lib study_capacitors_mod_mismatch.lib study_tech.json} {
        set garbled [string map {.lib _garbled.lib .json _garbled.json} $case]
        catch {::coirra::study::kit [kit_copy garbled[incr index] ihp-sg13g2 [list $case $garbled]]} message
        string range $message [string first ": " $message]+2 end
    }
} -result {{no lines '.param cap_carea = NUMBER' in section cap_typ, one expected} {no lines 'CJSW=NUMBER' in the model cmim_core, one expected} {no lines ".param cap_carea_mm='agauss(1, SIGMA, (mm_ok != 1 ? 0 : 1))'" in cap_cmim, one expected} {no lines '"Mim_b": NUMBER', one expected}}

test study-kit-section {cap_carea of another section is not taken, and a second line fails} -body {
    set directory [kit_copy section]
    set path [file join $directory ihp-sg13g2 libs.tech ngspice models cornerCAP.lib]
    set good [text_of $path]
    write $path [string map {".LIB cap_typ\n" ".LIB cap_typical\n"} $good]
    catch {::coirra::study::kit $directory} first
    write $path [string map {".param cap_cpara  = 1.0" ".param cap_carea = 3.0E-15"} $good]
    catch {::coirra::study::kit $directory} second
    lmap message [list $first $second] {string range $message [string first ": " $message]+2 end}
} -result {{no section cap_typ from '.LIB cap_typ' to '.ENDL cap_typ'} {2 lines '.param cap_carea = NUMBER' in section cap_typ, one expected}}

test study-kit-scale {a mismatch that is not over the square root of the area fails} -body {
    set directory [kit_copy scale]
    set path [file join $directory ihp-sg13g2 libs.tech ngspice models capacitors_mod_mismatch.lib]
    write $path [string map {"ic=ic scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'" "ic=ic scale=cap_carea_mm"} [text_of $path]]
    ::coirra::study::kit $directory
} -returnCodes error -match glob -result {*: not every cmim_core of cap_cmim is scaled by (1+(cap_carea_mm-1)/sqrt(l*w*1e12)), so the sigma is not over the square root of the area in um2}

test study-kit-zero {a kit figure of 0 fails, since every figure must be above 0} -body {
    set directory [kit_copy zero]
    set path [file join $directory ihp-sg13g2 libs.tech ngspice models cornerCAP.lib]
    write $path [string map {".param cap_carea = 2.0E-15" ".param cap_carea = 0.0E-15"} [text_of $path]]
    catch {::coirra::study::kit $directory} message
    string range $message [string first ": " $message]+2 end
} -result {0.0E-15 in '.param cap_carea = NUMBER' in section cap_typ is not above 0}

# By hand with the kit: 1.5 x 9 + 0.04 x 12 = 13.98 fF at 3 um, 1.5 x 4 + 0.04 x 8
# = 6.32 fF at 2 um; sigma 1 % / 3; 80 fF / 13.98 fF = 5.7225 units.
test study-unit-figures {unit capacitance, sigma and Cp of the kit's plates} -body {
    set kit [::coirra::study::kit $kit_root]
    list [format %.4f [::coirra::study::unit_capacitance $kit 3.0]] [format %.4f [::coirra::study::unit_capacitance $kit 2.0]] \
        [format %.6f [::coirra::study::unit_sigma $kit 3.0]] [format %.4f [::coirra::study::node_units $kit 3.0 80.0]]
} -result {13.9800 6.3200 0.003333 5.7225}

# energy

# By hand, 2 bits, 3 steps, Cs 2, Cp 1, weights 1 and 1, 10 fF units, codes 0
# and 2 (vin -0.75 V and +0.25 V, LSB 0.5 V). At -0.75 V the nodes start at
# 0.65 V (p) and 0.15 V (n), both decisions are 0 and the nodes end at 0.39 V
# and 0.49 V: vref gives 2 x (1 - 0.49) = 1.02, vdd gives 2 x (1.2 - 0.39 -
# 0.225) + 2 x (1.2 - 0.49 - 0.975) = 0.64 units x V. At +0.25 V the decisions
# are 1 and 0, the nodes end alike, vref gives (1 - 0.39) + (1 - 0.49) = 1.12
# and vdd 2 x (1.2 - 0.39 - 0.725) + 2 x (1.2 - 0.49 - 0.475) = 0.64. Mean:
# vref 1.07 x 1 V x 10 fF = 10.7 fJ, vdd 0.64 x 1.2 V x 10 fF = 7.68 fJ.
test study-energy-hand {capacitor energy of a tiny converter worked by hand} -body {
    set conditions [::coirra::budget::defaults]
    dict set conditions bits 2
    dict set conditions steps 3
    dict set conditions cs 2.0
    dict set conditions cp 1.0
    set energy [::coirra::study::energy $conditions {1 1} 10.0 2 1.2 0.6]
    lmap name {vref_pj vdd_pj total_pj inputs} {format %.6g [dict get $energy $name]}
} -result {0.0107 0.00768 0.01838 2}

test study-energy-stride {strides of 1 and 4 take 4 inputs and 1, strides of 0 and 5 fail} -body {
    set conditions [::coirra::budget::defaults]
    dict set conditions bits 2
    dict set conditions steps 3
    dict set conditions cs 2.0
    lmap stride {1 4 0 5} {
        if {[catch {::coirra::study::energy $conditions {1 1} 10.0 $stride} energy]} {
            set energy
        } else {
            dict get $energy inputs
        }
    }
} -result {4 1 {the energy takes every code of a stride from 1 to 4, not '0'} {the energy takes every code of a stride from 1 to 4, not '5'}}

# area

# By hand: 2168 units at a pitch of 3.0 + 0.6 um take 2168 x 12.96 = 28,097 um2
# alone. On a grid of 47 columns (46 x 46 = 2116 is too few) and 47 rows (47 x
# 46 = 2162 is too few), with the ring of 49 x 49 cells: 2401 x 12.96 = 31,116.96 um2.
test study-area-hand {the array of 2168 units of 3 um worked by hand} -body {
    set area [::coirra::study::area 2168 3.0 0.6]
    list [dict get $area columns] [dict get $area rows] [dict get $area cells] [format %.2f [dict get $area area]]
} -result {47 47 2401 31116.96}

test study-area-edges {1 unit takes one cell in its ring, 16 fill a square of 4, 17 take 5 columns and 4 rows, 0 fail} -body {
    set sizes [lmap count {1 16 17} {
        set area [::coirra::study::area $count 2.0 1.0]
        list [dict get $area columns] [dict get $area rows] [format %.1f [dict get $area area]]
    }]
    list $sizes [catch {::coirra::study::area 0 2.0 1.0} message] $message
} -result {{{1 1 81.0} {4 4 324.0} {5 4 378.0}} 1 {an array of '0' units}}

# unit rule

test study-unit-least {the smallest plate whose seeds hold 0.45 LSB, whichever order the plates come in} -body {
    list [::coirra::study::unit {2.0 {0.30 0.46} 2.3 {0.44 0.40} 3.0 {0.41 0.20}}] \
        [::coirra::study::unit {3.0 {0.20 0.41} 2.3 {0.40 0.44} 2.0 {0.46 0.30}}]
} -result {2.3 2.3}

test study-unit-past {a seed just past 0.45 LSB loses the plate, a seed at 0.45 keeps it} -body {
    list [::coirra::study::unit {2.0 {0.4500001 0.1} 3.0 {0.41}}] [::coirra::study::unit {2.0 {0.1 0.45} 3.0 {0.41}}]
} -result {3.0 2.0}

test study-unit-none {no plate meets the rule} -body {
    ::coirra::study::unit {2.0 {0.5} 2.3 {0.47} 3.0 {0.46}}
} -result {}

test study-unit-no-seeds {a plate without seeds fails} -body {
    ::coirra::study::unit {2.0 {} 3.0 {0.41}}
} -returnCodes error -result {plate 2.0 has no seeds}

# switch-over pick

proc choices {args} {
    lmap {switch plate energy} $args {dict create switch $switch plate $plate energy $energy}
}

proc picked {args} {
    set pick [::coirra::study::pick [choices {*}$args]]
    list [dict get $pick switch] [dict get $pick plate]
}

test study-pick-least {the least energy, in both orders} -body {
    list [picked 1 3.0 4.60 2 2.3 4.00] [picked 2 2.3 4.00 1 3.0 4.60] \
        [picked 2 3.0 4.00 3 3.0 3.90] [picked 3 3.0 3.90 2 3.0 4.00]
} -result {{2 2.3} {2 2.3} {3 3.0} {3 3.0}}

# 1 % of 4.60 pJ is 0.046 pJ
test study-pick-tie {within 1 % of the least the late comparator alone is kept, just past it not} -body {
    list [picked 1 3.0 4.646 2 3.0 4.60] [picked 2 3.0 4.60 1 3.0 4.646] \
        [picked 1 3.0 4.6461 2 3.0 4.60] [picked 2 3.0 4.60 1 3.0 4.6461]
} -result {{1 3.0} {1 3.0} {2 3.0} {2 3.0}}

test study-pick-no-unit {a switch-over without a unit is passed over} -body {
    picked 1 {} {} 2 3.0 4.6
} -result {2 3.0}

test study-pick-none {no switch-over with a unit picks none and says so} -body {
    picked 1 {} {} 2 {} {}
} -returnCodes error -result {no switch-over step has a unit at which every seed keeps |DNL| within 0.45 LSB, so none is picked}

# seeds

proc case {dnl_max dnl_min inl_max inl_min missing ends} {
    dict create dnl_max $dnl_max dnl_min $dnl_min inl_max $inl_max inl_min $inl_min missing $missing ends $ends
}

test study-seed-worst {the worst of each figure over the offset cases, in both orders} -body {
    set first [case 0.30 -0.40 0.20 -0.10 0 2]
    set second [case 0.35 -0.20 0.10 -0.50 1 1]
    lmap cases [list [list $first $second] [list $second $first]] {
        set figures [::coirra::study::seed_figures $cases]
        lmap name {cases dnl_max dnl_min inl_max inl_min dnl_worst inl_worst missing ends} {dict get $figures $name}
    }
} -result {{2 0.35 -0.40 0.20 -0.50 0.4 0.5 1 1} {2 0.35 -0.40 0.20 -0.50 0.4 0.5 1 1}}

proc seed {dnl_max dnl_min inl_max inl_min} {
    dict create dnl_max $dnl_max dnl_min $dnl_min inl_max $inl_max inl_min $inl_min \
        dnl_worst [expr {max($dnl_max, -$dnl_min)}] inl_worst [expr {max($inl_max, -$inl_min)}]
}

test study-summary {worst over seeds and seeds within each limit, with cases at and just past each} -body {
    set seeds [list [seed 0.45 -0.2 1.0 -0.3] [seed 0.2 -0.4500001 0.3 -1.0000001] [seed 0.5000001 -0.1 0.2 -0.2] \
        [seed 0.1 -0.5 0.9 -0.9]]
    set summary [::coirra::study::summary $seeds 0.45 0.5 1.0]
    lmap name {seeds dnl_max dnl_min inl_max inl_min seeds_unit_rule seeds_dnl_row seeds_inl_row} {dict get $summary $name}
} -result {4 0.5000001 -0.5 1.0 -1.0000001 1 3 3}

# A second computation: the command line's linearity of the same set, seed and offsets.
test study-seeds-command {the cases of one seed agree with coirra linearity} -body {
    set weights {215 169 89 47 25 13 7 4 2 1}
    set cp 5.722460658082976
    set sigma [expr {0.01 / 3.0}]
    set plan [list [dict create plate_um 3.0 switch 2 sigma $sigma cp $cp weights $weights]]
    set cases [::coirra::study::run_seeds $plan 7 7 {-0.055 0.055}]
    set figures [::coirra::study::seed_figures $cases]
    set printed [exec [info nameofexecutable] [file join $root bin coirra] linearity --weights [join $weights ,] \
        --switch 2 --cp $cp --vos-early -55m:55m --vos-late -55m:55m --mismatch $sigma --seed 7]
    regexp {dnl_max_lsb = (\S+)} $printed -> dnl_max
    regexp {dnl_min_lsb = (\S+)} $printed -> dnl_min
    regexp {inl_max_lsb = (\S+)} $printed -> inl_max
    list [llength $cases] [expr {[format %.4f [dict get $figures dnl_max]] eq $dnl_max}] \
        [expr {[format %.4f [dict get $figures dnl_min]] eq $dnl_min}] \
        [expr {[format %.4f [dict get $figures inl_max]] eq $inl_max}]
} -result {4 1 1 1}

# gathering

test study-seeds-of {a candidate takes the seeds of its own plate and switch-over only} -body {
    set figures {}
    foreach {plate switch seed} {3.0 1 1 3.0 2 1 2.0 1 1 3.0 1 2 3.0 2 2} {
        lappend figures [dict create plate_um $plate switch $switch seed $seed]
    }
    lmap candidate {{3.0 1} {3.0 2} {2.0 1} {2.0 2}} {
        lmap seed [::coirra::study::seeds_of $figures {*}$candidate] {
            join [dict values $seed] /
        }
    }
} -result {{3.0/1/1 3.0/1/2} {3.0/2/1 3.0/2/2} 2.0/1/1 {}}

set case_header [join {plate_um switch seed vos_early vos_late dnl_max dnl_min inl_max inl_min missing ends} \t]
set plan_one [list [dict create plate_um 3.0 switch 1]]

proc worker_file {name lines} {
    set path [file join $::scratch $name.tsv]
    write $path "$::case_header\n[join $lines \n]\n"
    return $path
}

test study-gather {cases from two worker files, one dict a seed} -body {
    set first [worker_file gather1 [list "3.0\t1\t1\tunused\t-0.055\t0.3\t-0.2\t0.1\t-0.1\t0\t2" \
        "3.0\t1\t1\tunused\t0.055\t0.2\t-0.4\t0.1\t-0.3\t0\t2"]]
    set second [worker_file gather2 [list "3.0\t1\t2\tunused\t0.055\t0.1\t-0.1\t0.1\t-0.1\t0\t2" \
        "3.0\t1\t2\tunused\t-0.055\t0.2\t-0.2\t0.2\t-0.2\t0\t2"]]
    lmap seed [::coirra::study::gather $plan_one [list $first $second] 2 {-0.055 0.055}] {
        list [dict get $seed seed] [dict get $seed cases] [dict get $seed dnl_worst] [dict get $seed inl_worst]
    }
} -result {{1 2 0.4 0.3} {2 2 0.2 0.2}}

test study-gather-faults {a missing file, case or number, a repeated case and a case not asked for fail} -body {
    set one "3.0\t1\t1\tunused\t-0.055\t0.3\t-0.2\t0.1\t-0.1\t0\t2"
    set two "3.0\t1\t1\tunused\t0.055\t0.2\t-0.4\t0.1\t-0.3\t0\t2"
    set messages {}
    foreach lines [list {} [list $one] [list $one $one $two] [list $one [string map {0.2 nan} $two]] \
            [list $one $two [string map {"\t1\t1\t" "\t1\t2\t"} $one]]] {
        set path [file join $::scratch faults.tsv]
        file delete $path
        if {[llength $lines] > 0} {
            set path [worker_file faults $lines]
        }
        catch {::coirra::study::gather $plan_one [list $path] 1 {-0.055 0.055}} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {no table FILE
no worker file holds plate 3.0, switch 1, seed 1 at vos_early unused and vos_late 0.055
FILE: plate 3.0, switch 1, seed 1 at unused and -0.055 a second time
table FILE, line 3: dnl_max 'nan' is not a number
the worker files hold plate 3.0, switch 1, seed 2, which the plan does not ask for}

# the committed choice

test study-choice-budget {the committed choice meets the budget at its Cp and the offset box} -body {
    set choice [::coirra::study::read_choice [file join $root cells cdac_study.tsv]]
    set conditions [::coirra::budget::defaults]
    dict set conditions switch [dict get $choice switch]
    dict set conditions cp [dict get $choice cp_units]
    dict set conditions cs [dict get $choice cs_units]
    dict set conditions vos_early {-0.055 0.055}
    dict set conditions vos_late {-0.055 0.055}
    set weights [dict get $choice weights]
    set result [::coirra::budget::evaluate $conditions $weights]
    # with Cu(1) 30 units smaller the levels run short
    set short [::coirra::budget::evaluate $conditions [lreplace $weights 0 0 [expr {[lindex $weights 0] - 30}]]]
    list [::coirra::budget::accepted $result] [llength $weights] [::coirra::budget::accepted $short]
} -result {1 10 0}

test study-choice-garbled {a garbled choice fails on its line} -body {
    set messages {}
    foreach {name text} {
        first "switch\t1\n"
        twice "# written by tools/study.tcl, make study\nswitch\t1\nswitch\t2\n"
        missing "# written by tools/study.tcl, make study\nswitch\t1\n"
    } {
        set path [file join $::scratch choice_$name.tsv]
        write $path $text
        catch {::coirra::study::read_choice $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {FILE:1: not the line that names tools/study.tcl as its writer
FILE:3: switch a second time
FILE has no plate_um}

test study-choice-real {the committed choice is read} -body {
    ::coirra::study::read_choice [file join $root cells cdac_study.tsv]
} -result {switch 1 plate_um 3.0 unit_ff 13.980000 sigma 0.00333333 cp_units 5.722461 cs_units 512 weights {268 144 76 40 21 11 6 3 2 1}}

set choice_text "# written by tools/study.tcl, make study\nswitch\t1\nplate_um\t3.0\nunit_ff\t13.980000\nsigma\t0.00333333\ncp_units\t5.722461\ncs_units\t512\nweights\t268,144,76,40,21,11,6,3,2,1\n"

# The choice of the study's own test, with the values of the pairs of names and
# values in place of its own. Returns the choice or the error.
proc choice_with {pairs} {
    set lines [split [string trimright $::choice_text \n] \n]
    foreach {name value} $pairs {
        set lines [lmap line $lines {
            expr {[string match "$name\t*" $line] ? "$name\t$value" : $line}
        }]
    }
    set path [file join $::scratch choice_with.tsv]
    write $path "[join $lines \n]\n"
    catch {::coirra::study::read_choice $path} result
    string map [list $path FILE] $result
}

test study-choice-ranges {each value out of its form or range fails on its line with the range} -body {
    set messages {}
    foreach {name value} {switch 0 switch 12 switch 1.5 switch 18446744073709551616 plate_um 0 plate_um 1000
            plate_um 3e0 unit_ff 0 unit_ff 13.9799994 unit_ff 13.9800006 sigma 0.003333327 sigma 0.003333339
            cp_units 1e999 cp_units 0x10 cp_units 1000000000.1 cp_units Inf cs_units 0 cs_units 1000000001
            cs_units 512.0 weights 268,144,76 weights 268,144,76,40,21,11,6,3,2,1,1 weights 268,144,76,40,21,11,6,3,2,0
            weights 1000000001,144,76,40,21,11,6,3,2,1} {
        lappend messages [choice_with [list $name $value]]
    }
    join $messages \n
} -result {FILE:2: switch '0' is not a whole number from 1 to 11
FILE:2: switch '12' is not a whole number from 1 to 11
FILE:2: switch '1.5' is not a whole number from 1 to 11
FILE:2: switch '18446744073709551616' is not a whole number from 1 to 11
FILE:3: plate_um '0' is not a decimal number above 0 and below 1000 um
FILE:3: plate_um '1000' is not a decimal number above 0 and below 1000 um
FILE:3: plate_um '3e0' is not a decimal number above 0 and below 1000 um
FILE:4: unit_ff '0' is not a decimal number from 13.9799995 to 13.9800005 fF, the unit of the 3.0 um plate in the kit
FILE:4: unit_ff '13.9799994' is not a decimal number from 13.9799995 to 13.9800005 fF, the unit of the 3.0 um plate in the kit
FILE:4: unit_ff '13.9800006' is not a decimal number from 13.9799995 to 13.9800005 fF, the unit of the 3.0 um plate in the kit
FILE:5: sigma '0.003333327' is not a decimal number from 0.003333328 to 0.003333338, the relative sigma of the 3.0 um plate in the kit
FILE:5: sigma '0.003333339' is not a decimal number from 0.003333328 to 0.003333338, the relative sigma of the 3.0 um plate in the kit
FILE:6: cp_units '1e999' is not a decimal number from 0 to 1e9 units
FILE:6: cp_units '0x10' is not a decimal number from 0 to 1e9 units
FILE:6: cp_units '1000000000.1' is not a decimal number from 0 to 1e9 units
FILE:6: cp_units 'Inf' is not a decimal number from 0 to 1e9 units
FILE:7: cs_units '0' is not a whole number from 1 to 1e9 units
FILE:7: cs_units '1000000001' is not a whole number from 1 to 1e9 units
FILE:7: cs_units '512.0' is not a whole number from 1 to 1e9 units
FILE:8: 3 weights, where 11 steps take exactly 10
FILE:8: 11 weights, where 11 steps take exactly 10
FILE:8: the weight '0' is not a whole number from 1 to 1e9 units
FILE:8: the weight '1000000001' is not a whole number from 1 to 1e9 units}

# The kit gives 1.5 x 0.0001 + 0.04 x 0.04 = 0.00175 fF and sigma 1 % / 0.01 at
# the 0.01 um plate, and 1.5 x 999980.0001 + 0.04 x 3999.96 = 1500129.99855 fF
# at 999.99 um.
test study-choice-edges {the values at the ends of each range are taken} -body {
    set pairs [list {switch 11 cp_units 0 cs_units 1 weights 1000000000,144,76,40,21,11,6,3,2,1} \
        {switch 1 cp_units 1000000000 cs_units 1000000000} {unit_ff 13.9799996 sigma 0.003333329} \
        {unit_ff 13.9800004 sigma 0.003333337} {plate_um 0.01 unit_ff 0.001750 sigma 1.00000000} \
        {plate_um 999.99 unit_ff 1500129.998550 sigma 0.00001000}]
    lmap pair $pairs {
        set choice [choice_with $pair]
        lmap {name value} $pair {
            if {$name eq "weights"} {
                set value [split $value ,]
            }
            expr {[dict get $choice $name] eq $value}
        }
    }
} -result {{1 1 1 1} {1 1 1} {1 1} {1 1} {1 1 1} {1 1 1}}

# the whole study on a small case

test study-main {two seeds of one plate over two workers, with its tables and choice} -body {
    set folder [file join $::scratch main]
    set output [exec [info nameofexecutable] [file join $root tools study.tcl] --jobs 2 --seeds 2 --plates 3.0 \
        --switches 1,2,3 --folder $folder --choice [file join $folder choice.tsv]]
    set rows [lrange [split [string trim [text_of [file join $folder candidates.tsv]]] \n] 1 end]
    set seeds [lrange [split [string trim [text_of [file join $folder seeds.tsv]]] \n] 1 end]
    set choice [::coirra::study::read_choice [file join $folder choice.tsv]]
    list [lmap row $rows {lmap index {0 3 5 12 13 18} {lindex [split $row \t] $index}}] [llength $seeds] \
        [lsort [glob -tails -directory $folder worker_*.tsv]] [dict get $choice switch] [dict get $choice plate_um] \
        [string match "study: switch-over 1, plate 3.0 um*" $output]
} -result {{{3.0 1 268,144,76,40,21,11,6,3,2,1 2 2 yes} {3.0 2 215,169,89,47,25,13,7,4,2,1 2 2 yes} {3.0 3 none - - -}} 4 {worker_1.tsv worker_2.tsv} 1 3.0 1}

test study-options {an unknown option and a plate that is not a size fail} -body {
    list [catch {::coirra::study::option_values {--seed 2}} first] $first \
        [catch {::coirra::study::option_values {--plates 3um}} second] $second
} -result {1 {usage: tclsh tools/study.tcl ?--jobs N? ?--seeds N? ?--plates P,P? ?--switches S,S? ?--folder F? ?--choice FILE? ?--config FILE?} 1 {--plates has the plate '3um', which is not a decimal number above 0 and below 1000 um}}

test study-options-plates {plates of 0.01 and 999.99 um are taken, 0, 1000, 0x10 and 3e0 fail} -body {
    set taken [dict get [::coirra::study::option_values {--plates 0.01,999.99}] --plates]
    list $taken {*}[lmap plate {0 1000 0x10 3e0} {
        catch {::coirra::study::option_values [list --plates 2.0,$plate]} message
        set message
    }]
} -result {{0.01 999.99} {--plates has the plate '0', which is not a decimal number above 0 and below 1000 um} {--plates has the plate '1000', which is not a decimal number above 0 and below 1000 um} {--plates has the plate '0x10', which is not a decimal number above 0 and below 1000 um} {--plates has the plate '3e0', which is not a decimal number above 0 and below 1000 um}}

# the results block

package require coirra::results
set config [file join $root signoff sar_adc.toml]
set candidate_header [join $::coirra::study::candidate_columns \t]
set candidate_rows {
    {2.0 6.320 0.500 1 12.6582 269,144,76,40,21,11,6,3,2,1 573 0.3350 0.6504 -0.3622 0.5198 -0.5198 150 142 146 150 2.122 16231 no}
    {2.0 6.320 0.500 2 12.6582 216,169,89,47,25,13,7,4,2,1 573 0.1150 0.7995 -0.4111 0.6875 -0.6877 150 111 136 150 2.122 16231 no}
    {2.0 6.320 0.500 3 12.6582 none - - - - - - - - - - - - -}
    {3.0 13.980 0.333 1 5.7225 268,144,76,40,21,11,6,3,2,1 572 0.3350 0.2662 -0.3170 0.3370 -0.3371 150 150 150 150 4.599 31117 yes}
    {3.0 13.980 0.333 2 5.7225 215,169,89,47,25,13,7,4,2,1 572 0.1150 0.5497 -0.4750 0.5313 -0.5313 150 133 147 150 4.599 31117 no}
    {3.0 13.980 0.333 3 5.7225 none - - - - - - - - - - - - -}
}

proc study_folder {name {rows ""} {choice ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    if {$rows eq ""} {
        set rows $::candidate_rows
    }
    if {$choice eq ""} {
        set choice $::choice_text
    }
    write [file join $folder candidates.tsv] "$::candidate_header\n[join [lmap row $rows {join $row \t}] \n]\n"
    write [file join $folder choice.tsv] $choice
    return $folder
}

proc study_table {folder} {
    ::coirra::study::table $folder [file join $folder choice.tsv] $::config
}

test study-table {the rows with a set, and the sentences of the search, the pick and the area} -body {
    lassign [study_table [study_folder table]] header rows sentences
    list [llength $header] [lmap row $rows {lrange $row 0 4}] [lindex $rows 2 5] [join $sentences \n]
} -result {19 {{2.0 6.320 0.500 1 12.6582} {2.0 6.320 0.500 2 12.6582} {3.0 13.980 0.333 1 5.7225} {3.0 13.980 0.333 2 5.7225}} {268, 144, 76, 40, 21, 11, 6, 3, 2, 1} {The search finds no weight set at s = 3 with the 2.0 um and 3.0 um plates.
By the rule the switch-over is s = 1 (the late comparator makes every decision), with the 3.0 um plate (13.980 fF, sigma 0.333 %), Cp of 5.7225 units and the weights 268, 144, 76, 40, 21, 11, 6, 3, 2, 1 (a total of 572 units), at 4.599 pJ.
Its array takes 31117 um2 with its ring of dummies, against at most 20000 um2 in the array area row (stretch), so that row cannot be met with this unit. At this switch-over only the 2.0 um plate meets it, and it does not keep every seed within 0.45 LSB of DNL.}}

test study-table-area-met {a unit whose array fits says so} -body {
    set rows [lreplace $::candidate_rows 3 3 [lreplace [lindex $::candidate_rows 3] 17 17 19999]]
    lindex [study_table [study_folder area_met $rows]] 2 end
} -result {Its array takes 19999 um2 with its ring of dummies, within the 20000 um2 of the array area row (stretch).}

test study-table-faults {a unit column against the rule, a choice other than the pick and a garbled figure fail} -body {
    set marked [lreplace $::candidate_rows 0 0 [lreplace [lindex $::candidate_rows 0] 18 18 yes]]
    set garbled [lreplace $::candidate_rows 4 4 [lreplace [lindex $::candidate_rows 4] 16 16 4.6pJ]]
    set messages {}
    foreach {name rows choice} [list marked $marked "" other "" [string map {"switch\t1" "switch\t2"} $::choice_text] \
            garbled $garbled ""] {
        set folder [study_folder fault_$name $rows $choice]
        catch {study_table $folder} message
        lappend messages [string map [list $folder FOLDER] $message]
    }
    join $messages \n
} -result {FOLDER/candidates.tsv: the unit column of switch 1 does not follow the rule of 0.45 LSB
FOLDER/choice.tsv gives switch 2, but the pick of FOLDER/candidates.tsv is 1
FOLDER/candidates.tsv:6: energy_pj '4.6pJ' is not a number}

test study-table-seed-count {151 seeds within any one limit of 150 run fails} -body {
    set messages {}
    foreach column {13 14 15} {
        set rows [lreplace $::candidate_rows 0 0 [lreplace [lindex $::candidate_rows 0] $column $column 151]]
        set folder [study_folder count_$column $rows]
        catch {study_table $folder} message
        lappend messages [string map [list $folder FOLDER] $message]
    }
    join $messages \n
} -result {FOLDER/candidates.tsv:2: more seeds within a limit than the 150 run
FOLDER/candidates.tsv:2: more seeds within a limit than the 150 run
FOLDER/candidates.tsv:2: more seeds within a limit than the 150 run}

proc git_in {directory args} {
    exec git -C $directory -c user.name=tests -c user.email=tests@localhost {*}$args 2>@1
}

proc sha256 {path} {
    lindex [exec sha256sum $path] 0
}

# a committed project with the tables of a study, a kit file outside it and the record
proc study_project {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    write [file join $directory .gitignore] "build/\n"
    write [file join $directory tools study.tcl] "# the study\n"
    write [file join $directory cells cdac_study.tsv] $::choice_text
    git_in $directory init -q
    git_in $directory add -A
    git_in $directory commit -q -m project
    set kit [file join $::scratch ${name}_kit ihp-sg13g2 libs.tech]
    write [file join $kit ngspice models cornerCAP.lib] "* corners\n"
    write [file join $kit klayout tech drc rule_decks sg13g2_tech_default.json] "{}\n"
    write [file join $directory build study candidates.tsv] "the candidates\n"
    write [file join $directory build study seeds.tsv] "the seeds\n"
    write [file join $directory build study plan.tsv] "the plan\n"
    set record {}
    foreach path [list tools/study.tcl [file join $kit ngspice models cornerCAP.lib] \
            [file join $kit klayout tech drc rule_decks sg13g2_tech_default.json] \
            build/study/candidates.tsv build/study/seeds.tsv cells/cdac_study.tsv] {
        lappend record "[sha256 [file join $directory $path]]  $path"
    }
    write [file join $directory build study run.sha256] "[join $record \n]\n"
    file mtime [file join $directory build study run.sha256] 1798050660
    return $directory
}

proc study_run {directory} {
    ::coirra::results::study_run $directory [file join $directory build study]
}

test study-run {the study is named by its record's time, the commit of its files and the kit files} -body {
    set directory [study_project run]
    set kit [file join $::scratch run_kit ihp-sg13g2 libs.tech]
    expr {[study_run $directory] eq "The study ended 2026-12-23 18:31 UTC, and its record hashes tools/study.tcl and cells/cdac_study.tsv as committed in [string range [git_in $directory rev-parse HEAD] 0 11] and the kit files ngspice/models/cornerCAP.lib and klayout/tech/drc/rule_decks/sg13g2_tech_default.json of $kit."}
} -result 1

test study-run-faults {a missing record, a changed table or kit file, a missing hash, a garbled line and another product fail} -body {
    set messages {}
    foreach fault {missing table kit hash garbled product} {
        set directory [study_project run_$fault]
        set record [file join $directory build study run.sha256]
        switch -- $fault {
            missing { file delete $record }
            table { write [file join $directory build study seeds.tsv] "other seeds\n" }
            kit { write [file join $::scratch run_${fault}_kit ihp-sg13g2 libs.tech ngspice models cornerCAP.lib] "* other\n" }
            hash { write $record [join [lsearch -all -inline -not [split [text_of $record] \n] *seeds.tsv] \n] }
            garbled { write $record "[text_of $record]not a hash\n" }
            product { write $record "[text_of $record][sha256 [file join $directory build study plan.tsv]]  build/study/plan.tsv\n" }
        }
        catch {study_run $directory} message
        lappend messages [string map [list $directory DIR] $message]
    }
    join $messages \n
} -result {no record DIR/build/study/run.sha256, which `make study` writes
build/study/seeds.tsv has changed since `make study` wrote DIR/build/study/run.sha256
DIR_kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib has changed since `make study` wrote DIR/build/study/run.sha256
record DIR/build/study/run.sha256 has no sha256 of build/study/seeds.tsv
DIR/build/study/run.sha256:7: cannot read 'not a hash'
record DIR/build/study/run.sha256 hashes build products other than build/study/candidates.tsv and build/study/seeds.tsv}

# make study

# A copy of the Makefile with every input of the study in place, a kit beside
# it, an old record and a study that takes --jobs as tools/study.tcl does,
# notes each run in runs and fails where the file fail is found.
proc make_project {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory ${directory}_kit
    file mkdir $directory
    file copy [file join $::root Makefile] $directory
    write [file join $directory tools study.tcl] {if {![regexp {^[1-9][0-9]*$} [lindex $argv 1]]} {
    puts stderr "study: --jobs '[lindex $argv 1]' is not a positive integer"
    exit 1
}
set channel [open runs a]
puts $channel $argv
close $channel
if {[file exists fail]} {
    exit 1
}
foreach path {build/study/candidates.tsv build/study/seeds.tsv cells/cdac_study.tsv} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $path
    close $channel
}
}
    foreach path {lib/coirra/study.tcl lib/coirra/convert.tcl lib/coirra/search.tcl lib/coirra/budget.tcl
            lib/coirra/config.tcl signoff/sar_adc.toml signoff/sar_adc.limits.toml} {
        write [file join $directory $path] "$path\n"
    }
    foreach path {ngspice/models/cornerCAP.lib ngspice/models/capacitors_mod.lib
            ngspice/models/capacitors_mod_mismatch.lib klayout/tech/drc/rule_decks/sg13g2_tech_default.json} {
        write [file join ${directory}_kit ihp-sg13g2 libs.tech $path] "$path\n"
    }
    write [file join $directory build study run.sha256] "the old record\n"
    file mtime [file join $directory build study run.sha256] [expr {[clock seconds] - 100}]
    return $directory
}

# exit code of make in a project, and what it left: the record, a .part and the runs
proc make_in {directory args} {
    set code [catch {exec env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -C $directory \
        PDK_ROOT=${directory}_kit {*}$args 2>@1} output]
    set record [file join $directory build study run.sha256]
    list $code [expr {[file exists $record] ? [text_of $record] : "none"}] [file exists $record.part] \
        [expr {[file exists [file join $directory runs]] ? [string trim [text_of [file join $directory runs]]] : "none"}] $output
}

test study-make-jobs {a JOBS that is not a whole number from 1 stops make before the record is touched} -body {
    set outcomes {}
    foreach target {study build/study/run.sha256} {
        foreach jobs {0 abc {} 012 2.5 -1} {
            lappend outcomes [lrange [make_in [make_project jobs] $target JOBS=$jobs] 0 3]
        }
    }
    set output [lindex [make_in [make_project jobs] study JOBS=abc] 4]
    list [llength $outcomes] [lsort -unique $outcomes] [lsearch -inline -glob [split $output \n] JOBS*]
} -result {12 {{1 {the old record
} 0 none}} {JOBS 'abc' is not a whole number from 1}}

test study-make-failed {a study that fails leaves neither a record nor its .part} -body {
    set directory [make_project failed]
    write [file join $directory fail] "\n"
    lrange [make_in $directory study JOBS=2] 0 3
} -result {1 none 0 {--jobs 2}}

test study-make-record {a JOBS of 2 runs the study once and writes the record of its 12 inputs and 3 outputs} -body {
    set directory [make_project record]
    lassign [make_in $directory study JOBS=2] code record part runs
    set lines [split [string trim $record] \n]
    list $code [llength $lines] [expr {[lindex $lines end] eq "[sha256 [file join $directory cells cdac_study.tsv]]  cells/cdac_study.tsv"}] \
        $part $runs
} -result {0 15 1 0 {--jobs 2}}

file delete -force $scratch
cleanupTests
