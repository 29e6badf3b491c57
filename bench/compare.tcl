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

# the tables of a single-arc buffer: input capacitance, output transitions, internal energy
proc compare::buffer {text name input output} {
    set body [cell $text $name]
    set input_pin [one_group $body pin $input "$name"]
    set output_pin [one_group $body pin $output "$name"]
    set power [one_group $output_pin internal_power "" "$name pin $output"]
    set timing [one_group $output_pin timing "" "$name pin $output"]
    set result [dict create capacitance [attribute $input_pin capacitance "$name pin $input"]]
    foreach {key group keyword} {rise_power power rise_power fall_power power fall_power
                                 rise_transition timing rise_transition fall_transition timing fall_transition} {
        dict set result $key [table [one_group [set $group] $keyword "" "$name pin $output"] "$name $keyword"]
    }
    return $result
}

# energy of one output toggle in the Liberty's units (pF, V, ns, pJ), with a
# buffer of the same kind driving it from the source transition and fanouts
# of its own kind plus a wire as its load. a rise and a fall together draw
# C V^2 of the load plus both internal energies, because the kit's internal
# energy of a rise holds +C V^2 / 2 and that of a fall -C V^2 / 2
proc compare::toggle_energy {cell source_transition fanouts wire vdd} {
    set pin [dict get $cell capacitance]
    set load [expr {$fanouts * $pin + $wire}]
    set rise_in [lookup [dict get $cell rise_transition] $source_transition $pin]
    set fall_in [lookup [dict get $cell fall_transition] $source_transition $pin]
    set rise [lookup [dict get $cell rise_power] $rise_in $load]
    set fall [lookup [dict get $cell fall_power] $fall_in $load]
    set own [expr {($rise + $fall) / ($vdd * $vdd)}]
    return [dict create load $load own $own rise_transition $rise_in fall_transition $fall_in \
                toggle [expr {($load + $own) * $vdd * $vdd / 2}]]
}

# toggles of a waveform across a threshold within a window
proc compare::toggles {times values threshold from to} {
    set count 0
    set state ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        set high [expr {$value > $threshold}]
        if {$state ne "" && $high != $state} {
            incr count
        }
        set state $high
    }
    if {$state eq ""} {
        error "no samples between $from and $to"
    }
    return $count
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
