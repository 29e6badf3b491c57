# ngspice decks of one cell at one corner

namespace eval char::decks {
    # thresholds as fractions of the swing, written into the Liberty header too
    variable thresholds {input 0.5 output 0.5 lower 0.2 upper 0.8}

    # phase transition (ns, 20 to 80%) and output load (pF) at each corner.
    # Every cell's max_capacitance is below 11 fF at ss, where a gate's clear
    # arc passes a whole power-clock period beyond 15 fF, so the ss grid
    # stops at 10 fF and is finer below it.
    variable slews {0.05 0.1 0.2 0.4 0.7 1.0}
    variable loads {
        tt {0.002 0.005 0.01 0.02 0.035}
        ss {0.002 0.004 0.006 0.008 0.01}
    }

    # The vectors before an arc are walked at walk_slew, one step each. A
    # step lasts 4 delays and 5 transitions of the slowest arc at that load
    # and the least slew, and at least least_step ns. These are signoff's
    # own rules, so that its runs and these decks see the same waveforms.
    variable walk_slew 0.05
    variable least_step 2.0
    variable step_delays 4
    variable step_transitions 5

    # an arc at the second vector has no walk, and starts this share of a
    # step after the operating point, as in signoff
    variable first_watch 0.02

    # the largest time step is this share of the run after its watch, as in
    # signoff's runs
    variable resolution 0.05

    # setup and hold: PC and data transitions (ns), the share of a step
    # after the edge at which a capture is judged, the share of vdd that the
    # high rail must reach, and how far above VCC the low rail may rise (V)
    variable constraint {phase_slew 0.4 data_slew 0.2 judge 0.9 high 0.9 margin 0.1}

    variable gmin 1e-15

    variable supplies {VPWR vdd VCC vcc VGND 0}
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    # abstol is this share of the charge of the first load at vdd over the
    # step at the first load
    variable abstol_share 1e-3
}

# the lines of the corner's section of the kit's combined library, with
# its includes made absolute: ngspice reads these in well under a second,
# but takes over ten to find the same section through .lib
proc char::decks::model_line {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "$lib not found"
    }
    set process [dict get $corner process]
    set lines [list]
    set inside 0
    set closed 0
    foreach line [split [::char::cells::read_text $lib] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                set inside 1
            }
            continue
        }
        if {$first eq ".endl"} {
            set closed 1
            break
        }
        if {$first eq ".include"} {
            set included [string trim [lindex $words 1] "\"'"]
            lappend lines ".include \"[file join [file dirname $lib] $included]\""
        } elseif {$first eq ".param"} {
            lappend lines [string trim $line]
        } elseif {$first ne "" && ![string match {\**} $first]} {
            error "$lib: unexpected line in section $process: $line"
        }
    }
    if {!$closed || [llength $lines] == 0} {
        error "$lib: no section $process"
    }
    return [join $lines \n]
}

# output loads of a corner's tables
proc char::decks::grid {corner_name} {
    variable loads
    if {![dict exists $loads $corner_name]} {
        error "no load grid for corner $corner_name"
    }
    return [dict get $loads $corner_name]
}

# everything a deck needs; overrides replace the grid or the model line
proc char::decks::setup {corner name cell netlist ports args} {
    variable slews
    variable thresholds
    variable resolution
    set setup [dict create corner $corner name $name cell $cell netlist $netlist ports $ports \
        slews $slews loads [grid [dict get $corner name]] thresholds $thresholds resolution $resolution]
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
    roles $setup
    return $setup
}

proc char::decks::node {port} {
    return [string tolower $port]
}

proc char::decks::vector {name} {
    return [string tolower $name]
}

proc char::decks::seconds {value} {
    return [format %.10g $value]
}

proc char::decks::vdd {setup} {
    return [dict get $setup corner vdd]
}

proc char::decks::vcc {setup} {
    return [dict get $setup corner vcc]
}

