#!/usr/bin/env tclsh

namespace eval compare_plain {
    variable library sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable prefix sky130_fd_sc_hd__
    variable cells {buf_2 and2_1 xor2_1 dlxtp_1 clkbuf_1}
}

proc compare_plain::read_library {path} {
    if {![file readable $path]} {
        error "$path: no kit netlist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the lines of one subcircuit, from .subckt to .ends
proc compare_plain::subcircuit {text name} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "no subcircuit $name in the kit netlist"
    }
    if {[lsearch -start $start+1 -regexp $lines "^\\.subckt\\s+$name\\s"] >= 0} {
        error "subcircuit $name is defined twice in the kit netlist"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends\M}]
    if {$end < 0} {
        error "subcircuit $name is not closed"
    }
    set body [lrange $lines $start $end]
    if {[lsearch -regexp [lrange $body 1 end-1] {^\.subckt\M}] >= 0} {
        error "subcircuit $name holds another .subckt"
    }
    return $body
}

# signoff puts its extracted netlist in place of every subcircuit named as a
# kit cell, so the kit's own netlist runs under the name plain_CELL
proc compare_plain::deck {pdk_root} {
    variable library
    variable prefix
    variable cells
    set text [read_library [file join $pdk_root $library]]
    set lines [list "* written by bench/compare_plain.tcl from \$PDK_ROOT/$library"]
    lappend lines "* the kit's own netlists of [join $cells {, }], renamed from $prefix* to plain_*"
    foreach cell $cells {
        set body [subcircuit $text $prefix$cell]
        lappend lines "" [regsub "^\\.subckt\\s+$prefix$cell\\M" [lindex $body 0] ".subckt plain_$cell"]
        lappend lines {*}[lrange $body 1 end-1] ".ends plain_$cell"
    }
    return [join $lines \n]
}

# the copy is made at build time, since no kit file is kept in the repository
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "PDK_ROOT is not set"
        exit 2
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh bench/compare_plain.tcl OUTPUT.sp"
        exit 2
    }
    if {[catch {compare_plain::deck $env(PDK_ROOT)} text]} {
        puts stderr "compare_plain.tcl: $text"
        exit 1
    }
    set path [lindex $argv 0]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    puts "wrote $path"
}
