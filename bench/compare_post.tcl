#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] compare.tcl]
source [file join [file dirname [file normalize [info script]]] compare_data.tcl]

namespace eval compare {
    # kind, SBL cell, kit cell and its inputs, as bench/compare.sp sets them
    # side by side; each kit cell drives two of its own kind, a two-input one
    # on A of the first and B of the second, and a wire
    variable pairs {
        buf sbl_buf_x2 sky130_fd_sc_hd__buf_2 {A}
        and2 sbl_and2_x1 sky130_fd_sc_hd__and2_1 {A B}
        xor2 sbl_xor2_x1 sky130_fd_sc_hd__xor2_1 {A B}
    }
    variable columns {kit plain}
    variable driver sky130_fd_sc_hd__buf_2
    variable wire_pf 0.002
    # the data edges take 20 ps from rail to rail, 12 ps from 20% to 80%
    variable source_transition_ns 0.012

    # measured cycles of the kit cells; the SBL cells show each bit a cycle later
    variable first 2
    variable last 33

    variable liberty_corner tt
    variable liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

    # below the share of 40% to 63% that the load term makes up in these
    # cells, so a lost load or a factor of 2 cannot pass
    variable tolerance_pct 20.0
    # the Tcl sum of the cycles against ngspice's window, as the energy bench allows
    variable agreement_pct 2.0
    variable data_tolerance 0.01
    variable peak_tolerance 0.001
}

proc compare::streams {} {
    set streams [list]
    foreach stream $compare_data::streams {
        lappend streams [compare_data::bits [lindex $stream 2]]
    }
    return $streams
}

proc compare::inputs_of {kind streams} {
    return [lrange $streams 0 [expr {$kind eq "buf" ? 0 : 1}]]
}

proc compare::expected {kind streams} {
    set values [list]
    set inputs [inputs_of $kind $streams]
    for {set index 0} {$index < [llength [lindex $streams 0]]} {incr index} {
        set bits [list]
        foreach stream $inputs {
            lappend bits [lindex $stream $index]
        }
        lappend values [function $kind {*}$bits]
    }
    return $values
}

proc compare::check_windows {log period} {
    variable first
    variable last
    set count [expr {$last - $first + 1}]
    foreach {name start} [list kit $first sbl [expr {$first + 1}]] {
        set window [window $log $name]
        set from [expr {$start * $period}]
        set to [expr {($start + $count) * $period}]
        if {abs([dict get $window from] - $from) > 1e-6 * $period || abs([dict get $window to] - $to) > 1e-6 * $period
            || [dict get $window cycles] != $count} {
            error "$log: the $name window is [dict values $window], expected $from $to $count"
        }
    }
}

# the data sources hold the bits of compare_data.tcl in the middle of each cycle
proc compare::check_data {raw period streams} {
    variable data_tolerance
    set times [energy::vector $raw time]
    foreach stream $compare_data::streams bits $streams {
        set node [lindex $stream 1]
        set values [energy::vector $raw v($node)]
        set cycle 0
        foreach bit $bits {
            set value [sample $times $values [expr {($cycle + 0.5) * $period}]]
            if {abs($value - $bit) > $data_tolerance} {
                error "$node is $value in cycle $cycle, not the bit $bit of bench/compare_data.tcl"
            }
            incr cycle
        }
    }
}

proc compare::check_peak {raw peak} {
    variable peak_tolerance
    set highest ""
    foreach value [energy::vector $raw v(pcs)] {
        if {$highest eq "" || $value > $highest} {
            set highest $value
        }
    }
    if {abs($highest - $peak) > $peak_tolerance * $peak} {
        error "the ideal PC peaks at $highest V, not at $peak V"
    }
}

# the lowest high rail of the SBL cell under test over its measured half cycles
proc compare::swing {raw kind name streams period peak} {
    variable first
    set times [energy::vector $raw time]
    set rail [energy::vector $raw v(xsbl_$kind.y)]
    set rail_n [energy::vector $raw v(xsbl_$kind.y_n)]
    set rows [list]
    foreach time $times value $rail value_n $rail_n {
        lappend rows [list $time $value $value_n]
    }
    set table [dict create names {time y y_n} rows $rows]
    set windows [measure::pc_windows $period [expected $kind $streams] $first]
    set result [measure::swing $table y y_n $windows $peak]
    set failures [list]
    foreach index [dict get $result wrong] {
        lassign [lindex $windows $index] start end value
        lappend failures [format "%s holds a wrong value in half cycle %d of %d (%.4g to %.4g ns, %d due)" \
                              $name [expr {$index + 1}] [llength $windows] [expr {$start * 1e9}] [expr {$end * 1e9}] $value]
    }
    lassign [lindex $windows [dict get $result worst]] start end value
    puts [format "%s lowest in half cycle %d of %d (%.4g to %.4g ns, value %d)" $name [expr {[dict get $result worst] + 1}] \
              [llength $windows] [expr {$start * 1e9}] [expr {$end * 1e9}] $value]
    puts [format "%s_swing = %.6g" $kind [dict get $result swing]]
    return $failures
}

# each kit cell alone reads its function in the middle of every measured cycle
proc compare::check_outputs {raw kind name column streams period vdd} {
    variable first
    variable last
    set times [energy::vector $raw time]
    set values [energy::vector $raw v(x${kind}_$column.y)]
    set due [expected $kind $streams]
    set failures [list]
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set high [expr {[sample $times $values [expr {($cycle + 0.5) * $period}]] > $vdd / 2.0}]
        if {$high != [lindex $due $cycle]} {
            lappend failures "$name ($column) reads $high in cycle $cycle, [lindex $due $cycle] due"
        }
    }
    return $failures
}

