#!/usr/bin/env tclsh
# tclsh bench/cascade_post.tcl ?-load PARAMS?
# run by signoff after each run of a cascade deck, in the project's root

namespace eval cascade [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $cascade::root bench measure.tcl]

namespace eval cascade {
    variable period 2e-9
    variable startup {1 0}
    variable pattern {0 0 1 1 1 0 1 0 0 1 1 0 1 1 1 0}
    variable waveform cascade.dat

    # each cell under test: its rails, the data column of its driver, and
    # how many periods its phase lags PC
    variable cells {
        sbl_buf_x2 {rail v(buf_y) rail_n v(buf_yn) data v(data) lag 0.0}
        sbl_buf_x2_pcb {rail v(twin_y) rail_n v(twin_yn) data v(data_b) lag 0.5}
    }

    # the ideal PC of the run must peak at the stated peak within this share
    variable peak_tolerance 0.001

    # a data level this far from its bit is another pattern than ours
    variable data_tolerance 0.01
}

proc cascade::bits {} {
    variable startup
    variable pattern
    return [concat $startup $pattern]
}

# the phase-high half cycles of a cell under test after the start-up
proc cascade::windows {lag} {
    variable period
    variable startup
    set shift [expr {$lag * $period}]
    return [lmap window [measure::pc_windows $period [bits] [llength $startup]] {
        lassign $window start end bit
        list [expr {$start + $shift}] [expr {$end + $shift}] $bit
    }]
}

# the driver's data must carry the pattern in the middle half of each cycle
proc cascade::check_data {table column lag} {
    variable period
    variable data_tolerance
    set cycle 0
    foreach bit [bits] {
        set start [expr {($cycle + 0.25 + $lag) * $period}]
        set end [expr {($cycle + 0.75 + $lag) * $period}]
        set stats [measure::span_stats $table $column $start $end]
        if {abs([dict get $stats mean] - $bit) > $data_tolerance
                || [dict get $stats least] < $bit - $data_tolerance} {
            error "$column is not $bit in cycle [expr {$cycle + 1}] of the pattern\
                ([format %.4g [dict get $stats mean]] on average), so the deck and bench/cascade_post.tcl differ"
        }
        incr cycle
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

# swing of every cell under test; a wrong value is returned, not raised
proc cascade::measure {table peak} {
    variable cells
    if {![measure::is_number $peak] || $peak <= 0} {
        error "the PC peak '$peak' is not a positive number"
    }
    check_peak $table $peak
    set results [dict create]
    dict for {cell setup} $cells {
        check_data $table [dict get $setup data] [dict get $setup lag]
        set windows [windows [dict get $setup lag]]
        set result [measure::swing $table [dict get $setup rail] [dict get $setup rail_n] $windows $peak]
        dict set result windows $windows
        dict set results $cell $result
    }
    return $results
}

proc cascade::half_cycle {result index} {
    lassign [lindex [dict get $result windows] $index] start end bit
    return [format "half cycle %d of %d (%g to %g ns, value %d)" [expr {$index + 1}] \
        [llength [dict get $result windows]] [expr {$start * 1e9}] [expr {$end * 1e9}] $bit]
}

# every wrong value of every cell, as lines
proc cascade::wrong {results} {
    set lines [list]
    dict for {cell result} $results {
        foreach index [dict get $result wrong] {
            lappend lines "$cell: wrong value in [half_cycle $result $index]"
        }
    }
    return $lines
}

# the load a corner was given by PARAMS, as bench/cascade_block_load.tcl writes it
proc cascade::block_load {path corner} {
    if {![file readable $path]} {
        error "$path: no block load"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param extra_load_$corner = (\\S+)\$" $text -> load]
            || ![measure::is_number $load]} {
        error "$path: no load for corner $corner"
    }
    return $load
}

proc cascade::main {argv} {
    global env
    variable waveform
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
        set wanted [block_load $load_file $env(SIGNOFF_CORNER)]
        set printed [measure::pick [measure::read_printed [file join $folder run.log]] run.log extra_load_ff]
        if {abs([dict get $printed extra_load_ff] - $wanted) > 1e-6 * max(1.0, $wanted)} {
            error "the deck ran with [dict get $printed extra_load_ff] fF, but $load_file gives\
                $wanted fF at $env(SIGNOFF_CORNER)"
        }
    }

    set results [measure [measure::read_wrdata [file join $folder $waveform]] $env(SIGNOFF_VDD)]
    set wrong [wrong $results]
    if {[llength $wrong] > 0} {
        error [join $wrong \n]
    }
    dict for {cell result} $results {
        puts "$cell lowest in [half_cycle $result [dict get $result worst]]"
        puts [format "swing = %.4f" [dict get $result swing]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cascade::main $argv} message]} {
        puts stderr "cascade_post.tcl: $message"
        exit 1
    }
}
