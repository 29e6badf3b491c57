# cells the characteriser knows, and what it reads about them

namespace eval char::cells {
    variable known [dict create]

    # The sequence is the one signoff drives (its vectors key), written as the
    # pins each vector sets, and every input starts at 0. Arc and leakage
    # vectors are numbered from 1 as in doc/liberty_model.rst. pairs lists
    # each data input as its true and false rail, and sides the levels of the
    # other true rails under which a pair's setup and hold are measured.
    dict set known sbl_buf_x2 {
        clock PC
        through PC_B
        inputs {A A_N PC PC_B}
        outputs {Y Y_N}
        functions {Y IQ Y_N IQN}
        next_state A
        pairs {A A_N}
        sides {A {{}}}
        sequence {
            {A 1}
            {PC 1 A 0}
            {PC 0 A_N 1}
            {PC 1 A_N 0}
            {PC 0 A 1}
            {PC 1 A 0}
            {PC 0 A 1}
            {PC 1 A 0}
            {PC 0 A_N 1}
            {PC 1 A_N 0}
            {PC 0 A_N 1}
            {PC 1 A_N 0}
            {PC 0 A 1}
            {PC_B 1}
            {PC_B 0}
        }
        arcs {
            {output Y edge rise vectors {2}}
            {output Y edge fall vectors {3 7}}
            {output Y_N edge rise vectors {4}}
            {output Y_N edge fall vectors {5 11}}
        }
        leakage {13 3 2}
    }

    # a pair decides the output of and2 only while the other is 1, and
    # either level of the other lets it decide that of xor2
    dict set known sbl_and2_x1 [list pairs {A A_N B B_N} next_state "A & B" \
        sides {A {{B 1}} B {{A 1}}}]
    dict set known sbl_xor2_x1 [list pairs {A A_N B B_N} next_state "A ^ B" \
        sides {A {{B 0} {B 1}} B {{A 0} {A 1}}}]
}

# The whole description of a gate from its pairs, function and sides.
# Every input value is taken in turn from all rails false upwards, the
# first pair being the most significant, and each is captured twice, so
# that it is held once and toggled once. The data rails return to the spacer
# as the phase rises and the next value arrives as it falls. The sequence
# ends at its first value, and then the pass-through track moves alone.
proc char::cells::gate {given} {
    foreach key {pairs next_state sides} {
        if {![dict exists $given $key]} {
            error "the description has no $key"
        }
    }
    set pairs [dict get $given pairs]
    set cell [dict merge {clock PC through PC_B outputs {Y Y_N} functions {Y IQ Y_N IQN}} $given]
    dict set cell inputs [concat $pairs PC PC_B]

    set count [expr {1 << ([llength $pairs] / 2)}]
    set values [list]
    for {set value 0} {$value < $count} {incr value} {
        lappend values $value $value
    }
    lappend values 0
    set sequence [list [value_rails $pairs [lindex $values 0] 1]]
    foreach value [lrange $values 0 end-1] next [lrange $values 1 end] {
        lappend sequence [concat {PC 1} [value_rails $pairs $value 0]] \
            [concat {PC 0} [value_rails $pairs $next 1]]
    }
    lappend sequence {PC_B 1} {PC_B 0}
    dict set cell sequence $sequence
    dict set cell arcs [derived_arcs $cell]
    dict set cell leakage [derived_leakage $cell]
    return $cell
}

# the rail of each pair that is high for a value, set to level
proc char::cells::value_rails {pairs value level} {
    set count [expr {[llength $pairs] / 2}]
    set vector [list]
    set index 0
    foreach {true false} $pairs {
        set bit [expr {($value >> ($count - 1 - $index)) & 1}]
        lappend vector [expr {$bit ? $true : $false}] $level
        incr index
    }
    return $vector
}

# the rising_edge arc of an output at every vector that captures a 1 on
# it, and its clear arc at every vector that lowers the phase after one
proc char::cells::derived_arcs {cell} {
    set arcs [list]
    foreach output [dict get $cell outputs] {
        set rises [list]
        set falls [list]
        foreach capture [captures $cell] {
            lassign $capture number levels
            if {[output_value $cell $output $levels]} {
                lappend rises $number
                set fall [next_fall $cell $number]
                if {$fall ne ""} {
                    lappend falls $fall
                }
            }
        }
        lappend arcs [list output $output edge rise vectors $rises] \
            [list output $output edge fall vectors $falls]
    }
    return $arcs
}

