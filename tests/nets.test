package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests nets]
source [file join $root block nets.tcl]
source [file join $root block tracks.tcl]
file delete -force $work
file mkdir $work

proc read_case {name} {
    global cases
    nets::read_text [file join $cases $name]
}

proc check_case {netlist rows} {
    lassign [nets::check [read_case $netlist] [read_case $rows]] problems summary
    return $problems
}

# exit status and printed lines of one of the block scripts
proc run_script {script args} {
    global root
    set status [catch {exec tclsh [file join $root block $script] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output "\n"] "child process exited abnormally"]
    list $status [join $lines "\n"]
}

proc run_nets {args} {
    run_script nets.tcl {*}$args
}

# a variant of the tracks case with some of its text replaced
proc tracks_of {replacements} {
    lassign [tracks::report [string map $replacements [read_case nets_tracks.def]]] problems lines
    list $problems $lines
}

test nets-1.1 {PC, PC_B and VCC on one net over both rows pass} -body {
    lassign [nets::check [read_case nets_whole.spice] [read_case nets_two_rows.rows]] problems summary
    list $problems $summary
} -result {{} {{PC: 4 cells in 2 rows on one net} {PC_B: 4 cells in 2 rows on one net} {VCC: 4 cells in 2 rows on one net}}}

test nets-1.2 {the script exits 0 on a whole net} -body {
    lassign [run_nets [file join $cases nets_whole.spice] [file join $cases nets_two_rows.rows]] status output
    list $status [lindex [split $output "\n"] end]
} -result {0 {nets.tcl: VCC: 4 cells in 2 rows on one net}}

test nets-2.1 {a net in two pieces, each carrying the label, fails} -body {
    check_case nets_split.spice nets_two_rows.rows
} -result {{PC is split: PC, PC_uq0 carry its label} {PC: Xu3 (row 1) has its PC pin on PC_uq0} {PC: Xu4 (row 1) has its PC pin on PC_uq0} {PC: no cell of row 1 in the netlist has its PC pin on PC}}

test nets-2.2 {a net missing from one row fails, and the script exits 1} -body {
    list [check_case nets_missing_row.spice nets_two_rows.rows] \
        [lindex [run_nets [file join $cases nets_missing_row.spice] [file join $cases nets_two_rows.rows]] 0]
} -result {{{VCC is split: VCC, u3/VCC carry its label} {VCC: Xu3 (row 1) has its VCC pin on u3/VCC} {VCC: Xu4 (row 1) has its VCC pin on u3/VCC} {VCC: no cell of row 1 in the netlist has its VCC pin on VCC}} 1}

test nets-2.3 {a block with no VCC node at all fails} -body {
    lsearch -all -inline [check_case nets_no_net.spice nets_two_rows.rows] {VCC: no node*}
} -result {{VCC: no node named VCC in top}}

test nets-2.4 {a row whose cells hold no device cannot be judged, and fails} -body {
    check_case nets_whole.spice nets_three_rows.rows
} -result {{PC: no cell of row 2 in the netlist has its PC pin on PC} {PC_B: no cell of row 2 in the netlist has its PC_B pin on PC_B} {VCC: no cell of row 2 in the netlist has its VCC pin on VCC}}

test nets-2.5 {a netlist and a rows file that differ in their cells fail} -body {
    check_case nets_whole.spice nets_extra.rows
} -result {{Xu4 (cell) is in no row of the rows file} {u5 (cell, row 1) is missing from the netlist}}

test nets-3.1 {a missing netlist or rows file fails} -body {
    list [run_nets [file join $cases nets_none.spice] [file join $cases nets_two_rows.rows]] \
        [run_nets [file join $cases nets_whole.spice] [file join $cases nets_none.rows]]
} -match glob -result {{1 {nets.tcl: missing file *nets_none.spice}} {1 {nets.tcl: missing file *nets_none.rows}}}

test nets-3.2 {a netlist cut short fails} -body {
    run_nets [file join $cases nets_garbled.spice] [file join $cases nets_two_rows.rows]
} -result {1 {nets.tcl: subcircuit top has no .ends}}

test nets-3.3 {a call with too few nodes for its cell fails} -body {
    run_nets [file join $cases nets_short_call.spice] [file join $cases nets_two_rows.rows]
} -result {1 {nets.tcl: line 9: Xu2 has 8 nodes, cell has 9 ports}}

