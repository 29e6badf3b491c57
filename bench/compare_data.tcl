#!/usr/bin/env tclsh

namespace eval compare_data {
    # source name, node and seed of each stream: A of every cell, B of the
    # two-input cells
    variable streams {{vbit bit 1} {vbit_b bit_b 2}}
    variable startup {1 0}
    variable count 32
}

proc compare_data::bits {{seed 1}} {
    variable startup
    variable count
    expr {srand($seed)}
    set bits $startup
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [expr {rand() < 0.5 ? 0 : 1}]
    }
    return $bits
}

# one bit a cycle, each held between edges of 2 * data_edge around the cycle
# boundary; period and data_edge are parameters of the deck
proc compare_data::pwl {bits} {
    set points [list]
    set cycle 0
    foreach bit $bits {
        lappend points "{$cycle*period+data_edge}" $bit
        lappend points "{[expr {$cycle + 1}]*period-data_edge}" $bit
        incr cycle
    }
    set lines [list]
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 7}]] { }]"
    }
    return $lines
}

proc compare_data::deck {} {
    variable streams
    variable startup
    variable count
    set lines [list "* written by bench/compare_data.tcl: random data of the comparison bench"]
    foreach stream $streams {
        lassign $stream source node seed
        set bits [bits $seed]
        lappend lines "* $node, $count bits from seed $seed after the start-up bits $startup: [join [lrange $bits [llength $startup] end] {}]"
        lappend lines "$source $node 0 pwl("
        lappend lines {*}[pwl $bits]
        lappend lines "+ )"
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set path [file join [file dirname [file normalize [info script]]] compare_data.sp]
    set channel [open $path w]
    puts $channel [compare_data::deck]
    close $channel
    puts "wrote $path"
}
