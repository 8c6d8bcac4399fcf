package require Tcl 8.6
package require csv
package require json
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

# runs and their inputs

proc ::coirra::results::text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::coirra::results::time_text {path} {
    clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

proc ::coirra::results::sha256 {path} {
    if {[catch {exec sha256sum -- $path 2>@1} output]} {
        error "cannot hash $path: [lindex [split $output \n] 0]"
    }
    return [lindex $output 0]
}

proc ::coirra::results::git {root args} {
    exec git -C $root {*}$args 2>@1
}

# The name of a configuration, its own name or else that of its file.
proc ::coirra::results::config_name {config} {
    set document [::coirra::config::read_file $config]
    if {![dict exists $document name]} {
        return [file rootname [file tail $config]]
    }
    set name [dict get $document name]
    if {[string first "\$" $name] >= 0} {
        error "the name '$name' of $config depends on its variables"
    }
    return $name
}

# The report of a signoff run, held to the configuration. report.json carries no
# date, so the run is dated by the time at which its report was written.
proc ::coirra::results::report {build config} {
    set path [file join $build report.json]
    if {![file isfile $path]} {
        error "no report $path, which `make signoff` writes"
    }
    if {[catch {::json::json2dict [text_of $path]} report] || [catch {dict size $report}]} {
        error "report $path is not a JSON object"
    }
    foreach key {name version verdict inputs checks figures} {
        if {![dict exists $report $key]} {
            error "report $path has no $key"
        }
    }
    set name [config_name $config]
    if {[dict get $report name] ne $name} {
        error "report $path is of configuration [dict get $report name], not $name"
    }
    set verdict [dict get $report verdict]
    if {$verdict ni {PASS OPEN FAIL}} {
        error "report $path has the verdict '$verdict', which a whole run never gives"
    }
    foreach key {inputs checks figures} {
        if {[catch {dict size [dict get $report $key]} size] || $size == 0} {
            error "report $path has no $key"
        }
    }
    dict for {input hash} [dict get $report inputs] {
        if {![regexp {^[0-9a-f]{64}$} $hash]} {
            error "report $path gives its input $input the sha256 '$hash'"
        }
    }
    if {[catch {dict get $report checks spec items} items] || [llength $items] == 0} {
        error "report $path has no items of the check spec"
    }
    dict set report path $path
    dict set report ended [time_text $path]
    return $report
}

# The run as a phrase of a sentence: the command, when it ended, version and verdict.
proc ::coirra::results::run_phrase {report config} {
    format "the `signoff run signoff/%s` that ended %s (signoff %s, verdict %s)" [file tail $config] \
        [dict get $report ended] [dict get $report version] [dict get $report verdict]
}

# The commit at which the given files and folders of root are as committed. Files
# that git ignores are build products, which are returned apart to be named by hash.
proc ::coirra::results::commit {root paths} {
    if {[catch {git $root rev-parse --verify HEAD} head]} {
        error "$root is not a git checkout with a commit, so no commit can be named"
    }
    set products {}
    foreach path $paths {
        if {[file pathtype $path] eq "absolute"} {
            lappend products $path
            continue
        }
        if {![file exists [file join $root $path]]} {
            error "no $path in $root"
        }
        set file [file isfile [file join $root $path]]
        if {$file && ![catch {git $root check-ignore -q -- $path}]} {
            lappend products $path
            continue
        }
        set status [git $root status --porcelain -- $path]
        if {$status ne ""} {
            error "$path is not as committed in [string range $head 0 11] ('[lindex [split $status \n] 0]'), so the table cannot name a commit"
        }
        if {$file && [catch {git $root cat-file -e HEAD:$path}]} {
            error "$path is not committed, so the table cannot name a commit"
        }
    }
    set date [git $root log -1 --date=short --format=%cd HEAD]
    return [dict create commit [string range $head 0 11] date $date products $products]
}

proc ::coirra::results::and_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# The sentence that names the inputs of a signoff run. Every input must still be as
# the run hashed it. Committed ones are named by their commit, the others by sha256.
proc ::coirra::results::signoff_inputs {root build config} {
    set report [report $build $config]
    set inputs [dict get $report inputs]
    dict for {path hash} $inputs {
        set file [file join $root $path]
        if {![file isfile $file]} {
            error "input $path of the run in $build is missing"
        }
        set now [sha256 $file]
        if {$now ne $hash} {
            error "input $path has changed since the run in $build (sha256 [string range $hash 0 11] in its report, [string range $now 0 11] now)"
        }
    }
    set found [commit $root [dict keys $inputs]]
    set products [dict get $found products]
    set committed [lmap path [dict keys $inputs] {expr {$path in $products ? [continue] : $path}}]
    set parts {}
    if {[llength $committed] > 0} {
        lappend parts "[and_list $committed] as committed in [dict get $found commit]"
    }
    foreach path $products {
        lappend parts "$path with sha256 [dict get $inputs $path]"
    }
    if {[llength $parts] > 1} {
        return "Its inputs were [join [lrange $parts 0 end-1] {, }], and [lindex $parts end]."
    }
    return "Its inputs were [lindex $parts 0]."
}

# The sha256 of every file that the record of `make TARGET` names, each of
# which must still have it.
proc ::coirra::results::recorded {root record target} {
    set hashes [dict create]
    set number 0
    foreach line [split [string trimright [text_of $record] \n] \n] {
        incr number
        if {![regexp {^([0-9a-f]{64}) [ *](\S+)$} $line -> hash path]} {
            error "$record:$number: cannot read '$line'"
        }
        dict set hashes $path $hash
    }
    dict for {path hash} $hashes {
        set file [file join $root $path]
        if {![file isfile $file] || [sha256 $file] ne $hash} {
            error "$path has changed since `make $target` wrote $record"
        }
    }
    return $hashes
}

# The sentence that names the run of `make integration`, from the sha256 of its
# inputs and its table that the Makefile records in run.sha256. The unit tests of
# the study write the table too, so the study is dated by its record.
proc ::coirra::results::integration_run {root folder} {
    set record [file join $folder run.sha256]
    set table [file join $folder integration.tsv]
    if {![file isfile $record]} {
        error "no record $record, which `make integration` writes"
    }
    set hashes [recorded $root $record integration]
    set written [string range [file normalize $table] [string length [file normalize $root]]+1 end]
    if {![dict exists $hashes $written]} {
        error "record $record has no sha256 of $written"
    }
    set found [commit $root [dict keys $hashes]]
    set committed [lmap path [dict keys $hashes] {
        expr {$path in [dict get $found products] ? [continue] : $path}
    }]
    if {[dict get $found products] ne [list $written]} {
        error "record $record hashes build products other than $written"
    }
    return "The study ended [time_text $record], on [and_list $committed] as committed in [dict get $found commit]."
}

# The candidates of `make study`, with the sentences of its pick.
proc ::coirra::results::study_table {root folder} {
    package require coirra::study
    lassign [::coirra::study::table $folder [file join $root cells cdac_study.tsv] \
        [file join $root signoff sar_adc.toml]] header rows sentences
    set lines [list "Written by `tclsh tools/results.tcl` from the tables of `make study` (behavioural converter,\
        cap_cmim figures of cap_typ)." ""]
    concat $lines [markdown $header $rows] [list [join $sentences] ""]
}

# The sentence that names the run of `make study` from its record: the time
# it ended, the commit of its committed inputs and outputs, and the kit files.
proc ::coirra::results::study_run {root folder} {
    set record [file join $folder run.sha256]
    if {![file isfile $record]} {
        error "no record $record, which `make study` writes"
    }
    set hashes [recorded $root $record study]
    set tables {}
    foreach name {candidates.tsv seeds.tsv} {
        lappend tables [string range [file normalize [file join $folder $name]] [string length [file normalize $root]]+1 end]
    }
    foreach path $tables {
        if {![dict exists $hashes $path]} {
            error "record $record has no sha256 of $path"
        }
    }
    set found [commit $root [dict keys $hashes]]
    set products [dict get $found products]
    set kit [lmap path $products {expr {[file pathtype $path] eq "absolute" ? $path : [continue]}}]
    if {[lsort [lmap path $products {expr {$path in $kit ? [continue] : $path}}]] ne [lsort $tables]} {
        error "record $record hashes build products other than [and_list $tables]"
    }
    set committed [lmap path [dict keys $hashes] {expr {$path in $products ? [continue] : $path}}]
    set text "The study ended [time_text $record], and its record hashes [and_list $committed] as committed in [dict get $found commit]"
    if {[llength $kit] > 0} {
        # kit files by the folder they share
        set common [file split [file dirname [lindex $kit 0]]]
        foreach path $kit {
            set parts [file split $path]
            set length 0
            while {$length < [llength $common] && [lindex $parts $length] eq [lindex $common $length]} {
                incr length
            }
            set common [lrange $common 0 $length-1]
        }
        set names [lmap path $kit {file join {*}[lrange [file split $path] [llength $common] end]}]
        append text " and the kit files [and_list $names] of [file join {*}$common]"
    }
    return "$text."
}

# The sentence that names the commit of the sources of a computed table.
proc ::coirra::results::source_commit {root paths} {
    set found [commit $root $paths]
    if {[llength [dict get $found products]] > 0} {
        error "[and_list [dict get $found products]] are not committed sources"
    }
    return "Its sources are those of commit [dict get $found commit] ([dict get $found date])."
}

# signoff tables

# every place at which a row is measured, as {corner {parameter value ...}}: each
# corner of the configuration or of the row's own list, times each combination of its at list
proc ::coirra::results::places {spec corners} {
    set defined [lmap corner $corners {dict get $corner name}]
    set names $defined
    if {[dict exists $spec corners]} {
        set names {}
        foreach name [dict get $spec corners] {
            if {$name ni $defined} {
                error "row [dict get $spec name] names corner $name, which is not defined"
            }
            lappend names $name
        }
    }
    set combinations {{}}
    if {[dict exists $spec at]} {
        dict for {key values} [dict get $spec at] {
            set next {}
            foreach combination $combinations {
                foreach value $values {
                    lappend next [concat $combination [list $key $value]]
                }
            }
            set combinations $next
        }
    }
    set places {}
    foreach name [lsort -command [list order $defined] $names] {
        foreach combination $combinations {
            lappend places [list $name $combination]
        }
    }
    return $places
}

proc ::coirra::results::order {names first second} {
    expr {[lsearch -exact $names $first] - [lsearch -exact $names $second]}
}

# a place as one word for comparison, numbers in one form
proc ::coirra::results::place_key {place} {
    lassign $place corner parameters
    set words [list $corner]
    foreach {key value} $parameters {
        if {[::coirra::decision::is_number $value]} {
            set value [format %.12g $value]
        }
        lappend words $key=$value
    }
    return [join [concat [lindex $words 0] [lsort [lrange $words 1 end]]]]
}

proc ::coirra::results::place_text {place} {
    lassign $place corner parameters
    set words [list $corner]
    foreach {key value} $parameters {
        lappend words $key=$value
    }
    return [join $words]
}

# The figure that signoff judges a row by: the largest for a lone max, the least for a lone min.
proc ::coirra::results::worst {spec values} {
    set numbers [lsort -real $values]
    if {[dict exists $spec max] && ![dict exists $spec min]} {
        return [lindex $numbers end]
    }
    if {[dict exists $spec min] && ![dict exists $spec max]} {
        return [lindex $numbers 0]
    }
    return ""
}

# One line for each corner and parameter set, one column for each row, the limits first.
# Every place that the configuration asks for must have its figure, and the report's
# figure of each row must be the worst of them, so that both files are of one run.
proc ::coirra::results::signoff_table {build config names} {
    set report [report $build $config]
    set path [dict get $report path]
    set values [file join $build spec values.csv]

    set specs [dict create]
    foreach spec [::coirra::config::specs $config] {
        dict set specs [dict get $spec name] $spec
    }
    set corners [dict create]
    foreach corner [::coirra::config::corners $config] {
        dict set corners [dict get $corner name] $corner
    }
    if {[llength $names] == 0} {
        error "a signoff table names no row"
    }
    set expected {}
    foreach name $names {
        if {![dict exists $specs $name]} {
            error "no row $name in $config"
        }
        set places [places [dict get $specs $name] [dict values $corners]]
        set keys [lmap place $places {place_key $place}]
        if {$expected eq ""} {
            set expected $places
            set expected_keys $keys
            set first $name
        } elseif {$keys ne $expected_keys} {
            error "rows $first and $name are not measured at the same places, so they cannot share a table"
        }
    }
    set parameters {}
    foreach place $expected {
        foreach {key value} [lindex $place 1] {
            if {$key ni $parameters} {
                lappend parameters $key
            }
        }
    }

    # figures by row and place
    set figures [dict create]
    set number 1
    foreach row [read_csv $values {row where value unit netlist} {value}] {
        incr number
        set name [dict get $row row]
        if {$name ni $names} {
            continue
        }
        set words [split [dict get $row where] " "]
        set given {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "values file $values, line $number: cannot read the place '[dict get $row where]'"
            }
            lappend given $key $value
        }
        set key [place_key [list [lindex $words 0] $given]]
        if {$key ni $expected_keys} {
            error "values file $values, line $number: row $name at [dict get $row where], a place that $config does not ask for"
        }
        if {[dict exists $figures $name $key]} {
            error "values file $values, line $number: row $name at [dict get $row where] a second time"
        }
        if {[dict get $row netlist] ne "layout"} {
            error "row $name was measured on the [dict get $row netlist] netlist, not the extracted one"
        }
        dict set figures $name $key [dict get $row value]
    }
    foreach name $names {
        foreach place $expected key $expected_keys {
            if {![dict exists $figures $name $key]} {
                error "values file $values has no figure of row $name at [place_text $place]"
            }
        }
    }

    # the report of the same run
    foreach name $names {
        set spec [dict get $specs $name]
        if {![dict exists $report figures spec.$name]} {
            error "report $path has no figure spec.$name"
        }
        set judged [lmap item [dict get $report checks spec items] {
            expr {[dict exists $item name] && [dict get $item name] eq $name ? $item : [continue]}
        }]
        if {[llength $judged] != 1 || ![dict exists [lindex $judged 0] status]} {
            error "report $path does not judge row $name"
        }
        set figure [dict get $report figures spec.$name]
        set measured [dict values [dict get $figures $name]]
        set worst [worst $spec $measured]
        if {![::coirra::decision::is_number $figure]
                || ($worst eq "" && [lsearch -real $measured $figure] < 0)
                || ($worst ne "" && $figure != $worst)} {
            error "report $path gives row $name the figure $figure, which is not the worst of $values ([expr {$worst eq "" ? [join $measured {, }] : $worst}]), so the two are not of one run"
        }
    }

    set header [list corner {*}$parameters {*}$names]
    set rows [list [list limit {*}[lrepeat [llength $parameters] ""] \
        {*}[lmap name $names {limit_text [dict get $specs $name]}]]]
    foreach place $expected key $expected_keys {
        lassign $place corner_name given
        set corner [dict get $corners $corner_name]
        set line [list "$corner_name, [dict get $corner vdd] V, [dict get $corner temp] C"]
        foreach parameter $parameters {
            lappend line [expr {[dict exists $given $parameter] ? [dict get $given $parameter] : ""}]
        }
        foreach name $names {
            lappend line [number_text [dict get $figures $name $key]]
        }
        lappend rows $line
    }
    set lines [list "Written by `tclsh tools/results.tcl` from the figures of the extracted netlists in [run_phrase $report $config]." ""]
    return [concat $lines [markdown $header $rows]]
}

