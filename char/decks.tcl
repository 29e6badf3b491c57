# ngspice decks of one cell at one corner, a deck for each group of pins

namespace eval char::decks {
    # thresholds as fractions of the swing, written into the Liberty header too
    variable thresholds {input 0.5 output 0.5 lower 0.2 upper 0.8}

    # phase transition (ns, 20 to 80%) and output load (fF); 0.4 ns is the
    # transition of the 500 MHz sinusoidal power-clock, and 35 fF the
    # block's largest select load
    variable slews {0.1 0.4 0.8}
    variable loads {2 10 35}

    # ns each edge is given to settle; at ss and 35 fF the rail that falls
    # back to VCC still moves by 0.4 mV in the last 0.5 ns of it
    variable hold 5.0
    variable drift_span 0.5

    # delays to the output threshold of the supply rails (supply) or of the
    # output's own levels before and after the edge (settled); slews always
    # use the output's own levels, because a rail that rests at VCC never
    # crosses 20% of the supply
    variable delay_levels supply

    variable gmin 1e-15

    variable supplies {VPWR vdd VGND 0 VCC vcc}
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16"
}

proc char::decks::model_line {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "$lib not found"
    }
    return ".lib \"$lib\" [dict get $corner process]"
}

# everything a deck needs; overrides replace the grid, hold or model line
proc char::decks::setup {corner name cell netlist ports args} {
    variable slews
    variable loads
    variable hold
    variable drift_span
    variable thresholds
    variable delay_levels
    set setup [dict create corner $corner name $name cell $cell netlist $netlist ports $ports \
        slews $slews loads $loads hold $hold drift_span $drift_span thresholds $thresholds \
        delay_levels $delay_levels]
    foreach {key value} $args {
        if {![dict exists $setup $key] && $key ne "models"} {
            error "unknown deck setting $key"
        }
        dict set setup $key $value
    }
    if {![dict exists $setup models]} {
        dict set setup models [model_line $corner]
    }
    foreach pin [concat [dict get $cell inputs] [dict get $cell outputs]] {
        if {$pin ni $ports} {
            error "$name: $pin is not a port of $netlist"
        }
    }
    return $setup
}

proc char::decks::node {port} {
    return [string tolower $port]
}

proc char::decks::vector {name} {
    return [string tolower $name]
}

proc char::decks::seconds {value} {
    return [format %.9g $value]
}

proc char::decks::vdd {setup} {
    return [dict get $setup corner vdd]
}

proc char::decks::supply_volts {setup port} {
    variable supplies
    set level [dict get $supplies $port]
    switch -- $level {
        vdd {return [vdd $setup]}
        vcc {return [dict get $setup corner vcc]}
        default {return $level}
    }
}

# ports as inputs, outputs or supplies; anything else is an error
proc char::decks::roles {setup} {
    variable supplies
    set cell [dict get $setup cell]
    set roles [dict create]
    foreach port [dict get $setup ports] {
        if {$port in [dict get $cell inputs]} {
            dict set roles $port input
        } elseif {$port in [dict get $cell outputs]} {
            dict set roles $port output
        } elseif {[dict exists $supplies $port]} {
            dict set roles $port supply
        } else {
            error "[dict get $setup name]: port $port is no input, output or supply"
        }
    }
    return $roles
}

proc char::decks::sources {setup} {
    return [lmap port [dict get $setup ports] {
        expr {[dict get [roles $setup] $port] eq "output" ? [continue] : $port}
    }]
}

proc char::decks::pwl {points} {
    return [join [lmap value $points {seconds $value}] " "]
}

proc char::decks::alter_input {pin points} {
    return "alter @v[node $pin]\[pwl\] = \[ [pwl $points] \]"
}

proc char::decks::held {setup pin level} {
    set volts [expr {$level * [vdd $setup]}]
    return [list 0 $volts 1 $volts]
}

