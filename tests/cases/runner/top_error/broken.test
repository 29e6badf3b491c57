package require tcltest 2.5
namespace import tcltest::*

test broken-1.1 {a sum before the error} -body {
    expr {1 + 1}
} -result 2

error "the netlist is missing"

test broken-1.2 {a sum after the error} -body {
    expr {2 + 2}
} -result 4

cleanupTests
