source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval compare {}

# Liberty groups

proc compare::read_file {path} {
    if {![file readable $path]} {
        error "$path: no Liberty file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# body of the group that opens at index start (at its keyword), and where it ends
proc compare::group_at {text start} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        error "group at $start has no body"
    }
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [list [string range $text $open+1 $index-1] $index]
            }
        }
    }
    error "group at $start is not closed"
}

# bodies of the groups KEYWORD (NAME) directly inside text, NAME may be empty
proc compare::groups {text keyword {name ""}} {
    set found [list]
    set depth 0
    set length [string length $text]
    set pattern [format {^%s\s*\(\s*"?%s"?\s*\)\s*\{} $keyword [expr {$name eq "" ? {[^)]*} : $name}]]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
        } elseif {$depth == 0 && [string is alpha $char] && ($index == 0 || ![string is wordchar [string index $text $index-1]])} {
            if {[regexp $pattern [string range $text $index $index+200]]} {
                lassign [group_at $text $index] body end
                lappend found $body
                set index $end
            }
        }
    }
    return $found
}

proc compare::one_group {text keyword name what} {
    set found [groups $text $keyword $name]
    if {[llength $found] != 1} {
        error "$what: [llength $found] groups $keyword ($name), expected 1"
    }
    return [lindex $found 0]
}

proc compare::cell {text name} {
    set start [string first "cell (\"$name\")" $text]
    if {$start < 0} {
        error "no cell $name in the Liberty file"
    }
    return [lindex [group_at $text $start] 0]
}

