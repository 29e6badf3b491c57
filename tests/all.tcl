package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here {*}$argv -singleproc 1

# a case that fails and stays in is marked knownMiss; the first pass skips it
# and the second runs only those cases, reports them and never fails the suite
set pass main
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 failed failed pass pass
    if {$pass eq "main"} {
        set failed $numTests(Failed)
    }
}

# runAllTests catches an error raised while a test file is sourced and only
# prints it, so the source of every test file is traced for its return code.
# A file that skips knownMiss cases in the main pass is sourced in the second.
set files [list]
set broken [list]
set listed [list]
set skipped 0

proc skipped_misses {} {
    set count 0
    foreach {constraints number} [array get tcltest::skippedBecause] {
        if {"knownMiss" in [regexp -all -inline {[\w.]+} $constraints]} {
            incr count $number
        }
    }
    return $count
}

proc file_entered {command operation} {
    global files skipped
    if {[lindex $command end] in $files} {
        set skipped [skipped_misses]
    }
}

proc file_left {command code result operation} {
    global files skipped broken listed pass
    set path [lindex $command end]
    if {$path ni $files} {
        return
    }
    if {$code != 0} {
        lappend broken "[file tail $path] ($pass pass)"
    }
    if {$pass eq "main" && [skipped_misses] > $skipped} {
        lappend listed [file tail $path]
    }
}

trace add execution ::source enter file_entered
trace add execution ::source leave file_left

# main pass
testConstraint knownMiss 0
set files [getMatchingFiles]
set begin [clock milliseconds]
runAllTests
puts [format "main pass: %.1f s" [expr {([clock milliseconds] - $begin) / 1000.0}]]

# listed misses, from the files that hold them
set pass misses
puts "\nlisted misses (run, not counted):"
if {[llength $listed] == 0} {
    puts "none"
} else {
    configure -file $listed -constraints knownMiss -limitconstraints 1
    testConstraint knownMiss 1
    set files [getMatchingFiles]
    set begin [clock milliseconds]
    runAllTests
    puts [format "misses pass: %.1f s" [expr {([clock milliseconds] - $begin) / 1000.0}]]
}

if {[llength $broken] > 0} {
    puts "\ntest files that raised an error: [join $broken {, }]"
}
if {$failed > 0 || [llength $broken] > 0} {
    exit 1
}