# other tables

proc ::coirra::results::integration_table {path} {
    set headings {
        corner corner vcm_v {vcm (V)} vdd_v {vdd (V)} temp_c {temp (C)} window_ps {window (ps)}
        gm_integral_ff {G (fF)} gm_over_id {gm/Id (1/V)} noise_uv {vn, gamma = 1 (uV rms)}
        end_common_v {latch common mode at the end (V)}
    }
    set columns [dict keys $headings]
    lassign [read_tsv $path $columns [lrange $columns 1 end]] names rows
    set header [lmap name $names {dict get $headings $name}]
    set lines [list "Written by `tclsh tools/results.tcl` from the table of `make integration` (schematic netlist)." ""]
    return [concat $lines [markdown $header $rows]]
}

# Wiring of both nets of a pair, from the totals of net_capacitance, and their
# difference in percent of the pair's mean, as {first second percent}.
proc ::coirra::results::pair_wiring {totals pair netlist} {
    if {[llength $pair] != 2} {
        error "'$pair' is not a pair of nets"
    }
    set values {}
    foreach net $pair {
        if {![dict exists $totals $net]} {
            error "net $net has no wiring capacitance in $netlist"
        }
        lappend values [dict get $totals $net]
    }
    lassign $values first second
    set mean [expr {($first + $second) / 2.0}]
    if {$mean <= 0} {
        error "nets [join $pair { and }] have no wiring capacitance in $netlist"
    }
    return [list $first $second [expr {100.0 * abs($first - $second) / $mean}]]
}