proc char::decks::supply_volts {setup port} {
    variable supplies
    switch -- [dict get $supplies $port] {
        vdd {return [vdd $setup]}
        vcc {return [vcc $setup]}
        default {return [dict get $supplies $port]}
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

proc char::decks::ports_of {setup role} {
    set roles [roles $setup]
    return [lmap port [dict get $setup ports] {
        expr {[dict get $roles $port] eq $role ? $port : [continue]}
    }]
}

# seconds a straight edge of slew (ns, 20 to 80%) lasts from 0 to 100%
proc char::decks::ramp {setup slew} {
    set thresholds [dict get $setup thresholds]
    return [expr {$slew * 1e-9 / ([dict get $thresholds upper] - [dict get $thresholds lower])}]
}

# waveforms

# PWL points of one input: edges are {centre slew level}, each a straight
# ramp centred on its time. Edges that overlap add, and the sum is clipped
# to the rails, so a rail that rises and falls again at once stays low.
proc char::decks::waveform {setup start edges} {
    set vdd [vdd $setup]
    set steps [list]
    set level $start
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge centre slew target
        set length [ramp $setup $slew]
        lappend steps [list [expr {$centre - $length / 2.0}] $length [expr {$target - $level}]]
        set level $target
    }
    set times [dict create [seconds 0] 0.0]
    foreach step $steps {
        lassign $step from length
        if {$from < 0} {
            error "an edge starts before time 0"
        }
        dict set times [seconds $from] $from
        dict set times [seconds [expr {$from + $length}]] [expr {$from + $length}]
    }
    set points [list]
    foreach text [lsort -real [dict keys $times]] {
        set time [dict get $times $text]
        set value $start
        foreach step $steps {
            lassign $step from length change
            set share [expr {min(1.0, max(0.0, ($time - $from) / $length))}]
            set value [expr {$value + $share * $change}]
        }
        set value [expr {min(1.0, max(0.0, $value))}]
        lappend points $text [format %.6g [expr {$value * $vdd}]]
    }
    lappend points 1000 [lindex $points end]
    return $points
}

# a trial is one transient: levels at the operating point, edges
# {pin centre slew level}, the load (pF) on every output, the time from which
# the run is watched, and its end
proc char::decks::trial {start edges load watch end} {
    return [dict create start $start edges $edges load $load watch $watch end $end]
}

proc char::decks::window {setup trial} {
    set longest [expr {([dict get $trial end] - [dict get $trial watch]) * [dict get $setup resolution]}]
    return [list $longest [expr {max(0.0, [dict get $trial watch] - $longest)}]]
}

proc char::decks::trial_lines {setup trial} {
    set lines [list]
    foreach pin [dict get $setup cell inputs] {
        set edges [list]
        foreach edge [dict get $trial edges] {
            lassign $edge name centre slew level
            if {$name eq $pin} {
                lappend edges [list $centre $slew $level]
            }
        }
        set points [waveform $setup [dict get $trial start $pin] $edges]
        lappend lines "alter @v[node $pin]\[pwl\] = \[ [join $points] \]"
    }
    foreach pin [dict get $setup cell outputs] {
        lappend lines "alter cload_[node $pin] = [format %.6g [expr {[dict get $trial load] * 1e-12}]]"
    }
    lassign [window $setup $trial] longest from
    lappend lines "tran [seconds [expr {$longest / 10.0}]] [seconds [dict get $trial end]] [seconds $from] [seconds $longest]"
    return $lines
}

# the walk to vector number and that vector at slew; returns the trial and
# the centre of the vector's edges
proc char::decks::path_trial {setup number slew load step} {
    variable walk_slew
    variable first_watch
    set cell [dict get $setup cell]
    set edges [list]
    for {set walked 2} {$walked < $number} {incr walked} {
        dict for {pin level} [::char::cells::moves $cell $walked] {
            lappend edges [list $pin [expr {($walked - 1) * $step}] $walk_slew $level]
        }
    }
    set watch [expr {$number > 2 ? ($number - 1) * $step : $first_watch * $step}]
    set length [ramp $setup $slew]
    set centre [expr {$watch + $length}]
    dict for {pin level} [::char::cells::moves $cell $number] {
        lappend edges [list $pin $centre $slew $level]
    }
    set trial [trial [::char::cells::at $cell 1] $edges $load $watch [expr {$watch + 2 * $length + $step}]]
    return [list $trial $centre]
}

proc char::decks::abstol {setup first_step} {
    variable abstol_share
    return [format %.3g [expr {$abstol_share * [lindex [dict get $setup loads] 0] * 1e-12 \
        * [vdd $setup] / $first_step}]]
}

proc char::decks::head {setup title abstol} {
    variable options
    set corner [dict get $setup corner]
    set lines [list "* $title"]
    if {[dict get $setup models] ne ""} {
        lappend lines [dict get $setup models]
    }
    lappend lines ".temp [dict get $corner temp]" \
        ".include \"[file normalize [dict get $setup netlist]]\"" ""
    dict for {port role} [roles $setup] {
        switch -- $role {
            input {
                lappend lines "v[node $port] [node $port] 0 pwl(0 0 1000 0)"
            }
            supply {
                lappend lines "v[node $port] [node $port] 0 [supply_volts $setup $port]"
            }
        }
    }
    set nodes [lmap port [dict get $setup ports] {node $port}]
    lappend lines "xcell [join $nodes] [dict get $setup name]"
    foreach pin [dict get $setup cell outputs] {
        lappend lines "cload_[node $pin] [node $pin] 0 1f"
    }
    lappend lines "" ".option $options abstol=$abstol" ".control" "set num_threads=1"
    return $lines
}

proc char::decks::tail {} {
    return [list "echo \"char_end = 1\"" ".endc" ".end"]
}

proc char::decks::print {figure} {
    return "echo \"$figure = \$&[vector $figure]\""
}

# measures

# delay from the phase's 50% point to the output's crossing of 50% of vdd,
# transition between 20 and 80% of the output's own swing (its level when
# the edge starts and one step later), and that swing as a share of vdd
proc char::decks::arc_measures {setup trial output edge centre tag} {
    set thresholds [dict get $setup thresholds]
    set n [node $output]
    set m [vector m_$tag]
    lassign [window $setup $trial] longest from
    set lines [list \
        "let ${m}_n = length(v($n)) - 1" \
        "let ${m}_b = v($n)\[0\]" \
        "let ${m}_a = v($n)\[${m}_n\]" \
        "let ${m}_l = ${m}_b + [dict get $thresholds lower] * (${m}_a - ${m}_b)" \
        "let ${m}_u = ${m}_b + [dict get $thresholds upper] * (${m}_a - ${m}_b)"]
    foreach mark {l u} {
        lappend lines "meas tran ${m}_t$mark when v($n)=\$&${m}_$mark $edge=1 td=[seconds $from]"
    }
    set middle [format %.6g [expr {[dict get $thresholds output] * [vdd $setup]}]]
    lappend lines "meas tran ${m}_tm when v($n)=$middle $edge=1 td=[seconds $from]"
    set sign [expr {$edge eq "rise" ? "" : "-"}]
    lappend lines "let [vector delay_$tag] = ${m}_tm - [seconds $centre]" \
        "let [vector slew_$tag] = ${m}_tu - ${m}_tl" \
        "let [vector swing_$tag] = ${sign}(${m}_a - ${m}_b) / [vdd $setup]"
    foreach figure {delay slew swing} {
        lappend lines [print ${figure}_$tag]
    }
    return [list $lines [list delay_$tag delay slew_$tag slew swing_$tag swing]]
}

# charge that the pin's source gives, less its final current, over the
# watched run, divided by the pin's swing
proc char::decks::charge_measures {setup trial pin level tag} {
    lassign [window $setup $trial] longest from
    set end [dict get $trial end]
    set m [vector m_$tag]
    set swing [format %.6g [expr {($level ? 1 : -1) * [vdd $setup]}]]
    set source i(v[node $pin])
    set lines [list \
        "let ${m}_n = length($source) - 1" \
        "meas tran ${m}_q integ $source from=[seconds $from] to=[seconds $end]" \
        "let ${m}_i = $source\[${m}_n\]" \
        "let ${m}_d = time\[${m}_n\] - time\[0\]" \
        "let [vector cap_$tag] = -(${m}_q - ${m}_i * ${m}_d) / $swing" \
        [print cap_$tag]]
    return [list $lines [list cap_$tag capacitance]]
}

# energy that the supplies give over the watched run, less what they give
# at its end times its length
proc char::decks::energy_measures {setup trial tag} {
    lassign [window $setup $trial] longest from
    set end [dict get $trial end]
    set m [vector m_$tag]
    set terms [list]
    foreach port [ports_of $setup supply] {
        set volts [supply_volts $setup $port]
        if {$volts != 0} {
            lappend terms "$volts * i(v[node $port])"
        }
    }
    set lines [list \
        "let ${m}_p = -([join $terms { + }])" \
        "let ${m}_n = length(${m}_p) - 1" \
        "meas tran ${m}_w integ ${m}_p from=[seconds $from] to=[seconds $end]" \
        "let ${m}_s = ${m}_p\[${m}_n\]" \
        "let ${m}_d = time\[${m}_n\] - time\[0\]" \
        "let [vector energy_$tag] = ${m}_w - ${m}_s * ${m}_d" \
        [print energy_$tag]]
    return [list $lines [list energy_$tag energy]]
}

# decks

proc char::decks::deck {setup title abstol trials} {
    set lines [head $setup $title $abstol]
    set figures [list]
    set cost 0.0
    foreach item $trials {
        lassign $item trial measures step
        lappend lines {*}[trial_lines $setup $trial]
        foreach part $measures {
            lassign $part text found
            lappend lines {*}$text
            lappend figures {*}$found
        }
        lappend lines "destroy all"
        set cost [expr {$cost + [dict get $trial end] / $step}]
    }
    lappend lines {*}[tail]
    return [dict create text [join $lines \n] figures $figures cost $cost]
}

# arcs of the cell at some slews (indices) and one load (index), at step
# seconds; figures are named delay_Y_fall_v7_s3_l1 and so on
proc char::decks::arcs_deck {setup outputs slew_indices load_index step abstol} {
    set cell [dict get $setup cell]
    set load [lindex [dict get $setup loads] $load_index]
    set trials [list]
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc output] ni $outputs} {
            continue
        }
        foreach number [dict get $arc vectors] {
            foreach slew_index $slew_indices {
                set slew [lindex [dict get $setup slews] $slew_index]
                lassign [path_trial $setup $number $slew $load $step] trial centre
                set tag [dict get $arc output]_[dict get $arc edge]_v${number}_s${slew_index}_l$load_index
                lappend trials [list $trial [list \
                    [arc_measures $setup $trial [dict get $arc output] [dict get $arc edge] $centre $tag] \
                    [energy_measures $setup $trial $tag]] $step]
            }
        }
    }
    set title "[dict get $setup name] arcs [join $outputs] at [dict get $setup corner name], load $load pF"
    return [deck $setup $title $abstol $trials]
}

