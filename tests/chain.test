package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block chain.tcl]
set work [file join $root build tests chain]
file delete -force $work
file mkdir $work

proc lef_folder {name macros} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    foreach macro $macros {
        set channel [open [file join $folder $macro.lef] w]
        puts $channel "MACRO $macro\n  CLASS CORE ;\nEND $macro"
        close $channel
    }
    return $folder
}

proc generate {args} {
    global root
    set status [catch {exec tclsh [file join $root block chain.tcl] {*}$args 2>@1} output]
    list $status [lindex [split $output "\n"] 0]
}

test chain-1.2 {buffers alternate between the PC cell and its twin, from in to out} -body {
    set text [chain::netlist 4 {sbl_buf_x2 sbl_buf_x2_pcb}]
    lmap {- cell input output} [regexp -all -inline -line {^    (\w+) stage\d \(\.A\(([^)]*)\).*\.Y_N\(([^)]*)\)\);$} $text] {
        list $cell $input $output
    }
} -result {{sbl_buf_x2 in {rail_n[1]}} {sbl_buf_x2_pcb {rail[1]} {rail_n[2]}} {sbl_buf_x2 {rail[2]} {rail_n[3]}} {sbl_buf_x2_pcb {rail[3]} out_n}}

test chain-1.3 {a new row cell in the LEF folder joins the netlist} -body {
    set folder [lef_folder extra {sbl_buf_x2 sbl_buf_x2_pcb sbl_tap sbl_new_x1}]
    set text [chain::netlist 2 [chain::row_cells $folder]]
    list [chain::missing $text [chain::row_cells $folder]] [regexp -line {^    sbl_new_x1 sbl_new_x1_0 \(\);$} $text]
} -result {{} 1}

test chain-1.4 {each logic function joins the chain on both phases, its inputs wired as listed} -body {
    set cells {sbl_buf_x2 sbl_buf_x2_pcb sbl_and2_x1 sbl_and2_x1_pcb sbl_xor2_x1 sbl_xor2_x1_pcb sbl_tap}
    set text [chain::netlist 8 $cells]
    list [chain::missing $text $cells] \
        [regexp -all -inline -line {^    sbl_(?:and2|xor2)\S* stage\d \(.*\)} $text] \
        [regexp -inline -line {^module .*$} $text]
} -result {{} {{    sbl_and2_x1 stage2 (.A(rail[2]), .A_N(rail_n[2]), .B(rail[2]), .B_N(rail_n[2]), .Y(rail[3]), .Y_N(rail_n[3]))} {    sbl_and2_x1_pcb stage3 (.A(rail[3]), .A_N(rail_n[3]), .B(rail[3]), .B_N(rail_n[3]), .Y(rail[4]), .Y_N(rail_n[4]))} {    sbl_xor2_x1 stage4 (.A(rail[4]), .A_N(rail_n[4]), .B(b_stage4), .B_N(b_stage4_n), .Y(rail[5]), .Y_N(rail_n[5]))} {    sbl_xor2_x1_pcb stage5 (.A(rail[5]), .A_N(rail_n[5]), .B(b_stage5), .B_N(b_stage5_n), .Y(rail[6]), .Y_N(rail_n[6]))}} {{module sbl_chain (in, in_n, b_stage4, b_stage4_n, b_stage5, b_stage5_n, out, out_n);}}}

test chain-1.5 {the comparator takes the previous rails on B3 and block inputs elsewhere} -body {
    set text [chain::netlist 8 {sbl_buf_x2 sbl_buf_x2_pcb sbl_cmp4_x1 sbl_cmp4_x1_pcb}]
    regexp -inline -line {^    sbl_cmp4_x1 stage\d .*$} $text
} -result {{    sbl_cmp4_x1 stage4 (.A0(a0_stage4), .A0_N(a0_stage4_n), .A1(a1_stage4), .A1_N(a1_stage4_n), .A2(a2_stage4), .A2_N(a2_stage4_n), .A3(a3_stage4), .A3_N(a3_stage4_n), .B0(b0_stage4), .B0_N(b0_stage4_n), .B1(b1_stage4), .B1_N(b1_stage4_n), .B2(b2_stage4), .B2_N(b2_stage4_n), .B3(rail[4]), .B3_N(rail_n[4]), .Y(rail[5]), .Y_N(rail_n[5]));}}

test chain-2.8 {a logic function without its twin fails} -body {
    chain::netlist 8 {sbl_buf_x2 sbl_buf_x2_pcb sbl_and2_x1}
} -returnCodes error -result {sbl_and2_x1 and sbl_and2_x1_pcb must both be row cells, or neither}

test chain-2.9 {a chain too short to keep a buffer pair beside the logic functions fails} -body {
    chain::netlist 4 {sbl_buf_x2 sbl_buf_x2_pcb sbl_and2_x1 sbl_and2_x1_pcb sbl_xor2_x1 sbl_xor2_x1_pcb}
} -returnCodes error -result {4 gates leave no buffer pair beside 2 logic functions}

test chain-2.2 {an odd number of gates fails} -body {
    chain::netlist 3 {sbl_buf_x2 sbl_buf_x2_pcb}
} -returnCodes error -match glob -result "*even number of gates*"

test chain-2.3 {zero gates and a garbled count fail} -body {
    list [catch {chain::netlist 0 {sbl_buf_x2 sbl_buf_x2_pcb}}] [catch {chain::netlist 4x {sbl_buf_x2 sbl_buf_x2_pcb}}]
} -result {1 1}

test chain-2.4 {a library without the twin fails} -body {
    chain::netlist 2 {sbl_buf_x2 sbl_tap}
} -returnCodes error -result "sbl_buf_x2_pcb is not a row cell of the library"

test chain-2.5 {a missing LEF folder fails and writes nothing} -body {
    set output [file join $work none.v]
    lassign [generate -lef [file join $work absent] $output] status message
    list $status $message [file exists $output]
} -result [list 1 "chain.tcl: no LEF in [file join $work absent]" 0]

test chain-2.6 {LEF files with no MACRO fail} -body {
    set folder [file join $work garbled]
    file mkdir $folder
    set channel [open [file join $folder junk.lef] w]
    puts $channel "not a macro"
    close $channel
    lassign [generate -lef $folder [file join $work garbled.v]] status message
    list $status $message
} -result [list 1 "chain.tcl: no MACRO in the LEF files of [file join $work garbled]"]

test chain-2.7 {no output file fails} -body {
    generate -gates 4
} -result {1 {chain.tcl: usage: tclsh block/chain.tcl ?-gates N? ?-lef DIR? OUTPUT.v}}

cleanupTests
