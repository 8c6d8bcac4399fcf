package require Tcl 8.6
package require csv
package require coirra::config
package require coirra::decision
package provide coirra::results 0.1

namespace eval ::coirra::results {
    namespace export read_csv read_tsv net_capacitance coupling render
}

proc ::coirra::results::read_lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel] \n]
    close $channel
    set lines [split $text \n]
    if {[llength $lines] < 2} {
        error "$what $path has no rows"
    }
    return $lines
}

# The header must name exactly the expected columns, in any order.
proc ::coirra::results::check_header {what path names columns} {
    foreach name $names {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "$what $path names column '$name' twice"
        }
        if {$name ni $columns} {
            error "$what $path has a column '$name' besides [join $columns {, }]"
        }
    }
    foreach name $columns {
        if {$name ni $names} {
            error "$what $path has no column $name"
        }
    }
}

# every field filled, and a finite number in each column of numbers
proc ::coirra::results::check_fields {where names fields numbers} {
    if {[llength $fields] != [llength $names]} {
        error "$where: [llength $fields] fields for [llength $names] columns"
    }
    foreach name $names field $fields {
        if {$field eq ""} {
            error "$where: column $name is empty"
        }
        if {$name in $numbers && ![::coirra::decision::is_number $field]} {
            error "$where: $name '$field' is not a number"
        }
    }
}

# rows of a CSV file with a header, as dicts
proc ::coirra::results::read_csv {path columns {numbers {}}} {
    set lines [read_lines $path "values file"]
    set names [::csv::split [lindex $lines 0]]
    check_header "values file" $path $names $columns
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        check_fields "values file $path, line $number" $names $fields $numbers
        set row [dict create]
        foreach name $names field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# the header and the rows of a tab-separated file, as {names rows}
proc ::coirra::results::read_tsv {path columns {numbers {}}} {
    set lines [read_lines $path "table"]
    set names [split [lindex $lines 0] \t]
    check_header "table" $path $names $columns
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        check_fields "table $path, line $number" $names $fields $numbers
        lappend rows $fields
    }
    return [list $names $rows]
}

# statements of a SPICE file as {line text}, continuation lines joined
proc ::coirra::results::statements {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            set previous [lindex $statements end 1]
            if {[llength $statements] == 0 || [string index $previous 0] eq "*"} {
                error "$path:$number: a continuation line without a statement before it"
            }
            lset statements end 1 "$previous [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Capacitors of the one subcircuit of an extracted netlist, as {net net fF}. Magic
# names the pieces of a net NET__SUFFIX, and each piece counts as its net.
proc ::coirra::results::capacitors {path} {
    set subcircuit ""
    set ended 0
    set names [dict create]
    set capacitors {}
    foreach statement [statements $path] {
        lassign $statement number line
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set where "$path:$number"
        if {[string is space [string index $line 0]]} {
            error "$where: a line that starts with a blank ('[string trim $line]')"
        }
        if {$ended} {
            error "$where: '$line' after the .ends of $subcircuit"
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$subcircuit ne ""} {
                error "$where: a second .subckt inside $subcircuit"
            }
            if {[llength $words] < 2} {
                error "$where: a .subckt without a name"
            }
            set subcircuit [lindex $words 1]
            continue
        }
        if {$subcircuit eq ""} {
            error "$where: '$line' before the .subckt"
        }
        if {$first eq ".ends"} {
            if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $subcircuit)} {
                error "$where: '$line' does not close $subcircuit"
            }
            set ended 1
            continue
        }
        if {![regexp {^[cxr]} $first]} {
            error "$where: cannot read '$line'"
        }
        if {[dict exists $names $first]} {
            error "$where: [lindex $words 0] is named a second time (first at line [dict get $names $first])"
        }
        dict set names $first $number
        if {[string index $first 0] ne "c"} {
            continue
        }
        lassign $words name positive negative value
        if {[llength $words] < 4} {
            error "$where: capacitor $name has not two nets and a value"
        }
        if {[llength $words] > 4} {
            error "$where: capacitor $name has more than two nets and a value ('[join [lrange $words 4 end]]')"
        }
        if {[catch {farad $value} farad]} {
            error "$where: capacitor $name: $farad"
        }
        lappend capacitors [list [net $positive] [net $negative] [expr {$farad * 1e15}]]
    }
    if {$subcircuit eq ""} {
        error "no .subckt in $path"
    }
    if {!$ended} {
        error "$path: subcircuit $subcircuit has no .ends, so the netlist may be cut short"
    }
    if {[llength $capacitors] == 0} {
        error "no capacitor in $path"
    }
    return $capacitors
}

