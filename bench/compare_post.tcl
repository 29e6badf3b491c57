#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] compare.tcl]

namespace eval compare {
    # the kit buffer under test as bench/compare.sp drives and loads it
    variable cell sky130_fd_sc_hd__buf_2
    variable output v(by)
    variable fanouts 2
    variable wire_pf 0.002
    # the data edges take 20 ps from rail to rail, 12 ps from 20% to 80%
    variable source_transition_ns 0.012

    variable liberty_corner tt
    variable liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

    # below the 40% that the load term makes up, so a lost load, a factor of
    # 2 or a toggle counted twice cannot pass
    variable tolerance_pct 20.0
}

proc compare::kit_check {folder vdd pdk_root} {
    variable cell
    variable output
    variable fanouts
    variable wire_pf
    variable source_transition_ns
    variable liberty
    variable tolerance_pct

    set log [file join $folder run.log]
    set window [window $log kit]
    set printed [measure::pick [measure::read_printed $log] compare buf2_fj]
    set raw [energy::read_raw [file join $folder compare.raw]]
    set count [toggles [energy::vector $raw time] [energy::vector $raw $output] [expr {$vdd / 2.0}] \
                   [dict get $window from] [dict get $window to]]
    if {$count == 0} {
        error "$output does not toggle in the window"
    }
    set simulated [expr {[dict get $printed buf2_fj] * [dict get $window cycles] / $count}]

    set text [read_file [file join $pdk_root $liberty]]
    set nominal [attribute $text nom_voltage "the Liberty file"]
    if {abs($nominal - $vdd) > 1e-6} {
        error "the Liberty file is at $nominal V, the run at $vdd V"
    }
    set hand [toggle_energy [buffer $text $cell A X] $source_transition_ns $fanouts $wire_pf $vdd]
    set expected [expr {[dict get $hand toggle] * 1e3}]
    set difference [expr {100.0 * ($simulated - $expected) / $expected}]

    puts "kit buffer energy per output toggle against its Liberty"
    puts "kit_toggles = $count"
    puts [format "kit_toggle_fj = %.5g" $simulated]
    puts [format "kit_load_ff = %.5g" [expr {[dict get $hand load] * 1e3}]]
    puts [format "kit_own_ff = %.5g" [expr {[dict get $hand own] * 1e3}]]
    puts [format "kit_toggle_liberty_fj = %.5g" $expected]
    puts [format "kit_liberty_pct = %.4g" $difference]
    if {abs($difference) > $tolerance_pct} {
        return [list [format "kit buffer energy per toggle %.4g fJ is %.3g%% off the Liberty's %.4g fJ, more than %g%%" \
                          $simulated $difference $expected $tolerance_pct]]
    }
    return [list]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)]} {
            puts stderr "$name is not set"
            exit 2
        }
    }
    if {$env(SIGNOFF_CORNER) ne $compare::liberty_corner} {
        puts "the kit check against the Liberty is made at $compare::liberty_corner only, not at $env(SIGNOFF_CORNER)"
        exit 0
    }
    if {[catch {compare::kit_check $env(SIGNOFF_DIR) $env(SIGNOFF_VDD) $env(PDK_ROOT)} failures]} {
        puts stderr "compare post: $failures"
        exit 2
    }
    foreach failure $failures {
        puts stderr "compare post: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
