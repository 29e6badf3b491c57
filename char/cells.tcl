# cells the characteriser knows, and what it reads about them

namespace eval char::cells {
    variable known [dict create]

    # The sequence is the one signoff drives (its vectors key), written as the
    # pins each vector sets, and every input starts at 0. Arc and leakage
    # vectors are numbered from 1 as in doc/liberty_model.rst. Each data rail
    # raises the output that rails names.
    dict set known sbl_buf_x2 {
        clock PC
        through PC_B
        inputs {A A_N PC PC_B}
        outputs {Y Y_N}
        rails {A Y A_N Y_N}
        functions {Y IQ Y_N IQN}
        next_state A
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

proc char::cells::describe {name} {
    variable known
    if {[dict exists $known $name]} {
        return [check $name [dict get $known $name]]
    }
    if {[string match *_pcb $name] && [dict exists $known [string range $name 0 end-4]]} {
        return [check $name [twin [dict get $known [string range $name 0 end-4]]]]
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

# every vector names inputs at 0 or 1, arcs move the clock the right way, and
# every input is moved both ways
proc char::cells::check {name cell} {
    foreach key {clock through inputs outputs rails functions next_state sequence arcs leakage} {
        if {![dict exists $cell $key]} {
            error "$name: the description has no $key"
        }
    }
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set clock [dict get $cell clock]
    foreach pin [list $clock [dict get $cell through]] {
        if {$pin ni $inputs} {
            error "$name: $pin is not an input"
        }
    }
    set index 0
    foreach vector [dict get $cell sequence] {
        incr index
        dict for {pin level} $vector {
            if {$pin ni $inputs} {
                error "$name: vector $index sets $pin, which is not an input"
            }
            if {$level ni {0 1}} {
                error "$name: vector $index sets $pin to $level"
            }
        }
    }
    set count $index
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
        foreach number [dict get $arc vectors] {
            if {![string is integer -strict $number] || $number < 2 || $number > $count} {
                error "$name: the $edge arc of $output names vector $number, outside 2 to $count"
            }
            set moved [moves $cell $number]
            set wanted [expr {$edge eq "rise" ? 1 : 0}]
            if {![dict exists $moved $clock] || [dict get $moved $clock] != $wanted} {
                error "$name: vector $number does not [expr {$wanted ? "raise" : "lower"}] $clock"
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
    foreach number [dict get $cell leakage] {
        if {![string is integer -strict $number] || $number < 1 || $number > $count} {
            error "$name: leakage state at vector $number, outside 1 to $count"
        }
    }
    dict for {rail output} [dict get $cell rails] {
        if {$rail ni $inputs || $output ni $outputs} {
            error "$name: rail $rail to $output is not an input and an output"
        }
    }
    set moved [capacitance $cell]
    foreach pin $inputs {
        foreach edge {rise fall} {
            if {![dict exists $moved $pin $edge]} {
                error "$name: no vector moves $pin to [expr {$edge eq "rise" ? 1 : 0}]"
            }
        }
    }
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
