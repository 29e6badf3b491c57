package require tcltest 2.5
namespace import ::tcltest::*

set cdl_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cdl_root tech cdl.tcl]

set cdl_cases [file join $cdl_root tests cases]
set cdl_count 0

set cdl_temp /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set cdl_temp [file normalize $env(TMPDIR)]
}

proc cdl_scratch {} {
    global cdl_count cdl_temp
    incr cdl_count
    set dir [file join $cdl_temp sbl_cdl_test_[pid]_$cdl_count]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# exit status and output of one export run
proc cdl_run {args} {
    global cdl_root
    set status 0
    if {[catch {exec tclsh [file join $cdl_root tech cdl.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc cdl_read {file} {
    return [cdl::read_text $file]
}

# every export here runs with an empty HOME
set cdl_saved_home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
set cdl_home [cdl_scratch]
set env(HOME) $cdl_home

# export of a small schematic

test cdl-1.1 {ports follow the symbol, not the schematic} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_inv] status output
    set text [cdl_read [file join $out cdl_inv.cdl]]
    list $status [lsearch -inline -regexp [split $text \n] {^\.subckt }]
} -cleanup {
    file delete -force $out
} -result {0 {.subckt cdl_inv A Y VPWR VGND}}

test cdl-1.2 {devices in LVS form} -setup {
    set out [cdl_scratch]
} -body {
    cdl_run -cells $cdl_cases $out cdl_inv
    lsearch -all -inline -regexp [split [cdl_read [file join $out cdl_inv.cdl]] \n] {^X}
} -cleanup {
    file delete -force $out
} -result {{XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 m=1} {XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1}}

test cdl-1.3 {first line names the script and the schematic} -setup {
    set out [cdl_scratch]
} -body {
    cdl_run -cells $cdl_cases $out cdl_inv
    lindex [split [cdl_read [file join $out cdl_inv.cdl]] \n] 0
} -cleanup {
    file delete -force $out
} -result {* written by tech/cdl.tcl from tests/cases/cdl_inv.sch with xschem}

test cdl-1.4 {no absolute path in the netlist} -setup {
    set out [cdl_scratch]
} -body {
    cdl_run -cells $cdl_cases $out cdl_inv
    set text [cdl_read [file join $out cdl_inv.cdl]]
    list [cdl::absolute_paths $text] [string first $cdl_root $text] \
        [string first $env(PDK_ROOT) $text] [string first $cdl_temp $text] [string first sch_path $text]
} -cleanup {
    file delete -force $out
} -result {{} -1 -1 -1 -1}

test cdl-1.5 {the same schematic gives the same bytes} -setup {
    set first [cdl_scratch]
    set second [cdl_scratch]
} -body {
    cdl_run -cells $cdl_cases $first cdl_inv
    cdl_run -cells $cdl_cases $second cdl_inv
    expr {[cdl_read [file join $first cdl_inv.cdl]] eq [cdl_read [file join $second cdl_inv.cdl]]}
} -cleanup {
    file delete -force $first $second
} -result 1

test cdl-1.6 {HOME is left empty} -setup {
    set out [cdl_scratch]
} -body {
    cdl_run -cells $cdl_cases $out cdl_inv
    set entries [concat [glob -nocomplain -directory $cdl_home *] [glob -nocomplain -directory $cdl_home -types hidden *]]
    lsearch -all -inline -not -regexp $entries {/\.\.?$}
} -cleanup {
    file delete -force $out
} -result {}

# inputs that must fail

test cdl-2.1 {missing symbol fails} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_missing] status output
    list $status [string match "*cdl_missing failed*absent_fet*" $output] [file exists [file join $out cdl_missing.cdl]]
} -cleanup {
    file delete -force $out
} -result {1 1 0}

test cdl-2.2 {truncated schematic fails} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_garbled] status output
    list $status [string match "*cdl_garbled failed*malformed*" $output] [file exists [file join $out cdl_garbled.cdl]]
} -cleanup {
    file delete -force $out
} -result {1 1 0}

