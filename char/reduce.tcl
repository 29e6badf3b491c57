# a deck's figures in Liberty units: ns, fF, fJ and pW

namespace eval char::reduce {}

proc char::reduce::greatest {values what} {
    if {[llength $values] == 0} {
        error "no figures for $what"
    }
    return [tcl::mathfunc::max {*}$values]
}

# charge over swing, the greatest over the cases and edges that move the pin
proc char::reduce::capacitance {cell figures} {
    set found [dict create]
    foreach pin [dict get $cell inputs] {
        set values [list]
        dict for {figure value} $figures {
            if {[regexp "^cap_${pin}_(rise|fall)_c\\d+\$" $figure]} {
                lappend values [expr {$value * 1e15}]
            }
        }
        dict set found $pin [greatest $values "the capacitance of $pin"]
    }
    return $found
}

proc char::reduce::when {cell state} {
    set terms [list]
    dict for {pin level} $state {
        if {$pin eq [dict get $cell through]} {
            continue
        }
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms " & "]
}

proc char::reduce::leakage {cell figures} {
    set states [list]
    set index 0
    foreach state [dict get $cell leakage] {
        set figure leakage_s$index
        if {![dict exists $figures $figure]} {
            error "no figure $figure"
        }
        lappend states [dict create when [when $cell $state] value [expr {[dict get $figures $figure] * 1e12}]]
        incr index
    }
    return $states
}

# for each output and edge, delay, transition and energy over the grid; each
# entry is the greatest over the arc cases that measure that output
proc char::reduce::tables {cell slews loads figures} {
    set found [dict create]
    foreach pin [dict get $cell outputs] {
        set cases [list]
        set index 0
        foreach arc [dict get $cell arcs] {
            if {$pin in [dict get $arc outputs]} {
                lappend cases $index [llength [dict get $arc outputs]]
            }
            incr index
        }
        if {[llength $cases] == 0} {
            continue
        }
        foreach edge {rise fall} {
            foreach quantity {delay slew energy} {
                set rows [list]
                for {set slew 0} {$slew < [llength $slews]} {incr slew} {
                    set row [list]
                    for {set load 0} {$load < [llength $loads]} {incr load} {
                        set values [list]
                        foreach {case shared} $cases {
                            set tag c${case}_t${slew}_l$load
                            if {$quantity eq "energy"} {
                                set figure energy_${edge}_$tag
                                set scale [expr {1e15 / $shared}]
                            } else {
                                set figure ${quantity}_${pin}_${edge}_$tag
                                set scale 1e9
                            }
                            if {![dict exists $figures $figure]} {
                                error "no figure $figure"
                            }
                            lappend values [expr {[dict get $figures $figure] * $scale}]
                        }
                        lappend row [greatest $values "$quantity of $pin $edge at $slew $load"]
                    }
                    lappend rows $row
                }
                dict set found $pin ${quantity}_$edge $rows
            }
        }
    }
    return $found
}