proc compare::attribute {text name what} {
    if {![regexp -line "^\\s*$name\\s*:\\s*(\\S+?)\\s*;" $text -> value]} {
        error "$what has no $name"
    }
    if {![measure::is_number $value]} {
        error "$what: $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc compare::numbers {text what} {
    set values [list]
    foreach word [split [string map {\" "" \\ "" \n ""} $text] ,] {
        set word [string trim $word]
        if {![measure::is_number $word]} {
            error "$what: '$word' is not a number"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

# a two-index table: index_1 is the input transition, index_2 the load
proc compare::table {body what} {
    foreach key {index_1 index_2 values} {
        if {![regexp "$key\\s*\\((\[^)\]*)\\)" $body -> inside]} {
            error "$what has no $key"
        }
        set parsed($key) $inside
    }
    set first [numbers $parsed(index_1) "$what index_1"]
    set second [numbers $parsed(index_2) "$what index_2"]
    set rows [regexp -all -inline {"[^"]*"} $parsed(values)]
    if {[llength $rows] != [llength $first]} {
        error "$what: [llength $rows] rows of values, expected [llength $first]"
    }
    set values [list]
    foreach row $rows {
        set row_values [numbers $row "$what values"]
        if {[llength $row_values] != [llength $second]} {
            error "$what: a row of [llength $row_values] values, expected [llength $second]"
        }
        lappend values $row_values
    }
    return [dict create index_1 $first index_2 $second values $values]
}

proc compare::bracket {points value what} {
    set count [llength $points]
    if {$value < [lindex $points 0] || $value > [lindex $points end]} {
        error "$what $value lies outside the table ([lindex $points 0] to [lindex $points end])"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $points $index+1]} {
            break
        }
    }
    set low [lindex $points $index]
    set high [lindex $points $index+1]
    return [list $index [expr {($value - $low) / ($high - $low)}]]
}

# bilinear within the table, never beyond it
proc compare::lookup {table transition load} {
    lassign [bracket [dict get $table index_1] $transition transition] row along_row
    lassign [bracket [dict get $table index_2] $load load] column along_column
    set values [dict get $table values]
    set low [expr {[lindex $values $row $column] * (1 - $along_column)
                   + [lindex $values $row $column+1] * $along_column}]
    set high [expr {[lindex $values $row+1 $column] * (1 - $along_column)
                    + [lindex $values $row+1 $column+1] * $along_column}]
    return [expr {$low * (1 - $along_row) + $high * $along_row}]
}

# a one-index table of an input pin's internal energy
proc compare::table1 {body what} {
    foreach key {index_1 values} {
        if {![regexp "$key\\s*\\((\[^)\]*)\\)" $body -> inside]} {
            error "$what has no $key"
        }
        set parsed($key) $inside
    }
    if {[regexp {index_2} $body]} {
        error "$what has index_2, expected one index"
    }
    set first [numbers $parsed(index_1) "$what index_1"]
    set rows [regexp -all -inline {"[^"]*"} $parsed(values)]
    if {[llength $rows] != 1} {
        error "$what: [llength $rows] rows of values, expected 1"
    }
    set values [numbers [lindex $rows 0] "$what values"]
    if {[llength $values] != [llength $first]} {
        error "$what: [llength $values] values, expected [llength $first]"
    }
    return [dict create index_1 $first values $values]
}

proc compare::lookup1 {table transition} {
    lassign [bracket [dict get $table index_1] $transition transition] index along
    set values [dict get $table values]
    return [expr {[lindex $values $index] * (1 - $along) + [lindex $values $index+1] * $along}]
}

proc compare::related {group what} {
    if {![regexp {related_pin\s*:\s*"([^"]*)"} $group -> pin]} {
        error "$what has no related_pin"
    }
    return $pin
}

# the output transitions of a buffer that drives an input under test
proc compare::driver {text name input output} {
    set body [cell $text $name]
    set output_pin [one_group $body pin $output $name]
    set timing [one_group $output_pin timing "" "$name pin $output"]
    if {[related $timing "$name pin $output timing"] ne $input} {
        error "$name pin $output: timing is not related to $input"
    }
    set result [dict create capacitance [attribute [one_group $body pin $input $name] capacitance "$name pin $input"]]
    foreach keyword {rise_transition fall_transition} {
        dict set result $keyword [table [one_group $timing $keyword "" "$name pin $output"] "$name $keyword"]
    }
    return $result
}

# a combinational cell: each input's capacitance and internal energy, which
# may be absent, and for each input the internal energy of the output's
# rise and fall that it causes. a when condition is refused, since the hand
# calculation has no state to choose by
proc compare::gate {text name inputs output} {
    set body [cell $text $name]
    set pins [dict create]
    foreach input $inputs {
        set pin [one_group $body pin $input $name]
        set entry [dict create capacitance [attribute $pin capacitance "$name pin $input"]]
        set powers [groups $pin internal_power]
        if {[llength $powers] > 1} {
            error "$name pin $input: [llength $powers] groups internal_power (), expected 0 or 1"
        }
        foreach power $powers {
            if {[regexp {when\s*:} $power]} {
                error "$name pin $input: internal power with a when condition"
            }
            foreach keyword {rise_power fall_power} {
                dict set entry $keyword [table1 [one_group $power $keyword "" "$name pin $input"] "$name $input $keyword"]
            }
        }
        dict set pins $input $entry
    }

    set output_pin [one_group $body pin $output $name]
    set found [dict create]
    foreach power [groups $output_pin internal_power] {
        set input [related $power "$name pin $output internal_power"]
        if {$input ni $inputs} {
            error "$name pin $output: internal power related to $input, not an input under test"
        }
        if {[dict exists $found $input]} {
            error "$name pin $output: two groups internal_power related to $input"
        }
        if {[regexp {when\s*:} $power]} {
            error "$name pin $output: internal power with a when condition"
        }
        dict set found $input $power
    }
    set arcs [dict create]
    dict for {input power} $found {
        foreach keyword {rise_power fall_power} {
            dict set arcs $input $keyword [table [one_group $power $keyword "" "$name pin $output"] "$name $input $keyword"]
        }
    }
    foreach input $inputs {
        if {![dict exists $arcs $input]} {
            error "$name pin $output: no internal power related to $input"
        }
    }
    return [dict create pins $pins arcs $arcs]
}

# output of each kind of cell under test
proc compare::function {kind a {b ""}} {
    switch -- $kind {
        buf {return $a}
        and2 {return [expr {$a && $b}]}
        xor2 {return [expr {$a ^ $b}]}
    }
    error "no function for $kind"
}

proc compare::edge {before after} {
    if {$before == $after} {
        return none
    }
    return [expr {$after ? "rise" : "fall"}]
}

# the changes into each cycle from first to last; streams holds the bits of
# A and, for a two-input cell, of B
proc compare::events {kind streams first last} {
    set inputs [lrange {A B} 0 [llength $streams]-1]
    set length [llength [lindex $streams 0]]
    foreach stream $streams {
        if {[llength $stream] != $length} {
            error "input streams of [llength $stream] and $length bits"
        }
    }
    if {$first < 1 || $last >= $length || $first > $last} {
        error "cycles $first to $last do not lie within the $length bits after the first"
    }
    set events [list]
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set before [list]
        set after [list]
        set edges [dict create]
        foreach input $inputs stream $streams {
            set was [lindex $stream $cycle-1]
            set now [lindex $stream $cycle]
            lappend before $was
            lappend after $now
            dict set edges $input [edge $was $now]
        }
        set output [edge [function $kind {*}$before] [function $kind {*}$after]]
        lappend events [dict create cycle $cycle inputs $edges output $output]
    }
    return $events
}

# energy in the Liberty's units (pF, V, ns, pJ) that a cell draws over the
# events, its inputs driven by the buffer from the source transition and its
# output carrying the load. an output edge draws
# C V^2 / 2 of the load and the internal energy of its arc, because the kit's
# internal energy of a rise holds +C V^2 / 2 and that of a fall -C V^2 / 2.
# the arcs of two inputs that move together are averaged, and an input edge
# that leaves the output still draws that pin's internal energy
proc compare::hand_energy {cell driver events source_transition load vdd} {
    set transitions [dict create]
    dict for {input pin} [dict get $cell pins] {
        foreach edge {rise fall} {
            dict set transitions $input $edge \
                [lookup [dict get $driver ${edge}_transition] $source_transition [dict get $pin capacitance]]
        }
    }

    set load_part 0.0
    set arc_part 0.0
    set pin_part 0.0
    set toggles 0
    foreach event $events {
        set moved [list]
        dict for {input edge} [dict get $event inputs] {
            if {$edge ne "none"} {
                lappend moved $input $edge
            }
        }
        set output [dict get $event output]
        if {$output ne "none"} {
            if {[llength $moved] == 0} {
                error "cycle [dict get $event cycle]: the output moves with no input"
            }
            incr toggles
            set sum 0.0
            foreach {input edge} $moved {
                set table [dict get $cell arcs $input ${output}_power]
                set sum [expr {$sum + [lookup $table [dict get $transitions $input $edge] $load]}]
            }
            set arc_part [expr {$arc_part + $sum / ([llength $moved] / 2)}]
            set load_part [expr {$load_part + $load * $vdd * $vdd / 2}]
            continue
        }
        foreach {input edge} $moved {
            set pin [dict get $cell pins $input]
            if {[dict exists $pin ${edge}_power]} {
                set pin_part [expr {$pin_part + [lookup1 [dict get $pin ${edge}_power] [dict get $transitions $input $edge]]}]
            }
        }
    }
    return [dict create load $load toggles $toggles load_part $load_part arc_part $arc_part pin_part $pin_part \
                total [expr {$load_part + $arc_part + $pin_part}] transitions $transitions]
}

# window lines of the comparison deck
proc compare::window {path name} {
    if {![file readable $path]} {
        error "$path: no simulator output"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^compare window $name .*\$" $text]
    if {[llength $found] != 1} {
        error "$path: [llength $found] window lines for $name, expected 1"
    }
    set pattern "^compare window $name from (\\S+) to (\\S+) cycles (\\d+)\$"
    if {![regexp $pattern [lindex $found 0] -> from to cycles]
        || ![measure::is_number $from] || ![measure::is_number $to] || $cycles < 1 || $from >= $to} {
        error "$path: garbled window line '[lindex $found 0]'"
    }
    return [dict create from $from to $to cycles $cycles]
}

proc compare::frequency {path} {
    if {![file readable $path]} {
        error "$path: no simulator output"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^compare frequency .*$} $text]
    if {[llength $found] != 1} {
        error "$path: [llength $found] frequency lines, expected 1"
    }
    if {![regexp {^compare frequency (\S+)$} [lindex $found 0] -> value] || ![measure::is_number $value] || $value <= 0} {
        error "$path: garbled frequency line '[lindex $found 0]'"
    }
    return [expr {double($value)}]
}

# net energy -v * i that a source delivers between consecutive bounds, by
# trapezoids on the samples with each bound placed between two of them
proc compare::interval_energies {times volts amps bounds} {
    if {[llength $bounds] < 2} {
        error "fewer than two bounds"
    }
    if {[lindex $bounds 0] < [lindex $times 0] || [lindex $bounds end] > [lindex $times end]} {
        error "bounds [lindex $bounds 0] to [lindex $bounds end] lie outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set energies [list]
    set index 0
    set count [llength $times]
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        if {$from >= $to} {
            error "bounds $from and $to are not in order"
        }
        while {$index < $count - 2 && [lindex $times $index+1] <= $from} {
            incr index
        }
        set sum 0.0
        for {set step $index} {$step < $count - 1} {incr step} {
            set start [lindex $times $step]
            set end [lindex $times $step+1]
            if {$start >= $to} {
                break
            }
            if {$end <= $from || $end == $start} {
                continue
            }
            set power_start [expr {-[lindex $volts $step] * [lindex $amps $step]}]
            set power_end [expr {-[lindex $volts $step+1] * [lindex $amps $step+1]}]
            set left [expr {max($start, $from)}]
            set right [expr {min($end, $to)}]
            set slope [expr {($power_end - $power_start) / ($end - $start)}]
            set sum [expr {$sum + ($power_start + $slope * ($left + $right - 2 * $start) / 2.0) * ($right - $left)}]
        }
        lappend energies $sum
    }
    return $energies
}

# the value of a waveform at a time, between the samples around it
proc compare::sample {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $times $low]
    set end [lindex $times $high]
    if {$end == $start} {
        return [lindex $values $low]
    }
    return [expr {[lindex $values $low] + ([lindex $values $high] - [lindex $values $low]) * ($time - $start) / ($end - $start)}]
}
