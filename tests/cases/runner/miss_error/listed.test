package require tcltest 2.5
namespace import tcltest::*

test listed-1.1 {a sum} -constraints knownMiss -body {
    expr {1 + 1}
} -result 2

if {[testConstraint knownMiss]} {
    error "the netlist is missing in the second pass"
}

cleanupTests