# the first move of every input each way, at the first slew and load, and
# the walks to the leakage states
proc char::decks::pins_deck {setup step abstol} {
    variable walk_slew
    set cell [dict get $setup cell]
    set load [lindex [dict get $setup loads] 0]
    set moves [::char::cells::capacitance $cell]
    set numbers [list]
    dict for {pin edges} $moves {
        lappend numbers {*}[dict values $edges]
    }
    set trials [list]
    foreach number [lsort -integer -unique $numbers] {
        lassign [path_trial $setup $number $walk_slew $load $step] trial centre
        set measures [list]
        dict for {pin edges} $moves {
            dict for {edge first} $edges {
                if {$first == $number} {
                    lappend measures [charge_measures $setup $trial $pin \
                        [expr {$edge eq "rise"}] ${pin}_${edge}]
                }
            }
        }
        lappend trials [list $trial $measures $step]
    }
    foreach number [dict get $cell leakage] {
        set edges [list]
        for {set walked 2} {$walked <= $number} {incr walked} {
            dict for {pin level} [::char::cells::moves $cell $walked] {
                lappend edges [list $pin [expr {($walked - 1) * $step}] $walk_slew $level]
            }
        }
        set trial [trial [::char::cells::at $cell 1] $edges $load [expr {($number - 1) * $step}] \
            [expr {$number * $step}]]
        set lines [list]
        set figures [list]
        foreach pin [dict get $cell outputs] {
            set figure state_v${number}_$pin
            lappend lines "let [vector $figure] = v([node $pin])\[length(v([node $pin])) - 1\]" \
                [print $figure]
            lappend figures $figure level
        }
        lappend trials [list $trial [list [list $lines $figures]] $step]
    }
    return [deck $setup "[dict get $setup name] pins at [dict get $setup corner name]" $abstol $trials]
}

