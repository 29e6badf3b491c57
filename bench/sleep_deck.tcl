#!/usr/bin/env tclsh
# tclsh bench/sleep_deck.tcl ?-check?

namespace eval sleep_deck [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $sleep_deck::root bench cascade_deck.tcl]
source [file join $sleep_deck::root bench sleep_check.tcl]

namespace eval sleep_deck {
    variable header_fet "sky130_fd_pr__nfet_01v8\n+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905"
}

proc sleep_deck::script {} {
    return bench/sleep_deck.tcl
}

proc sleep_deck::number {value} {
    return [format %.6g $value]
}

# the cell's pins on the nodes of one bench: inputs on VGND, outputs open
proc sleep_deck::pins {bench cell} {
    set nodes [list]
    foreach port [cascade_cells::ports $cell] {
        switch -- $port {
            PC {lappend nodes ${bench}_${cell}_pc}
            PC_B {lappend nodes ${bench}_${cell}_pcb}
            VCC {lappend nodes ${bench}_${cell}_vcc}
            VGND {lappend nodes 0}
            VPWR {lappend nodes ${bench}_${cell}_vpwr}
            Y {lappend nodes ${bench}_${cell}_y}
            Y_N {lappend nodes ${bench}_${cell}_y_n}
            default {lappend nodes 0}
        }
    }
    return $nodes
}

proc sleep_deck::cell_lines {bench cell outline} {
    variable header_fet
    set prefix ${bench}_$cell
    set supply [expr {$bench eq "sleep" ? "vhdr" : "vcc"}]
    set lines [list "v${prefix}_vpwr ${prefix}_vpwr 0 {vdd}" "v${prefix}_$supply ${prefix}_$supply 0 {vcc}" \
        "v${prefix}_pc ${prefix}_pc 0 0" "v${prefix}_pcb ${prefix}_pcb 0 0"]
    if {$bench eq "sleep"} {
        lappend lines "x${prefix}_hdr ${prefix}_vhdr 0 ${prefix}_vcc 0 $header_fet"
    }
    lappend lines [cascade_deck::wrap "x$prefix [join [pins $bench $cell]] $cell"] \
        "d${prefix}_nwell 0 ${prefix}_vpwr sbl_nwell_psub area=[number [dict get $outline area]]\
            pj=[number [dict get $outline perimeter]]"
    return $lines
}

proc sleep_deck::deck {} {
    set cells [cascade_cells::sleep_cells]
    set outlines [dict create]
    foreach cell $cells {
        dict set outlines $cell [sleep_check::nwell_outline [sleep_check::layout_path $cell]]
    }

    set lines [list \
        "* sleep and standby leakage of every cell, PC and PC_B parked at 0 V" \
        "* written by [script] from bench/cascade_cells.tcl and the n-well of each cell's layout" \
        "" \
        "* The extraction draws no n-well to substrate junction and libs.tech/combined" \
        "* has no model for it, so each cell gets one here with the DC parameters of the" \
        "* kit's sky130_fd_pr__model__parasitic__diode_ps2nw (libs.tech/ngspice). Area" \
        "* and perimeter are those of the cell's own n-well as drawn, in um." \
        ".model sbl_nwell_psub d level=3 area=1e12 tlevc=1" \
        "+ js=4.21e-18 jsw=4.94e-18 n=1.0791 rs=900 ik=2.08e3" \
        "+ bv=16.848 ibv=0.00106 trs=0 eg=1.17 xti=5.2 tref=30" \
        "" \
        "* sleep: VCC pin fed from 0.5 V through the nfet header, gate and body on VGND;" \
        "* every input on VGND"]
    foreach cell $cells {
        lappend lines "" {*}[cell_lines sleep $cell [dict get $outlines $cell]]
    }
    lappend lines "" "* standby: VCC pin on the 0.5 V supply, no header"
    foreach cell $cells {
        lappend lines "" {*}[cell_lines standby $cell [dict get $outlines $cell]]
    }

    lappend lines "" ".control" "set num_threads=1" "" \
        "* ngspice's default gmin of 1e-12 S across every junction reads tens of" \
        "* picowatts that no device draws (doc/studies/logic_nfet.rst, gmin sweep)" \
        "option gmin=1e-15" "op" "" \
        "* a failed operating point leaves value undefined and prints an empty figure," \
        "* which sleep_post.tcl refuses" \
        [cascade_deck::wrap "foreach cell $cells"] \
        "  foreach supply vpwr vhdr pc pcb" \
        "    let value = v(sleep_{\$cell}_{\$supply})" \
        "    echo \"sleep_{\$cell}_{\$supply}_v = \$&value\"" \
        "    unlet value" \
        "    let value = vsleep_{\$cell}_{\$supply}#branch" \
        "    echo \"sleep_{\$cell}_{\$supply}_i = \$&value\"" \
        "    unlet value" \
        "  end" \
        "  let value = @dsleep_{\$cell}_nwell\[id\]" \
        "  echo \"sleep_{\$cell}_nwell_i = \$&value\"" \
        "  unlet value" \
        "  foreach supply vpwr vcc pc pcb" \
        "    let value = v(standby_{\$cell}_{\$supply})" \
        "    echo \"standby_{\$cell}_{\$supply}_v = \$&value\"" \
        "    unlet value" \
        "    let value = vstandby_{\$cell}_{\$supply}#branch" \
        "    echo \"standby_{\$cell}_{\$supply}_i = \$&value\"" \
        "    unlet value" \
        "  end" \
        "end" \
        "" \
        "* the output rails in sleep, at the drains of the boost pfets" \
        [cascade_deck::wrap "foreach cell [cascade_cells::cells]"] \
        "  foreach rail y y_n" \
        "    let value = v(sleep_{\$cell}_{\$rail})" \
        "    echo \"sleep_{\$cell}_{\$rail}_v = \$&value\"" \
        "    unlet value" \
        "  end" \
        "end" \
        ".endc" "" ".end"
    return "[join $lines \n]\n"
}

proc sleep_deck::files {} {
    return [dict create bench/sleep.sp [deck]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cascade_deck::main [sleep_deck::script] $argv [sleep_deck::files]} message]} {
        puts stderr "sleep_deck.tcl: $message"
        exit 1
    }
}
