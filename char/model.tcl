# Liberty cell groups of the SBL gates

# Only the arc shape that both candidate models share is written so far: the
# phase's rising edge raises the output that the held data selects
# (rising_edge), and its falling edge returns it (clear, positive_unate). The
# settled model adds its latch or ff group, the output functions and its
# constraint arcs here, and their decks in decks.tcl.

namespace eval char::model {
    variable pg_pins {VPWR primary_power VGND primary_ground VCC primary_power}
}

proc char::model::storage {name cell} {
    return {}
}

proc char::model::functions {name cell} {
    return {}
}

proc char::model::cell {name cell area capacitance leakage tables} {
    variable pg_pins
    set clock [dict get $cell clock]
    set storage [storage $name $cell]
    set functions [functions $name $cell]

    set pins [list]
    foreach pin [dict get $cell inputs] {
        set entry [dict create name $pin direction input capacitance [dict get $capacitance $pin]]
        if {$pin eq $clock} {
            dict set entry clock 1
        }
        lappend pins $entry
    }
    foreach pin [dict get $cell outputs] {
        set entry [dict create name $pin direction output]
        if {[dict exists $functions $pin]} {
            dict set entry function [dict get $functions $pin]
        }
        if {![dict exists $tables $pin]} {
            error "$name: no arc measures $pin"
        }
        set measured [dict get $tables $pin]
        dict set entry timing [list \
            [dict create related $clock type rising_edge tables [dict create \
                cell_rise [dict get $measured delay_rise] \
                rise_transition [dict get $measured slew_rise]]] \
            [dict create related $clock type clear sense positive_unate tables [dict create \
                cell_fall [dict get $measured delay_fall] \
                fall_transition [dict get $measured slew_fall]]]]
        dict set entry power [list [dict create related $clock tables [dict create \
            rise_power [dict get $measured energy_rise] \
            fall_power [dict get $measured energy_fall]]]]
        lappend pins $entry
    }

    set supplies [dict create]
    foreach {pin type} $pg_pins {
        dict set supplies $pin $type
    }
    return [dict create name $name area $area pg_pins $supplies leakage $leakage \
        storage $storage pins $pins]
}
