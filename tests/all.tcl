package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 {*}$argv

# a case that fails and stays in is marked knownMiss; the first pass skips it
# and the second runs only those cases, reports them and never fails the suite
set pass main
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 failed failed pass pass
    if {$pass eq "main"} {
        incr failed $numTests(Failed)
    }
}

testConstraint knownMiss 0
runAllTests

set pass misses
puts "\nlisted misses (run, not counted):"
configure -constraints knownMiss -limitconstraints 1
testConstraint knownMiss 1
runAllTests

if {$failed > 0} {
    exit 1
}
