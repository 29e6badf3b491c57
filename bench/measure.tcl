namespace eval measure {
    # a half cycle holds a wrong value when the rail that should be low rises
    # above this fraction of the peak, or to the other rail's maximum
    variable wrong_fraction 0.5
}

proc measure::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# printed figures

proc measure::read_printed {path} {
    if {![file readable $path]} {
        error "$path: no simulator output"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc measure::pick {values deck names} {
    set picked [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$deck: value $name was not printed"
        }
        set value [dict get $values $name]
        if {![is_number $value]} {
            error "$deck: value $name is not a number ($value)"
        }
        dict set picked $name [expr {double($value)}]
    }
    return $picked
}

# wrdata tables

proc measure::read_wrdata {path} {
    if {![file readable $path]} {
        error "$path: no waveform table"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "$path: header does not start with time"
    }
    set columns [llength $names]
    set rows [list]
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $channel
            error "$path line $number: [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![is_number $field]} {
                close $channel
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] == 0} {
        error "$path: no samples"
    }
    return [dict create names $names rows $rows]
}

proc measure::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "no column $name"
    }
    return $index
}

# swing over phase-high half cycles
#
# windows is a list of {start end expected}; expected 1 means Y should be
# high. Returns the lowest maximum of the rail that should be high, divided
# by the peak, the window that gave it, and every window with a wrong value.

proc measure::swing {table rail rail_n windows peak} {
    variable wrong_fraction
    set y [column $table $rail]
    set y_n [column $table $rail_n]
    set rows [dict get $table rows]
    set limit [expr {$wrong_fraction * $peak}]

    set lowest ""
    set worst -1
    set wrong [list]
    set index 0
    foreach window $windows {
        lassign $window start end expected
        set high_max ""
        set low_max ""
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $start || $time > $end} {
                continue
            }
            if {$expected} {
                set high [lindex $row $y]
                set low [lindex $row $y_n]
            } else {
                set high [lindex $row $y_n]
                set low [lindex $row $y]
            }
            if {$high_max eq "" || $high > $high_max} {
                set high_max $high
            }
            if {$low_max eq "" || $low > $low_max} {
                set low_max $low
            }
        }
        if {$high_max eq ""} {
            error "no samples between $start and $end"
        }
        if {$low_max > $limit || $low_max >= $high_max} {
            lappend wrong $index
        }
        set fraction [expr {$high_max / double($peak)}]
        if {$lowest eq "" || $fraction < $lowest} {
            set lowest $fraction
            set worst $index
        }
        incr index
    }
    return [dict create swing $lowest worst $worst wrong $wrong]
}

# half cycles where a gate on PC is high: PC = peak/2 * (1 - cos(2 pi t / period))
proc measure::pc_windows {period bits skip} {
    set windows [list]
    set cycle 0
    foreach bit $bits {
        incr cycle
        if {$cycle <= $skip} {
            continue
        }
        set start [expr {($cycle + 0.25) * $period}]
        set end [expr {($cycle + 0.75) * $period}]
        lappend windows [list $start $end $bit]
    }
    return $windows
}

# mean and least of one column over a time span
proc measure::span_stats {table name start end} {
    set index [column $table $name]
    set sum 0.0
    set count 0
    set least ""
    foreach row [dict get $table rows] {
        set time [lindex $row 0]
        if {$time < $start || $time > $end} {
            continue
        }
        set value [lindex $row $index]
        set sum [expr {$sum + $value}]
        incr count
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    if {$count == 0} {
        error "no samples of $name between $start and $end"
    }
    return [dict create mean [expr {$sum / $count}] least $least]
}

# leakage
#
# values holds NAME_v and NAME_i for every supply, as printed by the deck.
# The power a source delivers is -v * i in the simulator's sign convention.

proc measure::leakage {values prefix supplies} {
    set total 0.0
    set parts [dict create]
    foreach supply $supplies {
        foreach quantity {v i} {
            set name ${prefix}_${supply}_$quantity
            if {![dict exists $values $name]} {
                error "supply $supply of $prefix: $name missing"
            }
            if {![is_number [dict get $values $name]]} {
                error "supply $supply of $prefix: $name is not a number ([dict get $values $name])"
            }
        }
        set power [expr {-[dict get $values ${prefix}_${supply}_v] * [dict get $values ${prefix}_${supply}_i]}]
        dict set parts $supply $power
        set total [expr {$total + $power}]
    }
    return [dict create total $total parts $parts]
}

# gmin flatness
#
# sweep is a list of {gmin figure}. The figure at the chosen gmin is flat when
# every figure at a smaller gmin lies within tolerance of it, relative to it.

proc measure::gmin_flat {sweep chosen tolerance} {
    set reference ""
    foreach point $sweep {
        lassign $point gmin figure
        if {![is_number $gmin] || ![is_number $figure]} {
            error "gmin sweep point '$point' is not a pair of numbers"
        }
        if {abs($gmin - $chosen) <= 1e-6 * $chosen} {
            set reference $figure
        }
    }
    if {$reference eq ""} {
        error "gmin sweep has no point at $chosen"
    }
    if {$reference == 0} {
        error "gmin sweep figure at $chosen is zero"
    }

    set deviation ""
    foreach point $sweep {
        lassign $point gmin figure
        if {$gmin >= $chosen * (1 - 1e-6)} {
            continue
        }
        set relative [expr {abs($figure - $reference) / abs($reference)}]
        if {$deviation eq "" || $relative > $deviation} {
            set deviation $relative
        }
    }
    if {$deviation eq ""} {
        error "gmin sweep has no point below $chosen"
    }
    return [dict create flat [expr {$deviation <= $tolerance}] deviation $deviation]
}