proc ::coirra::results::net {piece} {
    regsub {__.*$} $piece {} net
    return $net
}

# A capacitance as Magic writes it, with an exponent or a unit letter. A bare
# number would be read as farads, so it is refused.
proc ::coirra::results::farad {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[string index $text 0] eq "-"} {
        error "capacitance $text is negative"
    }
    if {![regexp -nocase {^([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:(e[-+]?[0-9]+)|([afpnu]))?$} $text -> mantissa exponent suffix]} {
        error "cannot read the capacitance $text"
    }
    if {$mantissa == 0} {
        error "capacitance $text is zero"
    }
    if {$exponent eq "" && $suffix eq ""} {
        error "capacitance $text has neither an exponent nor a unit letter"
    }
    if {$suffix eq ""} {
        set value [expr {double("$mantissa$exponent")}]
    } else {
        set value [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc ::coirra::results::net_capacitance {path} {
    set totals [dict create]
    foreach capacitor [capacitors $path] {
        lassign $capacitor first second value
        foreach net [lsort -unique [list $first $second]] {
            set sum [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$sum + $value}]
        }
    }
    return $totals
}

proc ::coirra::results::coupling {path first second} {
    set nets [dict create]
    set total 0.0
    foreach capacitor [capacitors $path] {
        lassign $capacitor a b value
        dict set nets $a 1
        dict set nets $b 1
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            set total [expr {$total + $value}]
        }
    }
    foreach net [list $first $second] {
        if {![dict exists $nets $net]} {
            error "net $net has no wiring capacitance in $path"
        }
    }
    return $total
}

# tables

proc ::coirra::results::limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]$unit"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]$unit"
    }
    return [join $parts ", "]
}

proc ::coirra::results::number_text {value} {
    if {![::coirra::decision::is_number $value]} {
        error "the figure '$value' is not a number"
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return $value
}

proc ::coirra::results::markdown {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""
    return $lines
}

# One line for each corner and parameter set, one column for each row, the limits first.
proc ::coirra::results::signoff_table {build config names} {
    set report [file join $build report.json]
    set values [file join $build spec values.csv]
    if {![file readable $report]} {
        error "no report $report"
    }
    set channel [open $report r]
    set json [read $channel]
    close $channel
    if {![regexp {"version":\s*"([^"]+)"} $json -> version]
            || ![regexp {"verdict":\s*"([A-Z]+)"} $json -> verdict]} {
        error "report $report has no version or verdict"
    }

    set specs [dict create]
    foreach spec [::coirra::config::specs $config] {
        dict set specs [dict get $spec name] $spec
    }
    set corners [dict create]
    foreach corner [::coirra::config::corners $config] {
        dict set corners [dict get $corner name] $corner
    }
    foreach name $names {
        if {![dict exists $specs $name]} {
            error "no row $name in $config"
        }
    }

    set figures [dict create]
    set places {}
    set parameters {}
    foreach row [read_csv $values {row where value unit netlist} {value}] {
        set name [dict get $row row]
        if {$name ni $names} {
            continue
        }
        set where [dict get $row where]
        if {$where ni $places} {
            lappend places $where
        }
        foreach word [lrange $where 1 end] {
            if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
                error "cannot read the place '$where' in $values"
            }
            if {$key ni $parameters} {
                lappend parameters $key
            }
        }
        dict set figures $name $where [number_text [dict get $row value]]
        dict set figures $name netlist [dict get $row netlist]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure of row $name in $values"
        }
        if {[dict get $figures $name netlist] ne "layout"} {
            error "row $name was measured on the [dict get $figures $name netlist] netlist, not the extracted one"
        }
    }

    set header [list corner {*}$parameters {*}$names]
    set rows [list [list limit {*}[lrepeat [llength $parameters] ""] \
        {*}[lmap name $names {limit_text [dict get $specs $name]}]]]
    foreach where $places {
        set corner_name [lindex $where 0]
        if {![dict exists $corners $corner_name]} {
            error "corner $corner_name of $values is not in $config"
        }
        set corner [dict get $corners $corner_name]
        set line [list "$corner_name, [dict get $corner vdd] V, [dict get $corner temp] C"]
        set given [dict create]
        foreach word [lrange $where 1 end] {
            regexp {^([^=]+)=(.*)$} $word -> key value
            dict set given $key $value
        }
        foreach key $parameters {
            lappend line [expr {[dict exists $given $key] ? [dict get $given $key] : ""}]
        }
        foreach name $names {
            if {![dict exists $figures $name $where]} {
                error "row $name has no figure at $where in $values"
            }
            lappend line [dict get $figures $name $where]
        }
        lappend rows $line
    }
    set lines [list "Written by `tclsh tools/results.tcl` from the last `signoff run signoff/sar_adc.toml` (signoff $version, extracted netlists, verdict $verdict)." ""]
    return [concat $lines [markdown $header $rows]]
}

