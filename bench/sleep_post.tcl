#!/usr/bin/env tclsh

namespace eval sleep [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $sleep::root bench measure.tcl]
source [file join $sleep::root bench cascade_cells.tcl]

namespace eval sleep {
    variable cells [cascade_cells::sleep_cells]
    variable supplies {sleep {vpwr vhdr pc pcb} standby {vpwr vcc pc pcb}}
}

# figures keep six digits, so that one just past a limit never prints as the limit
proc sleep::pw {watts {digits 6}} {
    return [format %.${digits}g [expr {$watts * 1e12 + 0.0}]]
}

# figures of one cell in W: leakage, standby, vpwr and nwell
proc sleep::cell_figures {values cell} {
    variable supplies
    set sleep [measure::leakage $values sleep_$cell [dict get $supplies sleep]]
    set standby [measure::leakage $values standby_$cell [dict get $supplies standby]]

    set name sleep_${cell}_nwell_i
    if {![dict exists $values $name]} {
        error "n-well diode of $cell: $name missing"
    }
    if {![measure::is_number [dict get $values $name]]} {
        error "n-well diode of $cell: $name is not a number ([dict get $values $name])"
    }
    set vpwr [dict get $sleep parts vpwr]
    set nwell [expr {-[dict get $values sleep_${cell}_vpwr_v] * [dict get $values $name]}]

    # every cell has its n-well on VPWR, so VPWR must deliver power
    if {$vpwr <= 0} {
        error "VPWR of $cell delivers [pw $vpwr] pW in sleep, which no junction can draw"
    }
    return [dict create leakage [dict get $sleep total] standby [dict get $standby total] \
        vpwr $vpwr nwell $nwell]
}

proc sleep::reduce {values} {
    variable cells
    set figures [dict create]
    foreach cell $cells {
        dict set figures $cell [cell_figures $values $cell]
    }
    return $figures
}

# the cell with the greatest leakage; the first listed wins a tie
proc sleep::greatest {figures} {
    set worst ""
    dict for {cell figure} $figures {
        if {$worst eq "" || [dict get $figure leakage] > [dict get $figures $worst leakage]} {
            set worst $cell
        }
    }
    return $worst
}

proc sleep::report {figures} {
    set lines [list]
    dict for {cell figure} $figures {
        lappend lines "$cell: leakage [pw [dict get $figure leakage] 4] pW, standby\
            [pw [dict get $figure standby] 4] pW, VPWR [pw [dict get $figure vpwr] 4] pW,\
            n-well [pw [dict get $figure nwell] 4] pW"
        foreach key {leakage standby vpwr nwell} {
            lappend lines "${key}_pw = [pw [dict get $figure $key]]"
        }
    }
    set worst [greatest $figures]
    lappend lines "greatest leakage: $worst, [pw [dict get $figures $worst leakage]] pW"
    return $lines
}

proc sleep::main {argv} {
    global env
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        error "usage: tclsh bench/sleep_post.tcl ?PRINTED_OUTPUT? (default \$SIGNOFF_DIR/run.log)"
    }
    set figures [reduce [measure::read_printed $path]]
    puts [join [report $figures] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sleep::main $argv} message]} {
        puts stderr "sleep_post.tcl: $message"
        exit 1
    }
}
