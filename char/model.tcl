# Liberty cell groups of the SBL gates: an ff that captures on the rising
# edge of the cell's phase and is cleared, with both state variables low,
# while the phase is low (doc/liberty_model.rst)

namespace eval char::model {
    variable pg_pins {VPWR primary_power VCC primary_power VGND primary_ground}
}

proc char::model::storage {cell} {
    set clock [dict get $cell clock]
    return [dict create kind ff names {IQ IQN} attributes [dict create \
        clocked_on $clock next_state [dict get $cell next_state] clear !$clock preset !$clock \
        clear_preset_var1 L clear_preset_var2 L]]
}

proc char::model::scalar {value} {
    return [list [list $value]]
}

# setup_rising and hold_falling of a data rail: rise_constraint for the rail
# leaving the spacer, fall_constraint for the other rail leaving it
proc char::model::constraints {name cell pin constraints} {
    set clock [dict get $cell clock]
    set other [::char::decks::other_rail $cell $pin]
    set timing [list]
    foreach kind {setup hold} type {setup_rising hold_falling} {
        foreach rail [list $pin $other] {
            if {![dict exists $constraints $kind $rail]} {
                error "$name: no $kind of $rail"
            }
        }
        lappend timing [dict create related $clock type $type tables [dict create \
            rise_constraint [scalar [dict get $constraints $kind $pin]] \
            fall_constraint [scalar [dict get $constraints $kind $other]]]]
    }
    return $timing
}

proc char::model::cell {name cell area capacitance leakage tables constraints} {
    variable pg_pins
    set clock [dict get $cell clock]
    set rails [dict get $cell pairs]

    set pins [list]
    foreach pin [dict get $cell inputs] {
        if {![dict exists $capacitance $pin]} {
            error "$name: no capacitance of $pin"
        }
        set measured [dict get $capacitance $pin]
        set entry [dict create name $pin capacitance [dict get $measured capacitance] \
            rise_capacitance [dict get $measured rise] fall_capacitance [dict get $measured fall]]
        if {$pin in $rails} {
            dict set entry direction input
            dict set entry timing [constraints $name $cell $pin $constraints]
        } else {
            dict set entry direction inout
        }
        if {$pin eq $clock} {
            dict set entry clock 1
        }
        lappend pins $entry
    }
    foreach pin [dict get $cell outputs] {
        set entry [dict create name $pin direction output function [dict get $cell functions $pin]]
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
            rise_power [dict get $measured energy_rise] fall_power [dict get $measured energy_fall]]]]
        lappend pins $entry
    }

    if {[llength $leakage] == 0} {
        error "$name: no leakage state"
    }
    return [dict create name $name area $area pg_pins $pg_pins leakage $leakage \
        storage [storage $cell] pins $pins]
}