# Wiring of each pair of nets and their difference in percent of the pair's mean.
proc ::coirra::results::wiring_table {netlist pairs run} {
    set totals [net_capacitance $netlist]
    set rows {}
    foreach pair $pairs {
        set nets [split $pair ,]
        if {[llength $nets] != 2} {
            error "'$pair' is not a pair of nets"
        }
        lassign [pair_wiring $totals $nets $netlist] first second percent
        lappend rows [list [join $nets ", "] [format "%.3f, %.3f" $first $second] [format %.3f $percent]]
    }
    set lines [list "Written by `tclsh tools/results.tcl` from the extracted netlist of $run." ""]
    return [concat $lines [markdown {nets {wiring capacitance (fF)} {difference (% of mean)}} $rows]]
}

# Coupling of one net to each of two others, and the difference of the two.
proc ::coirra::results::coupling_table {netlist source nets run} {
    if {[llength $nets] != 2} {
        error "coupling is compared between two nets, not '$nets'"
    }
    set rows {}
    set values {}
    foreach net $nets {
        set value [coupling $netlist $source $net]
        lappend values $value
        lappend rows [list $source $net [format %.5f $value]]
    }
    lappend rows [list $source difference [format %.5f [expr {abs([lindex $values 0] - [lindex $values 1])}]]]
    set lines [list "Written by `tclsh tools/results.tcl` from the extracted netlist of $run." ""]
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
    set lines [list "Written by `tclsh tools/results.tcl` from `tclsh bin/coirra budget [join $arguments]`." ""]
    concat $lines [budget_rows [::coirra::budget::evaluate $conditions $weights]]
}