# Three states, as for the buffer: the last vector that lowers the phase,
# the first vector with the phase low and the true output the other way,
# and the first capture of a 1 on the true output
proc char::cells::derived_leakage {cell} {
    set clock [dict get $cell clock]
    set output [lindex [dict get $cell outputs] 0]
    set count [llength [dict get $cell sequence]]
    set last ""
    for {set number 2} {$number <= $count} {incr number} {
        set moved [moves $cell $number]
        if {[dict exists $moved $clock] && [dict get $moved $clock] == 0} {
            set last $number
        }
    }
    if {$last eq ""} {
        error "the sequence never lowers $clock"
    }
    set wanted [expr {![output_value $cell $output [at $cell $last]]}]
    set other ""
    for {set number 1} {$number <= $count && $other eq ""} {incr number} {
        set levels [at $cell $number]
        if {[dict get $levels $clock] == 0 && [output_value $cell $output $levels] == $wanted} {
            set other $number
        }
    }
    set captured ""
    foreach capture [captures $cell] {
        lassign $capture number levels
        if {[output_value $cell $output $levels]} {
            set captured $number
            break
        }
    }
    if {$other eq "" || $captured eq ""} {
        error "the sequence does not give the three leakage states"
    }
    return [list $last $other $captured]
}

proc char::cells::swap_phase {levels} {
    set swapped [dict create]
    dict for {pin level} $levels {
        dict set swapped [string map {PC_B PC PC PC_B} $pin] $level
    }
    return $swapped
}

# a twin is its base cell with PC and PC_B exchanged
proc char::cells::twin {base} {
    set twin [dict create]
    dict for {key value} $base {
        switch -- $key {
            clock - through - inputs - outputs {
                dict set twin $key [lmap pin $value {string map {PC_B PC PC PC_B} $pin}]
            }
            sequence {
                dict set twin $key [lmap vector $value {swap_phase $vector}]
            }
            default {
                dict set twin $key $value
            }
        }
    }
    return $twin
}

# a known entry without a sequence is a gate that the rest follows from
proc char::cells::expand {name entry} {
    if {[dict exists $entry sequence]} {
        return $entry
    }
    if {[catch {gate $entry} cell]} {
        error "$name: $cell"
    }
    return $cell
}

proc char::cells::describe {name} {
    variable known
    if {[dict exists $known $name]} {
        return [check $name [expand $name [dict get $known $name]]]
    }
    set base [string range $name 0 end-4]
    if {[string match *_pcb $name] && [dict exists $known $base]} {
        return [check $name [twin [expand $name [dict get $known $base]]]]
    }
    error "$name: no description in char/cells.tcl"
}

# levels of every input after each vector, from the first
proc char::cells::levels {cell} {
    set now [dict create]
    foreach pin [dict get $cell inputs] {
        dict set now $pin 0
    }
    set found [list]
    foreach vector [dict get $cell sequence] {
        set now [dict merge $now $vector]
        lappend found $now
    }
    return $found
}

# levels after vector number (from 1)
proc char::cells::at {cell number} {
    set all [levels $cell]
    if {![string is integer -strict $number] || $number < 1 || $number > [llength $all]} {
        error "no vector $number in the sequence"
    }
    return [lindex $all [expr {$number - 1}]]
}

# pins that vector number changes, with their new levels
proc char::cells::moves {cell number} {
    if {$number < 2} {
        error "vector $number is the starting state and moves nothing"
    }
    set before [at $cell [expr {$number - 1}]]
    set after [at $cell $number]
    set moved [dict create]
    dict for {pin level} $after {
        if {[dict get $before $pin] != $level} {
            dict set moved $pin $level
        }
    }
    return $moved
}

# the first vector that moves each input up and down
proc char::cells::capacitance {cell} {
    set found [dict create]
    set count [llength [dict get $cell sequence]]
    for {set number 2} {$number <= $count} {incr number} {
        dict for {pin level} [moves $cell $number] {
            set edge [expr {$level ? "rise" : "fall"}]
            if {![dict exists $found $pin $edge]} {
                dict set found $pin $edge $number
            }
        }
    }
    return $found
}

