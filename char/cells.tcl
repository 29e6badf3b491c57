# cells the characteriser knows, and what it reads about them

namespace eval char::cells {
    variable known [dict create]

    # levels are 0 or 1 against each pin's rails (VGND and the corner's vdd).
    # The arcs hold PC_B at 0 only, since it touches no device of the cell.
    dict set known sbl_buf_x2 {
        clock PC
        through PC_B
        inputs {A A_N PC PC_B}
        outputs {Y Y_N}
        capacitance {
            {from {A 0 A_N 1} to {A 1 A_N 0} hold {PC 0 PC_B 0}}
            {from {A 0 A_N 1} to {A 1 A_N 0} hold {PC 1 PC_B 0}}
            {from {PC 0} to {PC 1} hold {A 1 A_N 0 PC_B 0}}
            {from {PC 0} to {PC 1} hold {A 0 A_N 1 PC_B 0}}
            {from {PC_B 0} to {PC_B 1} hold {A 1 A_N 0 PC 0}}
        }
        leakage {
            {A 1 A_N 0 PC 0 PC_B 0}
            {A 0 A_N 1 PC 0 PC_B 0}
        }
        arcs {
            {hold {A 1 A_N 0 PC_B 0} outputs {Y}}
            {hold {A 0 A_N 1 PC_B 0} outputs {Y_N}}
        }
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
            capacitance {
                dict set twin $key [lmap case $value {
                    dict map {part levels} $case {swap_phase $levels}
                }]
            }
            leakage {
                dict set twin $key [lmap state $value {swap_phase $state}]
            }
            arcs {
                dict set twin $key [lmap arc $value {
                    dict set arc hold [swap_phase [dict get $arc hold]]
                }]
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

# every level names a pin of the cell, and every input is measured
proc char::cells::check {name cell} {
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    foreach pin [list [dict get $cell clock] [dict get $cell through]] {
        if {$pin ni $inputs} {
            error "$name: $pin is not an input"
        }
    }
    set measured [list]
    foreach case [dict get $cell capacitance] {
        set moving [dict keys [dict get $case from]]
        if {[lsort [dict keys [dict get $case to]]] ne [lsort $moving]} {
            error "$name: capacitance case '$case' moves different pins up and down"
        }
        set given [concat $moving [dict keys [dict get $case hold]]]
        if {[lsort $given] ne [lsort $inputs]} {
            error "$name: capacitance case '$case' does not set every input once"
        }
        lappend measured {*}$moving
    }
    foreach pin $inputs {
        if {$pin ni $measured} {
            error "$name: no capacitance case moves $pin"
        }
    }
    foreach state [dict get $cell leakage] {
        if {[lsort [dict keys $state]] ne [lsort $inputs]} {
            error "$name: leakage state '$state' does not set every input once"
        }
    }
    set clock [dict get $cell clock]
    foreach arc [dict get $cell arcs] {
        set held [dict keys [dict get $arc hold]]
        if {$clock in $held || [lsort [concat $clock $held]] ne [lsort $inputs]} {
            error "$name: arc '$arc' must hold every input but $clock"
        }
        foreach pin [dict get $arc outputs] {
            if {$pin ni $outputs} {
                error "$name: arc '$arc' measures $pin, which is not an output"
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