proc ::coirra::results::budget_rows {result} {
    lassign [::coirra::budget::fields $result] rows summary
    set lines [markdown {k Cu(k) {Csum(k)} {Qos(k) (LSB)} {er(k) (LSB)} {q(k) (LSB)} {er - q (LSB)}} $rows]
    set labels {dos {Dos (LSB)} levels {levels provided} levels_needed {levels needed}
        transition_noise {transition noise (LSB rms)} margin {margin (LSB)}}
    set figures {}
    foreach {name value} $summary {
        lappend figures [list [dict get $labels $name] $value]
    }
    return [concat $lines [markdown {figure value} $figures]]
}

# The set that `coirra search` finds with the given options, and its budget.
proc ::coirra::results::search_table {arguments} {
    package require coirra::search
    set allowed {--bits --steps --cs --fs --vref --cp --switch --vos-early --vos-late --noise-early --noise-late}
    lassign [::coirra::budget::options $arguments $allowed] conditions
    set found [::coirra::search::best $conditions]
    if {$found eq ""} {
        error "coirra search [join $arguments] finds no weight set"
    }
    set weights [dict get $found weights]
    set lines [list "Written by `tclsh tools/results.tcl` from `tclsh bin/coirra search [join $arguments]`.\
        The weights are [join $weights {, }] (a total of [dict get $found total] units)." ""]
    concat $lines [budget_rows [::coirra::budget::evaluate $conditions $weights]]
}

