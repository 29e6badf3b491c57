# cells of the library's own benches, from which their decks are written

namespace eval cascade_cells {
    # SBL cells without their twins (NAME_pcb); pairs are the dual-rail
    # inputs in port order, and function gives Y from them
    variable logic {
        sbl_buf_x2  {pairs {A}   function {$A}}
        sbl_and2_x1 {pairs {A B} function {$A & $B}}
        sbl_xor2_x1 {pairs {A B} function {$A ^ $B}}
    }

    # cells with no logic, which only the sleep bench holds
    variable physical {sbl_tap sbl_fill_x1 sbl_fill_x2 sbl_fill_x4 sbl_fill_x8}

    # each input pair of a cell under test is driven by this buffer, on the
    # other phase, from ideal sources
    variable driver sbl_buf_x2

    variable period 2e-9
    variable startup_cycles 2

    # the pattern of a one-pair cell, after the start-up bits 1 and 0
    variable single {0 0 1 1 1 0 1 0 0 1 1 0 1 1 1 0}

    # wire on every output rail of every gate of a cascade (F)
    variable wire 2e-15
    variable resistance 50
}

proc cascade_cells::is_twin {cell} {
    return [string match *_pcb $cell]
}

proc cascade_cells::base {cell} {
    if {[is_twin $cell]} {
        return [string range $cell 0 end-4]
    }
    return $cell
}

proc cascade_cells::twin {cell} {
    if {[is_twin $cell]} {
        return [base $cell]
    }
    return ${cell}_pcb
}

proc cascade_cells::describe {cell} {
    variable logic
    set name [base $cell]
    if {![dict exists $logic $name]} {
        error "$cell is no SBL cell of bench/cascade_cells.tcl"
    }
    return [dict get $logic $name]
}

# every SBL cell, each base cell followed by its twin
proc cascade_cells::cells {} {
    variable logic
    set found [list]
    foreach name [dict keys $logic] {
        lappend found $name [twin $name]
    }
    return $found
}

# every cell of the sleep bench
proc cascade_cells::sleep_cells {} {
    variable physical
    return [concat [cells] $physical]
}

proc cascade_cells::pairs {cell} {
    return [dict get [describe $cell] pairs]
}

# the phase that a cell taps, and how many periods it lags PC
proc cascade_cells::phase {cell} {
    return [expr {[is_twin $cell] ? "pc_b" : "pc"}]
}

proc cascade_cells::lag {cell} {
    return [expr {[is_twin $cell] ? 0.5 : 0.0}]
}

proc cascade_cells::ports {cell} {
    variable physical
    if {$cell in $physical} {
        return {PC PC_B VCC VGND VPWR}
    }
    set ports [list]
    foreach pair [pairs $cell] {
        lappend ports $pair ${pair}_N
    }
    return [concat $ports {Y Y_N PC PC_B VCC VGND VPWR}]
}

# Y for one value of the inputs, given as one bit a pair
proc cascade_cells::output {cell bits} {
    set names [pairs $cell]
    if {[llength $bits] != [llength $names]} {
        error "$cell takes [llength $names] input bits, not '$bits'"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "$cell: input bit '$bit' is not 0 or 1"
        }
    }
    return [expr {[apply [list $names [list expr [dict get [describe $cell] function]]] {*}$bits] ? 1 : 0}]
}

# the pair of each of the two fanouts that the cell's rails drive: the first
# pair of the first fanout and the second pair of the second, where there is one
proc cascade_cells::fanout_pairs {cell} {
    set names [pairs $cell]
    return [list [lindex $names 0] [lindex $names [expr {min(1, [llength $names] - 1)}]]]
}

# the twin's input pins that the two fanouts put on each output rail
proc cascade_cells::fanout_pins {cell} {
    set pins [dict create Y {} Y_N {}]
    foreach pair [fanout_pairs $cell] {
        dict lappend pins Y $pair
        dict lappend pins Y_N ${pair}_N
    }
    return $pins
}

# the input bits of a fanout whose pair at index takes the cell's output;
# every other pair holds 1
proc cascade_cells::fanout_bits {cell index bit} {
    set pair [lindex [fanout_pairs $cell] $index]
    return [lmap name [pairs $cell] {expr {$name eq $pair ? $bit : 1}}]
}

# the driver of a cell's inputs, on the other phase
proc cascade_cells::driver {cell} {
    variable driver
    return [expr {[is_twin $cell] ? $driver : [twin $driver]}]
}

# data
#
# A pattern is a list of input values, one a cycle, each a list of one bit a
# pair. A one-pair cell takes the pattern above. Two pairs run through every
# value following every value once (a de Bruijn sequence), and more pairs
# through every value in Gray code order and then in counting order, so that
# each input holds and toggles both ways.

proc cascade_cells::startup {count} {
    if {$count == 1} {
        return {{1} {0}}
    }
    return [list [bits_of [expr {(1 << $count) - 1}] $count] [bits_of 0 $count]]
}

proc cascade_cells::pattern {count} {
    variable single
    if {![string is integer -strict $count] || $count < 1} {
        error "no pattern for '$count' input pairs"
    }
    if {$count == 1} {
        return [lmap bit $single {list $bit}]
    }
    set values [expr {1 << $count}]
    if {$count == 2} {
        set sequence [lrange [de_bruijn $values] 1 end]
        lappend sequence 0
    } else {
        set sequence [list]
        for {set value 0} {$value < $values} {incr value} {
            lappend sequence [expr {$value ^ ($value >> 1)}]
        }
        for {set value 0} {$value < $values} {incr value} {
            lappend sequence $value
        }
    }
    return [lmap value $sequence {bits_of $value $count}]
}

# the start-up values and then the pattern
proc cascade_cells::values {count} {
    return [concat [startup $count] [pattern $count]]
}

# value as bits, the first pair the most significant
proc cascade_cells::bits_of {value count} {
    set bits [list]
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        lappend bits [expr {($value >> $index) & 1}]
    }
    return $bits
}

# every pair of symbols once in a cyclic sequence of symbols squared, as
# concatenated Lyndon words
proc cascade_cells::de_bruijn {symbols} {
    set sequence [list]
    for {set first 0} {$first < $symbols} {incr first} {
        lappend sequence $first
        for {set second [expr {$first + 1}]} {$second < $symbols} {incr second} {
            lappend sequence $first $second
        }
    }
    return $sequence
}

# bits of one pair over every cycle, start-up included
proc cascade_cells::pair_bits {cell pair} {
    set index [lsearch -exact [pairs $cell] $pair]
    if {$index < 0} {
        error "$cell has no input pair $pair"
    }
    return [lmap value [values [llength [pairs $cell]]] {lindex $value $index}]
}

proc cascade_cells::cycles {cell} {
    return [llength [values [llength [pairs $cell]]]]
}

# the run must cover the fanouts of the last bit of every cascade, which
# hold it from 1.75 to 2.25 periods after its cycle starts, and the twin's
# half a period later still
proc cascade_cells::stop {} {
    variable period
    set cycles 0
    foreach cell [cells] {
        set cycles [expr {max($cycles, [cycles $cell])}]
    }
    return [expr {($cycles + 2) * $period}]
}