# the extracted kit cell against its Liberty over the cycles in which at most
# one input changes, since the Liberty has no arc for two inputs at once
proc compare::kit_check {raw log kind name inputs streams period vdd text} {
    variable driver
    variable wire_pf
    variable source_transition_ns
    variable first
    variable last
    variable tolerance_pct
    variable agreement_pct

    set bounds [list]
    for {set cycle $first} {$cycle <= $last + 1} {incr cycle} {
        lappend bounds [expr {$cycle * $period}]
    }
    set energies [interval_energies [energy::vector $raw time] [energy::vector $raw v(${kind}_kit_cut)] \
                      [energy::vector $raw i(v${kind}_kit_cut)] $bounds]
    set printed [dict get [measure::pick [measure::read_printed $log] compare ${kind}_kit_fj] ${kind}_kit_fj]
    set total 0.0
    foreach energy $energies {
        set total [expr {$total + $energy * 1e15}]
    }
    set cycles [llength $energies]
    set apart [expr {100.0 * ($total / $cycles - $printed) / $printed}]
    if {abs($apart) > $agreement_pct} {
        return [list [format "%s: the cycles of compare.raw sum to %.4g fJ a cycle, %.3g%% off the printed %.4g fJ, more than %g%%" \
                          $name [expr {$total / $cycles}] $apart $printed $agreement_pct]]
    }

    set cell [gate $text $name $inputs X]
    set buffer [driver $text $driver A X]
    set load $wire_pf
    foreach input [expr {[llength $inputs] == 1 ? [list A A] : $inputs}] {
        set load [expr {$load + [dict get $cell pins $input capacitance]}]
    }
    set single [list]
    set together [list]
    set single_sim 0.0
    set together_sim 0.0
    foreach event [events $kind [inputs_of $kind $streams] $first $last] energy $energies {
        set moved 0
        foreach edge [dict values [dict get $event inputs]] {
            incr moved [expr {$edge ne "none"}]
        }
        if {$moved > 1} {
            lappend together $event
            set together_sim [expr {$together_sim + $energy * 1e15}]
        } else {
            lappend single $event
            set single_sim [expr {$single_sim + $energy * 1e15}]
        }
    }
    set hand [hand_energy $cell $buffer $single $source_transition_ns $load $vdd]
    set expected [expr {[dict get $hand total] * 1e3}]
    set load_share [expr {100.0 * [dict get $hand load_part] / [dict get $hand total]}]
    set difference [expr {100.0 * ($single_sim - $expected) / $expected}]

    puts "$name energy against its Liberty over the cycles in which at most one input changes"
    puts "${kind}_kit_cycles = [llength $single]"
    puts "${kind}_kit_toggles = [dict get $hand toggles]"
    puts [format "${kind}_kit_load_ff = %.5g" [expr {[dict get $hand load] * 1e3}]]
    puts [format "${kind}_kit_sim_fj = %.5g" $single_sim]
    puts [format "${kind}_kit_liberty_fj = %.5g" $expected]
    puts [format "${kind}_kit_load_pct = %.4g" $load_share]
    puts [format "${kind}_kit_liberty_pct = %.4g" $difference]
    if {[llength $together] > 0} {
        set both [hand_energy $cell $buffer $together $source_transition_ns $load $vdd]
        puts "$name energy in the [llength $together] cycles in which both inputs change, which the check leaves out"
        puts [format "${kind}_kit_both_sim_fj = %.5g" $together_sim]
        puts [format "${kind}_kit_both_liberty_fj = %.5g" [expr {[dict get $both total] * 1e3}]]
    }
    if {abs($difference) > $tolerance_pct} {
        return [list [format "%s energy %.4g fJ is %.3g%% off the Liberty's %.4g fJ, more than %g%%" \
                          $name $single_sim $difference $expected $tolerance_pct]]
    }
    return [list]
}

proc compare::post {folder corner vdd pdk_root} {
    variable pairs
    variable columns
    variable liberty_corner
    variable liberty

    set log [file join $folder run.log]
    set period [expr {1.0 / [frequency $log]}]
    check_windows $log $period
    set raw [energy::read_raw [file join $folder compare.raw]]
    set streams [streams]
    check_data $raw $period $streams
    check_peak $raw $vdd

    set failures [list]
    foreach {kind sbl kit inputs} $pairs {
        lappend failures {*}[swing $raw $kind $sbl $streams $period $vdd]
        foreach column $columns {
            lappend failures {*}[check_outputs $raw $kind $kit $column $streams $period $vdd]
        }
    }

    if {$corner ne $liberty_corner} {
        puts "the kit check against the Liberty is made at $liberty_corner only, not at $corner"
        return $failures
    }
    set text [read_file [file join $pdk_root $liberty]]
    set nominal [attribute $text nom_voltage "the Liberty file"]
    if {abs($nominal - $vdd) > 1e-6} {
        error "the Liberty file is at $nominal V, the run at $vdd V"
    }
    foreach {kind sbl kit inputs} $pairs {
        lappend failures {*}[kit_check $raw $log $kind $kit $inputs $streams $period $vdd $text]
    }
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)]} {
            puts stderr "$name is not set"
            exit 2
        }
    }
    if {[catch {compare::post $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER) $env(SIGNOFF_VDD) $env(PDK_ROOT)} failures]} {
        puts stderr "compare post: $failures"
        exit 2
    }
    foreach failure $failures {
        puts stderr "compare post: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
