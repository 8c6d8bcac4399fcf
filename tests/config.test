package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::config

set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

test config-forms {strings, numbers, booleans, arrays over lines and comments} -body {
    set document [::coirra::config::read_file [case config_forms.toml]]
    list [dict get $document title] [dict get $document count] [dict get $document small] \
        [dict get $document negative] [dict get $document flag] [dict get $document list] \
        [dict get $document library cells]
} -result {{a # inside a string} 1000 1e-4 -40 true {one two} {first second}}

test config-inline-table {an inline table becomes a dict} -body {
    set spec [lindex [dict get [::coirra::config::read_file [case config_forms.toml]] spec] 0]
    list [dict get $spec at vcm] [dict get $spec at load]
} -result {{0.48 0.72} 5}

test config-include {corners and rows of an included file follow those of the file itself} -body {
    set corners [::coirra::config::corners [case config_forms.toml] $root]
    set specs [::coirra::config::specs [case config_forms.toml] $root]
    list [lmap corner $corners {dict get $corner name}] [lmap spec $specs {dict get $spec name}]
} -result {{hot cold} {own locked}}

test config-cells {the cells of [library]} -body {
    ::coirra::config::cells [case config_forms.toml] $root
} -result {first second}

test config-project-corners {the locked specification has tt, ss and ff with their supplies and temperatures} -body {
    lmap corner [::coirra::config::corners [file join $root signoff sar_adc.limits.toml]] {
        dict filter $corner key name vdd temp
    }
} -result {{name tt vdd 1.2 temp 27} {name ss vdd 1.08 temp 125} {name ff vdd 1.32 temp -40}}

test config-project-specs {the project's configuration includes the locked rows} -body {
    set names [lmap spec [::coirra::config::specs [file join $root signoff sar_adc.toml]] {
        dict get $spec name
    }]
    list [expr {"late_decisions" in $names}] [expr {"late_offset" in $names}] \
        [expr {"dnl_max" in $names}]
} -result {1 1 1}

test config-garbled-line {a line that is not a key, a table or a comment fails with its line} -body {
    ::coirra::config::read_file [case config_garbled_line.toml]
} -returnCodes error -match glob -result {*config_garbled_line.toml:3: cannot read 'process "tt"'}

test config-garbled-value {a value with a unit attached fails with its line} -body {
    ::coirra::config::read_file [case config_garbled_value.toml]
} -returnCodes error -match glob -result {*config_garbled_value.toml:4: cannot read the value '1.2V'}

test config-unclosed {an array left open at the end of the file fails} -body {
    ::coirra::config::read_file [case config_unclosed.toml]
} -returnCodes error -match glob -result {*config_unclosed.toml:2: unclosed value}

test config-key-twice {a key given twice in a table fails} -body {
    ::coirra::config::read_file [case config_twice.toml]
} -returnCodes error -match glob -result {*config_twice.toml:3: key cells is given twice}

test config-missing-file {a missing file fails} -body {
    ::coirra::config::read_file [case no_such_file.toml]
} -returnCodes error -match glob -result {no configuration file *no_such_file.toml}

test config-missing-include {a missing included file fails} -body {
    ::coirra::config::corners [case config_missing_include.toml] $root
} -returnCodes error -match glob -result {no configuration file *no_such_file.toml}

test config-no-supply {a corner without vdd fails} -body {
    ::coirra::config::corners [case config_no_supply.toml] $root
} -returnCodes error -match glob -result {a corner in *config_no_supply.toml has no vdd}

test config-bad-supply {a supply that is not a number fails} -body {
    ::coirra::config::corners [case config_bad_supply.toml] $root
} -returnCodes error -result {corner tt has a vdd that is not a number}

test config-zero-supply {a supply of zero fails} -body {
    ::coirra::config::corners [case config_zero_supply.toml] $root
} -returnCodes error -result {corner tt has a supply that is not positive}

test config-same-corner {two corners of one name fail} -body {
    ::coirra::config::corners [case config_same_corner.toml] $root
} -returnCodes error -match glob -result {corner tt is defined twice in *}

test config-no-corner {a file without corners fails} -body {
    ::coirra::config::corners [case config_no_corner.toml] $root
} -returnCodes error -match glob -result {*config_no_corner.toml defines no \[\[corner\]\]}

test config-no-cells {a file without a cell list fails} -body {
    ::coirra::config::cells [case config_included.toml] $root
} -returnCodes error -match glob -result {*config_included.toml lists no cells in \[library\]}

test config-quoted-supply {a supply written as a string fails} -body {
    ::coirra::config::corners [case config_quoted_supply.toml] $root
} -returnCodes error -result {corner tt has a vdd that is not a number}

test config-table-then-array {a table and an array of tables of one name fail} -body {
    ::coirra::config::read_file [case config_table_then_array.toml]
} -returnCodes error -match glob -result {*config_table_then_array.toml:4: corner is already a table or a key, not an array of tables}

test config-numbers-kept {a number keeps its text and a quoted number stays a string} -body {
    set typed [::coirra::config::read_typed [case config_quoted_supply.toml]]
    set corner [lindex [dict get $typed corner] 1 0]
    list [dict get $corner vdd] [dict get $corner temp]
} -result {{string 1.2} {number 27}}

cleanupTests