# the true output's function, and the other output's as its complement
proc char::cells::output_value {cell output levels} {
    set value [::char::liberty::evaluate [::char::liberty::expression [dict get $cell next_state]] $levels]
    switch -- [dict get $cell functions $output] {
        IQ {return $value}
        IQN {return [expr {!$value}]}
    }
    error "$output: function [dict get $cell functions $output] is no state of the ff"
}

# every vector that raises the clock, with the levels it captures
proc char::cells::captures {cell} {
    set clock [dict get $cell clock]
    set found [list]
    set count [llength [dict get $cell sequence]]
    for {set number 2} {$number <= $count} {incr number} {
        set moved [moves $cell $number]
        if {[dict exists $moved $clock] && [dict get $moved $clock] == 1} {
            lappend found [list $number [at $cell [expr {$number - 1}]]]
        }
    }
    return $found
}

# the first vector after number that lowers the clock, or none
proc char::cells::next_fall {cell number} {
    set clock [dict get $cell clock]
    set count [llength [dict get $cell sequence]]
    for {set later [expr {$number + 1}]} {$later <= $count} {incr later} {
        set moved [moves $cell $later]
        if {[dict exists $moved $clock] && [dict get $moved $clock] == 0} {
            return $later
        }
    }
    return ""
}

# the value of every pair, as levels of the true rails
proc char::cells::value_of {cell levels} {
    set value [dict create]
    foreach {true false} [dict get $cell pairs] {
        dict set value $true [dict get $levels $true]
    }
    return $value
}

# the output that a rail raises when it arrives under a side state
proc char::cells::raised {cell rail side} {
    set levels $side
    foreach {true false} [dict get $cell pairs] {
        if {$rail eq $true} {
            dict set levels $true 1
        } elseif {$rail eq $false} {
            dict set levels $true 0
        }
    }
    foreach output [dict get $cell outputs] {
        if {[output_value $cell $output $levels]} {
            return $output
        }
    }
    error "no output rises when $rail arrives with [expr {[dict size $side] ? $side : "no side"}]"
}

proc char::cells::partner {cell rail} {
    set pairs [dict get $cell pairs]
    set index [lsearch -exact $pairs $rail]
    if {$index < 0} {
        error "$rail is no data rail"
    }
    return [lindex $pairs [expr {$index ^ 1}]]
}

# the true rail of the pair a rail belongs to
proc char::cells::pair_of {cell rail} {
    set pairs [dict get $cell pairs]
    set index [lsearch -exact $pairs $rail]
    if {$index < 0} {
        error "$rail is no data rail"
    }
    return [lindex $pairs [expr {$index & ~1}]]
}

proc char::cells::sides_of {cell rail} {
    return [dict get $cell sides [pair_of $cell $rail]]
}

# a side state as words such as B=1, for names and titles
proc char::cells::side_text {side} {
    return [join [lmap {pin level} $side {expr {"$pin=$level"}}]]
}

proc char::cells::check_pairs {name cell} {
    set inputs [dict get $cell inputs]
    set pairs [dict get $cell pairs]
    set phases [list [dict get $cell clock] [dict get $cell through]]
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "$name: pairs must list a true and a false rail for each data input"
    }
    foreach pin $pairs {
        if {$pin ni $inputs || $pin in $phases} {
            error "$name: $pin of pairs is not a data input"
        }
        if {[llength [lsearch -all -exact $pairs $pin]] > 1} {
            error "$name: $pin is in pairs twice"
        }
    }
    foreach pin $inputs {
        if {$pin ni $pairs && $pin ni $phases} {
            error "$name: input $pin is in no pair"
        }
    }
    set trues [lmap {true false} $pairs {set true}]
    if {[catch {::char::liberty::expression [dict get $cell next_state]} tree]} {
        error "$name: $tree"
    }
    foreach pin [::char::liberty::function_pins $tree] {
        if {$pin ni $trues} {
            error "$name: next_state names $pin, which is no true rail"
        }
    }
    dict for {output function} [dict get $cell functions] {
        if {$output ni [dict get $cell outputs] || $function ni {IQ IQN}} {
            error "$name: the function of $output must be IQ or IQN, not $function"
        }
    }
    foreach output [dict get $cell outputs] {
        if {![dict exists $cell functions $output]} {
            error "$name: output $output has no function"
        }
    }

    # each side state sets the other true rails, and under it the pair
    # decides the output
    foreach true $trues {
        if {![dict exists $cell sides $true] || [llength [dict get $cell sides $true]] == 0} {
            error "$name: no side state for the pair of $true"
        }
        foreach side [dict get $cell sides $true] {
            if {[llength $side] % 2 || [lsort [dict keys $side]] ne [lsort [lsearch -all -inline -exact -not $trues $true]]} {
                error "$name: the side state {$side} of $true does not set each other true rail once"
            }
            dict for {pin level} $side {
                if {$level ni {0 1}} {
                    error "$name: the side state {$side} of $true sets $pin to $level"
                }
            }
            set low [output_value $cell [lindex [dict get $cell outputs] 0] [dict merge $side [list $true 0]]]
            set high [output_value $cell [lindex [dict get $cell outputs] 0] [dict merge $side [list $true 1]]]
            if {$low == $high} {
                error "$name: under the side state {$side} the output is $low whatever $true is"
            }
        }
    }
    foreach true [dict keys [dict get $cell sides]] {
        if {$true ni $trues} {
            error "$name: sides names $true, which is no true rail"
        }
    }
}

