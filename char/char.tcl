#!/usr/bin/env tclsh
# tclsh char/char.tcl ?-corners LIST? ?-cells LIST? ?-jobs N? ?-work DIR? ?-lib DIR?

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $char::root bench measure.tcl]
foreach part {cells decks figures reduce run model liberty cascade} {
    source [file join $char::root char $part.tcl]
}

namespace eval char {
    variable options [dict create \
        corners {tt ss} \
        cells {sbl_buf_x2 sbl_buf_x2_pcb} \
        jobs {} \
        work build/char \
        lib build/lib \
        extracted build/extracted \
        lef lef \
        limits signoff/sbl.limits.toml]

    # a step has settled when the next estimate is within this share of it
    variable step_tolerance 0.005
    variable step_rounds 8

    # The first round of a heavy load starts at the least step, in which a
    # weak cell at ss may not switch; such a round is taken again at this
    # many times its step.
    variable step_growth 4

    # setup and hold windows (ns), points of the first search, and the
    # refinements, each with this many points from a failing t to a passing
    # one, both ends included
    variable windows {setup {0.0 1.0} hold {-0.5 0.5}}
    variable first_points 11
    variable refinements 3
    variable refine_points 8

    # A first round that passes at the start of its window, or fails at its
    # end, is followed by another first round in the next window that way,
    # at most this many times. The holds of the x1 gates at ss lie below
    # the buffer's window.
    variable widenings 3

    # what the decks found: setups, steps (s), constraints (ns) and figures
    # by corner and cell
    variable setups [dict create]
    variable steps [dict create]
    variable constraints [dict create]
    variable found [dict create]
}

proc char::usage {} {
    puts stderr "usage: tclsh char/char.tcl ?-corners LIST? ?-cells LIST? ?-jobs N? ?-work DIR? ?-lib DIR? ?-extracted DIR? ?-lef DIR? ?-limits FILE?"
    exit 2
}

proc char::path {relative} {
    variable root
    return [file normalize [file join $root $relative]]
}

# [[corner]] tables of the specification: name, process, vdd, temp, vcc
proc char::corners {path} {
    set text [cells::read_text $path]
    set entries [list]
    set current -1
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            if {$line eq {[[corner]]}} {
                lappend entries [dict create]
                set current [expr {[llength $entries] - 1}]
            } else {
                set current -1
            }
            continue
        }
        if {$current < 0 || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set entry [lindex $entries $current]
        if {$key eq "params"} {
            if {![regexp {vcc\s*=\s*([-0-9.eE+]+)} $value -> vcc]} {
                error "$path: corner params without vcc"
            }
            dict set entry vcc $vcc
        } elseif {$key in {name process vdd temp}} {
            dict set entry $key [string trim $value "\" "]
        }
        lset entries $current $entry
    }
    set corners [dict create]
    foreach entry $entries {
        foreach key {name process vdd temp vcc} {
            if {![dict exists $entry $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp vcc} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "$path: corner [dict get $entry name] $key is not a number"
            }
        }
        dict set corners [dict get $entry name] $entry
    }
    return $corners
}

proc char::options {argv} {
    variable options
    if {[llength $argv] % 2} {
        usage
    }
    foreach {option value} $argv {
        set key [string range $option 1 end]
        if {![string match -* $option] || ![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }
    if {[dict get $options jobs] eq ""} {
        dict set options jobs [runner::cores]
    }
}

proc char::write_deck {folder text} {
    global env
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.cir] w]
    puts $channel $text
    close $channel
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech combined spinit] \
        [file join $folder .spiceinit]
}

# a deck of a corner and cell written to its folder; then is called with
# the deck's figures once it has run
proc char::make {corner cell group deck then} {
    variable options
    set folder [path [file join [dict get $options work] $corner $cell $group]]
    write_deck $folder [dict get $deck text]
    return [dict create name $corner/$cell/$group folder $folder cost [dict get $deck cost] \
        figures [dict get $deck figures] corner $corner cell $cell group $group \
        then [list char::parsed $then]]
}

proc char::parsed {then deck} {
    set figures [figures::parse [dict get $deck name] [file join [dict get $deck folder] out.txt] \
        [dict get $deck figures]]
    return [{*}$then $figures]
}

proc char::keep {corner cell figures} {
    variable found
    dict for {name value} $figures {
        dict set found $corner $cell $name $value
    }
}

proc char::setup_of {corner cell} {
    variable setups
    return [dict get $setups $corner $cell]
}

