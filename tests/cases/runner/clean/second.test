package require tcltest 2.5
namespace import tcltest::*

test second-1.1 {a join} -body {
    join {a b} -
} -result a-b

cleanupTests
