package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# tests/all.tcl on folders of small test files, run as a child so that its
# exit status is seen

proc suite {folder} {
    set command [list [info nameofexecutable] [file join $::root tests all.tcl] -testdir [file join $::root tests cases runner $folder]]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc sourced {output name} {
    llength [lsearch -all -exact [split $output \n] "sourced $name"]
}

test suite-1.1 {every file passes} -body {
    lindex [suite clean] 0
} -result 0

test suite-1.2 {a file that raises an error at top level fails the suite and is named} -body {
    lassign [suite top_error] status output
    list $status [lsearch -inline [split $output \n] {test files that raised an error*}]
} -result {1 {test files that raised an error: broken.test (main pass)}}

test suite-1.3 {a failing test fails the suite} -body {
    lindex [suite failure] 0
} -result 1

test suite-1.4 {a failing knownMiss case is reported and does not fail the suite} -body {
    lassign [suite known_miss] status output
    list $status [regexp {==== listed-1.2 [^\n]* FAILED} $output]
} -result {0 1}

test suite-1.5 {the second pass sources only the files that hold knownMiss cases} -body {
    lassign [suite known_miss] status output
    list [sourced $output passing.test] [sourced $output listed.test]
} -result {1 2}

test suite-1.6 {a file that raises an error in the second pass fails the suite} -body {
    lassign [suite miss_error] status output
    list $status [lsearch -inline [split $output \n] {test files that raised an error*}]
} -result {1 {test files that raised an error: listed.test (misses pass)}}

cleanupTests