# The best margin at every switch-over step, as `coirra search --switch all` prints it.
proc ::coirra::results::map_table {arguments} {
    package require coirra::search
    set allowed {--bits --steps --cs --fs --vref --cp --vos-early --vos-late --noise-early --noise-late}
    lassign [::coirra::budget::options $arguments $allowed] conditions
    set rows {}
    foreach {switch found} [::coirra::search::map $conditions] {
        if {$found eq ""} {
            lappend rows [list $switch none {} {}]
            continue
        }
        dict set conditions switch $switch
        set result [::coirra::budget::evaluate $conditions [dict get $found weights]]
        lappend rows [list $switch [format %.4f [dict get $result margin]] [dict get $found total] \
            [join [dict get $found weights] {, }]]
    }
    set lines [list "Written by `tclsh tools/results.tcl` from `tclsh bin/coirra search [join $arguments] --switch all`." ""]
    concat $lines [markdown {s {margin (LSB)} {total (units)} weights} $rows]
}

# The set of the switch-over rule with the given options, and its budget.
proc ::coirra::results::rule_table {arguments} {
    package require coirra::search
    set allowed {--bits --steps --cs --fs --vref --cp --vos-early --vos-late --noise-early --noise-late}
    lassign [::coirra::budget::options $arguments $allowed] conditions
    set found [::coirra::search::rule $conditions]
    if {![dict get $found found]} {
        error "coirra rule [join $arguments] gives no weight set that meets the budget"
    }
    set lines [list "Written by `tclsh tools/results.tcl` from `tclsh bin/coirra rule [join $arguments]`.\
        The weights are [join [dict get $found weights] {, }] with the switch at comparison [dict get $found switch]." ""]
    concat $lines [budget_rows [dict get $found result]]
}

