#!/usr/bin/env tclsh
# tclsh block/chain.tcl ?-gates N? ?-lef DIR? OUTPUT.v

namespace eval chain {
    variable gates 40
    variable lef_dir lef
    variable top sbl_chain
}

# row cells of the library: every macro in the LEF folder
proc chain::row_cells {folder} {
    set files [lsort [glob -nocomplain -directory $folder *.lef]]
    if {$files eq ""} {
        error "no LEF in $folder"
    }
    set cells {}
    foreach path $files {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach {- name} [regexp -all -inline -line {^MACRO (\S+)$} $text] {
            lappend cells $name
        }
    }
    if {$cells eq ""} {
        error "no MACRO in the LEF files of $folder"
    }
    lsort -unique $cells
}

# how each logic function joins the chain: every input pair takes the
# previous stage's rails (prev) or a block input pair of its own (port)
namespace eval chain {
    variable wiring {
        sbl_and2_x1 {A prev B prev}
        sbl_xor2_x1 {A prev B port}
        sbl_cmp4_x1 {A0 port A1 port A2 port A3 port B0 port B1 port B2 port B3 prev}
    }
}

# buffers alternate between the PC cell and its PC_B twin, so the chain
# advances one gate a half cycle; each other logic function of the library
# takes two neighbouring stages, its base cell on PC and its twin on PC_B
proc chain::netlist {gates cells} {
    variable top
    variable wiring
    if {![string is integer -strict $gates] || $gates < 2 || $gates % 2} {
        error "the chain needs an even number of gates, 2 or more, not $gates"
    }
    foreach cell {sbl_buf_x2 sbl_buf_x2_pcb} {
        if {$cell ni $cells} {
            error "$cell is not a row cell of the library"
        }
    }

    # logic functions of the library, spread evenly over the chain
    set functions [list]
    dict for {function pins} $wiring {
        set present [expr {$function in $cells}]
        if {$present != ("${function}_pcb" in $cells)} {
            error "$function and ${function}_pcb must both be row cells, or neither"
        }
        if {$present} {
            lappend functions $function
        }
    }
    set pairs [expr {$gates / 2}]
    if {[llength $functions] >= $pairs} {
        error "$gates gates leave no buffer pair beside [llength $functions] logic functions"
    }
    set placed [dict create]
    set index 0
    foreach function $functions {
        incr index
        dict set placed [expr {2 * (($index * $pairs) / ([llength $functions] + 1))}] $function
    }

    set stages [list]
    set inputs [list in in_n]
    for {set index 0} {$index < $gates} {incr index} {
        set pair [expr {$index - $index % 2}]
        set function [expr {[dict exists $placed $pair] ? [dict get $placed $pair] : "sbl_buf_x2"}]
        set cell [expr {$index % 2 ? "${function}_pcb" : $function}]
        set from [expr {$index == 0 ? [list in in_n] : [list "rail\[$index\]" "rail_n\[$index\]"]}]
        set next [expr {$index + 1}]
        set to [expr {$next == $gates ? [list out out_n] : [list "rail\[$next\]" "rail_n\[$next\]"]}]

        set connections [list]
        set pins [expr {$function eq "sbl_buf_x2" ? {A prev} : [dict get $wiring $function]}]
        foreach {pin source} $pins {
            if {$source eq "prev"} {
                lassign $from rail rail_n
            } else {
                set rail [string tolower $pin]_stage$index
                set rail_n ${rail}_n
                lappend inputs $rail $rail_n
            }
            lappend connections ".$pin\($rail\)" ".${pin}_N\($rail_n\)"
        }
        lappend connections ".Y\([lindex $to 0]\)" ".Y_N\([lindex $to 1]\)"
        lappend stages [format "    %s stage%d (%s);" $cell $index [join $connections ", "]]
    }

    set lines {}
    lappend lines "// written by block/chain.tcl: $gates gates on alternating phases"
    lappend lines "module $top ([join [concat $inputs {out out_n}] {, }]);"
    lappend lines "    input [join $inputs {, }];"
    lappend lines "    output out, out_n;"
    lappend lines ""
    lappend lines "    wire \[[expr {$gates - 1}]:1\] rail, rail_n;"
    lappend lines ""
    lappend lines {*}$stages

    # every other row cell once, so that the routed block holds each of them
    set chained [concat sbl_buf_x2 sbl_buf_x2_pcb $functions [lmap function $functions {string cat $function _pcb}]]
    set others [lmap cell $cells {expr {$cell in $chained ? [continue] : $cell}}]
    if {$others ne ""} {
        lappend lines ""
    }
    foreach cell $others {
        lappend lines "    $cell ${cell}_0 ();"
    }
    lappend lines "endmodule"
    join $lines "\n"
}

# row cells that no instance of the netlist uses
proc chain::missing {text cells} {
    set used {}
    foreach {- cell} [regexp -all -inline -line {^\s*(\w+)\s+\w+\s*\(} $text] {
        lappend used $cell
    }
    lmap cell $cells {expr {$cell in $used ? [continue] : $cell}}
}

proc chain::main {arguments} {
    variable gates
    variable lef_dir
    set output ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -gates {set arguments [lassign $arguments gates]}
            -lef {set arguments [lassign $arguments lef_dir]}
            default {
                if {$output ne "" || [string match -* $word]} {
                    error "usage: tclsh block/chain.tcl ?-gates N? ?-lef DIR? OUTPUT.v"
                }
                set output $word
            }
        }
    }
    if {$output eq ""} {
        error "usage: tclsh block/chain.tcl ?-gates N? ?-lef DIR? OUTPUT.v"
    }
    set cells [row_cells $lef_dir]
    set text [netlist $gates $cells]
    if {[set unused [missing $text $cells]] ne ""} {
        error "the netlist leaves out the row cells [join $unused {, }]"
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "chain.tcl"} {
    if {[catch {chain::main $argv} message]} {
        puts stderr "chain.tcl: $message"
        exit 1
    }
}
