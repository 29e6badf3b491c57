package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench sleep_check.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc post {args} {
    set status [catch {exec tclsh [file join $::root bench sleep_post.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc figures_of {lines key} {
    set found [list]
    foreach line $lines {
        if {[regexp "^${key}_pw = (\\S+)$" $line -> value]} {
            lappend found $value
        }
    }
    return $found
}

proc printed {name} {
    return [measure::read_printed [case $name]]
}

# sums

test post-sum {leakage, standby, VPWR and n-well parts of one cell} -body {
    set figure [sleep::cell_figures [printed sleep_clean.log] sbl_buf_x2]
    lmap key {leakage standby vpwr nwell} {sleep::pw [dict get $figure $key]}
} -result {2.8 3.8 1.8 1.8}

test post-every-cell {the script prints four figures for every cell} -body {
    lassign [post [case sleep_clean.log]] status output
    set lines [split $output \n]
    list $status [llength [figures_of $lines leakage]] [llength [figures_of $lines standby]] \
        [llength [figures_of $lines vpwr]] [llength [figures_of $lines nwell]] [lindex $lines end]
} -result {0 7 7 7 7 {greatest leakage: sbl_fill_x8, 13.6 pW}}

test post-signoff-dir {the script reads run.log in SIGNOFF_DIR without an argument} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [case sleep_run_125]
    set result [post]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] 1]
} -result {0 {leakage_pw = 2.8}}

# limits: a figure just past a limit must not print as the limit

test post-past-cold {100.01 pW prints past the 100 pW limit} -body {
    lassign [post [case sleep_past_cold.log]] status output
    set value [lindex [figures_of [split $output \n] leakage] 0]
    list $status $value [expr {$value > 100}]
} -result {0 100.01 1}

test post-past-hot {2000.5 pW prints past the 2000 pW limit} -body {
    lassign [post [case sleep_past_hot.log]] status output
    set value [lindex [figures_of [split $output \n] leakage] 0]
    list $status $value [expr {$value > 2000}]
} -result {0 2000.5 1}

# bad input

test post-missing-supply {a supply current not printed fails} -body {
    post [case sleep_missing.log]
} -result {1 {sleep_post.tcl: supply pcb of sleep_sbl_fill_x4: sleep_sbl_fill_x4_pcb_i missing}}

test post-garbled {a garbled current fails} -body {
    post [case sleep_garbled.log]
} -result {1 {sleep_post.tcl: supply vhdr of sleep_sbl_tap: sleep_sbl_tap_vhdr_i is not a number (-2E-l2)}}

test post-empty {a current printed empty after a failed operating point fails} -body {
    post [case sleep_empty.log]
} -result {1 {sleep_post.tcl: supply vpwr of sleep_sbl_buf_x2: sleep_sbl_buf_x2_vpwr_i missing}}

test post-no-output {a missing simulator output fails} -body {
    lindex [post [case sleep_absent.log]] 0
} -result {1}

test post-no-input {no argument and no SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [post]
    array set ::env $saved
    lindex $result 0
} -result {1}

test post-nwell-missing {a missing n-well current fails} -body {
    set values [printed sleep_clean.log]
    dict unset values sleep_sbl_tap_nwell_i
    sleep::reduce $values
} -returnCodes error -result {n-well diode of sbl_tap: sleep_sbl_tap_nwell_i missing}

test post-vpwr-sign {VPWR taking power in, as from a swapped sign, fails} -body {
    set values [printed sleep_clean.log]
    dict set values sleep_sbl_fill_x2_vpwr_i 5E-12
    sleep::reduce $values
} -returnCodes error -match glob -result {VPWR of sbl_fill_x2 delivers -9 pW in sleep*}

# greatest

test post-greatest-last {greatest leakage in the last cell} -body {
    sleep::greatest [sleep::reduce [printed sleep_clean.log]]
} -result {sbl_fill_x8}

test post-greatest-first {greatest leakage in the first cell} -body {
    set values [printed sleep_clean.log]
    dict set values sleep_sbl_buf_x2_vpwr_i -1E-10
    sleep::greatest [sleep::reduce $values]
} -result {sbl_buf_x2}

test post-greatest-pair {two unequal cells in both orders} -body {
    list [sleep::greatest {a {leakage 2e-12} b {leakage 1e-12}}] \
        [sleep::greatest {a {leakage 1e-12} b {leakage 2e-12}}]
} -result {a b}

# model cards

test cards-diode {a card with comments between continuations, and a quotient} -body {
    set card [dict get [sleep_check::model_cards [case sleep_cards.spice] sbl_test_diode] sbl_test_diode]
    list [sleep_check::diode_params $card] [sleep_check::card_value $card ik]
} -result {{js 1e-18 jsw 2e-18 n 1.1 eg 1.17 xti 5.0 tref 30.0 ns 1.0} 2080.0}

test cards-garbled {a garbled parameter fails} -body {
    sleep_check::diode_params [dict get [sleep_check::model_cards [case sleep_cards.spice] sbl_test_garbled] sbl_test_garbled]
} -returnCodes error -result {parameter js: '1.0e-1x' is not a number}

test cards-missing {a missing parameter fails} -body {
    sleep_check::diode_params [dict create js 1e-18 jsw 1e-18 n 1 eg 1.1 xti 3]
} -returnCodes error -result {parameter tref missing}

test cards-absent {a missing card fails} -body {
    sleep_check::model_cards [case sleep_cards.spice] no_such_model
} -returnCodes error -match glob -result {*no model card no_such_model}

test cards-bins {pfet bins that agree give one set} -body {
    dict get [sleep_check::junction_params [sleep_check::model_cards [case sleep_cards.spice] test_pfet.*]] jss
} -result {2e-5}

test cards-bins-differ {pfet bins that differ fail} -body {
    sleep_check::junction_params [sleep_check::model_cards [case sleep_cards.spice] odd_pfet.*]
} -returnCodes error -result {odd_pfet.2: junction parameters differ from the other bins}

test cards-permod {a pfet card the hand calculation does not cover fails} -body {
    sleep_check::junction_params [sleep_check::model_cards [case sleep_cards.spice] flat_pfet.*]
} -returnCodes error -result {flat_pfet.1: permod is 0.0, the hand calculation takes 1}

# hand calculations

set kit_nwell {js 4.21e-18 jsw 4.94e-18 n 1.0791 eg 1.17 xti 5.2 tref 30.0 ns 1.0}
set kit_pfet {jss 2.17e-5 jsws 8.2e-10 njs 1.2556 xtis 2.0 tnom 30.0 jswgs 0.0
    bg0sub 1.16 tbgasub 7.02e-4 tbgbsub 1108.0 dwj 0.0}

test hand-diode-nominal {at its nominal temperature the diode draws js * A + jsw * P} -body {
    format %.6g [sleep_check::diode_reverse $kit_nwell 2.4444 7.5 30 1.8]
} -result [format %.6g [expr {4.21e-18 * 2.4444 + 4.94e-18 * 7.5}]]

# ngspice-45 on the kit's own ps2nw card, area 2.4444 and pj 7.5 at 125 C and
# 1.8 V reverse, gave 7.4576e-12 A with gmin 1e-15 (1.8e-15 A of it)
test hand-diode-hot {the diode at 125 C against ngspice} -body {
    set hand [expr {[sleep_check::diode_reverse $kit_nwell 2.4444 7.5 125 1.8] + 1e-15 * 1.8}]
    expr {abs($hand / 7.4576e-12 - 1) < 1e-3}
} -result {1}

test hand-junction-nominal {a pfet junction at tnom, the gate edge out of the perimeter} -body {
    format %.6g [sleep_check::junction_reverse $kit_pfet 0.28 2.56 1.0 30 1.8]
} -result [format %.6g [expr {2.17e-5 * 0.28e-12 + 8.2e-10 * 1.56e-6}]]

test hand-junction-short {a perimeter shorter than the gate edge leaves no sidewall} -body {
    format %.6g [sleep_check::junction_reverse $kit_pfet 0.1 0.5 1.0 30 1.8]
} -result [format %.6g [expr {2.17e-5 * 0.1e-12}]]

test hand-pfets {drain and source of every pfet, and no nfet} -body {
    sleep_check::pfet_junctions [case sleep_pfets.spice] sky130_fd_pr__pfet_01v8_hvt
} -result {{0.155 1.31 1.0} {0.28 2.56 1.0} {0.28 2.56 1.0} {0.155 1.31 1.0}}

test hand-pfet-bare {a pfet without diffusion geometry fails} -body {
    sleep_check::pfet_junctions [case sleep_pfet_bare.spice] sky130_fd_pr__pfet_01v8_hvt
} -returnCodes error -match glob -result {*a sky130_fd_pr__pfet_01v8_hvt has no ad}

test hand-no-pfet {a netlist without the pfet fails} -body {
    sleep_check::pfet_junctions [case sleep_pfet_bare.spice] sky130_fd_pr__pfet_01v8
} -returnCodes error -match glob -result {*no sky130_fd_pr__pfet_01v8}

# comparisons

test compare-inside {deviation just inside the tolerance} -body {
    set sleep_check::failures [list]
    sleep_check::compare inside 1.0099 1.0 0.01
    llength $sleep_check::failures
} -output {*} -match glob -result {0}

test compare-past {deviation just past the tolerance} -body {
    set sleep_check::failures [list]
    sleep_check::compare past 1.0101 1.0 0.01
    set sleep_check::failures
} -output {*} -match glob -result {past}

test compare-past-low {deviation just past the tolerance, below} -body {
    set sleep_check::failures [list]
    sleep_check::compare low 0.9899 1.0 0.01
    set sleep_check::failures
} -output {*} -match glob -result {low}

test compare-zero {a zero expected figure fails} -body {
    sleep_check::deviation 1.0 0.0
} -returnCodes error -result {expected figure is zero}

# geometry

test well-one {one n-well rectangle at magscale 1 2} -body {
    set outline [sleep_check::nwell_outline [case sleep_one_well.mag]]
    list [format %.4f [dict get $outline area]] [format %.2f [dict get $outline perimeter]]
} -result {2.4444 7.50}

test well-two {two n-well rectangles fail} -body {
    sleep_check::nwell_outline [case sleep_two_wells.mag]
} -returnCodes error -match glob -result {*the n-well is 2 rectangles, the bench takes one}

test well-none {a layout without n-well fails} -body {
    sleep_check::nwell_outline [case sleep_no_well.mag]
} -returnCodes error -match glob -result {*the n-well is 0 rectangles, the bench takes one}

test well-absent {a missing layout fails} -body {
    sleep_check::nwell_outline [case sleep_absent.mag]
} -returnCodes error -match glob -result {*not found}

test well-deck {the deck's n-well diodes match every layout} -body {
    set diodes [sleep_check::deck_diodes [file join $root bench sleep.sp]]
    set wrong [list]
    foreach cell $sleep::cells {
        set outline [sleep_check::nwell_outline [sleep_check::layout_path $cell]]
        foreach bench {sleep standby} {
            lassign [dict get $diodes [list $bench $cell]] area perimeter
            if {abs($area - [dict get $outline area]) > 1e-3 || abs($perimeter - [dict get $outline perimeter]) > 1e-3} {
                lappend wrong $bench/$cell
            }
        }
    }
    list [dict size $diodes] $wrong
} -result {14 {}}

# run conditions

test run-conditions {temperature and supplies of a signoff run} -body {
    sleep_check::run_conditions [case sleep_run_125]
} -result {corner tt temp 125.0 vdd 1.8 vcc 0.5}

test run-no-temp {a run without .temp fails} -body {
    sleep_check::run_conditions [case sleep_run_notemp]
} -returnCodes error -match glob -result {*has no .temp}

test run-no-corner {a run without the kit's corner fails} -body {
    sleep_check::run_conditions [case sleep_run_nocorner]
} -returnCodes error -match glob -result {*includes no corner of the kit}

cleanupTests
