package require tcltest
namespace import ::tcltest::*
configure -match other-*

test sample-one {one passes} -body {expr {1 + 1}} -result 2
test sample-two {another passes} -body {string length abc} -result 3

cleanupTests
