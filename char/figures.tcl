# figures printed by a deck, refused when missing, garbled, failed or out of range

namespace eval char::figures {
    # kind: low, high, whether each end is allowed, unit. A delay past one
    # period of the 500 MHz power-clock, or a leakage past 1 uW, is not a
    # figure of that kind: a gate with its clock high and data held draws
    # about 100 uW. A delay of one way of a clear arc may be negative, since a
    # rail that peaked below the phase crosses 50% before the falling phase
    # does, but no edge of the grid starts 1 ns before its centre; the table
    # keeps the slowest way, which must be positive. Swing is the measured
    # output's share of the peak, a level any node voltage that a probe
    # prints, and a load the extra load a cascade deck ran with.
    variable ranges {
        delay       {-1e-9 2e-9 open open s}
        slew        {0 4e-9 open open s}
        capacitance {0 100e-15 open open F}
        leakage     {0 1e-6 closed open W}
        energy      {{} {} open open J}
        swing       {0.25 1.05 closed closed {of the peak}}
        level       {-0.5 2.5 closed closed V}
        load        {0 100 closed closed fF}
    }
    variable most_errors 10
}

proc char::figures::range_text {kind} {
    variable ranges
    lassign [dict get $ranges $kind] low high low_end high_end unit
    if {$low eq ""} {
        return "finite"
    }
    set from [expr {$low_end eq "closed" ? "at least $low" : "above $low"}]
    set to [expr {$high_end eq "closed" ? "at most $high" : "below $high"}]
    return "$from and $to $unit"
}

proc char::figures::inside {kind value} {
    variable ranges
    if {![dict exists $ranges $kind]} {
        error "no range for figures of kind $kind"
    }
    lassign [dict get $ranges $kind] low high low_end high_end
    if {$low eq ""} {
        return 1
    }
    set above [expr {$low_end eq "closed" ? $value >= $low : $value > $low}]
    set below [expr {$high_end eq "closed" ? $value <= $high : $value < $high}]
    return [expr {$above && $below}]
}

# lines where ngspice says it gave up on a measure or an analysis
proc char::figures::complaints {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [list]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*meas\S*\s+\S+\s+(\S+)\s.*failed} $line -> measure]} {
            lappend found "measure $measure failed"
        } elseif {[regexp -nocase {failed|aborted|timestep too small|singular matrix|no convergence|^\s*error|fatal} $line]} {
            lappend found "ngspice: [string trim $line]"
        }
    }
    return $found
}

# whether a run that reached its end missed a crossing because it was too
# short, and failed in no other way
proc char::figures::short {path} {
    if {![file isfile $path]} {
        return 0
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^char_end = } $text] || ![regexp -nocase {when\(WHEN\) : out of interval} $text]} {
        return 0
    }
    return [expr {![regexp -nocase {aborted|timestep too small|singular matrix|no convergence|fatal} $text]}]
}

# expected is a list of figure and kind; the result maps figure to value
proc char::figures::parse {deck path expected} {
    variable most_errors
    set values [measure::read_printed $path]
    set errors [lmap complaint [complaints $path] {expr {"$deck: $complaint"}}]
    if {![dict exists $values char_end]} {
        lappend errors "$deck: ngspice stopped before the end of the deck"
    }
    set figures [dict create]
    foreach {figure kind} $expected {
        if {[catch {measure::pick $values $deck [list $figure]} picked]} {
            lappend errors $picked
            continue
        }
        set value [dict get $picked $figure]
        if {![inside $kind $value]} {
            lappend errors "$deck: $figure = [dict get $values $figure] is out of range ([range_text $kind])"
            continue
        }
        dict set figures $figure $value
    }
    if {[llength $errors] > 0} {
        set shown [lrange $errors 0 [expr {$most_errors - 1}]]
        if {[llength $errors] > $most_errors} {
            lappend shown "$deck: [expr {[llength $errors] - $most_errors}] more"
        }
        error [join $shown \n]
    }
    return $figures
}
