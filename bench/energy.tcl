source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval energy {
    variable header_keys {Title Date Command Plotname Flags Option {No. Variables} {No. Points}}
    variable figures {supplied_fj returned_fj returned_share resistor_fj}
}

# ngspice ascii raw file, one real plot

proc energy::read_raw {path} {
    variable header_keys
    if {![file readable $path]} {
        error "$path: no raw file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set header [dict create]
    set index 0
    while {1} {
        if {$index >= [llength $lines]} {
            error "$path: no Variables: line"
        }
        set line [lindex $lines $index]
        incr index
        if {$line eq "Variables:"} {
            break
        }
        if {![regexp {^([A-Za-z. ]+):\s?(.*)$} $line -> key value] || $key ni $header_keys} {
            error "$path line $index: unexpected header line '$line'"
        }
        dict set header $key $value
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$path: no $key line"
        }
    }
    if {[string trim [dict get $header Flags]] ne "real"} {
        error "$path: flags '[dict get $header Flags]', expected real"
    }
    set count [string trim [dict get $header {No. Variables}]]
    set points [string trim [dict get $header {No. Points}]]
    if {![string is integer -strict $count] || $count < 2} {
        error "$path: No. Variables is '$count'"
    }
    if {![string is integer -strict $points] || $points < 2} {
        error "$path: No. Points is '$points'"
    }

    set names [list]
    for {set variable 0} {$variable < $count} {incr variable} {
        set line [lindex $lines $index]
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || [lindex $fields 0] ne $variable} {
            error "$path line $index: variable $variable expected, found '$line'"
        }
        lappend names [lindex $fields 1]
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: the first variable is [lindex $names 0], not time"
    }
    if {[lindex $lines $index] ne "Values:"} {
        error "$path line [expr {$index + 1}]: Values: expected"
    }
    incr index

    set words [regexp -all -inline {\S+} [join [lrange $lines $index end] \n]]
    set expected [expr {$points * ($count + 1)}]
    if {[llength $words] != $expected} {
        error "$path: [llength $words] words of values, expected $expected for $points points"
    }
    for {set variable 0} {$variable < $count} {incr variable} {
        set column($variable) [list]
    }
    set position 0
    set last ""
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $words $position] ne $point} {
            error "$path: point $point is numbered '[lindex $words $position]'"
        }
        incr position
        for {set variable 0} {$variable < $count} {incr variable} {
            set word [lindex $words $position]
            incr position
            if {![measure::is_number $word]} {
                error "$path: point $point, [lindex $names $variable]: '$word' is not a number"
            }
            lappend column($variable) [expr {double($word)}]
        }
        set time [lindex $column(0) end]
        if {$last ne "" && $time < $last} {
            error "$path: time goes back at point $point"
        }
        set last $time
    }
    set columns [list]
    for {set variable 0} {$variable < $count} {incr variable} {
        lappend columns $column($variable)
    }
    return [dict create names $names columns $columns]
}

proc energy::vector {raw name} {
    set index [lsearch -exact [dict get $raw names] $name]
    if {$index < 0} {
        error "raw file has no vector $name"
    }
    return [lindex [dict get $raw columns] $index]
}

# windows and figures the deck printed, each window line followed by its four figures

proc energy::read_log {path} {
    variable figures
    if {![file readable $path]} {
        error "$path: no simulator output"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set groups [list]
    set group ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "energy window*" $line]} {
            if {$group ne ""} {
                lappend groups [finish_group $path $group]
            }
            set pattern {^energy window (\w+) source (\w+) node (\w+) resistor (\S+) from (\S+) to (\S+) cycles (\S+)$}
            if {![regexp $pattern $line -> name source node resistor from to cycles]} {
                error "$path line $number: garbled window line '$line'"
            }
            foreach value [list $resistor $from $to] {
                if {![measure::is_number $value]} {
                    error "$path line $number: '$value' is not a number"
                }
            }
            if {![string is integer -strict $cycles] || $cycles < 1} {
                error "$path line $number: cycles '$cycles' is not a positive count"
            }
            if {$from >= $to} {
                error "$path line $number: window from $from to $to is empty"
            }
            set group [dict create name $name source $source node $node resistor $resistor \
                           from $from to $to cycles $cycles printed {}]
            continue
        }
        if {$group eq "" || ![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $figures} {
            continue
        }
        if {[dict exists $group printed $name]} {
            error "$path line $number: $name printed twice for [dict get $group name]"
        }
        if {![measure::is_number $value]} {
            error "$path line $number: $name of [dict get $group name] is not a number ($value)"
        }
        dict set group printed $name [expr {double($value)}]
    }
    if {$group eq ""} {
        error "$path: no energy window was printed"
    }
    lappend groups [finish_group $path $group]
    return $groups
}

proc energy::finish_group {path group} {
    variable figures
    foreach name $figures {
        if {![dict exists $group printed $name]} {
            error "$path: $name of [dict get $group name] was not printed"
        }
    }
    return $group
}

# energy a cycle over a window, from the power -v * i that an ideal source
# delivers. each trapezoid is split at its zero crossing, so supplied minus
# returned is exactly the net energy

