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

# buffers alternate between the PC cell and its PC_B twin, so the chain
# advances one gate a half cycle
proc chain::netlist {gates cells} {
    variable top
    if {![string is integer -strict $gates] || $gates < 2 || $gates % 2} {
        error "the chain needs an even number of gates, 2 or more, not $gates"
    }
    foreach cell {sbl_buf_x2 sbl_buf_x2_pcb} {
        if {$cell ni $cells} {
            error "$cell is not a row cell of the library"
        }
    }

    set lines {}
    lappend lines "// written by block/chain.tcl: $gates buffers on alternating phases"
    lappend lines "module $top (in, in_n, out, out_n);"
    lappend lines "    input in, in_n;"
    lappend lines "    output out, out_n;"
    lappend lines ""
    lappend lines "    wire \[[expr {$gates - 1}]:1\] rail, rail_n;"
    lappend lines ""
    for {set index 0} {$index < $gates} {incr index} {
        set cell [expr {$index % 2 ? "sbl_buf_x2_pcb" : "sbl_buf_x2"}]
        set from [expr {$index == 0 ? [list in in_n] : [list "rail\[$index\]" "rail_n\[$index\]"]}]
        set next [expr {$index + 1}]
        set to [expr {$next == $gates ? [list out out_n] : [list "rail\[$next\]" "rail_n\[$next\]"]}]
        lappend lines [format "    %s stage%d (.A(%s), .A_N(%s), .Y(%s), .Y_N(%s));" \
            $cell $index {*}$from {*}$to]
    }

    # every other row cell once, so that the routed block holds each of them
    set others [lsearch -all -inline -not -regexp $cells {^sbl_buf_x2(_pcb)?$}]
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