test cdl-2.3 {file that is not a schematic fails} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_junk] status output
    list $status [string match "*cdl_junk failed*" $output] [file exists [file join $out cdl_junk.cdl]]
} -cleanup {
    file delete -force $out
} -result {1 1 0}

test cdl-2.4 {symbol pin missing from the schematic fails} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_extra_pin] status output
    list $status [string match "*cdl_extra_pin failed*EN*" $output] [file exists [file join $out cdl_extra_pin.cdl]]
} -cleanup {
    file delete -force $out
} -result {1 1 0}

test cdl-2.5 {schematic without a symbol fails} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_nosym] status output
    list $status [string match "*cdl_nosym failed*no symbol*" $output]
} -cleanup {
    file delete -force $out
} -result {1 1}

test cdl-2.6 {unknown cell fails} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_absent] status output
    list $status [string match "*cdl_absent failed*no schematic*" $output]
} -cleanup {
    file delete -force $out
} -result {1 1}

test cdl-2.7 {unset PDK_ROOT fails} -setup {
    set out [cdl_scratch]
    set kit $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_inv] status output
    list $status [string match "*cdl_inv failed*PDK_ROOT*" $output] [file exists [file join $out cdl_inv.cdl]]
} -cleanup {
    set env(PDK_ROOT) $kit
    file delete -force $out
} -result {1 1 0}

test cdl-2.8 {one failing cell fails the run, the others are written} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run -cells $cdl_cases $out cdl_missing cdl_inv] status output
    list $status [file exists [file join $out cdl_inv.cdl]] [file exists [file join $out cdl_missing.cdl]]
} -cleanup {
    file delete -force $out
} -result {1 1 0}

test cdl-2.9 {no arguments is a usage error} -body {
    lindex [cdl_run] 0
} -result 2

# netlist checks on their own

set cdl_pins {A Y VPWR VGND}
set cdl_body "*.PININFO A:I Y:O VGND:B VPWR:B\nXMN Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1\n.ends\n"

test cdl-3.1 {ports in the symbol's order pass} -body {
    cdl::netlist_problems ".subckt cell A Y VPWR VGND\n$cdl_body" cell $cdl_pins
} -result {}

test cdl-3.2 {two ports exchanged fail} -body {
    llength [cdl::netlist_problems ".subckt cell A Y VGND VPWR\n$cdl_body" cell $cdl_pins]
} -result 1

test cdl-3.3 {first two ports exchanged fail} -body {
    llength [cdl::netlist_problems ".subckt cell Y A VPWR VGND\n$cdl_body" cell $cdl_pins]
} -result 1

test cdl-3.4 {a port short of the symbol fails} -body {
    llength [cdl::netlist_problems ".subckt cell A Y VPWR\n$cdl_body" cell $cdl_pins]
} -result 1

test cdl-3.5 {no .subckt line for the cell fails} -body {
    cdl::netlist_problems ".subckt other A Y VPWR VGND\n$cdl_body" cell $cdl_pins
} -result {{no .subckt line for cell}}

test cdl-3.6 {continuation lines are joined} -body {
    cdl::netlist_problems ".subckt cell A Y\n+ VPWR VGND\n$cdl_body" cell $cdl_pins
} -result {}

test cdl-3.7 {subcircuit used but not defined fails} -body {
    cdl::netlist_problems ".subckt cell A Y VPWR VGND\n*.PININFO A:I Y:O VGND:B VPWR:B\nx1 A Y VPWR VGND base\n.ends\n" cell $cdl_pins
} -result {{subcircuit base is used but not defined in the netlist}}

test cdl-3.8 {missing-symbol comment fails} -body {
    llength [cdl::netlist_problems ".subckt cell A Y VPWR VGND\n*  MN -  absent_fet  IS MISSING !!!!\n$cdl_body" cell $cdl_pins]
} -result 1