# each vector sets inputs once each, to 0 or 1
proc char::cells::check_vectors {name cell} {
    set inputs [dict get $cell inputs]
    set index 0
    foreach vector [dict get $cell sequence] {
        incr index
        if {[llength $vector] % 2} {
            error "$name: vector $index is not pins and levels"
        }
        set seen [list]
        foreach {pin level} $vector {
            if {$pin ni $inputs} {
                error "$name: vector $index sets $pin, which is not an input"
            }
            if {$pin in $seen} {
                error "$name: vector $index sets $pin twice"
            }
            lappend seen $pin
            if {$level ni {0 1}} {
                error "$name: vector $index sets $pin to $level"
            }
        }
    }
}

# the inputs move as in a cascade: while the clock is low each pair holds
# one rail high, while it is high every rail is at the spacer, and the data
# rails move only with the clock
proc char::cells::check_cascade {name cell} {
    set clock [dict get $cell clock]
    set pairs [dict get $cell pairs]
    set count [llength [dict get $cell sequence]]
    for {set number 1} {$number <= $count} {incr number} {
        set levels [at $cell $number]
        foreach {true false} $pairs {
            set high [expr {[dict get $levels $true] + [dict get $levels $false]}]
            if {$high == 2} {
                error "$name: vector $number leaves $true and $false both high"
            }
            if {[dict get $levels $clock] && $high} {
                error "$name: vector $number leaves [expr {[dict get $levels $true] ? $true : $false}] high while $clock is high"
            }
            if {![dict get $levels $clock] && !$high} {
                error "$name: vector $number leaves $true and $false at the spacer while $clock is low"
            }
        }
        if {$number > 1} {
            set moved [moves $cell $number]
            foreach pin $pairs {
                if {[dict exists $moved $pin] && ![dict exists $moved $clock]} {
                    error "$name: vector $number moves $pin without moving $clock"
                }
            }
        }
    }
}

# every value is captured, captured twice running, and followed by another
proc char::cells::check_values {name cell} {
    set captured [lmap capture [captures $cell] {value_of $cell [lindex $capture 1]}]
    set last [value_of $cell [at $cell [llength [dict get $cell sequence]]]]
    set count [expr {1 << ([llength [dict get $cell pairs]] / 2)}]
    for {set value 0} {$value < $count} {incr value} {
        set levels [dict create]
        foreach {true false} [dict get $cell pairs] {
            dict set levels $true 0
        }
        set bits [value_rails [dict get $cell pairs] $value 1]
        foreach {pin level} $bits {
            if {[dict exists $levels $pin]} {
                dict set levels $pin 1
            }
        }
        set held 0
        set toggled 0
        foreach this $captured next [concat [lrange $captured 1 end] [list $last]] {
            if {$this eq $levels} {
                if {$next eq $levels} {
                    set held 1
                } else {
                    set toggled 1
                }
            }
        }
        if {$levels ni $captured} {
            error "$name: the sequence never captures {$levels}"
        }
        if {!$held || !$toggled} {
            error "$name: the sequence does not [expr {$held ? "toggle" : "hold"}] {$levels}"
        }
    }
}