# DC power of every source in each leakage state, from the node sets that
# the walks left (state_v13_Y and so on)
proc char::decks::leakage_deck {setup walked} {
    variable gmin
    set cell [dict get $setup cell]
    set corner [dict get $setup corner]
    set lines [list "* [dict get $setup name] leakage at [dict get $corner name]"]
    if {[dict get $setup models] ne ""} {
        lappend lines [dict get $setup models]
    }
    lappend lines ".temp [dict get $corner temp]" ".include \"[file normalize [dict get $setup netlist]]\"" ""
    set nodes [lmap port [dict get $setup ports] {node $port}]
    set figures [list]
    set sums [list]
    foreach number [dict get $cell leakage] {
        set levels [::char::cells::at $cell $number]
        set state state$number
        set terms [list]
        lappend lines ".subckt $state"
        dict for {port role} [roles $setup] {
            switch -- $role {
                input {set volts [format %.6g [expr {[dict get $levels $port] * [vdd $setup]}]]}
                supply {set volts [supply_volts $setup $port]}
                default {continue}
            }
            lappend lines "v[node $port] [node $port] 0 $volts"
            lappend terms "$volts * i(v.x$state.v[node $port])"
        }
        lappend lines "xcell [join $nodes] [dict get $setup name]" ".ends" "x$state $state"
        foreach pin [dict get $cell outputs] {
            set figure state_v${number}_$pin
            if {![dict exists $walked $figure]} {
                error "no level $figure from the walk to vector $number"
            }
            lappend lines ".nodeset v(x$state.[node $pin])=[format %.6g [dict get $walked $figure]]"
        }
        lappend sums "let [vector leakage_v$number] = -([join $terms { + }])" [print leakage_v$number]
        lappend figures leakage_v$number leakage
    }
    lappend lines "" ".option klu abstol=1e-9 vntol=1e-5 itl1=1000" ".control" "set num_threads=1" \
        "op" "* gmin $gmin: the default 1e-12 across every junction reads tens of" \
        "* picowatts that no device draws" "option gmin=$gmin" "op" {*}$sums {*}[tail]
    return [dict create text [join $lines \n] figures $figures cost 1.0]
}