proc energy::integrate {raw node source from to cycles resistance} {
    set times [vector $raw time]
    set volts [vector $raw v($node)]
    set amps [vector $raw i($source)]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    if {$from >= $to || $cycles < 1} {
        error "window $from to $to over $cycles cycles is empty"
    }

    set supplied 0.0
    set returned 0.0
    set heat 0.0
    set count [llength $times]
    for {set index 0} {$index < $count - 1} {incr index} {
        set start [lindex $times $index]
        set end [lindex $times $index+1]
        if {$end <= $from || $start >= $to || $end == $start} {
            continue
        }
        set power_start [expr {-[lindex $volts $index] * [lindex $amps $index]}]
        set power_end [expr {-[lindex $volts $index+1] * [lindex $amps $index+1]}]
        set amps_start [lindex $amps $index]
        set amps_end [lindex $amps $index+1]

        # cut the interval to the window
        set left [expr {max($start, $from)}]
        set right [expr {min($end, $to)}]
        set p_left [expr {$power_start + ($power_end - $power_start) * ($left - $start) / ($end - $start)}]
        set p_right [expr {$power_start + ($power_end - $power_start) * ($right - $start) / ($end - $start)}]
        set i_left [expr {$amps_start + ($amps_end - $amps_start) * ($left - $start) / ($end - $start)}]
        set i_right [expr {$amps_start + ($amps_end - $amps_start) * ($right - $start) / ($end - $start)}]

        set heat [expr {$heat + ($i_left * $i_left + $i_right * $i_right) / 2.0 * ($right - $left) * $resistance}]
        if {$p_left * $p_right < 0} {
            set cross [expr {$left + ($right - $left) * $p_left / ($p_left - $p_right)}]
            set first [expr {$p_left / 2.0 * ($cross - $left)}]
            set second [expr {$p_right / 2.0 * ($right - $cross)}]
        } else {
            set first [expr {($p_left + $p_right) / 2.0 * ($right - $left)}]
            set second 0.0
        }
        foreach part [list $first $second] {
            if {$part > 0} {
                set supplied [expr {$supplied + $part}]
            } else {
                set returned [expr {$returned - $part}]
            }
        }
    }
    return [dict create supplied [expr {$supplied / $cycles}] returned [expr {$returned / $cycles}] \
                resistor [expr {$heat / $cycles}]]
}

# ngspice against Tcl in fJ, taking the larger of the supplied and returned
# differences, each relative to the Tcl figure

proc energy::judge {printed integrated tolerance_pct} {
    set failures [list]
    foreach {what values} [list ngspice $printed Tcl $integrated] {
        set supplied [dict get $values supplied]
        set returned [dict get $values returned]
        if {$returned < 0} {
            lappend failures [format "%s returned energy %.6g fJ is below 0" $what $returned]
        }
        if {$returned > $supplied} {
            lappend failures [format "%s returned energy %.6g fJ is above the supplied %.6g fJ" $what $returned $supplied]
        }
    }
    set difference ""
    foreach quantity {supplied returned} {
        set reference [dict get $integrated $quantity]
        if {$reference == 0} {
            lappend failures "Tcl $quantity energy is 0, so no relative difference can be formed"
            continue
        }
        set relative [expr {100.0 * abs([dict get $printed $quantity] - $reference) / abs($reference)}]
        if {$difference eq "" || $relative > $difference} {
            set difference $relative
        }
    }
    if {$difference ne "" && $difference > $tolerance_pct} {
        lappend failures [format "ngspice and Tcl differ by %.3f%%, more than %g%%" $difference $tolerance_pct]
    }
    return [dict create difference_pct $difference failures $failures]
}

# capacitor C behind R on a source offset + amplitude * sin, per cycle, in J
#
# in steady state the current is C A |H| w sin(x - theta), with
# |H| = 1 / sqrt(1 + (w R C)^2) and sin(theta) = w R C |H|. while the source
# stays at or above 0 V its power changes sign with the current alone, and
#   supplied = C A |H| (2 offset + pi A sin(theta) / 2)
#   returned = C A |H| (2 offset - pi A sin(theta) / 2)
#   resistor = pi C^2 A^2 |H|^2 w R = supplied - returned

proc energy::closed_form {offset amplitude frequency resistance capacitance} {
    if {$offset < $amplitude} {
        error "the closed form needs the source to stay at or above 0 V"
    }
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $frequency}]
    set wrc [expr {$omega * $resistance * $capacitance}]
    set gain [expr {1.0 / sqrt(1 + $wrc * $wrc)}]
    set sine [expr {$wrc * $gain}]
    set scale [expr {$capacitance * $amplitude * $gain}]
    return [dict create \
        supplied [expr {$scale * (2 * $offset + $pi * $amplitude * $sine / 2)}] \
        returned [expr {$scale * (2 * $offset - $pi * $amplitude * $sine / 2)}] \
        resistor [expr {$pi * $scale * $scale * $omega * $resistance}]]
}

# measured against expected, both dicts of supplied, returned and resistor
proc energy::calibrate {measured expected tolerance_pct} {
    set failures [list]
    foreach quantity {supplied returned resistor} {
        set want [dict get $expected $quantity]
        set got [dict get $measured $quantity]
        set relative [expr {100.0 * abs($got - $want) / abs($want)}]
        if {$relative > $tolerance_pct} {
            lappend failures [format "%s %.6g against %.6g, %.2f%% off" $quantity $got $want $relative]
        }
    }
    return $failures
}
