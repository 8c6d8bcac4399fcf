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
    set spec [lindex [dict get $document spec] 0]
    set goal [lindex [dict get $document goal] 0]
    list [dict get $document name] [dict get $goal max] [dict get $spec min] [dict get $goal min] \
        [dict get $spec stretch] [dict get $document library cells]
} -result {{a # inside a string} 1000 1e-4 -40 true {first second}}

test config-inline-table {an inline table becomes a dict} -body {
    set spec [lindex [dict get [::coirra::config::read_file [case config_forms.toml]] spec] 0]
    list [dict get $spec at vcm] [dict get $spec at load]
} -result {{0.48 0.72} 5}

test config-include {corners and rows of an included file follow those of the file itself} -body {
    set corners [::coirra::config::corners [case config_forms.toml] $root]
    set specs [::coirra::config::specs [case config_forms.toml] $root]
    list [lmap corner $corners {dict get $corner name}] [lmap spec $specs {dict get $spec name}]
} -result {{typical hot cold} {own locked}}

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
} -returnCodes error -match glob -result {*config_table_then_array.toml:1: corner is an array of tables, written \[\[corner\]\]}

test config-numbers-kept {a number keeps its text and a quoted number stays a string} -body {
    set typed [::coirra::config::read_typed [case config_quoted_supply.toml]]
    set corner [lindex [dict get $typed corner] 1 0]
    list [dict get $corner vdd] [dict get $corner temp]
} -result {{string 1.2} {number 27}}

# numbers as TOML 1.0 writes them
test config-number-accepted {decimal, hexadecimal, octal and binary forms and the ends of each range} -body {
    lmap text {0 -0 +1 1_000 1e2 1E+02 108e-02 1.5 -0.5 0x1b 0x1_B 0o17 0b101
        9223372036854775807 -9223372036854775808 1.7976931348623157e308 5e-324 inf -inf +nan} {
        lindex [::coirra::config::value $text] 1
    }
} -result {0 -0 1 1000 1e2 1E02 108e-02 1.5 -0.5 27 27 15 5 9223372036854775807 -9223372036854775808 1.7976931348623157e308 5e-324 inf -inf nan}

test config-number-refused {numbers that TOML does not allow fail with the reason} -body {
    lmap text {00 027 1_ 1__0 1._0 1e_2 1e2_ 1. 1.e2 1e 1e+ 0x 0x_1 0xG 0o8
        9223372036854775808 -9223372036854775809 0x8000000000000000 1.8e308 -1e400 2e-324 +0x1 0X1} {
        list [catch {::coirra::config::value $text} message] $message
    }
} -result {{1 {00 is not a TOML number, a decimal number has no leading zero}} {1 {027 is not a TOML number, a decimal number has no leading zero}} {1 {1_ is not a TOML number, an underscore must stand between two digits}} {1 {1__0 is not a TOML number, an underscore must stand between two digits}} {1 {1._0 is not a TOML number, an underscore must stand between two digits}} {1 {1e_2 is not a TOML number, an underscore must stand between two digits}} {1 {1e2_ is not a TOML number, an underscore must stand between two digits}} {1 {1. is not a TOML number, a decimal point needs a digit on each side}} {1 {1.e2 is not a TOML number, a decimal point needs a digit on each side}} {1 {1e is not a TOML number, an exponent needs digits}} {1 {1e+ is not a TOML number, an exponent needs digits}} {1 {0x is not a TOML number}} {1 {0x_1 is not a TOML number, an underscore must stand between two digits}} {1 {0xG is not a TOML number}} {1 {0o8 is not a TOML number}} {1 {9223372036854775808 is beyond the range of a 64-bit integer}} {1 {-9223372036854775809 is beyond the range of a 64-bit integer}} {1 {0x8000000000000000 is beyond the range of a 64-bit integer}} {1 {1.8e308 is beyond the range of a double}} {1 {-1e400 is beyond the range of a double}} {1 {2e-324 is too small for a double and would read as 0}} {1 {cannot read the value '+0x1'}} {1 {cannot read the value '0X1'}}}

foreach {name file line message} {
    underscore-point config_underscore_point.toml 13 {1_.08 is not a TOML number, an underscore must stand between two digits}
    underscore-end config_underscore_end.toml 13 {1.08_ is not a TOML number, an underscore must stand between two digits}
    underscore-double config_underscore_double.toml 13 {1.0__8 is not a TOML number, an underscore must stand between two digits}
    underscore-exponent config_underscore_exponent.toml 14 {1_e2 is not a TOML number, an underscore must stand between two digits}
    leading-zero config_leading_zero.toml 8 {027 is not a TOML number, a decimal number has no leading zero}
    overflow config_overflow.toml 13 {1e400 is beyond the range of a double}
} {
    test config-$name "a corner value that TOML does not allow fails with its line: $name" -body {
        ::coirra::config::corners [case $file] $root
    } -returnCodes error -result "[case $file]:$line: $message"
}

test config-inf-supply {a supply of inf fails} -body {
    ::coirra::config::corners [case config_inf_supply.toml] $root
} -returnCodes error -result {corner ss has a vdd of inf, which is not a finite number}

test config-nan-temperature {a temperature of nan fails} -body {
    ::coirra::config::corners [case config_nan_temperature.toml] $root
} -returnCodes error -result {corner ss has a temp of nan, which is not a finite number}

# keys of an analog configuration
test config-misplaced-key {keys of a corner written under [[spec]] fail with their line} -body {
    ::coirra::config::corners [case config_misplaced_key.toml] $root
} -returnCodes error -result "[case config_misplaced_key.toml]:20: res is not a key of \[\[spec\]\], which takes about, at, cell, corners, figure, max, min, name, out_of_reach, reason, samples, statistic, stretch and unit"

test config-unknown-key {an unknown key of a corner fails with its line} -body {
    ::coirra::config::corners [case config_unknown_key.toml] $root
} -returnCodes error -result "[case config_unknown_key.toml]:15: rc is not a key of \[\[corner\]\], which takes cap, hbt, lib, name, params, process, res, temp and vdd"

test config-two-keys {an unknown key of [[rebuilt]] fails with its two keys joined by and} -body {
    ::coirra::config::read_file [case config_unknown_rebuilt_key.toml]
} -returnCodes error -result "[case config_unknown_rebuilt_key.toml]:5: source is not a key of \[\[rebuilt\]\], which takes built and committed"

test config-unknown-top-key {an unknown key before the first table fails with its line} -body {
    ::coirra::config::read_file [case config_unknown_top_key.toml]
} -returnCodes error -result "[case config_unknown_top_key.toml]:3: corner is not a key before the first table, where an analog configuration takes include, kind, kit, name and patience"

test config-unknown-table {an unknown array of tables fails with its line} -body {
    ::coirra::config::read_file [case config_unknown_table.toml]
} -returnCodes error -result "[case config_unknown_table.toml]:10: corners is not a table of an analog configuration, which has bench, cell, corner, fault, goal, library, limits, rebuilt, spec, spice and vars"

test config-library-array {[library] written as an array of tables fails} -body {
    ::coirra::config::read_file [case config_library_array.toml]
} -returnCodes error -result "[case config_library_array.toml]:4: library is a table, written \[library\]"

test config-library-twice {[library] given twice fails} -body {
    ::coirra::config::read_file [case config_library_twice.toml]
} -returnCodes error -result "[case config_library_twice.toml]:7: \[library\] is defined twice"

test config-other-kind {a configuration of another kind fails} -body {
    ::coirra::config::read_file [case config_other_kind.toml]
} -returnCodes error -result "[case config_other_kind.toml]:1: kind block is not analog, the only kind this reader knows"

test config-free-tables {[vars] takes any key, [limits] and [spice] their own} -body {
    set document [::coirra::config::read_file [case config_three_corners.toml]]
    list [dict get $document vars] [dict get $document limits] [dict get $document spice]
} -result {{variant base} {record_percent 1} {options reltol=1e-4}}

# tt and two extremes
test config-three-corners {corners of the processes tt, ss and ff are read} -body {
    lmap corner [::coirra::config::corners [case config_three_corners.toml] $root] {
        dict get $corner process
    }
} -result {tt ss ff}

test config-no-ss {a specification without an ss corner fails with the rule} -body {
    ::coirra::config::corners [case config_no_ss.toml] $root
} -returnCodes error -result "[case config_no_ss.toml] has no corner of process ss, and an analog specification needs tt and two extremes, a corner each of the processes tt, ss and ff"

test config-tt-only {a specification with a tt corner alone names both extremes} -body {
    ::coirra::config::corners [case config_tt_only.toml] $root
} -returnCodes error -result "[case config_tt_only.toml] has no corner of process ss or ff, and an analog specification needs tt and two extremes, a corner each of the processes tt, ss and ff"

test config-no-tt {a specification without a tt corner fails, a skewed corner standing in for none} -body {
    ::coirra::config::corners [case config_no_tt.toml] $root
} -returnCodes error -result "[case config_no_tt.toml] has no corner of process tt, and an analog specification needs tt and two extremes, a corner each of the processes tt, ss and ff"

test config-unknown-process {a process outside tt, ss, ff, sf and fs fails} -body {
    ::coirra::config::corners [case config_unknown_process.toml] $root
} -returnCodes error -result {corner ss has the process 'slow', which is not one of tt, ss, ff, sf and fs}

cleanupTests
