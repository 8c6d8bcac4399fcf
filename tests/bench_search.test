package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root tools bench_search.tcl]
source $bench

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

test bench-missing-document {a document that is not there fails before any run} -body {
    bench [file join [temporaryDirectory] absent.md]
} -match glob -result {1 {bench-search: cannot read */absent.md}}

test bench-no-block {a document without the block fails before any run} -setup {
    set path [makeFile "# Performance\n" no_block.md]
} -body {
    bench $path
} -cleanup {
    removeFile no_block.md
} -match glob -result {1 {bench-search: */no_block.md has no line '<!-- bench search -->'}}

test bench-unclosed-block {a block without its end fails before any run} -setup {
    set path [makeFile "<!-- bench search -->\n" unclosed.md]
} -body {
    bench $path
} -cleanup {
    removeFile unclosed.md
} -match glob -result {1 {bench-search: */unclosed.md has no line '<!-- end bench -->' after '<!-- bench search -->'}}

test bench-block-twice {a block written twice keeps its opening line and the text around it} -body {
    set text "# Performance\n\n<!-- bench search -->\nold\n<!-- end bench -->\ntail\n"
    set once [replace_block $text {first second} doc]
    set twice [replace_block $once {third} doc]
    list $once $twice
} -result [list "# Performance\n\n<!-- bench search -->\nfirst\nsecond\n<!-- end bench -->\ntail\n" \
    "# Performance\n\n<!-- bench search -->\nthird\n<!-- end bench -->\ntail\n"]

test bench-marker-inside-line {an opening marker with text after it on its line is not a block} -body {
    replace_block "<!-- bench search -->text\n<!-- end bench -->\n" {} doc
} -returnCodes error -result {doc has no line '<!-- bench search -->'}

test bench-outcome-set {a set gives its margin} -body {
    outcome {--vos-late 55m} "weights\t1,2\nk\tcu\nmargin\t0.3350"
} -result {margin 0.3350 LSB}

test bench-outcome-no-margin {a set without its margin line fails} -body {
    outcome {--vos-late 55m} "weights\t1,2"
} -returnCodes error -result {coirra search --vos-late 55m printed no weights or no margin}

test bench-outcome-map {a map gives the steps with a set} -body {
    outcome {--switch all} "s\tmargin\ttotal\tweights\n1\t0.3\t5\t3,2\n2\tnone\n3\t0.1\t5\t4,1"
} -result {a set at s = 1, 3}

test bench-outcome-map-none {a map without any set says so} -body {
    outcome {--switch all} "s\tmargin\ttotal\tweights\n1\tnone\n2\tnone"
} -result {no set at any s}

test bench-outcome-map-garbled {a map line that is neither a set nor none fails} -body {
    outcome {--switch all} "s\tmargin\ttotal\tweights\n1\t0.3"
} -returnCodes error -result {coirra search --switch all printed the line '1	0.3'}

test bench-outcome-map-header {a map without its header fails} -body {
    outcome {--switch all} "1\tnone"
} -returnCodes error -result {coirra search --switch all printed no map}

cleanupTests