proc char::decks::head {setup title} {
    variable options
    set corner [dict get $setup corner]
    set lines [list "* $title"]
    if {[dict get $setup models] ne ""} {
        lappend lines [dict get $setup models]
    }
    lappend lines ".include \"[file normalize [dict get $setup netlist]]\"" ""
    dict for {port role} [roles $setup] {
        switch -- $role {
            input {
                lappend lines "v[node $port] [node $port] 0 pwl([pwl [list 0 0 1 0]])"
            }
            supply {
                lappend lines "v[node $port] [node $port] 0 [supply_volts $setup $port]"
            }
        }
    }
    set nodes [lmap port [dict get $setup ports] {node $port}]
    lappend lines "xcell [join $nodes] [dict get $setup name]"
    foreach pin [dict get $setup cell outputs] {
        lappend lines "cload_[node $pin] [node $pin] 0 [lindex [dict get $setup loads] 0]f"
    }
    lappend lines "" ".option $options" ".control" "set num_threads=1" \
        "option temp=[dict get $corner temp]"
    return $lines
}

proc char::decks::tail {} {
    return [list "echo \"char_end = 1\"" ".endc" ".end"]
}

proc char::decks::ramp {setup slew} {
    set thresholds [dict get $setup thresholds]
    return [expr {$slew * 1e-9 / ([dict get $thresholds upper] - [dict get $thresholds lower])}]
}

proc char::decks::step {ramp} {
    return [expr {min($ramp / 40.0, 10e-12)}]
}

proc char::decks::print {figure} {
    return "echo \"$figure = \$&[vector $figure]\""
}

# pins group: charge over swing of every input, and leakage

proc char::decks::pins_deck {setup} {
    variable gmin
    set cell [dict get $setup cell]
    set name [dict get $setup name]
    set peak [vdd $setup]
    set hold [expr {[dict get $setup hold] * 1e-9}]
    set span [expr {[dict get $setup drift_span] * 1e-9}]
    set ramp [ramp $setup [lindex [dict get $setup slews] 0]]
    set start 0.1e-9
    set back [expr {$start + $ramp + $hold}]
    set stop [expr {$back + $ramp + $hold}]

    set lines [head $setup "$name pins [dict get $setup corner name]"]
    set figures [list]
    set cost 0.0
    set index 0
    foreach case [dict get $cell capacitance] {
        set tag c$index
        lappend lines "* $tag: [dict keys [dict get $case from]] from [dict values [dict get $case from]]"
        dict for {pin level} [dict get $case hold] {
            lappend lines [alter_input $pin [held $setup $pin $level]]
        }
        dict for {pin level} [dict get $case from] {
            set low [expr {$level * $peak}]
            set high [expr {[dict get $case to $pin] * $peak}]
            lappend lines [alter_input $pin [list 0 $low $start $low [expr {$start + $ramp}] $high \
                $back $high [expr {$back + $ramp}] $low 1 $low]]
        }
        lappend lines "tran [seconds [step $ramp]] [seconds [expr {$stop + 20e-12}]] 0 [seconds [step $ramp]]"
        dict for {pin level} [dict get $case from] {
            set source v[node $pin]
            set swing [expr {([dict get $case to $pin] - $level) * $peak}]
            set first [expr {$swing > 0 ? "rise" : "fall"}]
            set second [expr {$swing > 0 ? "fall" : "rise"}]
            # a standing current (the clock high with data held) is taken to
            # grow with the pin's share of its swing, so it is not charged to
            # the part of the window before the edge
            set low [expr {$level * $peak}]
            set high [expr {$low + $swing}]
            foreach edge [list $first $second] from [list $start $back] to [list $back $stop] \
                    before [list $low $high] after [list $high $low] {
                set figure cap_${pin}_${edge}_$tag
                set v [vector $figure]
                set step_volts [format %.9g [expr {$after - $before}]]
                lappend lines "meas tran ${v}_q integ i($source) from=[seconds $from] to=[seconds $to]"
                lappend lines "meas tran ${v}_v integ v([node $pin]) from=[seconds $from] to=[seconds $to]"
                lappend lines "meas tran ${v}_i find i($source) at=[seconds [expr {$to - $span}]]"
                lappend lines "let ${v}_s = ${v}_i * (${v}_v - [format %.9g $before] * [seconds [expr {$to - $from}]]) / $step_volts"
                lappend lines "let $v = -(${v}_q - ${v}_s) / $step_volts"
                lappend lines [print $figure]
                lappend figures $figure capacitance
            }
        }
        lappend lines "destroy all"
        set cost [expr {$cost + $stop * 1e9}]
        incr index
    }

    lappend lines "* gmin $gmin: the default 1e-12 across every junction reads tens of" \
        "* picowatts that no device draws" "option gmin=$gmin"
    set index 0
    foreach state [dict get $cell leakage] {
        set figure leakage_s$index
        lappend lines "* s$index: $state"
        dict for {pin level} $state {
            lappend lines [alter_input $pin [held $setup $pin $level]]
        }
        lappend lines "op"
        set terms [lmap port [sources $setup] {expr {"v([node $port]) * i(v[node $port])"}}]
        lappend lines "let [vector $figure] = -([join $terms { + }])"
        lappend lines [print $figure] "destroy all"
        lappend figures $figure leakage
        set cost [expr {$cost + 1.0}]
        incr index
    }
    lappend lines {*}[tail]
    return [dict create text [join $lines \n] figures $figures cost $cost]
}

