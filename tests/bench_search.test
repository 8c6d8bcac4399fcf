package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root tools bench_search.tcl]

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

cleanupTests
