package require tcltest 2.5
namespace import tcltest::*

test first-1.1 {a sum} -body {
    expr {1 + 1}
} -result 2

cleanupTests