test cdl-3.9 {schematic pins differ from the symbol} -body {
    llength [cdl::netlist_problems ".subckt cell A Y VPWR VGND\n*.PININFO A:I Y:O VPWR:B\n.ends\n" cell $cdl_pins]
} -result 1

test cdl-3.10 {unexpected xschem output is reported} -body {
    cdl::unexpected_log_lines "Using run time directory XSCHEM_SHAREDIR = x\nSourcing tech/xschemrc init file\n\nWarning: open net: #net1\n"
} -result {{Warning: open net: #net1}}

test cdl-3.11 {paths under the project become relative, others are dropped} -body {
    cdl::rewrite "** sch_path: $cdl_root/cells/a/a.sch\n.subckt a A\n** sch_path: /elsewhere/b.sch\n** sym_path: $env(PDK_ROOT)/sky130A/c.sym\n.ends\n" cells/a/a.sch
} -result "* written by tech/cdl.tcl from cells/a/a.sch with xschem\n.subckt a A\n** sym_path: \$PDK_ROOT/sky130A/c.sym\n.ends\n"

test cdl-3.12 {an absolute path is found} -body {
    cdl::absolute_paths "* from /elsewhere/b.sch\nXMN Y A VGND VGND sky130_fd_pr__nfet_01v8\n* cells/a/a.sch\n"
} -result {/elsewhere/b.sch}

test cdl-3.13 {netlist without xschem's first line fails} -body {
    cdl::rewrite ".subckt a A\n.ends\n" cells/a/a.sch
} -returnCodes error -result {netlist does not start with xschem's sch_path line}

test cdl-3.14 {symbol without pins fails} -setup {
    set dir [cdl_scratch]
    cdl::write_text [file join $dir empty.sym] "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit}\nV {}\nS {}\nE {}\nL 4 0 0 10 0 {}\n"
} -body {
    cdl::symbol_pins [file join $dir empty.sym]
} -cleanup {
    file delete -force $dir
} -returnCodes error -result {no pins in empty.sym}

# the phase twin

test cdl-4.1 {twin netlist holds the base cell with PC and PC_B exchanged} -setup {
    set out [cdl_scratch]
} -body {
    lassign [cdl_run $out sbl_buf_x2_pcb] status output
    set lines [split [cdl_read [file join $out sbl_buf_x2_pcb.cdl]] \n]
    list $status [lsearch -all -inline -regexp $lines {^\.subckt}] [lsearch -inline -regexp $lines {^x}]
} -cleanup {
    file delete -force $out
} -result {0 {{.subckt sbl_buf_x2_pcb A A_N Y Y_N PC PC_B VCC VGND VPWR} {.subckt sbl_buf_x2 A A_N Y Y_N PC PC_B VCC VGND VPWR}} {x1 A A_N Y Y_N PC_B PC VCC VGND VPWR sbl_buf_x2}}

test cdl-4.2 {twin depends on the base schematic and symbol} -setup {
    set out [cdl_scratch]
} -body {
    cdl_run -deps [file join $out twin.d] $out sbl_buf_x2_pcb
    set rule [lindex [split [cdl_read [file join $out twin.d]] \n] 0]
    list [expr {"cells/sbl_buf_x2/sbl_buf_x2.sch" in $rule}] [expr {"cells/sbl_buf_x2/sbl_buf_x2.sym" in $rule}] \
        [expr {"\$(PDK_ROOT)/sky130A/libs.tech/xschem/sky130_fd_pr/pfet_01v8_hvt.sym" in $rule}]
} -cleanup {
    file delete -force $out
} -result {1 1 1}

file delete -force $cdl_home
if {$cdl_saved_home ne ""} {
    set env(HOME) $cdl_saved_home
} else {
    unset env(HOME)
}
cleanupTests