proc ::coirra::results::integration_table {path} {
    set headings {
        corner corner vcm_v {vcm (V)} vdd_v {vdd (V)} temp_c {temp (C)} window_ps {window (ps)}
        gm_integral_ff {G (fF)} gm_over_id {gm/Id (1/V)} noise_uv {vn, gamma = 1 (uV rms)}
        end_common_v {latch common mode at the end (V)}
    }
    set columns [dict keys $headings]
    lassign [read_tsv $path $columns [lrange $columns 1 end]] names rows
    set header [lmap name $names {dict get $headings $name}]
    set lines [list "Written by `tclsh tools/results.tcl` from the table of `tclsh tools/integration.tcl` (schematic netlist)." ""]
    return [concat $lines [markdown $header $rows]]
}

proc ::coirra::results::wiring_table {netlist groups} {
    set totals [net_capacitance $netlist]
    set rows {}
    foreach group $groups {
        set nets [split $group ,]
        set figures {}
        foreach net $nets {
            if {![dict exists $totals $net]} {
                error "net $net has no wiring capacitance in $netlist"
            }
            lappend figures [format %.2f [dict get $totals $net]]
        }
        lappend rows [list [join $nets ", "] [join $figures ", "]]
    }
    set lines [list "Written by `tclsh tools/results.tcl` from the extracted netlist of the last `signoff run signoff/sar_adc.toml`." ""]
    return [concat $lines [markdown {nets {wiring capacitance (fF)}} $rows]]
}

proc ::coirra::results::coupling_table {netlist source nets} {
    set rows {}
    foreach net $nets {
        lappend rows [list $source $net [format %.3f [coupling $netlist $source $net]]]
    }
    set lines [list "Written by `tclsh tools/results.tcl` from the extracted netlist of the last `signoff run signoff/sar_adc.toml`." ""]
    return [concat $lines [markdown {from to {coupling capacitance (fF)}} $rows]]
}

# Every printed er and tolerance of Tables 3 to 6 against the weight engine.
proc ::coirra::results::reference_table {fixture} {
    package require coirra::paper
    set rows {}
    foreach comparison [::coirra::paper::compare [::coirra::reference::read $fixture]] {
        dict with comparison {}
        if {$column eq "er"} {
            set shown [format %.4f $value]
        } else {
            set shown [::coirra::budget::figure $value]
        }
        lappend rows [list $table $k $column $printed $shown [expr {$match ? "yes" : "no"}]]
    }
    set lines [list "Written by `tclsh tools/results.tcl` from [file tail $fixture] and the weight engine (table mode)." ""]
    return [concat $lines [markdown {table k column printed recomputed match} $rows]]
}