# setup and hold probes of one data rail under one side state, at offsets
# t (ns). The side state holds the other true rails at its levels, and their
# false rails at the opposite, for the whole run. With those levels no
# network conducts while the pair under test is at the spacer, so the rail
# under test is the one that decides.

proc char::decks::other_rail {cell rail} {
    return [::char::cells::partner $cell $rail]
}

proc char::decks::side_levels {cell rail side} {
    set levels [dict map {pin level} [::char::cells::at $cell 1] {expr {0}}]
    set own [::char::cells::pair_of $cell $rail]
    foreach {true false} [dict get $cell pairs] {
        if {$true eq $own} {
            continue
        }
        if {![dict exists $side $true]} {
            error "the side state {$side} sets no level of $true"
        }
        dict set levels $true [dict get $side $true]
        dict set levels $false [expr {![dict get $side $true]}]
    }
    return $levels
}

# Setup: the other value is captured and left floating as the phase falls
# with the pair at the spacer; the rail rises t before the next 50% rising
# crossing and returns to the spacer at it. Prints both outputs 0.9 step
# after that crossing.
proc char::decks::setup_trial {setup rail side offset step} {
    variable walk_slew
    variable constraint
    set cell [dict get $setup cell]
    set clock [dict get $cell clock]
    set other [other_rail $cell $rail]
    set start [side_levels $cell $rail $side]
    dict set start $other 1
    set edge [expr {3 * $step + [ramp $setup [dict get $constraint phase_slew]]}]
    set slew [dict get $constraint data_slew]
    set edges [list [list $clock $step $walk_slew 1] [list $other $step $walk_slew 0] \
        [list $clock [expr {2 * $step}] $walk_slew 0] \
        [list $clock $edge [dict get $constraint phase_slew] 1] \
        [list $rail [expr {$edge - $offset * 1e-9}] $slew 1] [list $rail $edge $slew 0]]
    set trial [trial $start $edges [lindex [dict get $setup loads] 0] [expr {2 * $step}] \
        [expr {$edge + $step}]]
    return [list $trial [expr {$edge + [dict get $constraint judge] * $step}]]
}

