#!/usr/bin/env tclsh
# tclsh bench/cascade_post.tcl ?-load PARAMS?
# run by signoff after each run of a cascade deck, in the project's root

namespace eval cascade [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $cascade::root bench measure.tcl]
source [file join $cascade::root bench cascade_cells.tcl]

namespace eval cascade {
    # the ideal PC of the run must peak at the stated peak within this share
    variable peak_tolerance 0.001

    # a data level this far from its bit is another pattern than ours
    variable data_tolerance 0.01

    # where each gate of a cascade holds the value of bit k, in periods after
    # the start of cycle k: the driver while the cell's phase is low, the
    # cell a half period later and its fanouts another half period later
    variable offsets {driver 0.75 cell 1.25 fanout 1.75}
}

proc cascade::waveform {cell} {
    return cascade_$cell.dat
}

proc cascade::lower {name} {
    return [string tolower $name]
}

# the rails of each gate of a cell's cascade, as the deck writes them
proc cascade::rails {cell gate} {
    switch -glob -- $gate {
        cell {
            return [list v(${cell}_y) v(${cell}_y_n)]
        }
        driver:* {
            set pair [lower [string range $gate 7 end]]
            return [list v(x$cell.d_$pair) v(x$cell.d_${pair}_n)]
        }
        fanout:* {
            set number [string range $gate 7 end]
            return [list v(x$cell.f$number) v(x$cell.f${number}_n)]
        }
    }
    error "no gate $gate"
}

proc cascade::gates {cell} {
    set gates [lmap pair [cascade_cells::pairs $cell] {string cat driver: $pair}]
    return [concat $gates cell fanout:1 fanout:2]
}

# the value that a gate holds for one input value of the cell
proc cascade::expected {cell gate value} {
    set output [cascade_cells::output $cell $value]
    switch -glob -- $gate {
        cell {
            return $output
        }
        driver:* {
            set index [lsearch -exact [cascade_cells::pairs $cell] [string range $gate 7 end]]
            return [lindex $value $index]
        }
        fanout:* {
            set index [expr {[string range $gate 7 end] - 1}]
            return [cascade_cells::output [cascade_cells::twin $cell] [cascade_cells::fanout_bits $cell $index $output]]
        }
    }
    error "no gate $gate"
}

# the measured half cycles of a gate, as {start end expected}, and the input
# value of the cell in each
proc cascade::windows {cell gate} {
    variable offsets
    set period $cascade_cells::period
    set kind [lindex [split $gate :] 0]
    set offset [expr {[dict get $offsets $kind] + [cascade_cells::lag $cell]}]
    set windows [list]
    set values [list]
    set cycle 0
    foreach value [cascade_cells::values [llength [cascade_cells::pairs $cell]]] {
        if {$cycle >= $cascade_cells::startup_cycles} {
            set start [expr {($cycle + $offset) * $period}]
            lappend windows [list $start [expr {$start + $period / 2}] [expected $cell $gate $value]]
            lappend values $value
        }
        incr cycle
    }
    return [list $windows $values]
}

# the driver's data must carry the pattern in the middle half of each cycle
proc cascade::check_data {table cell} {
    variable data_tolerance
    set period $cascade_cells::period
    set lag [cascade_cells::lag $cell]
    foreach pair [cascade_cells::pairs $cell] {
        set column v(${cell}_data_[lower $pair])
        set cycle 0
        foreach bit [cascade_cells::pair_bits $cell $pair] {
            set start [expr {($cycle + 0.25 + $lag) * $period}]
            set end [expr {($cycle + 0.75 + $lag) * $period}]
            set stats [measure::span_stats $table $column $start $end]
            if {abs([dict get $stats mean] - $bit) > $data_tolerance
                    || [dict get $stats least] < $bit - $data_tolerance} {
                error "$column is not $bit in cycle [expr {$cycle + 1}] of the pattern\
                    ([format %.4g [dict get $stats mean]] on average), so the deck and bench/cascade_cells.tcl differ"
            }
            incr cycle
        }
    }
}

proc cascade::check_peak {table peak} {
    variable peak_tolerance
    set index [measure::column $table v(pc)]
    set highest ""
    foreach row [dict get $table rows] {
        set value [lindex $row $index]
        if {$highest eq "" || $value > $highest} {
            set highest $value
        }
    }
    if {abs($highest - $peak) > $peak_tolerance * $peak} {
        error "PC peaks at [format %.4g $highest] V, not at the stated $peak V"
    }
}

