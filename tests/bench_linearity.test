package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root tools bench_linearity.tcl]
source $bench

set header [join {vos_early vos_late offset_lsb dnl_max dnl_min inl_max inl_min missing ends gain_error spanned} \t]
set case [join {0.0 0.055 59.6200 0.1650 -0.1650 0.0550 -0.1100 0 2 0.0000 1022} \t]
set worst "dnl_max_lsb = 0.1650\ndnl_min_lsb = -0.1650\ninl_max_lsb = 0.0550\ninl_min_lsb = -0.1100\nmissing_codes = 0\nend_codes_reached = 2"

# runs the benchmark on a document: exit code and standard error
proc bench {document} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::bench $document 2>@1} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "crashed"}]
    }
    regsub {\nchild process exited abnormally$} $message {} message
    list $code [string trimright $message \n]
}

test bench-linearity-missing-document {a document that is not there fails before any run} -body {
    bench [file join [temporaryDirectory] absent.md]
} -match glob -result {1 {bench-linearity: cannot read */absent.md}}

test bench-linearity-no-block {a document with the search block only fails before any run} -setup {
    set path [makeFile "<!-- bench search -->\n<!-- end bench -->\n" no_block.md]
} -body {
    bench $path
} -cleanup {
    removeFile no_block.md
} -match glob -result {1 {bench-linearity: */no_block.md has no line '<!-- bench linearity -->'}}

test bench-linearity-unclosed-block {a block without its end fails before any run} -setup {
    set path [makeFile "<!-- bench linearity -->\n" unclosed.md]
} -body {
    bench $path
} -cleanup {
    removeFile unclosed.md
} -match glob -result {1 {bench-linearity: */unclosed.md has no line '<!-- end bench -->' after '<!-- bench linearity -->'}}

test bench-linearity-beside-search {the block is written after the search block and leaves it as it is} -body {
    set text "<!-- bench search -->\nsearch\n<!-- end bench -->\n\n<!-- bench linearity -->\nold\n<!-- end bench -->\ntail\n"
    replace_block $text {new} doc
} -result "<!-- bench search -->\nsearch\n<!-- end bench -->\n\n<!-- bench linearity -->\nnew\n<!-- end bench -->\ntail\n"

test bench-linearity-block-twice {a block written twice keeps its opening line and the text around it} -body {
    set text "# Performance\n\n<!-- bench linearity -->\nold\n<!-- end bench -->\ntail\n"
    set once [replace_block $text {first second} doc]
    set twice [replace_block $once {third} doc]
    list $once $twice
} -result [list "# Performance\n\n<!-- bench linearity -->\nfirst\nsecond\n<!-- end bench -->\ntail\n" \
    "# Performance\n\n<!-- bench linearity -->\nthird\n<!-- end bench -->\ntail\n"]

test bench-linearity-marker-inside-line {an opening marker with text after it on its line is not a block} -body {
    replace_block "<!-- bench linearity -->text\n<!-- end bench -->\n" {} doc
} -returnCodes error -result {doc has no line '<!-- bench linearity -->'}

test bench-linearity-summary {least, median and most of five times in any order} -body {
    list [summary {0.5 0.1 0.4 0.2 0.3}] [summary {0.1 0.2 0.3 0.4 0.5}] [summary {0.5 0.4 0.3 0.2 0.1}]
} -result {{0.1 0.3 0.5} {0.1 0.3 0.5} {0.1 0.3 0.5}}

test bench-linearity-summary-even {an even count of times fails} -body {
    summary {0.1 0.2}
} -returnCodes error -result {2 times have no single median}

test bench-linearity-outcome {one case gives its worst DNL, INL and missing codes} -body {
    outcome "$header\n$case\n$worst"
} -result {DNL 0.1650 to -0.1650 LSB, INL 0.0550 to -0.1100 LSB, 0 missing codes}

test bench-linearity-outcome-header {output without its table fails} -body {
    outcome "$case\n$worst"
} -returnCodes error -result {coirra linearity printed no table of cases}

test bench-linearity-outcome-two-cases {a second case fails} -body {
    outcome "$header\n$case\n$case\n$worst"
} -returnCodes error -result "coirra linearity printed the line '$case'"

test bench-linearity-outcome-no-case {a table without a case fails} -body {
    outcome "$header\n$worst"
} -returnCodes error -result {coirra linearity printed no case}

test bench-linearity-outcome-missing {output without the missing codes fails} -body {
    outcome "$header\n$case\n[join [lrange [split $worst \n] 0 3] \n]"
} -returnCodes error -result {coirra linearity printed no missing_codes}

cleanupTests
