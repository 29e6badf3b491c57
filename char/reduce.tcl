# a deck's figures in Liberty units: ns, pF, pJ and pW

namespace eval char::reduce {}

proc char::reduce::greatest {values what} {
    if {[llength $values] == 0} {
        error "no figures for $what"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc char::reduce::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# for each output and edge, delay, transition and energy over the grid;
# each entry is the greatest over the vectors of that arc, so the delay and
# transition are those of the slower way
proc char::reduce::tables {cell slews loads figures} {
    set found [dict create]
    foreach arc [dict get $cell arcs] {
        set pin [dict get $arc output]
        set edge [dict get $arc edge]
        foreach quantity {delay slew energy} scale {1e9 1e9 1e12} {
            set rows [list]
            for {set slew 0} {$slew < [llength $slews]} {incr slew} {
                set row [list]
                for {set load 0} {$load < [llength $loads]} {incr load} {
                    set values [lmap number [dict get $arc vectors] {
                        expr {[figure $figures ${quantity}_${pin}_${edge}_v${number}_s${slew}_l$load] * $scale}
                    }]
                    set value [greatest $values "$quantity of $pin $edge at $slew $load"]
                    if {$quantity eq "delay" && $value <= 0} {
                        error "the slowest $edge delay of $pin at slew $slew and load $load is\
                            [format %.4g $value] ns, and a table delay must be positive"
                    }
                    lappend row $value
                }
                lappend rows $row
            }
            dict set found $pin ${quantity}_$edge $rows
        }
    }
    return $found
}

# step (ns) at load index: 4 delays and 5 transitions of the slowest arc at
# the first slew, and at least least_step
proc char::reduce::step {cell load figures} {
    set values [list $::char::decks::least_step]
    foreach arc [dict get $cell arcs] {
        set pin [dict get $arc output]
        set edge [dict get $arc edge]
        set delays [list]
        set slews [list]
        foreach number [dict get $arc vectors] {
            set tag ${pin}_${edge}_v${number}_s0_l$load
            lappend delays [expr {[figure $figures delay_$tag] * 1e9}]
            lappend slews [expr {[figure $figures slew_$tag] * 1e9}]
        }
        lappend values [expr {$::char::decks::step_delays * [greatest $delays "delay of $pin $edge"]
            + $::char::decks::step_transitions * [greatest $slews "transition of $pin $edge"]}]
    }
    return [greatest $values "the step at load $load"]
}

# rise and fall capacitance (pF) as measured at each pin's first move up and
# down, and capacitance as their geometric mean
proc char::reduce::capacitance {cell figures} {
    set found [dict create]
    foreach pin [dict get $cell inputs] {
        set rise [expr {[figure $figures cap_${pin}_rise] * 1e12}]
        set fall [expr {[figure $figures cap_${pin}_fall] * 1e12}]
        dict set found $pin [dict create capacitance [expr {sqrt($rise * $fall)}] rise $rise fall $fall]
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

# leakage (pW) of each state, named by the levels of the vector it was
# walked to
proc char::reduce::leakage {cell figures} {
    set states [list]
    foreach number [dict get $cell leakage] {
        lappend states [dict create when [when $cell [::char::cells::at $cell $number]] \
            value [expr {[figure $figures leakage_v$number] * 1e12}]]
    }
    return $states
}

# setup and hold verdicts

proc char::reduce::captures {high low vdd vcc} {
    set limits $::char::decks::constraint
    return [expr {$high >= [dict get $limits high] * $vdd && $low <= $vcc + [dict get $limits margin]}]
}

proc char::reduce::holds {peak vcc} {
    return [expr {$peak <= $vcc + [dict get $::char::decks::constraint margin]}]
}

# probes are {t passes}; returns the greatest t that fails and the next t,
# which passes, as does every t above it. The window must hold both.
proc char::reduce::bracket {probes what} {
    if {[llength $probes] < 2} {
        error "$what: fewer than two probes"
    }
    set sorted [lsort -real -index 0 $probes]
    if {![lindex $sorted end 1]} {
        error "$what: fails at every t up to [lindex $sorted end 0] ns"
    }
    if {[lindex $sorted 0 1]} {
        error "$what: passes at [lindex $sorted 0 0] ns, the start of its window"
    }
    set last 0
    for {set index 0} {$index < [llength $sorted]} {incr index} {
        if {![lindex $sorted $index 1]} {
            set last $index
        }
    }
    return [list [lindex $sorted $last 0] [lindex $sorted [expr {$last + 1}] 0]]
}

# setup and hold of each rail (ns), the greatest over its side states; found
# holds kind, rail and side to the least t that passes and the greatest
# that fails
proc char::reduce::constraints {cell found} {
    set kept [dict create]
    foreach kind {setup hold} {
        foreach rail [dict get $cell pairs] {
            set count [llength [::char::cells::sides_of $cell $rail]]
            set values [list]
            for {set side 0} {$side < $count} {incr side} {
                if {![dict exists $found $kind $rail $side]} {
                    error "no $kind of $rail under side state $side"
                }
                lappend values [lindex [dict get $found $kind $rail $side] 0]
            }
            dict set kept $kind $rail [greatest $values "$kind of $rail"]
        }
    }
    return $kept
}

# count points from low to high, both included
proc char::reduce::spread {low high count} {
    set points [list]
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$low + ($high - $low) * $index / ($count - 1.0)}]
    }
    return $points
}