# Weight sets that give every printed er and tolerance of a one-comparator table.
proc ::coirra::results::implied_table {fixture table} {
    package require coirra::paper
    set tables [::coirra::reference::read $fixture]
    if {![dict exists $tables $table]} {
        error "table $table is missing from $fixture"
    }
    set rows [dict get $tables $table rows]
    set printed [lmap row $rows {dict get $row weight}]
    set sets [::coirra::paper::implied $table $rows]
    if {[llength $sets] == 0} {
        error "no integer weight set gives every printed value of table $table"
    }
    set lines {}
    foreach weights $sets {
        lappend lines [list printed {*}$printed [tcl::mathop::+ {*}$printed]] \
            [list implied {*}$weights [tcl::mathop::+ {*}$weights]]
    }
    set header [concat weights [lmap row $rows {format "Cu([dict get $row k])"}] total]
    set text [list "Written by `tclsh tools/results.tcl` from [file tail $fixture]: every integer weight set that gives the printed er and tolerance of table $table ([llength $sets] found)." ""]
    return [concat $text [markdown $header $lines]]
}

# The rows and figures of `coirra budget` with the given options.
proc ::coirra::results::budget_table {arguments} {
    package require coirra::budget
    lassign [::coirra::budget::options $arguments] conditions weights
    lassign [::coirra::budget::fields [::coirra::budget::evaluate $conditions $weights]] rows summary
    set lines [list "Written by `tclsh tools/results.tcl` from `tclsh bin/coirra budget [join $arguments]`." ""]
    set lines [concat $lines [markdown {k Cu(k) {Csum(k)} {Qos(k) (LSB)} {er(k) (LSB)} {q(k) (LSB)} {er - q (LSB)}} $rows]]
    set labels {dos {Dos (LSB)} levels {levels provided} levels_needed {levels needed}
        transition_noise {transition noise (LSB rms)} margin {margin (LSB)}}
    set figures {}
    foreach {name value} $summary {
        lappend figures [list [dict get $labels $name] $value]
    }
    return [concat $lines [markdown {figure value} $figures]]
}

# Replaces every block between a line `<!-- results KIND ARGUMENTS -->` and the
# next `<!-- end results -->` by the table that KIND makes from the root's build folder.
proc ::coirra::results::render {document root} {
    set channel [open $document r]
    set lines [split [read $channel] \n]
    close $channel
    set config [file join $root signoff sar_adc.toml]
    set build [file join $root build signoff sar_adc]
    set output {}
    set inside 0
    set blocks 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^<!-- results (\S+)(.*) -->$} $line -> kind arguments]} {
            if {$inside} {
                error "$document:$number: a results block starts inside another"
            }
            set inside 1
            incr blocks
            lappend output $line
            set arguments [string trim $arguments]
            switch -- $kind {
                signoff {
                    set table [signoff_table $build $config $arguments]
                }
                integration {
                    set table [integration_table [file join $root build integration integration.tsv]]
                }
                wiring {
                    set table [wiring_table [file join $build netlists [lindex $arguments 0].spice] \
                        [lrange $arguments 1 end]]
                }
                coupling {
                    set table [coupling_table [file join $build netlists [lindex $arguments 0].spice] \
                        [lindex $arguments 1] [lrange $arguments 2 end]]
                }
                reference {
                    set table [reference_table [file join $root $arguments]]
                }
                implied {
                    set table [implied_table [file join $root [lindex $arguments 0]] [lindex $arguments 1]]
                }
                budget {
                    set table [budget_table $arguments]
                }
                default {
                    error "$document:$number: unknown kind of results '$kind'"
                }
            }
            lappend output {*}$table
            continue
        }
        if {$line eq "<!-- end results -->"} {
            if {!$inside} {
                error "$document:$number: an end of results without a start"
            }
            set inside 0
            lappend output $line
            continue
        }
        if {!$inside} {
            lappend output $line
        }
    }
    if {$inside} {
        error "$document: a results block is not closed"
    }
    if {$blocks == 0} {
        error "$document has no results block"
    }
    return [join $output \n]
}