# clock group: phase edge to output delay, transition and energy over the
# grid, one transient for each arc case and grid point

proc char::decks::clock_deck {setup} {
    set cell [dict get $setup cell]
    set name [dict get $setup name]
    set clock [dict get $cell clock]
    set outputs [dict get $cell outputs]
    set peak [vdd $setup]
    set hold [expr {[dict get $setup hold] * 1e-9}]
    set span [expr {[dict get $setup drift_span] * 1e-9}]

    set lines [head $setup "$name clock [dict get $setup corner name]"]
    set figures [list]
    set cost 0.0
    set case_index 0
    foreach arc [dict get $cell arcs] {
        dict for {pin level} [dict get $arc hold] {
            lappend lines [alter_input $pin [held $setup $pin $level]]
        }
        set slew_index 0
        foreach slew [dict get $setup slews] {
            set ramp [ramp $setup $slew]
            set start 0.1e-9
            set back [expr {$start + $ramp + $hold}]
            set stop [expr {$back + $ramp + $hold}]
            set load_index 0
            foreach load [dict get $setup loads] {
                set tag c${case_index}_t${slew_index}_l$load_index
                lappend lines "* $tag: [dict get $arc hold], transition $slew ns, load $load fF"
                lappend lines [alter_input $clock [list 0 0 $start 0 [expr {$start + $ramp}] $peak \
                    $back $peak [expr {$back + $ramp}] 0 1 0]]
                foreach pin $outputs {
                    lappend lines "alter cload_[node $pin] = [format %.6g [expr {$load * 1e-15}]]"
                }
                lappend lines "tran [seconds [step $ramp]] [seconds [expr {$stop + 20e-12}]] 0 [seconds [step $ramp]]"
                lappend lines {*}[clock_measures $setup $arc $tag $load $start $back $stop $span]
                foreach pin [dict get $arc outputs] {
                    foreach edge {rise fall} {
                        lappend figures delay_${pin}_${edge}_$tag delay slew_${pin}_${edge}_$tag slew \
                            swing_${pin}_${edge}_$tag swing
                    }
                    lappend figures drift_${pin}_high_$tag drift drift_${pin}_low_$tag drift
                }
                lappend figures energy_rise_$tag energy energy_fall_$tag energy
                lappend lines "destroy all"
                set cost [expr {$cost + $stop * 1e9}]
                incr load_index
            }
            incr slew_index
        }
        incr case_index
    }
    lappend lines {*}[tail]
    return [dict create text [join $lines \n] figures $figures cost $cost]
}