proc char::abstol {corner cell} {
    variable steps
    return [decks::abstol [setup_of $corner $cell] [dict get $steps $corner $cell 0]]
}

# steps: the arcs at the first slew, again at each new estimate until it
# settles; then the rest of that load's grid, and after the first load,
# everything that uses its step

proc char::step_deck {corner cell load step round} {
    set setup [setup_of $corner $cell]
    set abstol [expr {$load == 0 ? [decks::abstol $setup $step] : [abstol $corner $cell]}]
    set deck [decks::arcs_deck $setup [dict get $setup cell outputs] {0} $load $step $abstol]
    set made [make $corner $cell step_l${load}_r$round $deck {}]
    dict set made then [list char::step_parsed $corner $cell $load $step $round]
    return $made
}

# a round whose run ended before an output crossed is taken again with a
# longer step
proc char::step_parsed {corner cell load step round deck} {
    variable step_growth
    variable step_rounds
    set path [file join [dict get $deck folder] out.txt]
    if {![catch {figures::parse [dict get $deck name] $path [dict get $deck figures]} figures]} {
        return [step_done $corner $cell $load $step $round $figures]
    }
    if {$round < $step_rounds && [figures::short $path]} {
        return [list [step_deck $corner $cell $load [expr {$step_growth * $step}] [expr {$round + 1}]]]
    }
    error $figures
}

proc char::step_done {corner cell load step round figures} {
    variable steps
    variable step_tolerance
    variable step_rounds
    set setup [setup_of $corner $cell]
    set next [expr {[reduce::step [dict get $setup cell] $load $figures] * 1e-9}]
    if {abs($next - $step) > $step_tolerance * $step} {
        if {$round >= $step_rounds} {
            error "the step at load $load has not settled after $round rounds ([format %.4g $step] s, then [format %.4g $next] s)"
        }
        return [list [step_deck $corner $cell $load $next [expr {$round + 1}]]]
    }
    keep $corner $cell $figures
    dict set steps $corner $cell $load $step
    set decks [table_decks $corner $cell $load]
    if {$load == 0} {
        for {set other 1} {$other < [llength [dict get $setup loads]]} {incr other} {
            lappend decks [step_deck $corner $cell $other [expr {$decks::least_step * 1e-9}] 1]
        }
        lappend decks [pins_deck $corner $cell]
        foreach kind {setup hold} {
            foreach rail [dict get $setup cell pairs] {
                set sides [cells::sides_of [dict get $setup cell] $rail]
                for {set side 0} {$side < [llength $sides]} {incr side} {
                    lappend decks [search_deck $corner $cell $kind $rail $side 0 0 [first_offsets $kind 0] {}]
                }
            }
        }
    }
    return $decks
}

# the rest of the grid, a deck for each output
proc char::table_decks {corner cell load} {
    variable steps
    set setup [setup_of $corner $cell]
    set slews [list]
    for {set index 1} {$index < [llength [dict get $setup slews]]} {incr index} {
        lappend slews $index
    }
    set decks [list]
    foreach output [dict get $setup cell outputs] {
        set deck [decks::arcs_deck $setup [list $output] $slews $load \
            [dict get $steps $corner $cell $load] [abstol $corner $cell]]
        lappend decks [make $corner $cell arcs_${output}_l$load $deck [list char::keep $corner $cell]]
    }
    return $decks
}

proc char::pins_deck {corner cell} {
    variable steps
    set deck [decks::pins_deck [setup_of $corner $cell] [dict get $steps $corner $cell 0] \
        [abstol $corner $cell]]
    return [make $corner $cell pins $deck [list char::pins_done $corner $cell]]
}

proc char::pins_done {corner cell figures} {
    keep $corner $cell $figures
    set deck [decks::leakage_deck [setup_of $corner $cell] $figures]
    return [list [make $corner $cell leakage $deck [list char::keep $corner $cell]]]
}

# setup and hold searches

# the window of a kind moved by shift times its width
proc char::first_offsets {kind shift} {
    variable windows
    variable first_points
    lassign [dict get $windows $kind] low high
    set width [expr {$high - $low}]
    return [reduce::spread [expr {$low + $shift * $width}] [expr {$high + $shift * $width}] $first_points]
}

proc char::search_deck {corner cell kind rail side shift round offsets known} {
    variable steps
    set deck [decks::search_deck [setup_of $corner $cell] $kind $rail $side $offsets \
        [dict get $steps $corner $cell 0] [abstol $corner $cell]]
    set name [decks::search_name $kind $rail $side][expr {$shift ? "_w$shift" : ""}]_r$round
    return [make $corner $cell $name $deck \
        [list char::search_done $corner $cell $kind $rail $side $shift $round $offsets $known]]
}