test nets-3.4 {a garbled rows file fails} -body {
    run_nets [file join $cases nets_whole.spice] [file join $cases nets_garbled.rows]
} -result {1 {nets.tcl: rows line 3 is not "instance row orientation master": u2 R0 cell}}

test nets-3.5 {a netlist with no subcircuit fails} -body {
    set path [file join $work empty.spice]
    set channel [open $path w]
    puts $channel "* nothing here"
    close $channel
    run_nets $path [file join $cases nets_two_rows.rows]
} -result {1 {nets.tcl: no .subckt}}

test tracks-1.1 {met4 tracks are counted once each, and a met2 wire just clear of PC_B passes} -body {
    tracks_of {}
} -result {{} {{met4: signal wires on 2 of 12 tracks (7.42 um), power straps on 1} {met2: 4 signal segments, 1 of them beside the rows, the longest vertical one over the rows 2.11 um, 0 over a PC, PC_B or VCC track}}}

test tracks-1.2 {the longest met2 wire is found in either order} -body {
    lindex [tracks_of {"( 1610 1400 ) ( * 2380 )" "( 1610 1400 ) ( * 3510 )" "( 2530 1400 ) ( * 3510 )" "( 2530 1400 ) ( * 2380 )"}] 1 1
} -result {met2: 4 signal segments, 1 of them beside the rows, the longest vertical one over the rows 2.11 um, 0 over a PC, PC_B or VCC track}

test tracks-2.1 {a met2 wire that touches the PC_B track of an R0 row fails} -body {
    lindex [tracks_of {"( * 3510 )" "( * 3520 )"}] 0
} -result {{met2 of b from (2.530 1.400) to (2.530 3.520) touches the PC_B track of ROW_0}}

test tracks-2.2 {a met2 wire that touches the PC track of an MX row fails} -body {
    lindex [tracks_of {"( * 6170 )" "( * 6240 )"}] 0
} -result {{met2 of c from (4.370 5.600) to (4.370 6.240) touches the PC track of ROW_1}}

test tracks-2.3 {the script exits 1 on a wire over a track} -body {
    set path [file join $work over.def]
    set channel [open $path w]
    puts -nonewline $channel [string map {"( * 3510 )" "( * 3520 )"} [read_case nets_tracks.def]]
    close $channel
    lassign [run_script tracks.tcl $path] status output
    list $status [lindex [split $output "\n"] end]
} -result {1 {tracks.tcl: met2 of b from (2.530 1.400) to (2.530 3.520) touches the PC_B track of ROW_0}}

test tracks-3.1 {a missing DEF fails} -body {
    run_script tracks.tcl [file join $cases nets_none.def]
} -match glob -result {1 {tracks.tcl: missing file *nets_none.def}}

test tracks-3.2 {a garbled point fails} -body {
    tracks_of {"( 4370 5600 )" "( 4370 zz )"}
} -returnCodes error -result {a point of met2 is "4370 zz"}

test tracks-3.3 {a DEF with no rows fails} -body {
    tracks_of {"ROW ROW_0" "# ROW_0" "ROW ROW_1" "# ROW_1"}
} -returnCodes error -result {the DEF has no horizontal ROW}

# the routed block, built here when it is missing or stale
test nets-4.1 {PC, PC_B and VCC of the routed test block are each one net over every row} -body {
    set makefiles {}
    set channel [open [file join $root Makefile] r]
    set makefile [read $channel]
    close $channel
    if {![regexp -line {^\s*-?include\s+.*block/flow\.mk\s*$} $makefile]} {
        set makefiles [list -f Makefile -f block/flow.mk]
    }
    exec make --no-print-directory -C $root {*}$makefiles build/block/extract/sbl_chain.spice 2>@1
    set block [file join $root build block]
    set rows [nets::read_text [file join $block sbl_chain.rows]]
    lassign [nets::check [nets::read_text [file join $block extract sbl_chain.spice]] $rows] problems summary
    set row_count [llength [lsort -unique [lmap {name body} [nets::parse_rows $rows] {dict get $body row}]]]
    list $problems [regexp -all "cells in $row_count rows on one net" $summary] [expr {$row_count > 1}]
} -result {{} 3 1}

cleanupTests
