package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench sleep_deck.tcl]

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

proc char_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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
} -result {0 11 11 11 11 {greatest leakage: sbl_fill_x8, 13.6 pW}}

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

test hand-pfets {drain and source of every pfet with its node, and no nfet} -body {
    sleep_check::pfet_junctions [case sleep_pfets.spice] sky130_fd_pr__pfet_01v8_hvt
} -result {{PC 0.155 1.31 1.0} {Y 0.28 2.56 1.0} {Y_N 0.28 2.56 1.0} {PC 0.155 1.31 1.0}}

test hand-pfet-body {a pfet whose body is not on VPWR fails} -body {
    sleep_check::pfet_junctions [case sleep_pfet_body.spice] sky130_fd_pr__pfet_01v8_hvt
} -returnCodes error -match glob -result {*the body of X1 is on PC, not on VPWR}

# the levels of a cell's pins in sleep: VPWR, VGND, the phases and the inputs
# as the bench drives them, the rails as the run printed them
test hand-levels {the pins of a two-input cell at their levels in the run} -body {
    sleep_check::pin_levels sbl_and2_x1 [printed sleep_clean.log] 1.8
} -result {A 0.0 A_N 0.0 B 0.0 B_N 0.0 Y 0.1 Y_N 0.2 PC 0.0 PC_B 0.0 VGND 0.0 VPWR 1.8}

test hand-levels-missing {a run that printed no level of a rail fails} -body {
    set values [printed sleep_clean.log]
    dict unset values sleep_sbl_xor2_x1_y_n_v
    sleep_check::pin_levels sbl_xor2_x1 $values 1.8
} -returnCodes error -result {run.log: value sleep_sbl_xor2_x1_y_n_v was not printed}

test hand-levels-garbled {a garbled level of a rail fails} -body {
    set values [printed sleep_clean.log]
    dict set values sleep_sbl_buf_x2_y_v 0.1O
    sleep_check::pin_levels sbl_buf_x2 $values 1.8
} -returnCodes error -result {run.log: value sleep_sbl_buf_x2_y_v is not a number (0.1O)}

# each junction is reverse biased by VPWR less the level of its node; at
# -40 C the junctions draw almost nothing but gmin, whose current follows
# that voltage, so rails at 0.162 V take 2 * 0.162 V * gmin off the figure
# that rails at 0 V give
test hand-drains-cold {the pfet drains at the level of their rails at -40 C} -body {
    set junctions [sleep_check::pfet_junctions [case sleep_pfets.spice] sky130_fd_pr__pfet_01v8_hvt]
    set low [sleep_check::pfet_reverse $kit_pfet $junctions {PC 0.0 Y 0.162 Y_N 0.162} -40 1.8]
    set full [sleep_check::pfet_reverse $kit_pfet $junctions {PC 0.0 Y 0.0 Y_N 0.0} -40 1.8]
    list [format %.4g [expr {$full - $low}]] [format %.4g [expr {2 * 0.162 * 1e-15}]]
} -result {3.24e-16 3.24e-16}

test hand-drains-one {one junction at its node's level, against the hand formula} -body {
    set hand [sleep_check::pfet_reverse $kit_pfet {{Y 0.28 2.56 1.0}} {Y 0.4} 125 1.8]
    set formula [expr {[sleep_check::junction_reverse $kit_pfet 0.28 2.56 1.0 125 1.4] + 1e-15 * 1.4}]
    expr {abs($hand / $formula - 1) < 1e-12}
} -result 1

test hand-drains-unknown {a junction on a node whose level the run does not give fails} -body {
    sleep_check::pfet_reverse $kit_pfet {{net7 0.28 2.56 1.0}} {Y 0.4} 27 1.8
} -returnCodes error -result {a pfet junction is on net7, whose level the run does not give}

test hand-pfet-bare {a pfet without diffusion geometry fails} -body {
    sleep_check::pfet_junctions [case sleep_pfet_bare.spice] sky130_fd_pr__pfet_01v8_hvt
} -returnCodes error -match glob -result {*a sky130_fd_pr__pfet_01v8_hvt has no ad}

test hand-no-pfet {a netlist without the pfet fails} -body {
    sleep_check::pfet_junctions [case sleep_pfet_bare.spice] sky130_fd_pr__pfet_01v8
} -returnCodes error -match glob -result {*no sky130_fd_pr__pfet_01v8}

# the cell alone starts its operating point from the rails of the bench,
# since the boost pair has two sleep states
test single-deck {the deck of a two-input cell alone, its inputs on VGND and its rails started at the run's levels} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /kit
    set lines [sleep_check::single_deck sbl_and2_x1 ss {temp -40.0 vdd 1.62 vcc 0.5} cell.spice {area 1.0 perimeter 4.0} \
        [sleep_check::pin_levels sbl_and2_x1 [printed sleep_clean.log] 1.62]]
    unset ::env(PDK_ROOT)
    array set ::env $saved
    list [lsearch -inline $lines xcell*] [lsearch -inline $lines .nodeset*] [lsearch -inline $lines .lib*]
} -result {{xcell 0 0 0 0 y y_n pc pcb vcc 0 vpwr sbl_and2_x1} {.nodeset v(y)=0.1 v(y_n)=0.2} {.lib "/kit/sky130A/libs.tech/combined/sky130.lib.spice" ss}}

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
} -result {22 {}}

# the deck written by bench/sleep_deck.tcl

test deck-committed {the committed deck is what bench/sleep_deck.tcl writes now} -body {
    cascade_deck::stale [sleep_deck::files]
} -result {}

test deck-written-by {the deck says in its first lines which script wrote it} -body {
    lindex [split [char_text [file join $root bench sleep.sp]] \n] 1
} -result {* written by bench/sleep_deck.tcl from bench/cascade_cells.tcl and the n-well of each cell's layout}

test deck-inputs {every input of a two-input cell on VGND, its rails open on nodes of their own} -body {
    lindex [sleep_deck::cell_lines sleep sbl_xor2_x1 {area 1 perimeter 4}] 5
} -result "xsleep_sbl_xor2_x1 0 0 0 0 sleep_sbl_xor2_x1_y sleep_sbl_xor2_x1_y_n sleep_sbl_xor2_x1_pc\n+ sleep_sbl_xor2_x1_pcb sleep_sbl_xor2_x1_vcc 0 sleep_sbl_xor2_x1_vpwr sbl_xor2_x1"

test deck-no-layout {a cell without a layout fails the deck} -body {
    set saved $cascade_cells::physical
    lappend cascade_cells::physical sbl_fill_x16
    set status [catch {sleep_deck::deck} message]
    set cascade_cells::physical $saved
    list $status [string match {*sbl_fill_x16.mag not found} $message]
} -result {1 1}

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