# probes of a search deck as {t passes}
proc char::verdicts {corner cell kind rail side offsets figures} {
    set corner_data [dict get [setup_of $corner $cell] corner]
    set probes [list]
    set index 0
    foreach offset $offsets {
        set tag [decks::probe_tag $kind $rail $side $index]
        if {$kind eq "setup"} {
            set passes [reduce::captures [reduce::figure $figures ${tag}_high] \
                [reduce::figure $figures ${tag}_low] [dict get $corner_data vdd] [dict get $corner_data vcc]]
        } else {
            set passes [reduce::holds [reduce::figure $figures ${tag}_peak] [dict get $corner_data vcc]]
        }
        lappend probes [list $offset $passes]
        incr index
    }
    return $probes
}

# each side state's search ends with the least t that passes and the
# greatest that fails; the model takes the worst side
proc char::search_done {corner cell kind rail side shift round offsets known figures} {
    variable constraints
    variable refinements
    variable refine_points
    variable widenings
    set probes [lsort -real -index 0 [concat $known [verdicts $corner $cell $kind $rail $side $offsets $figures]]]
    if {$round == 0} {
        set way 0
        if {[lindex $probes 0 1] && $shift <= 0} {
            set way -1
        } elseif {![lindex $probes end 1] && $shift >= 0} {
            set way 1
        }
        if {$way != 0 && abs($shift) < $widenings} {
            set next [expr {$shift + $way}]
            set window [first_offsets $kind $next]
            set window [expr {$way < 0 ? [lrange $window 0 end-1] : [lrange $window 1 end]}]
            return [list [search_deck $corner $cell $kind $rail $side $next 0 $window $probes]]
        }
    }
    set sides [cells::sides_of [dict get [setup_of $corner $cell] cell] $rail]
    set what [expr {[llength $sides] > 1 ? " with [cells::side_text [lindex $sides $side]]" : ""}]
    lassign [reduce::bracket $probes "$cell $kind of $rail$what at $corner"] low high
    if {$round >= $refinements} {
        dict set constraints $corner $cell $kind $rail $side [list $high $low]
        return {}
    }
    set inside [lrange [reduce::spread $low $high $refine_points] 1 end-1]
    return [list [search_deck $corner $cell $kind $rail $side $shift [expr {$round + 1}] $inside \
        [list [list $low 0] [list $high 1]]]]
}

# runs

