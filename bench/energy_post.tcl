#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval energy {
    variable tolerance_pct 2.0
}

proc energy::post {folder} {
    variable tolerance_pct
    set groups [read_log [file join $folder run.log]]
    set raw [read_raw [file join $folder energy.raw]]
    set failures [list]
    foreach group $groups {
        set name [dict get $group name]
        set integrated [integrate $raw [dict get $group node] [dict get $group source] [dict get $group from] \
                            [dict get $group to] [dict get $group cycles] [dict get $group resistor]]
        set tcl [dict create supplied [expr {[dict get $integrated supplied] * 1e15}] \
                     returned [expr {[dict get $integrated returned] * 1e15}]]
        set printed [dict create supplied [dict get $group printed supplied_fj] \
                         returned [dict get $group printed returned_fj]]
        set verdict [judge $printed $tcl $tolerance_pct]

        puts "energy of $name, integrated again from energy.raw"
        puts [format "supplied_tcl_fj = %.6g" [dict get $tcl supplied]]
        puts [format "returned_tcl_fj = %.6g" [dict get $tcl returned]]
        if {[dict get $verdict difference_pct] ne ""} {
            puts [format "difference_pct = %.4g" [dict get $verdict difference_pct]]
        }
        foreach failure [dict get $verdict failures] {
            lappend failures "$name: $failure"
        }
    }
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {energy::post $env(SIGNOFF_DIR)} failures]} {
        puts stderr "energy post: $failures"
        exit 2
    }
    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr "energy post: $failure"
        }
        exit 1
    }
}
