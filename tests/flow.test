package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests flow]

# a copy of what the flow reads, so that one input at a time can go missing
proc tree {name} {
    global root work
    set top [file join $work $name]
    file delete -force $top
    foreach folder {tech block lef build/mag build/block} {
        file mkdir [file join $top $folder]
    }
    foreach path [list tech/template.tcl tech/sbl16t.lef block/flow.tcl] {
        file copy [file join $root $path] [file join $top $path]
    }
    foreach path [glob -directory [file join $root lef] *.lef] {
        file copy $path [file join $top lef]
    }
    foreach cell [lmap path [glob -directory [file join $root lef] *.lef] {file rootname [file tail $path]}] {
        set layout [file join $root build mag $cell.mag]
        if {![file isfile $layout]} {
            error "no layout $layout: run make views first"
        }
        file copy $layout [file join $top build mag]
    }
    exec tclsh [file join $root block chain.tcl] -gates 6 -lef [file join $top lef] [file join $top build block sbl_chain.v]
    return $top
}

proc flow_in {top} {
    set here [pwd]
    cd $top
    set status [catch {exec openroad -exit -no_init block/flow.tcl </dev/null 2>@1} output]
    cd $here
    list $status [lsearch -all -inline [split $output "\n"] "flow.tcl:*"]
}

test flow-1.1 {a missing netlist stops the flow and names the file} -body {
    set top [tree netlist]
    file delete [file join $top build block sbl_chain.v]
    flow_in $top
} -result {1 {{flow.tcl: missing file build/block/sbl_chain.v}}}

test flow-1.2 {a missing cell LEF stops the flow and names the cell} -body {
    set top [tree lef]
    file delete [file join $top lef sbl_buf_x2_pcb.lef]
    flow_in $top
} -result {1 {{flow.tcl: missing file lef/sbl_buf_x2_pcb.lef for cell sbl_buf_x2_pcb}}}

test flow-1.3 {a missing cell layout stops the flow and names it} -body {
    set top [tree layout]
    file delete [file join $top build mag sbl_tap.mag]
    flow_in $top
} -result {1 {{flow.tcl: missing file build/mag/sbl_tap.mag (layout of sbl_tap)}}}

test flow-1.4 {a netlist with no cell instance stops the flow} -body {
    set top [tree garbled]
    set channel [open [file join $top build block sbl_chain.v] w]
    puts $channel "module sbl_chain (in);\n    input in;\nendmodule"
    close $channel
    flow_in $top
} -result {1 {{flow.tcl: no cell instance in build/block/sbl_chain.v}}}

cleanupTests
