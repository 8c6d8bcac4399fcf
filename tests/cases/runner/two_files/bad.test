package require tcltest
namespace import ::tcltest::*

test bad-one {one fails} -body {expr {1 + 1}} -result 3
test bad-listed {a listed miss that fails} -body {expr {1 + 1}} -result 4

cleanupTests
