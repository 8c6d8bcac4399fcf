package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coirra::paper

set fixture [file join $root tests fixtures reference_tables.tsv]

# every printed er and tolerance of Tables 3 to 6, one test each
if {[catch {::coirra::paper::compare [::coirra::reference::read $fixture]} values]} {
    test reference-values {the printed values of Tables 3 to 6 are recomputed} -body {
        set ::values
    } -result {}
    set values {}
}
foreach comparison $values {
    dict with comparison {}
    test table$table-$column-k$k "Table $table, $column at k = $k, printed $printed" -body {
        if {[::coirra::paper::matches $printed $value]} {
            set printed
        } else {
            format %.[::coirra::reference::decimals $printed]f $value
        }
    } -result $printed
}

test reference-count {Tables 3 to 6 print 69 values of er and tolerance} -body {
    llength $values
} -result 69

# hand calculations
test hand-table5 {Table 5 at k = 1: 512 x 8 mV + 1024 x 7 mV = 11.264 LSB, printed 11.3} -body {
    set rows [lmap weight {256 128 64 32 16 8 4 2 1 1} {dict create weight $weight}]
    format %.4f [dict get [lindex [dict get [::coirra::paper::recompute 5 $rows] rows] 0] er]
} -result 11.2640

test hand-table6-late {Table 6 at k = 6: 31 x 7 mV + 0.2 mV x 1008 = 0.4186 LSB, printed 0.4} -body {
    set rows [lmap weight {256 128 64 32 16 16 8 4 2 1} {dict create weight $weight}]
    format %.4f [dict get [lindex [dict get [::coirra::paper::recompute 6 $rows] rows] 5] er]
} -result 0.4186

# printed precision, both sides of each half unit
test matches-edges {a value matches within half a unit of the last printed digit} -body {
    list [::coirra::paper::matches 0.4 0.4499] [::coirra::paper::matches 0.4 0.4501] \
        [::coirra::paper::matches 0.4 0.3501] [::coirra::paper::matches 0.4 0.3499] \
        [::coirra::paper::matches 32 32.4] [::coirra::paper::matches 32 31.4]
} -result {1 0 1 0 1 0}

# weights behind a table
test implied-table4 {one weight set of 571 units gives every printed er and tolerance of Table 4} -body {
    ::coirra::paper::implied 4 [dict get [::coirra::reference::read $fixture] 4 rows]
} -result {{270 142 75 40 21 11 6 3 2 1}}

test implied-table4-weights {the implied set reproduces Table 4 through the engine} -body {
    set conditions [::coirra::paper::conditions 4]
    set result [::coirra::budget::evaluate $conditions {270 142 75 40 21 11 6 3 2 1}]
    lmap row [dict get $result rows] {
        list [format %.1f [dict get $row er]] [::coirra::budget::figure [dict get $row tolerance]]
    }
} -result {{31.4 32} {16.6 18} {8.7 10} {4.6 5} {2.4 3} {1.3 2} {0.7 1} {0.3 1} {0.2 0} {0.1 0}}

test implied-none {a printed tolerance that no weight set gives leaves no set} -body {
    set rows [dict get [::coirra::reference::read $fixture] 4 rows]
    lset rows 9 [dict replace [lindex $rows 9] tolerance 5]
    ::coirra::paper::implied 4 $rows
} -result {}

test implied-two-comparators {weights are implied only for a one-comparator table} -body {
    ::coirra::paper::implied 6 [dict get [::coirra::reference::read $fixture] 6 rows]
} -returnCodes error -result {table 6 uses two comparators, weights are implied only for one}

# bad input
test conditions-table1 {Tables 1 and 2 have no charge-sharing conditions} -body {
    ::coirra::paper::conditions 1
} -returnCodes error -result {table 1 has no charge-sharing conditions to recompute}

test recompute-rows {a table with a row too few fails} -body {
    set rows [lrange [dict get [::coirra::reference::read $fixture] 4 rows] 0 8]
    ::coirra::paper::recompute 4 $rows
} -returnCodes error -result {table 4 prints 9 rows, its conditions take 10}

test compare-missing-table {a missing table fails} -body {
    ::coirra::paper::compare [dict remove [::coirra::reference::read $fixture] 5]
} -returnCodes error -result {table 5 is missing from the reference tables}

test compare-garbled-weight {a printed weight that is not a positive integer fails} -body {
    set tables [::coirra::reference::read $fixture]
    set rows [dict get $tables 3 rows]
    lset rows 2 [dict replace [lindex $rows 2] weight 6.4]
    dict set tables 3 rows $rows
    ::coirra::paper::compare $tables
} -returnCodes error -result {weight '6.4' is not a positive integer}

cleanupTests
