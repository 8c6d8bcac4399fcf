package require Tcl 8.6
package provide coirra::config 0.1

namespace eval ::coirra::config {
    namespace export read_file corners cells specs

    # keys of an analog configuration, as 'signoff help settings' lists them
    variable top {include kind kit name patience}
    variable tables {
        library {cells density extracted joined layout lef mag_path parasitics row schematic tap verilog}
        spice {include init options osdi}
        limits {reference_extracted_pct reference_plain_pct arc_error_pct arc_error_ps derate_percent
            typical_view_derate_percent clock_slew_ps size_ratio random_cycles tap_distance_um
            annotated_pins_pct ir_drop_pct lines_percent branches_percent toggles_percent
            mutants_percent control_mutants_percent record_percent rebuilt_percent}
        vars *
    }
    variable arrays {
        bench {as_printed cell command deck may_fail minutes name no_corners post}
        cell {density extracted joined layout lef name parasitics ports row schematic verilog}
        corner {cap hbt lib name params process res temp vdd}
        fault {build command fails name needs patch release says}
        goal {figure max min value}
        rebuilt {built committed}
        spec {about at cell corners figure max min name out_of_reach reason samples statistic stretch unit}
    }
    variable processes {tt ss ff sf fs}
}

# Reads the part of TOML that the sign-off files use: tables, arrays of tables,
# strings, numbers, booleans, arrays and inline tables, under the keys of an analog
# configuration. Anything else is an error.
# Tables become dicts, arrays of tables lists of dicts, arrays Tcl lists.
proc ::coirra::config::read_file {path} {
    return [plain [read_typed $path]]
}

# The same document with every value tagged by its kind: {string TEXT}, {number N},
# {boolean B}, {array ITEMS}, {table DICT}, and {tables DICTS} for an array of tables.
proc ::coirra::config::read_typed {path} {
    if {![file readable $path]} {
        error "no configuration file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set document [dict create]
    set table {}
    set number 0
    set pending ""
    set start 0
    foreach line $lines {
        incr number
        set line [strip_comment $line]
        if {$pending ne ""} {
            append pending " " $line
            if {![balanced $pending]} {
                continue
            }
            set line $pending
            set pending ""
        } else {
            set start $number
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line -> name]} {
            check_header $path $number $name tables
            set entries {}
            if {[dict exists $document $name]} {
                set entries [lindex [dict get $document $name] 1]
            }
            lappend entries [dict create]
            dict set document $name [list tables $entries]
            set table $name
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line -> name]} {
            check_header $path $number $name table
            if {[dict exists $document $name]} {
                error "$path:$number: \[$name\] is defined twice"
            }
            dict set document $name [list table [dict create]]
            set table $name
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path:$number: cannot read '$line'"
        }
        check_key $path $number $table $key
        if {![balanced $text]} {
            set pending $line
            continue
        }
        if {[catch {value $text} result]} {
            error "$path:$start: $result"
        }
        if {$table eq ""} {
            if {[dict exists $document $key]} {
                error "$path:$start: key $key is given twice"
            }
            if {$key eq "kind" && $result ne {string analog}} {
                error "$path:$start: kind [untag $result] is not analog, the only kind this reader knows"
            }
            dict set document $key $result
            continue
        }
        lassign [dict get $document $table] kind payload
        set target [expr {$kind eq "tables" ? [lindex $payload end] : $payload}]
        if {[dict exists $target $key]} {
            error "$path:$start: key $key is given twice"
        }
        dict set target $key $result
        if {$kind eq "tables"} {
            lset payload end $target
        } else {
            set payload $target
        }
        dict set document $table [list $kind $payload]
    }
    if {$pending ne ""} {
        error "$path:$start: unclosed value"
    }
    return $document
}

# [name] or [[name]] of an analog configuration
proc ::coirra::config::check_header {path number name form} {
    variable tables
    variable arrays
    if {[dict exists $tables $name]} {
        if {$form ne "table"} {
            error "$path:$number: $name is a table, written \[$name\]"
        }
    } elseif {[dict exists $arrays $name]} {
        if {$form ne "tables"} {
            error "$path:$number: $name is an array of tables, written \[\[$name\]\]"
        }
    } else {
        set names [lsort [concat [dict keys $tables] [dict keys $arrays]]]
        error "$path:$number: $name is not a table of an analog configuration, which has [sentence $names]"
    }
}

proc ::coirra::config::check_key {path number table key} {
    variable top
    variable tables
    variable arrays
    if {$table eq ""} {
        if {$key ni $top} {
            error "$path:$number: $key is not a key before the first table, where an analog configuration takes [sentence $top]"
        }
        return
    }
    if {[dict exists $tables $table]} {
        set keys [dict get $tables $table]
        set header "\[$table\]"
    } else {
        set keys [dict get $arrays $table]
        set header "\[\[$table\]\]"
    }
    if {$keys ne "*" && $key ni $keys} {
        error "$path:$number: $key is not a key of $header, which takes [sentence $keys]"
    }
}