# Runs `coirra KIND ARGUMENTS` (linearity or ramp) and gives its table of
# offset cases, where it prints one, and its figures.
proc ::coirra::results::command_table {root kind arguments} {
    set shown [string trim "coirra $kind [join $arguments]"]
    set command [list [info nameofexecutable] [file join $root bin coirra] $kind {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set output [regsub {\nchild process exited abnormally$} $output ""]
        error "$shown failed: $output"
    }
    set header {}
    set rows {}
    set figures {}
    foreach line [split [string trimright $output \n] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures [list $name $value]
        } elseif {$header eq "" && [llength $figures] == 0 && [string match vos_early\t* $line]} {
            set header [split $line \t]
        } elseif {$header ne "" && [llength $figures] == 0 && [llength [split $line \t]] == [llength $header]} {
            lappend rows [split $line \t]
        } else {
            error "$shown printed a line that cannot be read: '$line'"
        }
    }
    if {[llength $figures] == 0} {
        error "$shown printed no figures"
    }
    set lines [list "Written by `tclsh tools/results.tcl` from `tclsh bin/coirra $kind [join $arguments]`." ""]
    if {$header ne ""} {
        set names {vos_early {early offset (V)} vos_late {late offset (V)} offset_lsb {offset (LSB)}
            dnl_max {DNL max} dnl_min {DNL min} inl_max {INL max} inl_min {INL min}
            missing {missing codes} ends {end codes} gain_error {gain error (LSB)} spanned {codes spanned}}
        set labels [lmap name $header {expr {[dict exists $names $name] ? [dict get $names $name] : $name}}]
        lappend lines {*}[markdown $labels $rows]
    }
    concat $lines [markdown {figure value} $figures]
}