# swing of one cell under test and the wrong values of every gate of its
# cascade; a wrong value is returned, not raised
proc cascade::measure {cell table peak} {
    if {![measure::is_number $peak] || $peak <= 0} {
        error "the PC peak '$peak' is not a positive number"
    }
    check_peak $table $peak
    check_data $table $cell
    set wrong [list]
    set result ""
    foreach gate [gates $cell] {
        lassign [windows $cell $gate] windows values
        lassign [rails $cell $gate] rail rail_n
        set found [measure::swing $table $rail $rail_n $windows $peak]
        foreach index [dict get $found wrong] {
            lappend wrong [list $gate $index]
        }
        if {$gate eq "cell"} {
            set result $found
            dict set result windows $windows
            dict set result values $values
        }
    }
    dict set result wrong $wrong
    dict set result least [least_by_value $table $cell $result $peak]
    return $result
}

# the least maximum of the high rail over the peak for each input value,
# in counting order of the values
proc cascade::least_by_value {table cell result peak} {
    lassign [rails $cell cell] rail rail_n
    set least [dict create]
    foreach window [dict get $result windows] value [dict get $result values] {
        set swing [dict get [measure::swing $table $rail $rail_n [list $window] $peak] swing]
        if {![dict exists $least $value] || $swing < [dict get $least $value]} {
            dict set least $value $swing
        }
    }
    return [lsort -stride 2 -index 0 $least]
}

proc cascade::inputs_text {cell value} {
    set words [list]
    foreach pair [cascade_cells::pairs $cell] bit $value {
        lappend words "$pair $bit"
    }
    return [join $words { }]
}

proc cascade::value_text {cell value} {
    return "[inputs_text $cell $value], Y [cascade_cells::output $cell $value]"
}

proc cascade::half_cycle {cell gate index} {
    lassign [windows $cell $gate] windows values
    lassign [lindex $windows $index] start end expected
    return [format "half cycle %d of %d (%g to %g ns, %s)" [expr {$index + 1}] [llength $windows] \
        [expr {$start * 1e9}] [expr {$end * 1e9}] [value_text $cell [lindex $values $index]]]
}

proc cascade::gate_text {cell gate} {
    switch -glob -- $gate {
        cell {
            return $cell
        }
        driver:* {
            return "$cell, driver of [string range $gate 7 end] ([cascade_cells::driver $cell])"
        }
        fanout:* {
            return "$cell, fanout [string range $gate 7 end] ([cascade_cells::twin $cell])"
        }
    }
}

# every wrong value of every cell, as lines
proc cascade::wrong {results} {
    set lines [list]
    dict for {cell result} $results {
        foreach item [dict get $result wrong] {
            lassign $item gate index
            set due [lindex [windows $cell $gate] 0 $index 2]
            lappend lines "[gate_text $cell $gate]: wrong value in [half_cycle $cell $gate $index], output due $due"
        }
    }
    return $lines
}

# the load a corner gave each cell under test, as bench/cascade_block_load.tcl
# writes it
proc cascade::block_load {path corner cell} {
    if {![file readable $path]} {
        error "$path: no block load"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param extra_load_${cell}_$corner = (\\S+)\$" $text -> load]
            || ![measure::is_number $load]} {
        error "$path: no load of $cell for corner $corner"
    }
    return $load
}

proc cascade::check_loads {path corner printed} {
    foreach cell [cascade_cells::cells] {
        set wanted [block_load $path $corner $cell]
        set ran [dict get [measure::pick $printed run.log extra_load_${cell}_ff] extra_load_${cell}_ff]
        if {abs($ran - $wanted) > 1e-6 * max(1.0, $wanted)} {
            error "$cell ran with $ran fF, but $path gives $wanted fF at $corner"
        }
    }
}

proc cascade::main {argv} {
    global env
    set load_file ""
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-load"} {
        set load_file [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        error "usage: tclsh bench/cascade_post.tcl ?-load PARAMS?"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)

    if {$load_file ne ""} {
        if {![info exists env(SIGNOFF_CORNER)]} {
            error "SIGNOFF_CORNER is not set"
        }
        check_loads $load_file $env(SIGNOFF_CORNER) [measure::read_printed [file join $folder run.log]]
    }

    set results [dict create]
    foreach cell [cascade_cells::cells] {
        set table [measure::read_wrdata [file join $folder [waveform $cell]]]
        dict set results $cell [measure $cell $table $env(SIGNOFF_VDD)]
    }
    set wrong [wrong $results]
    if {[llength $wrong] > 0} {
        error [join $wrong \n]
    }
    dict for {cell result} $results {
        puts "$cell lowest in [half_cycle $cell cell [dict get $result worst]]"
        puts "$cell least by input value: [join [lmap {value swing} [dict get $result least] {
            format "%s: %.4f" [inputs_text $cell $value] $swing}] {, }]"
        puts [format "swing = %.4f" [dict get $result swing]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cascade::main $argv} message]} {
        puts stderr "cascade_post.tcl: $message"
        exit 1
    }
}
