package require tcltest 2.5
namespace import tcltest::*

test passing-1.1 {a sum} -body {
    expr {1 + 1}
} -result 2

cleanupTests