# Hold: the other value is captured, the phase falls with the pair at the
# spacer, and the rail rises t after the 50% falling crossing. Prints the
# highest level of the rail's own output from the capture on.
proc char::decks::hold_trial {setup rail side offset step} {
    variable walk_slew
    variable constraint
    set cell [dict get $setup cell]
    set clock [dict get $cell clock]
    set other [other_rail $cell $rail]
    set start [side_levels $cell $rail $side]
    dict set start $other 1
    set fall [expr {2 * $step + [ramp $setup [dict get $constraint phase_slew]]}]
    set edges [list [list $clock $step $walk_slew 1] [list $other $step $walk_slew 0] \
        [list $clock $fall [dict get $constraint phase_slew] 0] \
        [list $rail [expr {$fall + $offset * 1e-9}] [dict get $constraint data_slew] 1]]
    return [trial $start $edges [lindex [dict get $setup loads] 0] $step [expr {$fall + $step}]]
}

# a search is named by its kind, rail and side state (by index)
proc char::decks::search_name {kind rail side} {
    return ${kind}_${rail}_s$side
}

proc char::decks::probe_tag {kind rail side index} {
    return [search_name $kind $rail $side]_p$index
}

proc char::decks::search_deck {setup kind rail side offsets step abstol} {
    set cell [dict get $setup cell]
    set levels [lindex [::char::cells::sides_of $cell $rail] $side]
    set output [::char::cells::raised $cell $rail $levels]
    set opposite [::char::cells::raised $cell [other_rail $cell $rail] $levels]
    set trials [list]
    set index 0
    foreach offset $offsets {
        set tag [probe_tag $kind $rail $side $index]
        set lines [list]
        set figures [list]
        if {$kind eq "setup"} {
            lassign [setup_trial $setup $rail $levels $offset $step] trial judged
            foreach {name pin} [list high $output low $opposite] {
                lappend lines "meas tran [vector ${tag}_$name] find v([node $pin]) at=[seconds $judged]" \
                    [print ${tag}_$name]
                lappend figures ${tag}_$name level
            }
        } elseif {$kind eq "hold"} {
            set trial [hold_trial $setup $rail $levels $offset $step]
            lappend lines "meas tran [vector ${tag}_peak] max v([node $output]) from=[seconds $step]\
                to=[seconds [dict get $trial end]]" [print ${tag}_peak]
            lappend figures ${tag}_peak level
        } else {
            error "no search of kind $kind"
        }
        lappend trials [list $trial [list [list $lines $figures]] $step]
        incr index
    }
    set what [expr {[dict size $levels] ? " with [::char::cells::side_text $levels]" : ""}]
    set title "[dict get $setup name] $kind of $rail$what at [dict get $setup corner name]"
    return [deck $setup $title $abstol $trials]
}