proc char::decks::clock_measures {setup arc tag load start back stop span} {
    set thresholds [dict get $setup thresholds]
    set clock [node [dict get $setup cell clock]]
    set peak [vdd $setup]
    set lines [list]

    set m m_$tag
    set input_level [expr {[dict get $thresholds input] * $peak}]
    lappend lines "meas tran ${m}_in_rise when v($clock)=$input_level rise=1"
    lappend lines "meas tran ${m}_in_fall when v($clock)=$input_level fall=1"

    # levels of every output before, between and after the edges
    foreach pin [dict get $setup cell outputs] {
        set n [node $pin]
        set o ${m}_$n
        lappend lines "meas tran ${o}_start find v($n) at=[seconds $start]"
        lappend lines "meas tran ${o}_high find v($n) at=[seconds $back]"
        lappend lines "meas tran ${o}_high_early find v($n) at=[seconds [expr {$back - $span}]]"
        lappend lines "meas tran ${o}_end find v($n) at=[seconds $stop]"
        lappend lines "meas tran ${o}_end_early find v($n) at=[seconds [expr {$stop - $span}]]"
    }

    foreach pin [dict get $arc outputs] {
        set n [node $pin]
        set o ${m}_$n
        foreach edge {rise fall} from {start high} to {high end} after [list $start $back] {
            set e ${o}_$edge
            set swing "(${o}_$to - ${o}_$from)"
            foreach mark {lower upper} {
                lappend lines "let ${e}_$mark = ${o}_$from + [dict get $thresholds $mark] * $swing"
            }
            if {[dict get $setup delay_levels] eq "supply"} {
                lappend lines "let ${e}_output = [expr {[dict get $thresholds output] * $peak}]"
            } else {
                lappend lines "let ${e}_output = ${o}_$from + [dict get $thresholds output] * $swing"
            }
            foreach mark {lower output upper} {
                lappend lines "meas tran ${e}_${mark}_at when v($n)=\$&${e}_$mark $edge=1 td=[seconds $after]"
            }
            set sign [expr {$edge eq "rise" ? "" : "-"}]
            lappend lines "let [vector delay_${pin}_${edge}_$tag] = ${e}_output_at - ${m}_in_$edge"
            lappend lines "let [vector slew_${pin}_${edge}_$tag] = ${e}_upper_at - ${e}_lower_at"
            lappend lines "let [vector swing_${pin}_${edge}_$tag] = ${sign}$swing / $peak"
            foreach figure {delay slew swing} {
                lappend lines [print ${figure}_${pin}_${edge}_$tag]
            }
        }
        lappend lines "let [vector drift_${pin}_high_$tag] = ${o}_high - ${o}_high_early"
        lappend lines "let [vector drift_${pin}_low_$tag] = ${o}_end - ${o}_end_early"
        lappend lines [print drift_${pin}_high_$tag] [print drift_${pin}_low_$tag]
    }

    # energy from every source, less its standing current and less what the
    # output loads store
    foreach edge {rise fall} from [list $start $back] to [list $back $stop] \
            before {start high} after {high end} {
        set terms [list]
        foreach port [sources $setup] {
            set n [node $port]
            set e ${m}_e_${n}_$edge
            lappend lines "let ${e}_p = v($n) * i(v$n)"
            lappend lines "meas tran ${e}_w integ ${e}_p from=[seconds $from] to=[seconds $to]"
            lappend lines "meas tran ${e}_v integ v($n) from=[seconds $from] to=[seconds $to]"
            lappend lines "meas tran ${e}_i find i(v$n) at=[seconds [expr {$to - $span}]]"
            lappend terms "(${e}_w - ${e}_i * ${e}_v)"
        }
        set stored [lmap pin [dict get $setup cell outputs] {
            set o ${m}_[node $pin]
            expr {"(${o}_$after * ${o}_$after - ${o}_$before * ${o}_$before)"}
        }]
        set farads [format %.6g [expr {$load * 1e-15}]]
        lappend lines "let [vector energy_${edge}_$tag] = -([join $terms { + }]) - 0.5 * $farads * ([join $stored { + }])"
        lappend lines [print energy_${edge}_$tag]
    }
    return $lines
}
