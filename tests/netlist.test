package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench netlist.tcl]

proc parse_case {name} {
    netlist::parse_netlist [netlist::read_text [file join $::cases $name]]
}

test netlist-1.1 {the top cell and its calls are read from a hierarchical netlist} -body {
    set subckts [netlist::parse_netlist [join {
        ".subckt cell A Y VGND"
        "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        ".ends"
        ".subckt top in out VGND"
        "Xu1 in mid VGND cell"
        "Xu2 mid out"
        "+ VGND cell"
        ".ends"} \n]]
    set top [netlist::top $subckts]
    list $top [dict map {name body} [netlist::instances $subckts $top] {dict get $body pins}]
} -result {top {u1 {A in Y mid VGND VGND} u2 {A mid Y out VGND VGND}}}

test netlist-2.1 {a netlist cut short fails} -body {
    parse_case netlist_garbled.spice
} -returnCodes error -result {subcircuit top has no .ends}

test netlist-2.2 {a call with too few nodes for its cell fails} -body {
    set subckts [parse_case netlist_short_call.spice]
    netlist::instances $subckts [netlist::top $subckts]
} -returnCodes error -result {line 9: Xu2 has 8 nodes, cell has 9 ports}

test netlist-2.3 {a netlist with no subcircuit fails} -body {
    netlist::parse_netlist "* nothing here\n"
} -returnCodes error -result {no .subckt}

test netlist-2.4 {two cells that nothing calls leave no single top} -body {
    netlist::top [netlist::parse_netlist ".subckt one A\n.ends\n.subckt two A\n.ends\n"]
} -returnCodes error -result {2 subcircuits are called by no other (one, two), not one}

test netlist-2.5 {a missing file fails} -body {
    netlist::read_text [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {missing file *no_such_netlist.spice}

cleanupTests
