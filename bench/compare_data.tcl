#!/usr/bin/env tclsh

namespace eval compare_data {
    variable seed 1
    variable startup {1 0}
    variable count 32
    variable period 2e-9
    variable edge 10e-12
}

proc compare_data::bits {} {
    variable seed
    variable startup
    variable count
    expr {srand($seed)}
    set bits $startup
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [expr {rand() < 0.5 ? 0 : 1}]
    }
    return $bits
}

# one bit a cycle, each held between edges of 2 * edge around the cycle boundary
proc compare_data::pwl {bits} {
    variable period
    variable edge
    set points [list]
    set cycle 0
    foreach bit $bits {
        lappend points [format %.6g [expr {$cycle * $period + $edge}]] $bit
        lappend points [format %.6g [expr {($cycle + 1) * $period - $edge}]] $bit
        incr cycle
    }
    set lines [list]
    for {set index 0} {$index < [llength $points]} {incr index 12} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 11}]] { }]"
    }
    return $lines
}

proc compare_data::deck {} {
    variable seed
    variable startup
    variable count
    set bits [bits]
    set lines [list "* written by bench/compare_data.tcl: random data of the comparison bench"]
    lappend lines "* $count bits from seed $seed after the start-up bits $startup: [join [lrange $bits [llength $startup] end] {}]"
    lappend lines "vbit bit 0 pwl("
    lappend lines {*}[pwl $bits]
    lappend lines "+ )"
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set path [file join [file dirname [file normalize [info script]]] compare_data.sp]
    set channel [open $path w]
    puts $channel [compare_data::deck]
    close $channel
    puts "wrote $path"
}
