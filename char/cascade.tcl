# max_capacitance of the SBL outputs: the cascade bench of bench/cascade.sp
# with extra load on the rails of the cells under test

source [file join $char::root bench cascade_post.tcl]

namespace eval char::cascade {
    # extra load on each rail of a cell under test (fF), beyond the bench's own
    variable steps {0 2 5 10 15 20 25 30 35 45 60}
    variable limit 0.90

    variable deck bench/cascade.sp
    variable extra_line {.param extra = 0}

    # the bench's own wire on a rail (fF); the fanout pins on it come from
    # bench/cascade_cells.tcl
    variable wire 2.0
    variable outputs {Y Y_N}

    # corner, step and cell to swing and wrong half cycles
    variable found [dict create]
}

# the bench's cells that this run characterises; a cell needs its twin, which
# loads it, and the drivers of its inputs in the same run
proc char::cascade::cells {} {
    set bench [::cascade_cells::cells]
    if {![info exists ::char::options]} {
        return $bench
    }
    set chosen [dict get $::char::options cells]
    set kept [lmap cell $bench {expr {$cell in $chosen ? $cell : [continue]}}]
    if {[llength $kept] == 0} {
        return {}
    }
    foreach cell $kept {
        foreach needed [list [twin $cell] [::cascade_cells::driver $cell]] {
            if {$needed ni $chosen} {
                error "the cascade of $cell needs $needed characterised in the same run"
            }
        }
    }
    return $kept
}

proc char::cascade::twin {cell} {
    return [::cascade_cells::twin $cell]
}

# a deck costs its periods times its gates, which puts it ahead of every
# other deck, as its run is the longest
proc char::cascade::cost {} {
    set gates 0
    foreach cell [cells] {
        incr gates [expr {[llength [::cascade_cells::pairs $cell]] + 3}]
    }
    return [expr {double($gates) * [::cascade_cells::stop] / $::cascade_cells::period}]
}

# lines of the deck without the groups of the cells that this run leaves
# out; a group starts at a comment that names a bench cell and ends at the
# next empty line
proc char::cascade::select {lines kept} {
    set bench [::cascade_cells::cells]
    set selected [list]
    set keep 1
    foreach line $lines {
        if {[regexp {^\* (\S+)$} $line -> name] && $name in $bench} {
            set keep [expr {$name in $kept}]
        } elseif {[string trim $line] eq ""} {
            set keep 1
        }
        if {$keep} {
            lappend selected $line
        }
    }
    return $selected
}

# the bench deck with the corner's models, parameters and netlists before it,
# its title replaced, $ROOT made absolute, the extra load set and the cells
# of this run kept
proc char::cascade::text {corner netlists load models} {
    variable deck
    variable extra_line
    set path [::char::path $deck]
    set lines [split [string trimright [::char::cells::read_text $path] \n] \n]
    if {[string tolower [lindex $lines end]] ne ".end"} {
        error "$path: the last line is not .end"
    }
    set body [lrange $lines 1 end-1]
    set index [lsearch -exact $body $extra_line]
    if {$index < 0 || [llength [lsearch -all -exact $body $extra_line]] != 1} {
        error "$path: no single line '$extra_line'"
    }
    set body [lreplace $body $index $index [format ".param extra = %gf" $load]]
    set body [lmap line $body {string map [list \$ROOT $::char::root] $line}]
    set body [select $body [cells]]

    set head [list "* cascade of bench/cascade.sp at [dict get $corner name], $load fF extra"]
    if {$models ne ""} {
        lappend head $models
    }
    lappend head ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" \
        ".param vcc=[dict get $corner vcc]"
    foreach netlist $netlists {
        lappend head ".include \"[file normalize $netlist]\""
    }
    return [join [concat $head $body [list ".control" "echo \"char_end = 1\"" ".endc" ".end"]] \n]
}

proc char::cascade::decks {corner netlists models} {
    variable steps
    set decks [list]
    foreach load $steps {
        set deck [dict create text [text $corner $netlists $load $models] \
            figures {extra_load_ff load} cost [cost]]
        set made [::char::make [dict get $corner name] cascade l$load $deck {}]
        dict set made then [list char::parsed [list char::cascade::done [dict get $corner name] $load \
            [dict get $corner vdd] [dict get $made folder]]]
        lappend decks $made
    }
    return $decks
}

# the printed load must be the step, so the substitution took
proc char::cascade::done {corner load peak folder figures} {
    variable found
    set printed [dict get $figures extra_load_ff]
    if {abs($printed - $load) > 1e-6 * max(1.0, $load)} {
        error "the deck ran with $printed fF, not $load fF"
    }
    foreach cell [cells] {
        set table [measure::read_wrdata [file join $folder [::cascade::waveform $cell]]]
        set result [::cascade::measure $cell $table $peak]
        dict set found $corner $load $cell [dict create swing [dict get $result swing] \
            wrong [llength [dict get $result wrong]]]
    }
    return {}
}

proc char::cascade::passes {figure} {
    variable limit
    return [expr {[dict get $figure wrong] == 0 && [dict get $figure swing] >= $limit}]
}

# figures is step to {swing wrong}; the largest step up to which every
# step passes, and the first that fails (empty when none does)
proc char::cascade::largest {figures what} {
    set steps [lsort -real [dict keys $figures]]
    if {[llength $steps] == 0} {
        error "$what: no load step"
    }
    set passed ""
    set failed ""
    foreach step $steps {
        if {![passes [dict get $figures $step]]} {
            set failed $step
            break
        }
        set passed $step
    }
    if {$passed eq ""} {
        error "$what: fails the swing limit at the least step, [lindex $steps 0] fF ([text_of [dict get $figures $failed]])"
    }
    return [list $passed $failed]
}

proc char::cascade::text_of {figure} {
    if {[dict get $figure wrong] > 0} {
        return "wrong value in [dict get $figure wrong] half cycles"
    }
    return "swing [format %.4f [dict get $figure swing]]"
}

# max_capacitance (pF) of each output: the bench's own load on that rail,
# its wire and the twin's input pins there (pF, from the same run), plus
# the largest passing step
proc char::cascade::max_capacitance {corner cell capacitance} {
    variable found
    variable wire
    set figures [dict create]
    dict for {step cells} [dict get $found $corner] {
        if {![dict exists $cells $cell]} {
            error "$cell at $corner: no swing at $step fF"
        }
        dict set figures $step [dict get $cells $cell]
    }
    lassign [largest $figures "$cell at $corner"] passed failed
    set result [dict create step $passed failed $failed]
    dict for {output inputs} [::cascade_cells::fanout_pins $cell] {
        set own [expr {$wire * 1e-3}]
        foreach input $inputs {
            if {![dict exists $capacitance $input]} {
                error "$cell at $corner: no capacitance of $input of [twin $cell]"
            }
            set own [expr {$own + [dict get $capacitance $input capacitance]}]
        }
        dict set result $output [expr {$own + $passed * 1e-3}]
    }
    return $result
}

# the cell's output pins with their max_capacitance
proc char::cascade::apply {cell limits} {
    variable outputs
    set pins [list]
    foreach pin [dict get $cell pins] {
        set name [dict get $pin name]
        if {$name in $outputs} {
            dict set pin max_capacitance [dict get $limits $name]
        }
        lappend pins $pin
    }
    dict set cell pins $pins
    return $cell
}

proc char::cascade::summary {corner cell} {
    variable found
    set line "$corner $cell swing at +fF:"
    foreach step [lsort -real [dict keys [dict get $found $corner]]] {
        append line " $step [text_of [dict get $found $corner $step $cell]],"
    }
    return [string trimright $line ,]
}
