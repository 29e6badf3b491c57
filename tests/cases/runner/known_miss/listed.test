package require tcltest 2.5
namespace import tcltest::*

puts "sourced [file tail [info script]]"

test listed-1.1 {a sum} -body {
    expr {1 + 1}
} -result 2

test listed-1.2 {a sum with the wrong result, listed as a miss} -constraints knownMiss -body {
    expr {1 + 1}
} -result 3

cleanupTests