proc char::record {result} {
    variable options
    set lines [list "# deck, cost (steps simulated), wall time (s); [dict get $options jobs] at once"]
    foreach name [dict get $result started] {
        set cost [dict get $result costs $name]
        set seconds [expr {[dict exists $result times $name] ? [dict get $result times $name] : "none"}]
        lappend lines [format "%-36s %10.1f %8s" $name $cost $seconds]
    }
    lappend lines [format "%-36s %10s %8.1f" total "" [dict get $result total]]
    set path [path [file join [dict get $options work] times.txt]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

proc char::conditions {corner} {
    set vdd [string map {. p} [liberty::number [dict get $corner vdd] vdd]]
    set temp [string map {- m} [liberty::number [dict get $corner temp] temperature]]
    return [dict get $corner name]_${vdd}v_${temp}c
}

proc char::library {corner_name cells} {
    variable options
    set corner [dict get [corners [path [dict get $options limits]]] $corner_name]
    set voltages [dict create]
    dict for {supply level} $decks::supplies {
        dict set voltages $supply [dict get [dict create vdd [dict get $corner vdd] \
            vcc [dict get $corner vcc] 0 0] $level]
    }
    return [dict create name sbl_$corner_name by char/char.tcl \
        source "the decks in [file join [dict get $options work] $corner_name]" \
        corner $corner conditions [conditions $corner] thresholds $decks::thresholds \
        slews $decks::slews loads [decks::grid $corner_name] load_unit pf delay_template phase_by_load \
        energy_template energy_by_load voltages $voltages cells $cells]
}

proc char::main {argv} {
    variable options
    variable setups
    variable found
    variable steps
    variable constraints
    options $argv
    set corners [corners [path [dict get $options limits]]]
    set decks [list]
    foreach corner_name [dict get $options corners] {
        if {![dict exists $corners $corner_name]} {
            error "no corner $corner_name in [dict get $options limits]"
        }
        foreach name [dict get $options cells] {
            set netlist [path [file join [dict get $options extracted] $name.spice]]
            set cell [cells::describe $name]
            dict set setups $corner_name $name [decks::setup [dict get $corners $corner_name] $name \
                $cell $netlist [cells::ports $netlist $name]]
            lappend decks [step_deck $corner_name $name 0 [expr {$decks::least_step * 1e-9}] 1]
        }
        if {[llength [cascade_cells]] > 0} {
            set netlists [lmap name [cascade::cells] {path [file join [dict get $options extracted] $name.spice]}]
            lappend decks {*}[cascade::decks [dict get $corners $corner_name] $netlists \
                [decks::model_line [dict get $corners $corner_name]]]
        }
    }
    set result [runner::run $decks [dict get $options jobs]]
    record $result
    if {[llength [dict get $result failures]] > 0} {
        error "[join [dict get $result failures] \n]\nnot started: [join [dict get $result skipped]]"
    }

    set summary [list]
    foreach corner_name [dict get $options corners] {
        set cells [list]
        foreach name [dict get $options cells] {
            set setup [setup_of $corner_name $name]
            set cell [dict get $setup cell]
            set figures [dict get $found $corner_name $name]
            set area [cells::area [path [file join [dict get $options lef] $name.lef]] $name]
            set modelled [model::cell $name $cell $area \
                [reduce::capacitance $cell $figures] \
                [reduce::leakage $cell $figures] \
                [reduce::tables $cell $decks::slews [decks::grid $corner_name] $figures] \
                [reduce::constraints $cell [dict get $constraints $corner_name $name]]]
            if {$name in [cascade_cells]} {
                set limits [cascade::max_capacitance $corner_name $name [fanout_capacitance $corner_name $name]]
                set modelled [cascade::apply $modelled $limits]
                lappend summary [cascade::summary $corner_name $name] [format \
                    "%s %s max_capacitance: +%s fF passes, +%s fails; Y %.4g pF, Y_N %.4g pF" $corner_name $name \
                    [dict get $limits step] [expr {[dict get $limits failed] eq "" ? "none" : [dict get $limits failed]}] \
                    [dict get $limits Y] [dict get $limits Y_N]]
            }
            lappend cells $modelled
            lappend summary {*}[summary $corner_name $name]
        }
        set path [path [file join [dict get $options lib] sbl_$corner_name.lib]]
        liberty::write [library $corner_name $cells] $path
        puts "wrote $path"
    }
    set channel [open [path [file join [dict get $options work] summary.txt]] w]
    puts $channel [join $summary \n]
    close $channel
    puts [join $summary \n]
}

# the characterised cells that the cascade bench holds
proc char::cascade_cells {} {
    variable options
    return [lmap name [dict get $options cells] {expr {$name in [cascade::cells] ? $name : [continue]}}]
}

# input capacitance (pF) of the twin that loads a cell's rails in the cascade
proc char::fanout_capacitance {corner name} {
    variable found
    variable setups
    set twin [cascade::twin $name]
    if {![dict exists $found $corner $twin] || ![dict exists $setups $corner $twin]} {
        error "max_capacitance of $name at $corner needs its twin $twin characterised in the same run"
    }
    return [reduce::capacitance [dict get $setups $corner $twin cell] [dict get $found $corner $twin]]
}

# steps, and each setup and hold with the greatest t that failed, under
# each side state
proc char::summary {corner cell} {
    variable steps
    variable constraints
    variable setups
    set description [dict get $setups $corner $cell cell]
    set loads [lsort -integer [dict keys [dict get $steps $corner $cell]]]
    set lines [list "$corner $cell steps (ns): [join [lmap load $loads {
        format %.4g [expr {[dict get $steps $corner $cell $load] * 1e9}]
    }] {, }]"]
    foreach kind {setup hold} {
        foreach rail [lsort [dict keys [dict get $constraints $corner $cell $kind]]] {
            set sides [cells::sides_of $description $rail]
            foreach side [lsort -integer [dict keys [dict get $constraints $corner $cell $kind $rail]]] {
                lassign [dict get $constraints $corner $cell $kind $rail $side] passes fails
                set what [expr {[llength $sides] > 1 ? " with [cells::side_text [lindex $sides $side]]" : ""}]
                lappend lines [format "%s %s %s of %s%s: %.5g ns, fails at %.5g ns" $corner $cell $kind $rail \
                    $what $passes $fails]
            }
        }
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