# For each early and late offset range (+-a, +-b), the latest switch-over step
# with a weight set, its offset share 0.5 - margin, and the largest |DNL| of the
# behavioural loop with that set over the four corners of the box.
proc ::coirra::results::switchmap_table {arguments} {
    package require coirra::search
    package require coirra::convert
    if {[llength $arguments] != 2} {
        error "a switchmap block takes the early and the late offsets, each a comma-separated list"
    }
    set rows {}
    foreach early [split [lindex $arguments 0] ,] {
        foreach late [split [lindex $arguments 1] ,] {
            lassign [::coirra::budget::options [list --vos-early $early --vos-late $late] {--vos-early --vos-late}] conditions
            set latest ""
            foreach {switch found} [::coirra::search::map $conditions] {
                if {$found ne ""} {
                    set latest $switch
                    set chosen $found
                }
            }
            if {$latest eq ""} {
                lappend rows [list $early $late none {} {} {}]
                continue
            }
            dict set conditions switch $latest
            set weights [dict get $chosen weights]
            set margin [dict get [::coirra::budget::evaluate $conditions $weights] margin]
            set machine [::coirra::convert::machine $conditions $weights]
            set largest 0.0
            foreach first [dict get $conditions vos_early] {
                foreach second [dict get $conditions vos_late] {
                    set result [::coirra::convert::linearity $machine $first $second]
                    set largest [expr {max($largest, [dict get $result dnl_max], -[dict get $result dnl_min])}]
                }
            }
            lappend rows [list $early $late $latest [format %.4f [expr {0.5 - $margin}]] [format %.4f $largest] \
                [join $weights {, }]]
        }
    }
    set lines [list "Written by `tclsh tools/results.tcl` from `::coirra::search::map` and `::coirra::convert::linearity` at offsets of +-a on the early and +-b on the late comparator." ""]
    concat $lines [markdown {{a (V)} {b (V)} {latest s} {offset share (LSB)} {largest abs DNL of the loop (LSB)} weights} $rows]
}

# Replaces every block between a line `<!-- results KIND ARGUMENTS -->` and the
# next `<!-- end results -->` by the table that KIND makes from the root's build folder.
proc ::coirra::results::render {document root} {
    set channel [open $document r]
    set lines [split [read $channel] \n]
    close $channel
    set config [file join $root signoff sar_adc.toml]
    set build [file join $root build signoff [config_name $config]]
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
            set sources {lib/coirra bin/coirra tools/results.tcl}
            switch -- $kind {
                signoff {
                    set table [signoff_table $build $config $arguments]
                    set sentence [signoff_inputs $root $build $config]
                }
                integration {
                    set folder [file join $root build integration]
                    set table [integration_table [file join $folder integration.tsv]]
                    set sentence [integration_run $root $folder]
                }
                wiring {
                    set table [wiring_table [file join $build netlists [lindex $arguments 0].spice] \
                        [lrange $arguments 1 end] [run_phrase [report $build $config] $config]]
                    set sentence [signoff_inputs $root $build $config]
                }
                coupling {
                    set table [coupling_table [file join $build netlists [lindex $arguments 0].spice] \
                        [lindex $arguments 1] [lrange $arguments 2 end] [run_phrase [report $build $config] $config]]
                    set sentence [signoff_inputs $root $build $config]
                }
                reference {
                    set table [reference_table [file join $root $arguments]]
                    set sentence [source_commit $root [linsert $sources end $arguments]]
                }
                implied {
                    set table [implied_table [file join $root [lindex $arguments 0]] [lindex $arguments 1]]
                    set sentence [source_commit $root [linsert $sources end [lindex $arguments 0]]]
                }
                study {
                    set folder [file join $root build study]
                    set table [study_table $root $folder]
                    set sentence [study_run $root $folder]
                }
                budget - search - map - rule - switchmap {
                    set table [${kind}_table $arguments]
                    set sentence [source_commit $root $sources]
                }
                linearity - ramp {
                    set table [command_table $root $kind $arguments]
                    set sentence [source_commit $root $sources]
                }
                default {
                    error "$document:$number: unknown kind of results '$kind'"
                }
            }
            lset table 0 "[lindex $table 0] $sentence"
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