proc char::cells::check_arcs {name cell} {
    set outputs [dict get $cell outputs]
    set clock [dict get $cell clock]
    set count [llength [dict get $cell sequence]]
    foreach arc [dict get $cell arcs] {
        set output [dict get $arc output]
        set edge [dict get $arc edge]
        if {$output ni $outputs} {
            error "$name: an arc measures $output, which is not an output"
        }
        if {$edge ni {rise fall}} {
            error "$name: arc of $output has edge $edge"
        }
        if {[llength [dict get $arc vectors]] == 0} {
            error "$name: the $edge arc of $output names no vector"
        }
        set ways [list]
        foreach number [dict get $arc vectors] {
            if {![string is integer -strict $number] || $number < 2 || $number > $count} {
                error "$name: the $edge arc of $output names vector $number, outside 2 to $count"
            }
            set moved [moves $cell $number]
            set wanted [expr {$edge eq "rise" ? 1 : 0}]
            if {![dict exists $moved $clock] || [dict get $moved $clock] != $wanted} {
                error "$name: vector $number does not [expr {$wanted ? "raise" : "lower"}] $clock"
            }
            if {$edge eq "rise"} {
                if {![output_value $cell $output [at $cell [expr {$number - 1}]]]} {
                    error "$name: vector $number captures a 0 on $output"
                }
                continue
            }
            set capture ""
            foreach found [captures $cell] {
                if {[lindex $found 0] < $number} {
                    set capture $found
                }
            }
            if {$capture eq "" || ![output_value $cell $output [lindex $capture 1]]} {
                error "$name: $output is not high before vector $number"
            }
            lappend ways [output_value $cell $output [at $cell $number]]
        }
        if {$edge eq "fall"} {
            foreach way {0 1} target {0 VCC} {
                if {$way ni $ways} {
                    error "$name: no vector of the fall arc of $output takes it to $target"
                }
            }
        }
    }
    foreach output $outputs {
        foreach edge {rise fall} {
            set found 0
            foreach arc [dict get $cell arcs] {
                if {[dict get $arc output] eq $output && [dict get $arc edge] eq $edge} {
                    incr found
                }
            }
            if {$found != 1} {
                error "$name: $found $edge arcs of $output, expected 1"
            }
        }
    }
}

# a description that the characteriser and signoff can both follow
proc char::cells::check {name cell} {
    foreach key {clock through inputs outputs functions next_state pairs sides sequence arcs leakage} {
        if {![dict exists $cell $key]} {
            error "$name: the description has no $key"
        }
    }
    set inputs [dict get $cell inputs]
    foreach pin [list [dict get $cell clock] [dict get $cell through]] {
        if {$pin ni $inputs} {
            error "$name: $pin is not an input"
        }
    }
    check_pairs $name $cell
    check_vectors $name $cell
    check_cascade $name $cell
    check_arcs $name $cell

    set count [llength [dict get $cell sequence]]
    set leakage [dict get $cell leakage]
    foreach number $leakage {
        if {![string is integer -strict $number] || $number < 1 || $number > $count} {
            error "$name: leakage state at vector $number, outside 1 to $count"
        }
    }
    if {[llength [lsort -unique $leakage]] != 3 || [llength $leakage] != 3} {
        error "$name: [llength $leakage] leakage states, expected three different ones"
    }
    set moved [capacitance $cell]
    foreach pin $inputs {
        foreach edge {rise fall} {
            if {![dict exists $moved $pin $edge]} {
                error "$name: no vector moves $pin to [expr {$edge eq "rise" ? 1 : 0}]"
            }
        }
    }
    check_values $name $cell
    return $cell
}

proc char::cells::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# port order of the cell's .subckt line
proc char::cells::ports {path name} {
    set text [string map [list "\n+" " "] [read_text $path]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lmap word [lrange $words 2 end] {
                expr {[string match *=* $word] ? [continue] : $word}
            }]
        }
    }
    error "$path: no .subckt $name"
}

# area in um2 from the macro's SIZE
proc char::cells::area {path name} {
    set text [read_text $path]
    set pattern "MACRO\\s+$name\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;"
    if {![regexp $pattern $text -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$path: no SIZE for $name"
    }
    return [expr {$width * $height}]
}