# one, two and three
proc ::coirra::config::sentence {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# a document or value without its tags
proc ::coirra::config::plain {document} {
    return [dict map {key value} $document {untag $value}]
}

proc ::coirra::config::untag {value} {
    lassign $value kind payload
    switch -- $kind {
        array {
            return [lmap item $payload {untag $item}]
        }
        table {
            return [plain $payload]
        }
        tables {
            return [lmap entry $payload {plain $entry}]
        }
        default {
            return $payload
        }
    }
}

proc ::coirra::config::strip_comment {line} {
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted && $character eq "\\"} {
            incr index
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

# brackets and braces outside strings are closed
proc ::coirra::config::balanced {text} {
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $text $index]
        if {$quoted} {
            if {$character eq "\\"} {
                incr index
            } elseif {$character eq "\""} {
                set quoted 0
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character in {[ \{}} {
            incr depth
        } elseif {$character in {] \}}} {
            incr depth -1
        }
    }
    return [expr {$depth <= 0 && !$quoted}]
}

proc ::coirra::config::value {text} {
    set index 0
    set result [parse_value $text index]
    skip_space $text index
    if {$index < [string length $text]} {
        error "unexpected '[string range $text $index end]' after a value"
    }
    return $result
}

proc ::coirra::config::skip_space {text indexName} {
    upvar 1 $indexName index
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
}

proc ::coirra::config::parse_value {text indexName} {
    upvar 1 $indexName index
    skip_space $text index
    set character [string index $text $index]
    switch -- $character {
        "\"" {
            return [list string [parse_string $text index]]
        }
        "\[" {
            incr index
            set items {}
            while 1 {
                skip_space $text index
                if {[string index $text $index] eq "\]"} {
                    incr index
                    return [list array $items]
                }
                lappend items [parse_value $text index]
                skip_space $text index
                set separator [string index $text $index]
                if {$separator eq ","} {
                    incr index
                } elseif {$separator ne "\]"} {
                    error "expected ',' or '\]' in an array"
                }
            }
        }
        "\{" {
            incr index
            set table [dict create]
            skip_space $text index
            if {[string index $text $index] eq "\}"} {
                incr index
                return [list table $table]
            }
            while 1 {
                skip_space $text index
                if {![regexp -start $index {\A([A-Za-z0-9_-]+)\s*=} $text match key]} {
                    error "expected a key in an inline table"
                }
                incr index [string length $match]
                if {[dict exists $table $key]} {
                    error "key $key is given twice in an inline table"
                }
                dict set table $key [parse_value $text index]
                skip_space $text index
                set separator [string index $text $index]
                incr index
                if {$separator eq "\}"} {
                    return [list table $table]
                }
                if {$separator ne ","} {
                    error "expected ',' or '\}' in an inline table"
                }
            }
        }
    }
    if {[regexp -start $index {\A(true|false)(?![A-Za-z0-9_])} $text word]} {
        incr index [string length $word]
        return [list boolean $word]
    }
    if {[regexp -start $index {\A[-+]?(inf|nan)(?![A-Za-z0-9_.])} $text word]} {
        incr index [string length $word]
        return [list number [string map {+ "" -nan nan} $word]]
    }
    if {[regexp -start $index {\A[-+]?[0-9][0-9A-Za-z_.+-]*} $text word]
            && [regexp {^([-+]?[0-9][0-9_.eE+-]*|0[xob].*)$} $word]} {
        incr index [string length $word]
        return [list number [number $word]]
    }
    if {$index >= [string length $text]} {
        error "missing value"
    }
    error "cannot read the value '[string range $text $index end]'"
}

# TOML number as Tcl reads it, integers in decimal
proc ::coirra::config::number {word} {
    set digits {[0-9](_?[0-9])*}
    set integer "\[-+\]?(0|\[1-9\](_?\[0-9\])*)"
    if {[regexp {^0([xob])(.*)$} $word -> base rest]} {
        set class [dict get {x {[0-9A-Fa-f]} o {[0-7]} b {[01]}} $base]
        if {![regexp "^$class\(_?$class\)*\$" $rest]} {
            error "$word is not a TOML number[flaw $word]"
        }
        set value [expr "0$base[string map {_ {}} $rest]"]
    } elseif {[regexp "^$integer\$" $word]} {
        set value [string map {_ "" + ""} $word]
    } elseif {[regexp "^$integer\(\\.$digits\)?\(\[eE\]\[-+\]?$digits\)?\$" $word]} {
        set value [string map {_ "" + ""} $word]
        set double [expr {double($value)}]
        if {abs($double) > 1.7976931348623157e308} {
            error "$word is beyond the range of a double"
        }
        if {$double == 0 && [regexp {^[^eE]*[1-9]} $word]} {
            error "$word is too small for a double and would read as 0"
        }
        return $value
    } else {
        error "$word is not a TOML number[flaw $word]"
    }
    if {$value < -9223372036854775808 || $value > 9223372036854775807} {
        error "$word is beyond the range of a 64-bit integer"
    }
    return $value
}

proc ::coirra::config::flaw {word} {
    set digit [expr {[string match 0x* $word] ? "0-9A-Fa-f" : "0-9"}]
    if {[regexp "(^|\[^$digit\])_|_(\$|\[^$digit\])" $word]} {
        return ", an underscore must stand between two digits"
    }
    if {[regexp {^[-+]?0[0-9_]} $word]} {
        return ", a decimal number has no leading zero"
    }
    if {[regexp {(^|[^0-9])\.|\.($|[^0-9])} $word]} {
        return ", a decimal point needs a digit on each side"
    }
    if {[regexp {^[^xob]*[eE][-+]?($|[^0-9])} $word]} {
        return ", an exponent needs digits"
    }
    return ""
}

proc ::coirra::config::parse_string {text indexName} {
    upvar 1 $indexName index
    incr index
    set result ""
    set length [string length $text]
    while {$index < $length} {
        set character [string index $text $index]
        incr index
        if {$character eq "\""} {
            return $result
        }
        if {$character eq "\\"} {
            set escape [string index $text $index]
            incr index
            switch -- $escape {
                n {append result \n}
                t {append result \t}
                "\"" {append result "\""}
                "\\" {append result "\\"}
                default {error "unknown escape \\$escape in a string"}
            }
            continue
        }
        append result $character
    }
    error "unclosed string"
}

# A configuration and the files it includes, as one list of documents. Included
# paths are relative to the project's root, the folder above signoff/.
proc ::coirra::config::documents {path {root ""}} {
    if {$root eq ""} {
        set root [file dirname [file dirname [file normalize $path]]]
    }
    set document [read_typed $path]
    set result [list $document]
    if {[dict exists $document include]} {
        foreach included [untag [dict get $document include]] {
            lappend result {*}[documents [file join $root $included] $root]
        }
    }
    return $result
}

# the entries of one array of tables over a configuration and its includes, still tagged
proc ::coirra::config::collect {path name {root ""}} {
    set entries {}
    foreach document [documents $path $root] {
        if {[dict exists $document $name]} {
            lassign [dict get $document $name] kind payload
            if {$kind ne "tables"} {
                error "$name in $path is not an array of tables"
            }
            lappend entries {*}$payload
        }
    }
    return $entries
}

# corners of a configuration: name, process, vdd, temp, and res and cap where given
proc ::coirra::config::corners {path {root ""}} {
    variable processes
    set corners [collect $path corner $root]
    if {[llength $corners] == 0} {
        error "$path defines no \[\[corner\]\]"
    }
    set names {}
    set result {}
    foreach corner $corners {
        foreach {key kind} {name string process string vdd number temp number} {
            if {![dict exists $corner $key]} {
                error "a corner in $path has no $key"
            }
            if {[lindex [dict get $corner $key] 0] ne $kind} {
                set label [expr {[dict exists $corner name] ? [untag [dict get $corner name]] : "?"}]
                error "corner $label has a $key that is not a $kind"
            }
        }
        set corner [plain $corner]
        set name [dict get $corner name]
        if {$name in $names} {
            error "corner $name is defined twice in $path"
        }
        lappend names $name
        foreach key {vdd temp} {
            if {[dict get $corner $key] in {inf -inf nan}} {
                error "corner $name has a $key of [dict get $corner $key], which is not a finite number"
            }
        }
        if {[dict get $corner vdd] <= 0} {
            error "corner $name has a supply that is not positive"
        }
        if {[dict get $corner process] ni $processes} {
            error "corner $name has the process '[dict get $corner process]', which is not one of [sentence $processes]"
        }
        lappend result $corner
    }

    # tt and two extremes
    set missing {}
    foreach process {tt ss ff} {
        if {$process ni [lmap corner $result {dict get $corner process}]} {
            lappend missing $process
        }
    }
    if {[llength $missing] > 0} {
        error "$path has no corner of process [join $missing { or }], and an analog specification needs tt and two extremes, a corner each of the processes tt, ss and ff"
    }
    return $result
}

proc ::coirra::config::cells {path {root ""}} {
    set cells {}
    foreach document [documents $path $root] {
        if {[dict exists $document library]} {
            set library [untag [dict get $document library]]
            if {[dict exists $library cells]} {
                lappend cells {*}[dict get $library cells]
            }
        }
    }
    if {[llength $cells] == 0} {
        error "$path lists no cells in \[library\]"
    }
    return $cells
}

proc ::coirra::config::specs {path {root ""}} {
    return [lmap spec [collect $path spec $root] {plain $spec}]
}
