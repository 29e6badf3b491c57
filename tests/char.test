package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build char tests char]
source [file join $root char char.tcl]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc read_case {name} {
    char::cells::read_text [case $name]
}

proc write_work {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# parser

set expected {
    delay_Y_rise_c0_t0_l0 delay slew_Y_rise_c0_t0_l0 slew swing_Y_rise_c0_t0_l0 swing
    energy_rise_c0_t0_l0 energy cap_A_rise_c0 capacitance leakage_s0 leakage
}

proc parse_case {name} {
    char::figures::parse deck [case $name] $::expected
}

# the clean output with one printed value replaced; ok, or the message
proc parse_with {figure value} {
    set text [regsub -line "^$figure = .*\$" [read_case char_clean.txt] "$figure = $value"]
    set path [write_work variant.txt $text]
    if {[catch {char::figures::parse deck $path $::expected} message]} {
        return $message
    }
    return ok
}

test figures-1.1 {a clean output gives every figure} -body {
    set figures [parse_case char_clean.txt]
    list [dict size $figures] [dict get $figures delay_Y_rise_c0_t0_l0] [dict get $figures leakage_s0]
} -result {6 9.00005e-11 3.60654e-12}

test figures-1.2 {a missing value fails} -body {
    parse_case char_missing.txt
} -returnCodes error -result {deck: value slew_Y_rise_c0_t0_l0 was not printed}

test figures-1.3 {a garbled number fails} -body {
    parse_case char_garbled.txt
} -returnCodes error -result {deck: value cap_A_rise_c0 is not a number (1.67l59E-15)}

test figures-1.4 {a failed measure fails and is named} -body {
    parse_case char_failed.txt
} -returnCodes error -result "deck: measure m_c0_t0_l0_y_rise_output_at failed\ndeck: value delay_Y_rise_c0_t0_l0 was not printed"

test figures-1.5 {output that stops before the end of the deck fails} -body {
    parse_case char_cut.txt
} -returnCodes error -result {deck: ngspice stopped before the end of the deck}

test figures-1.6 {an aborted analysis fails} -body {
    parse_case char_aborted.txt
} -returnCodes error -match glob -result {deck: ngspice: doAnalyses: TRAN:  Timestep too small*}

test figures-1.7 {missing output fails} -body {
    char::figures::parse deck [file join $work absent.txt] $expected
} -returnCodes error -match glob -result {*absent.txt: no simulator output}

# each range, just past and just inside both ends
set index 0
foreach {figure value accepted} {
    delay_Y_rise_c0_t0_l0 0 no
    delay_Y_rise_c0_t0_l0 1e-15 yes
    delay_Y_rise_c0_t0_l0 -1e-12 no
    delay_Y_rise_c0_t0_l0 2e-9 no
    delay_Y_rise_c0_t0_l0 1.999e-9 yes
    slew_Y_rise_c0_t0_l0 0 no
    slew_Y_rise_c0_t0_l0 1e-15 yes
    slew_Y_rise_c0_t0_l0 4e-9 no
    slew_Y_rise_c0_t0_l0 3.999e-9 yes
    cap_A_rise_c0 0 no
    cap_A_rise_c0 1e-19 yes
    cap_A_rise_c0 1e-13 no
    cap_A_rise_c0 9.99e-14 yes
    leakage_s0 -1e-18 no
    leakage_s0 0 yes
    leakage_s0 1e-6 no
    leakage_s0 9.99e-7 yes
    energy_rise_c0_t0_l0 -1e-12 yes
    swing_Y_rise_c0_t0_l0 0.2499 no
    swing_Y_rise_c0_t0_l0 0.25 yes
    swing_Y_rise_c0_t0_l0 1.0501 no
    swing_Y_rise_c0_t0_l0 1.05 yes
} {
    incr index
    set result [expr {$accepted ? "ok" : "deck: $figure = $value is out of range*"}]
    test figures-2.$index "$figure = $value" -body {
        parse_with $figure $value
    } -match glob -result $result
}

test figures-3.1 {an infinite energy fails} -body {
    parse_with energy_rise_c0_t0_l0 inf
} -result {deck: value energy_rise_c0_t0_l0 is not a number (inf)}

test figures-3.2 {a negative infinite energy fails} -body {
    parse_with energy_rise_c0_t0_l0 -inf
} -result {deck: value energy_rise_c0_t0_l0 is not a number (-inf)}

test figures-3.3 {not a number fails} -body {
    parse_with delay_Y_rise_c0_t0_l0 nan
} -result {deck: value delay_Y_rise_c0_t0_l0 is not a number (nan)}

# a node level, just past and just inside both ends of its range

proc level_with {value} {
    set path [write_work level.txt "state_v2_Y = $value\nchar_end = 1\n"]
    if {[catch {char::figures::parse deck $path {state_v2_Y level}} message]} {
        return $message
    }
    return ok
}

set index 0
foreach {value accepted} {-0.5001 no -0.5 yes 2.5 yes 2.5001 no} {
    incr index
    test figures-4.$index "a level of $value V" -body {
        level_with $value
    } -match glob -result [expr {$accepted ? "ok" : "deck: state_v2_Y = $value is out of range*"}]
}

# cells

test cells-1.1 {a twin exchanges PC and PC_B, in its sequence too} -body {
    set twin [char::cells::describe sbl_buf_x2_pcb]
    list [dict get $twin clock] [dict get $twin through] [lindex [dict get $twin sequence] 1] \
        [lindex [dict get $twin sequence] 13]
} -result {PC_B PC {PC_B 1 A 0} {PC 1}}

test cells-1.2 {each input's first move each way, as signoff takes them} -body {
    char::cells::capacitance [char::cells::describe sbl_buf_x2]
} -result {A {fall 2 rise 5} PC {rise 2 fall 3} A_N {rise 3 fall 4} PC_B {rise 14 fall 15}}

test cells-1.3 {levels after a vector, and what it moves} -body {
    set cell [char::cells::describe sbl_buf_x2]
    list [char::cells::at $cell 13] [char::cells::moves $cell 7]
} -result {{A 1 A_N 0 PC 0 PC_B 0} {A 1 PC 0}}

test cells-1.4 {an arc vector that does not move the clock its way fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict set cell arcs [lreplace [dict get $cell arcs] 1 1 {output Y edge fall vectors {3 6}}]
    char::cells::check broken $cell
} -returnCodes error -result {broken: vector 6 does not lower PC}

test cells-1.5 {an output with a second rise arc fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict lappend cell arcs {output Y edge rise vectors {6}}
    char::cells::check broken $cell
} -returnCodes error -result {broken: 2 rise arcs of Y, expected 1}

test cells-1.6 {a vector that sets no input fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict set cell sequence [lreplace [dict get $cell sequence] 2 2 {PC 0 Y 1}]
    char::cells::check broken $cell
} -returnCodes error -result {broken: vector 3 sets Y, which is not an input}

test cells-1.7 {a level other than 0 or 1 fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict set cell sequence [lreplace [dict get $cell sequence] 0 0 {A 0.5}]
    char::cells::check broken $cell
} -returnCodes error -result {broken: vector 1 sets A to 0.5}

test cells-1.8 {an input that no vector moves both ways fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict set cell sequence [lrange [dict get $cell sequence] 0 13]
    char::cells::check broken $cell
} -returnCodes error -result {broken: no vector moves PC_B to 0}

test cells-1.9 {a leakage state past the sequence fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict set cell leakage {13 3 16}
    char::cells::check broken $cell
} -returnCodes error -result {broken: leakage state at vector 16, outside 1 to 15}

test cells-1.10 {a description without its sequence fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict unset cell sequence
    char::cells::check broken $cell
} -returnCodes error -result {broken: the description has no sequence}

test cells-1.11 {an unknown cell fails} -body {
    char::cells::describe nokit_cell
} -returnCodes error -result {nokit_cell: no description in char/cells.tcl}

test cells-2.1 {area from the LEF size} -body {
    char::cells::area [file join $root lef sbl_buf_x2.lef] sbl_buf_x2
} -result 12.512

test cells-2.2 {a LEF without the macro's size fails} -body {
    char::cells::area [case char_linear.spice] sbl_buf_x2
} -returnCodes error -match glob -result {*char_linear.spice: no SIZE for sbl_buf_x2}

test cells-2.3 {ports in the order of the .subckt line} -body {
    char::cells::ports [case char_rc.spice] char_rc
} -result {A A_N Y Y_N PC PC_B VCC VGND VPWR}

test corners-1.1 {corners from the specification} -body {
    set corners [char::corners [file join $root signoff sbl.limits.toml]]
    lmap name {tt ss} {dict get $corners $name}
} -result {{name tt process tt vdd 1.80 temp 27 vcc 0.5} {name ss process ss vdd 1.62 temp -40 vcc 0.5}}

test corners-1.2 {a corner without vcc fails} -body {
    char::corners [write_work novcc.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"]
} -returnCodes error -match glob -result {*novcc.toml: a corner has no vcc}

test corners-1.3 {operating conditions are named from the corner} -body {
    list [char::conditions {name tt vdd 1.80 temp 27}] [char::conditions {name ss vdd 1.62 temp -40}]
} -result {tt_1p8v_27c ss_1p62v_m40c}

test corners-1.4 {the kit's section of a corner that it lacks fails} -body {
    char::decks::model_line {process nokit}
} -returnCodes error -match glob -result {*sky130.lib.spice: no section nokit}

test corners-1.5 {the kit's section is read as its includes} -body {
    set lines [split [char::decks::model_line {process ss}] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines {.include "*"}]] \
        [llength [lsearch -all -regexp $lines {continuous/parameters_fet_ss\.spice"$}]]
} -result {{.param MC_MM_SWITCH=0} 13 1}

# waveforms: straight ramps centred on their times, from 0 to vdd

set test_corner {name tt process tt vdd 1.8 temp 27 vcc 0.5}

proc wave_setup {} {
    set netlist [case char_rc.spice]
    char::decks::setup $::test_corner char_rc [char::cells::describe sbl_buf_x2] $netlist \
        [char::cells::ports $netlist char_rc] models ""
}

test waves-1.1 {an edge of 0.6 ns slew lasts 1 ns about its centre} -body {
    char::decks::waveform [wave_setup] 0 {{2e-9 0.6 1}}
} -result {0 0 1.5e-09 0 2.5e-09 1.8 1000 1.8}

test waves-1.2 {a rise and a fall at once cancel} -body {
    char::decks::waveform [wave_setup] 0 {{2e-9 0.6 1} {2e-9 0.6 0}}
} -result {0 0 1.5e-09 0 2.5e-09 0 1000 0}

test waves-1.3 {a rise and a fall that overlap make a clipped pulse} -body {
    char::decks::waveform [wave_setup] 0 {{2.5e-9 0.6 0} {2e-9 0.6 1}}
} -result {0 0 1.5e-09 0 2e-09 0.9 2.5e-09 0.9 3e-09 0 1000 0}

test waves-1.4 {a fall from the starting level} -body {
    char::decks::waveform [wave_setup] 1 {{1e-9 0.06 0}}
} -result {0 1.8 9.5e-10 1.8 1.05e-09 0 1000 0}

test waves-1.5 {an edge that starts before time 0 fails} -body {
    char::decks::waveform [wave_setup] 0 {{0.2e-9 0.6 1}}
} -returnCodes error -result {an edge starts before time 0}

# a path trial walks the vectors a step each and moves the arc's vector one
# ramp after its watch, which is 0.02 step for the second vector
test waves-2.1 {the trial of the arc at vector 3} -body {
    lassign [char::decks::path_trial [wave_setup] 3 0.6 0.002 2e-9] trial centre
    list [format %.4g $centre] [format %.4g [dict get $trial watch]] [format %.4g [dict get $trial end]] \
        [dict get $trial edges]
} -result {5e-09 4e-09 8e-09 {{A 2e-9 0.05 0} {PC 2e-9 0.05 1} {A_N 5e-9 0.6 1} {PC 5e-9 0.6 0}}}

test waves-2.2 {the trial of the arc at vector 2} -body {
    lassign [char::decks::path_trial [wave_setup] 2 0.6 0.002 2e-9] trial centre
    list [format %.4g $centre] [format %.4g [dict get $trial watch]] [format %.4g [dict get $trial end]] \
        [dict get $trial start]
} -result {1.04e-09 4e-11 4.04e-09 {A 1 A_N 0 PC 0 PC_B 0}}

test waves-2.3 {the watched window and the largest time step are a twentieth of the run after the watch} -body {
    lassign [char::decks::path_trial [wave_setup] 3 0.6 0.002 2e-9] trial centre
    lindex [char::decks::trial_lines [wave_setup] $trial] end
} -result {tran 2e-11 8e-09 3.8e-09 2e-10}

test waves-2.4 {abstol is a thousandth of the first load's charge at vdd over the first step} -body {
    list [char::decks::abstol [wave_setup] 2e-9] [char::decks::abstol [wave_setup] 2.472e-9]
} -result {1.8e-09 1.46e-09}

# setup and hold trials: the other rail is captured first, then the phase
# edge of the search moves with the rail under test t from its 50% point
test waves-3.1 {the setup trial} -body {
    lassign [char::decks::setup_trial [wave_setup] A 0.25 2e-9] trial judged
    list [format %.5g $judged] [dict get $trial start] [lmap edge [dict get $trial edges] {
        lreplace $edge 1 1 [format %.5g [lindex $edge 1]]
    }]
} -result {8.4667e-09 {A 0 A_N 1 PC 0 PC_B 0} {{PC 2e-09 0.05 1} {A_N 2e-09 0.05 0} {PC 4e-09 0.05 0} {PC 6.6667e-09 0.4 1} {A 6.4167e-09 0.2 1} {A 6.6667e-09 0.2 0}}}

test waves-3.2 {the hold trial} -body {
    set trial [char::decks::hold_trial [wave_setup] A_N -0.25 2e-9]
    list [dict get $trial start] [format %.5g [dict get $trial end]] [lmap edge [dict get $trial edges] {
        lreplace $edge 1 1 [format %.5g [lindex $edge 1]]
    }]
} -result {{A 1 A_N 0 PC 0 PC_B 0} 6.6667e-09 {{PC 2e-09 0.05 1} {A 2e-09 0.05 0} {PC 4.6667e-09 0.4 0} {A_N 4.4167e-09 0.2 1}}}

# reduction

set buffer [char::cells::describe sbl_buf_x2]

# figures of every arc way at one slew and load; fall ways given
proc way_figures {cell slews loads values} {
    set figures [dict create]
    foreach arc [dict get $cell arcs] {
        foreach number [dict get $arc vectors] {
            for {set slew 0} {$slew < $slews} {incr slew} {
                for {set load 0} {$load < $loads} {incr load} {
                    set tag [dict get $arc output]_[dict get $arc edge]_v${number}_s${slew}_l$load
                    set value [expr {[dict exists $values $number] ? [dict get $values $number] : 1e-10}]
                    dict set figures delay_$tag $value
                    dict set figures slew_$tag [expr {2 * $value}]
                    dict set figures energy_$tag [expr {$value * 1e-5}]
                }
            }
        }
    }
    return $figures
}

test reduce-1.1 {a table holds the slower way, the first way slower} -body {
    set tables [char::reduce::tables $buffer {0.05} {0.002} [way_figures $buffer 1 1 {3 3e-10 7 2e-10}]]
    lmap key {delay_fall slew_fall energy_fall delay_rise} {format %.6g [dict get $tables Y $key]}
} -result {0.3 0.6 0.003 0.1}

test reduce-1.2 {a table holds the slower way, the second way slower} -body {
    set tables [char::reduce::tables $buffer {0.05} {0.002} [way_figures $buffer 1 1 {3 2e-10 7 3e-10}]]
    lmap key {delay_fall slew_fall energy_fall delay_rise} {format %.6g [dict get $tables Y $key]}
} -result {0.3 0.6 0.003 0.1}

test reduce-1.3 {the ways of Y_N are not those of Y} -body {
    set tables [char::reduce::tables $buffer {0.05} {0.002} [way_figures $buffer 1 1 {11 5e-10 3 4e-10}]]
    list [format %.6g [dict get $tables Y delay_fall]] [format %.6g [dict get $tables Y_N delay_fall]]
} -result {0.4 0.5}

test reduce-1.4 {a missing figure fails} -body {
    set figures [way_figures $buffer 2 1 {}]
    dict unset figures delay_Y_N_fall_v11_s1_l0
    char::reduce::tables $buffer {0.05 0.1} {0.002} $figures
} -returnCodes error -result {no figure delay_Y_N_fall_v11_s1_l0}

test reduce-1.5 {rows are slews and columns loads} -body {
    set figures [way_figures $buffer 2 3 {}]
    dict set figures delay_Y_rise_v2_s1_l2 7e-10
    lindex [dict get [char::reduce::tables $buffer {0.05 0.1} {0.002 0.005 0.01} $figures] Y delay_rise] 1
} -result {0.1 0.1 0.7}

# the step: 4 delays and 5 transitions of the slowest arc, at least 2 ns
test reduce-2.1 {the step is the least step while every arc is quick} -body {
    char::reduce::step $buffer 0 [way_figures $buffer 1 1 {}]
} -result 2.0

test reduce-2.2 {the step from the slowest arc, a fall way slower} -body {
    char::reduce::step $buffer 0 [way_figures $buffer 1 1 {7 3e-10 2 2e-10}]
} -result 4.2

test reduce-2.3 {the step from the slowest arc, a rise slower} -body {
    char::reduce::step $buffer 0 [way_figures $buffer 1 1 {7 2e-10 2 3e-10}]
} -result 4.2

test reduce-2.4 {the step takes the delay and transition of the arc at that load} -body {
    set figures [way_figures $buffer 1 2 {}]
    dict set figures delay_Y_N_fall_v5_s0_l1 1e-10
    dict set figures slew_Y_N_fall_v5_s0_l1 5e-10
    list [char::reduce::step $buffer 0 $figures] [format %.6g [char::reduce::step $buffer 1 $figures]]
} -result {2.0 2.9}

test reduce-3.1 {rise and fall capacitance, and their geometric mean} -body {
    set figures {cap_A_rise 4e-15 cap_A_fall 1e-15 cap_A_N_rise 2e-15 cap_A_N_fall 2e-15
        cap_PC_rise 6e-15 cap_PC_fall 3e-15 cap_PC_B_rise 1e-15 cap_PC_B_fall 1e-15}
    dict map {pin values} [char::reduce::capacitance $buffer $figures] {
        dict map {key value} $values {format %.6g $value}
    }
} -result {A {capacitance 0.002 rise 0.004 fall 0.001} A_N {capacitance 0.002 rise 0.002 fall 0.002} PC {capacitance 0.00424264 rise 0.006 fall 0.003} PC_B {capacitance 0.001 rise 0.001 fall 0.001}}

test reduce-3.2 {an input without a figure fails} -body {
    char::reduce::capacitance $buffer {cap_A_rise 1e-15 cap_A_fall 1e-15}
} -returnCodes error -result {no figure cap_A_N_rise}

test reduce-4.1 {leakage states are named by the levels of their vectors, without the pass-through pin} -body {
    char::reduce::leakage $buffer {leakage_v13 3.5e-12 leakage_v3 3.4e-12 leakage_v2 2.5e-12}
} -result {{when {A & !A_N & !PC} value 3.5} {when {!A & A_N & !PC} value 3.4} {when {!A & !A_N & PC} value 2.5}}

test reduce-4.2 {a missing leakage state fails} -body {
    char::reduce::leakage $buffer {leakage_v13 3.5e-12 leakage_v2 2.5e-12}
} -returnCodes error -result {no figure leakage_v3}

# verdicts just past each limit: high at 0.9 of vdd, low at VCC + 0.1 V
set index 0
foreach {high low passes} {1.62 0.6 1 1.6199 0.6 0 1.62 0.6001 0 1.8 0.0 1} {
    incr index
    test reduce-5.$index "captures with the rails at $high and $low V" -body {
        char::reduce::captures $high $low 1.8 0.5
    } -result $passes
}

test reduce-5.5 {holds at VCC + 0.1 V} -body {
    list [char::reduce::holds 0.6 0.5] [char::reduce::holds 0.6001 0.5]
} -result {1 0}

test reduce-6.1 {the least t from which every t passes, probes in order} -body {
    char::reduce::bracket {{0.0 0} {0.1 0} {0.2 1} {0.3 1}} probe
} -result {0.1 0.2}

test reduce-6.2 {the least t from which every t passes, probes in reverse} -body {
    char::reduce::bracket {{0.3 1} {0.2 1} {0.1 0} {0.0 0}} probe
} -result {0.1 0.2}

test reduce-6.3 {a pass below a failure does not count} -body {
    char::reduce::bracket {{0.0 0} {0.1 1} {0.2 0} {0.3 1}} probe
} -result {0.2 0.3}

test reduce-6.4 {a window whose last t fails fails} -body {
    char::reduce::bracket {{0.0 0} {0.1 1} {0.2 0}} probe
} -returnCodes error -result {probe: fails at every t up to 0.2 ns}

test reduce-6.5 {a window whose first t passes fails} -body {
    char::reduce::bracket {{-0.5 1} {0.0 0} {0.5 1}} probe
} -returnCodes error -result {probe: passes at -0.5 ns, the start of its window}

test reduce-6.6 {a single probe fails} -body {
    char::reduce::bracket {{0.5 1}} probe
} -returnCodes error -result {probe: fewer than two probes}

test reduce-6.7 {eight points from a failing t to a passing one} -body {
    lmap value [char::reduce::spread 0.1 0.8 8] {format %.6g $value}
} -result {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}

# the steps and searches that follow from a deck's figures

proc fake_cell {} {
    char::options [list -work [file join $::work flow] -jobs 1]
    set netlist [case char_rc.spice]
    dict set char::setups tt fake [char::decks::setup $::test_corner char_rc \
        [char::cells::describe sbl_buf_x2] $netlist [char::cells::ports $netlist char_rc] models ""]
    dict set char::steps tt fake 0 2e-9
}

proc names {decks} {
    lmap deck $decks {dict get $deck group}
}

test flow-1.1 {a step off by 0.6% is taken again} -body {
    fake_cell
    set figures [way_figures $::buffer 1 2 {7 3.0e-10 2 2e-10}]
    set decks [char::step_done tt fake 1 [expr {4.2e-9 / 1.006}] 2 $figures]
    list [names $decks] [format %.4g [lindex [dict get [lindex $decks 0] then] 1 end-1]]
} -result {step_l1_r3 4.2e-09}

test flow-1.2 {a step off by 0.4% has settled, and the load's grid follows} -body {
    fake_cell
    set figures [way_figures $::buffer 1 2 {7 3.0e-10 2 2e-10}]
    names [char::step_done tt fake 1 [expr {4.2e-9 / 1.004}] 2 $figures]
} -result {arcs_Y_l1 arcs_Y_N_l1}

test flow-1.3 {the first load's step starts the other loads, the pins and the searches} -body {
    fake_cell
    names [char::step_done tt fake 0 2e-9 1 [way_figures $::buffer 1 1 {}]]
} -result {arcs_Y_l0 arcs_Y_N_l0 step_l1_r1 step_l2_r1 step_l3_r1 step_l4_r1 pins setup_A_r0 setup_A_N_r0 hold_A_r0 hold_A_N_r0}

test flow-1.4 {a step that has not settled after eight rounds fails} -body {
    fake_cell
    char::step_done tt fake 1 3e-9 8 [way_figures $::buffer 1 2 {7 3.0e-10 2 2e-10}]
} -returnCodes error -result {the step at load 1 has not settled after 8 rounds (3e-09 s, then 4.2e-09 s)}

# setup probes pass from the third of five on
proc setup_probes {offsets passing} {
    set figures [dict create]
    set index 0
    foreach offset $offsets {
        set tag [char::decks::probe_tag setup A $index]
        dict set figures ${tag}_high [expr {$index >= $passing ? 1.7 : 1.0}]
        dict set figures ${tag}_low 0.5
        incr index
    }
    return $figures
}

test flow-2.1 {a search is refined between the last failing and the first passing t} -body {
    fake_cell
    set offsets {0.0 0.25 0.5 0.75 1.0}
    set decks [char::search_done tt fake setup A 0 $offsets {} [setup_probes $offsets 2]]
    lassign [lrange [lindex [dict get [lindex $decks 0] then] 1] end-2 end] round inside known
    list [names $decks] $round [lmap value $inside {format %.4g $value}] $known
} -result {setup_A_r1 1 {0.2857 0.3214 0.3571 0.3929 0.4286 0.4643} {{0.25 0} {0.5 1}}}

test flow-2.2 {the last refinement gives the least passing t} -body {
    fake_cell
    set offsets {0.3 0.35 0.4}
    set decks [char::search_done tt fake setup A 3 $offsets {{0.25 0} {0.5 1}} [setup_probes $offsets 1]]
    list $decks [dict get $char::constraints tt fake setup A] [dict get $char::constraints tt fake setup_failing A]
} -result {{} 0.35 0.3}

test flow-2.3 {a search whose window holds no passing t fails} -body {
    fake_cell
    set offsets {0.0 0.5 1.0}
    char::search_done tt fake setup A 0 $offsets {} [setup_probes $offsets 3]
} -returnCodes error -result {fake setup of A at tt: fails at every t up to 1.0 ns}

test flow-2.4 {a hold probe holds up to VCC + 0.1 V} -body {
    fake_cell
    char::verdicts tt fake hold A {-0.5 0.0} {hold_A_p0_peak 0.6001 hold_A_p1_peak 0.6}
} -result {{-0.5 0} {0.0 1}}

# runner

proc runner_decks {names costs {broken {}}} {
    set decks [list]
    foreach name $names cost $costs {
        set folder [file join $::work run $name]
        file delete -force $folder
        file mkdir $folder
        set source [expr {$name in $broken ? "char_run_broken.cir" : "char_run_ok.cir"}]
        file copy [case $source] [file join $folder deck.cir]
        lappend decks [dict create name $name folder $folder cost $cost]
    }
    return $decks
}

set quiet [open [file join $work runner.log] w]

test runner-1.1 {decks start longest first} -body {
    dict get [char::runner::run [runner_decks {a b c} {1 5 3}] 1 $quiet] started
} -result {b c a}

test runner-1.2 {decks start longest first, listed the other way} -body {
    dict get [char::runner::run [runner_decks {a b c} {3 5 1}] 1 $quiet] started
} -result {b a c}

test runner-1.3 {every deck that ran has its time} -body {
    set result [char::runner::run [runner_decks {a b c} {1 2 3}] 2 $quiet]
    list [lsort [dict keys [dict get $result times]]] [dict get $result failures] \
        [expr {[dict get $result total] > 0}]
} -result {{a b c} {} 1}

test runner-1.4 {a failed ngspice run fails and stops further starts} -body {
    set result [char::runner::run [runner_decks {a b c} {1 5 3} {b}] 1 $quiet]
    list [dict get $result started] [dict get $result skipped] [dict get $result failures]
} -match glob -result {b {c a} {{b: ngspice failed (*)}}}

test runner-1.5 {a failed run among others fails the run} -body {
    set result [char::runner::run [runner_decks {a b c} {1 5 3} {a}] 3 $quiet]
    dict get $result failures
} -match glob -result {{a: ngspice failed (*)}}

# a deck whose run is followed by the decks its then gives
proc follow {names deck} {
    if {[llength $names] == 0} {
        return {}
    }
    set next [lindex [runner_decks [lrange $names 0 0] {1}] 0]
    dict set next then [list follow [lrange $names 1 end]]
    return [list $next]
}

test runner-2.1 {the decks that follow a run start after it} -body {
    set first [lindex [runner_decks {a} {5}] 0]
    dict set first then [list follow {b c}]
    set result [char::runner::run [concat [list $first] [runner_decks {d} {3}]] 1 $quiet]
    list [dict get $result started] [dict get $result failures]
} -result {{a d b c} {}}

test runner-2.2 {a following deck takes its place by cost} -body {
    set first [lindex [runner_decks {a} {5}] 0]
    dict set first then {apply {{deck} {
        set next [lindex [runner_decks {b} {9}] 0]
        return [list $next]
    }}}
    set result [char::runner::run [concat [list $first] [runner_decks {c d} {1 2}]] 1 $quiet]
    dict get $result started
} -result {a b d c}

test runner-2.3 {a then that fails fails the run and stops further starts} -body {
    set first [lindex [runner_decks {a} {5}] 0]
    dict set first then {apply {{deck} {error "no figure x"}}}
    set result [char::runner::run [concat [list $first] [runner_decks {b} {1}]] 1 $quiet]
    list [dict get $result started] [dict get $result skipped] [dict get $result failures]
} -result {a b {{a: no figure x}}}

test runner-2.4 {a following deck with a name already run fails} -body {
    set first [lindex [runner_decks {a} {5}] 0]
    dict set first then [list follow {a}]
    dict get [char::runner::run [list $first] 1 $quiet] failures
} -result {{a: two decks are named a}}

test runner-1.6 {jobs must be a whole number} -body {
    char::runner::run [runner_decks {a} {1}] 0 $quiet
} -returnCodes error -result {jobs must be a whole number of at least 1, not '0'}

# Liberty writer

proc small_library {} {
    set library [read_case char_small.dict]
    dict set library by tests/char.test
    return $library
}

proc sta_complaints {path} {
    set script [write_work sta_read.tcl "read_liberty $path\nputs \"CELLS \[llength \[get_lib_cells */*\]\]\"\nexit\n"]
    set output [exec sta -no_init -exit $script 2>@1]
    list [lsearch -all -inline -regexp [split $output \n] {(?i)^\[?(warning|error)}] \
        [lsearch -inline [split $output \n] {CELLS *}]
}

test liberty-1.1 {a small data set reads in OpenSTA with no warning} -body {
    set path [char::liberty::write [small_library] [file join $work lib small.lib]]
    sta_complaints $path
} -result {{} {CELLS 1}}

test liberty-1.2 {a small data set reads in Yosys} -body {
    set path [char::liberty::write [small_library] [file join $work lib small.lib]]
    exec yosys -q -p "read_liberty -lib $path" 2>@1
} -result {}

test liberty-1.3 {the same data twice gives the same bytes} -body {
    set first [char::cells::read_text [char::liberty::write [small_library] [file join $work lib first.lib]]]
    set second [char::cells::read_text [char::liberty::write [small_library] [file join $work lib second.lib]]]
    list [expr {$first eq $second}] [string length $first]
} -match glob -result {1 *}

test liberty-1.4 {the first line says which script wrote it} -body {
    lindex [split [char::liberty::text [small_library]] \n] 0
} -result {/* written by tests/char.test from the small data set tests/cases/char_small.dict */}

test liberty-1.5 {a table with a missing entry fails} -body {
    set library [small_library]
    set cell [lindex [dict get $library cells] 0]
    set pins [dict get $cell pins]
    set pin [lindex $pins 4]
    set timing [lindex [dict get $pin timing] 0]
    set rows [dict get $timing tables cell_rise]
    lset rows 1 [lrange [lindex $rows 1] 0 1]
    dict set timing tables cell_rise $rows
    dict set pin timing [lreplace [dict get $pin timing] 0 0 $timing]
    dict set cell pins [lreplace $pins 4 4 $pin]
    dict set library cells [list $cell]
    char::liberty::text $library
} -returnCodes error -result {char_gate pin Y: cell_rise row 1 has 2 values, expected 3}

test liberty-1.6 {a table with a missing row fails} -body {
    set library [small_library]
    set cell [lindex [dict get $library cells] 0]
    set pins [dict get $cell pins]
    set pin [lindex $pins 5]
    set power [lindex [dict get $pin power] 0]
    dict set power tables fall_power [lrange [dict get $power tables fall_power] 0 1]
    dict set pin power [list $power]
    dict set cell pins [lreplace $pins 5 5 $pin]
    dict set library cells [list $cell]
    char::liberty::text $library
} -returnCodes error -result {char_gate pin Y_N: fall_power has 2 rows, expected 3}

test liberty-1.7 {a value that is not a number fails} -body {
    set library [small_library]
    set cell [lindex [dict get $library cells] 0]
    set pins [dict get $cell pins]
    dict set cell pins [lreplace $pins 0 0 [dict replace [lindex $pins 0] capacitance nan]]
    dict set library cells [list $cell]
    char::liberty::text $library
} -returnCodes error -result {char_gate pin A capacitance: 'nan' is not a number}

test liberty-1.8 {what is written reads back} -body {
    set path [char::liberty::write [small_library] [file join $work lib small.lib]]
    set library [char::liberty::read_file $path]
    set pin [char::liberty::child [char::liberty::child $library cell char_gate] pin Y]
    set timing [lindex [char::liberty::children $pin timing] 1]
    list [char::liberty::attribute $library nom_voltage] [char::liberty::attribute $timing timing_type] \
        [lindex [char::liberty::rows [lindex [char::liberty::children $timing cell_fall] 0]] 1]
} -result {1.8 clear {0.020086 0.078811 0.34875}}

test liberty-1.9 {a failed write leaves no Liberty} -body {
    set path [file join $work lib none.lib]
    file delete -force $path
    set library [small_library]
    dict set library slews {0.1 0.4}
    catch {char::liberty::write $library $path}
    file exists $path
} -result 0

test liberty-2.1 {the energy template is written only where a pin has energy tables} -body {
    set library [small_library]
    set with [llength [lsearch -all [split [char::liberty::text $library] \n] {    power_lut_template (energy_by_load) *}]]
    set cell [lindex [dict get $library cells] 0]
    dict set cell pins [lmap pin [dict get $cell pins] {dict remove $pin power}]
    dict set library cells [list $cell]
    set without [llength [lsearch -all [split [char::liberty::text $library] \n] *power_lut_template*]]
    list $with $without
} -result {1 0}

test liberty-2.2 {units, conditions and rise and fall capacitance as given} -body {
    set lines [split [char::liberty::text [small_library]] \n]
    lmap pattern {*capacitive_load_unit* *default_operating_conditions* *rise_capacitance* *fall_capacitance* *variable_1*} {
        string trim [lindex [lsearch -all -inline $lines $pattern] 0]
    }
} -result {{capacitive_load_unit (1, pf) ;} {default_operating_conditions : tt_1p8v_27c ;} {rise_capacitance : 0.0016774 ;} {fall_capacitance : 0.0017816 ;} {variable_1 : input_net_transition ;}}

test liberty-2.3 {a constraint table other than a scalar needs the library's index} -body {
    set library [small_library]
    set cell [lindex [dict get $library cells] 0]
    set pins [dict get $cell pins]
    set pin [lindex $pins 0]
    set timing [lindex [dict get $pin timing] 0]
    dict set timing tables rise_constraint {{0.1 0.2} {0.3 0.4}}
    dict set pin timing [lreplace [dict get $pin timing] 0 0 $timing]
    dict set cell pins [lreplace $pins 0 0 $pin]
    dict set library cells [list $cell]
    char::liberty::text $library
} -returnCodes error -result {char_gate pin A: a constraint table other than a single value needs the library's constraint index}

# cell groups of the kept model

proc model_cell {constraints} {
    set capacitance [dict create]
    foreach pin {A A_N PC PC_B} {
        dict set capacitance $pin {capacitance 0.002 rise 0.003 fall 0.001}
    }
    set tables [dict create]
    foreach pin {Y Y_N} {
        foreach key {delay_rise slew_rise energy_rise delay_fall slew_fall energy_fall} {
            dict set tables $pin $key {{0.1}}
        }
    }
    char::model::cell sbl_buf_x2 $::buffer 12.512 $capacitance {{when {A & !A_N & !PC} value 3.5}} \
        $tables $constraints
}

set model_constraints {setup {A 0.18 A_N 0.19} hold {A -0.37 A_N -0.36}}

test model-1.1 {data pins are inputs, the tracks inout, and the clock is PC} -body {
    lmap pin [dict get [model_cell $model_constraints] pins] {
        list [dict get $pin name] [dict get $pin direction] [dict exists $pin clock]
    }
} -result {{A input 0} {A_N input 0} {PC inout 1} {PC_B inout 0} {Y output 0} {Y_N output 0}}

test model-1.2 {rise_constraint is the pin's own rail, fall_constraint the other} -body {
    set pin [lindex [dict get [model_cell $model_constraints] pins] 1]
    lmap timing [dict get $pin timing] {
        list [dict get $timing type] [dict get $timing tables]
    }
} -result {{setup_rising {rise_constraint 0.19 fall_constraint 0.18}} {hold_falling {rise_constraint -0.36 fall_constraint -0.37}}}

test model-1.3 {an output has rising_edge and clear arcs and energy from the clock} -body {
    set pin [lindex [dict get [model_cell $model_constraints] pins] 4]
    list [lmap timing [dict get $pin timing] {list [dict get $timing type] [dict keys [dict get $timing tables]]}] \
        [dict get $pin function] [dict keys [dict get [lindex [dict get $pin power] 0] tables]]
} -result {{{rising_edge {cell_rise rise_transition}} {clear {cell_fall fall_transition}}} IQ {rise_power fall_power}}

test model-1.4 {a rail without its hold fails} -body {
    model_cell {setup {A 0.18 A_N 0.19} hold {A -0.37}}
} -returnCodes error -result {sbl_buf_x2: no hold of A_N}

test model-1.5 {the ff is clocked by PC and cleared while PC is low} -body {
    dict get [model_cell $model_constraints] storage
} -result {kind ff names {IQ IQN} attributes {clocked_on PC next_state A clear !PC preset !PC clear_preset_var1 L clear_preset_var2 L}}

# hand calculations on linear cells, through the same decks and parser

proc run_deck {name text figures} {
    set folder [file join $::work decks $name]
    file delete -force $folder
    file mkdir $folder
    write_work decks/$name/deck.cir $text
    set result [char::runner::run [list [dict create name $name folder $folder cost 1]] 1 $::quiet]
    if {[llength [dict get $result failures]] > 0} {
        error [join [dict get $result failures] \n]
    }
    char::figures::parse $name [file join $folder out.txt] $figures
}

proc linear_setup {} {
    set netlist [case char_linear.spice]
    char::decks::setup $::test_corner char_linear [char::cells::describe sbl_buf_x2] $netlist \
        [char::cells::ports $netlist char_linear] models ""
}

proc linear_figures {} {
    set setup [linear_setup]
    set deck [char::decks::pins_deck $setup 2e-9 [char::decks::abstol $setup 2e-9]]
    run_deck linear [dict get $deck text] [dict get $deck figures]
}

set linear_figures [linear_figures]

# A and A_N never move together, so each sees the 1 fF between them once
test hand-1.1 {charge over swing of linear capacitors} -body {
    set wanted {A 4 A_N 3 PC 4 PC_B 1.5}
    set misses [list]
    dict for {pin values} [char::reduce::capacitance $buffer $linear_figures] {
        foreach key {rise fall capacitance} {
            set farads [expr {[dict get $values $key] * 1e3}]
            if {![near $farads [dict get $wanted $pin] 0.005]} {
                lappend misses "$pin $key $farads fF, not [dict get $wanted $pin]"
            }
        }
    }
    set misses
} -result {}

# V2/R of 18 Mohm at VPWR, 5 Mohm at VCC, and 36 Mohm at A or 72 Mohm at A_N
test hand-1.2 {leakage of known resistors in the three states} -body {
    set setup [linear_setup]
    set deck [char::decks::leakage_deck $setup $linear_figures]
    set states [char::reduce::leakage $buffer [run_deck linear_leakage [dict get $deck text] [dict get $deck figures]]]
    set base [expr {1.8 * 1.8 / 18e6 + 0.25 / 5e6}]
    set wanted [list [expr {($base + 1.8 * 1.8 / 36e6) * 1e12}] [expr {($base + 1.8 * 1.8 / 72e6) * 1e12}] \
        [expr {$base * 1e12}]]
    lmap state $states value $wanted {
        expr {[near [dict get $state value] $value 0.001] ? "[dict get $state when] ok" : "[dict get $state when] [dict get $state value]"}
    }
} -result {{A & !A_N & !PC ok} {!A & A_N & !PC ok} {!A & !A_N & PC ok}}

test hand-1.3 {a walk level that is missing fails the leakage deck} -body {
    set figures $linear_figures
    dict unset figures state_v3_Y_N
    char::decks::leakage_deck [linear_setup] $figures
} -returnCodes error -result {no level state_v3_Y_N from the walk to vector 3}

# node Y of char_rc: C dY/dt = (PC - Y)/R1 + (VPWR - Y)/R2, solved exactly on
# each straight piece of PC. The arc at vector 2 starts 0.02 step after the
# operating point and is centred one ramp later; the arc at vector 3 follows
# the walk of vector 2 (50 ps at one step) and is centred one ramp after two
# steps. Each run ends a step after its edge has ended.

namespace eval rc {
    variable vdd 1.8
    variable r1 10e3
    variable r2 30e3
    variable step 2e-9
    variable slews {0.05 0.2}
    variable loads {0.02 0.035}
}

proc rc::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

# PC's points, the arc's centre, the watch and the end of the run
proc rc::trial {number slew} {
    variable vdd
    variable step
    set length [ramp $slew]
    if {$number == 2} {
        set watch [expr {0.02 * $step}]
        set centre [expr {$watch + $length}]
        set points [list 0 0 [expr {$centre - $length / 2}] 0 [expr {$centre + $length / 2}] $vdd]
    } else {
        set walk [ramp 0.05]
        set watch [expr {2 * $step}]
        set centre [expr {$watch + $length}]
        set points [list 0 0 [expr {$step - $walk / 2}] 0 [expr {$step + $walk / 2}] $vdd \
            [expr {$centre - $length / 2}] $vdd [expr {$centre + $length / 2}] 0]
    }
    return [list $points $centre $watch [expr {$watch + 2 * $length + $step}]]
}

proc rc::pc {t points} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$t <= $t0 ? $v0 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc rc::y {t load points} {
    variable vdd
    variable r1
    variable r2
    set share [expr {$r2 / ($r1 + $r2)}]
    set rest [expr {$vdd * $r1 / ($r1 + $r2)}]
    set tau [expr {$load * 1e-12 * $r1 * $r2 / ($r1 + $r2)}]
    set bounds [concat [lmap {time value} $points {set time}] 1]
    set y [expr {$share * [lindex $points 1] + $rest}]
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set level [expr {$share * [pc $from $points] + $rest}]
        set slope [expr {$to > $from ? $share * ([pc $to $points] - [pc $from $points]) / ($to - $from) : 0}]
        set u [expr {min($t, $to) - $from}]
        set y [expr {$level + $slope * ($u - $tau) + ($y - $level + $slope * $tau) * exp(-$u / $tau)}]
        if {$t <= $to} {
            return $y
        }
    }
    return $y
}

# first crossing of level after time from, found to 1e-16 s
proc rc::crossing {level from edge load points} {
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set step 0.5e-12
    set t $from
    set before [expr {$sign * ([y $t $load $points] - $level)}]
    while {$t < $from + 10e-9} {
        set after [expr {$sign * ([y [expr {$t + $step}] $load $points] - $level)}]
        if {$before < 0 && $after >= 0} {
            set low $t
            set high [expr {$t + $step}]
            while {$high - $low > 1e-16} {
                set middle [expr {($low + $high) / 2}]
                if {$sign * ([y $middle $load $points] - $level) < 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return $high
        }
        set t [expr {$t + $step}]
        set before $after
    }
    error "no crossing of $level"
}

# energy from VPWR over the run, less its power at the end times the run;
# only for a run saved from time 0, since a later start is the solver's
# first time point past it
proc rc::energy {load points end} {
    variable vdd
    variable r2
    set last [expr {$vdd * ($vdd - [y $end $load $points]) / $r2}]
    set breaks [lmap {time value} $points {set time}]
    set sum 0.0
    set edges [lsort -real -unique [concat 0.0 $end [lmap time $breaks {expr {$time < $end ? $time : [continue]}}]]]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set count 400
        set h [expr {($b - $a) / $count}]
        for {set k 0} {$k <= $count} {incr k} {
            set weight [expr {$k == 0 || $k == $count ? 1 : ($k % 2 ? 4 : 2)}]
            set t [expr {$a + $k * $h}]
            set sum [expr {$sum + $weight * $h / 3 * ($vdd * ($vdd - [y $t $load $points]) / $r2 - $last)}]
        }
    }
    return $sum
}

proc rc::expected {number slew load resolution} {
    variable vdd
    variable step
    lassign [trial $number $slew] points centre watch end
    set edge [expr {$number == 2 ? "rise" : "fall"}]
    set from [expr {max(0.0, $watch - ($end - $watch) * $resolution)}]
    set before [y $from $load $points]
    set after [y $end $load $points]
    dict set found delay [expr {[crossing [expr {$vdd / 2}] $from $edge $load $points] - $centre}]
    dict set found slew [expr {[crossing [expr {$before + 0.8 * ($after - $before)}] $from $edge $load $points]
        - [crossing [expr {$before + 0.2 * ($after - $before)}] $from $edge $load $points]}]
    if {$from == 0} {
        dict set found energy [energy $load $points $end]
    }
    return $found
}

proc rc_figures {resolution} {
    set cell [char::cells::describe sbl_buf_x2]
    dict set cell arcs {{output Y edge rise vectors {2}} {output Y edge fall vectors {3}}}
    set netlist [case char_rc.spice]
    set setup [char::decks::setup $::test_corner char_rc $cell $netlist \
        [char::cells::ports $netlist char_rc] models "" slews $rc::slews loads $rc::loads resolution $resolution]
    set figures [dict create]
    foreach load {0 1} {
        set deck [char::decks::arcs_deck $setup {Y} {0 1} $load $rc::step [char::decks::abstol $setup $rc::step]]
        set figures [dict merge $figures [run_deck rc_${resolution}_l$load [dict get $deck text] \
            [dict get $deck figures]]]
    }
    return $figures
}

# the arc at vector 2 is saved from time 0 at signoff's resolution
set rc_fine 0.002
set rc_coarse 0.05
set rc_figures [dict create $rc_fine [rc_figures $rc_fine] $rc_coarse [rc_figures $rc_coarse]]

proc rc_misses {resolution quantities tolerance} {
    set misses [list]
    foreach slew $rc::slews slew_index {0 1} {
        foreach load $rc::loads load_index {0 1} {
            foreach number {2 3} edge {rise fall} {
                set wanted [rc::expected $number $slew $load $resolution]
                foreach quantity $quantities {
                    if {![dict exists $wanted $quantity]} {
                        continue
                    }
                    set figure ${quantity}_Y_${edge}_v${number}_s${slew_index}_l$load_index
                    set value [dict get $::rc_figures $resolution $figure]
                    if {![near $value [dict get $wanted $quantity] $tolerance]} {
                        lappend misses "$figure: ngspice $value, by hand [dict get $wanted $quantity]"
                    }
                }
            }
        }
    }
    return $misses
}

# Delays and transitions are taken with time steps of at most a five
# hundredth of the watched run. At signoff's twentieth the crossings of
# these fast exponentials land up to 1% off the closed form.
test hand-2.1 {delays through an RC against the closed form} -body {
    rc_misses $rc_fine {delay} 0.002
} -result {}

test hand-2.2 {transitions through an RC against the closed form} -body {
    rc_misses $rc_fine {slew} 0.002
} -result {}

test hand-2.3 {energy from the supplies through an RC against the closed form, from time 0} -body {
    set checked 0
    foreach slew $rc::slews {
        foreach load $rc::loads {
            incr checked [dict exists [rc::expected 2 $slew $load $rc_coarse] energy]
        }
    }
    list $checked [rc_misses $rc_coarse {energy} 0.02]
} -result {4 {}}

test hand-2.6 {the arc at vector 3 starts its run past time 0} -body {
    dict exists [rc::expected 3 0.05 0.02 $rc_coarse] energy
} -result 0

# rise and fall differ, since Y rests at 0.45 V and crosses 0.9 V a third of
# the way up but two thirds of the way down
test hand-2.4 {the closed form tells rise from fall} -body {
    set rise [rc::expected 2 0.05 0.02 $rc_fine]
    set fall [rc::expected 3 0.05 0.02 $rc_fine]
    expr {abs([dict get $rise delay] / [dict get $fall delay] - 1) > 0.2}
} -result 1

test hand-2.5 {the swing of each arc is its share of vdd} -body {
    lmap figure {swing_Y_rise_v2_s0_l0 swing_Y_fall_v3_s0_l0} {format %.3f [dict get $rc_figures $rc_fine $figure]}
} -result {0.750 0.750}

# the libraries of the last run

# pins, arcs and tables of a cell, without its figures and energy
proc shape {lib name} {
    set cell [char::liberty::child [char::liberty::read_file $lib] cell $name]
    set found [list]
    foreach group [char::liberty::children $cell ff] {
        lappend found [list ff [dict get $group names] [lsort -stride 2 [dict get $group attributes]]]
    }
    foreach pin [char::liberty::children $cell pin] {
        set attributes [dict get $pin attributes]
        set kept [lmap key {direction function clock related_power_pin related_ground_pin
                capacitance rise_capacitance fall_capacitance} {
            expr {[dict exists $attributes $key] ? $key : [continue]}
        }]
        set timing [lmap group [char::liberty::children $pin timing] {
            list [char::liberty::attribute $group related_pin] [char::liberty::attribute $group timing_type] \
                [char::liberty::attribute $group timing_sense] [lsort [lmap table [dict get $group groups] {dict get $table kind}]]
        }]
        lappend found [list [dict get $pin names] [lmap key $kept {list $key [expr {
            [string match *capacitance $key] ? "" : [dict get $attributes $key]}]}] $timing]
    }
    lsort -index 0 $found
}

test written-2.1 {lib/sbl_tt.lib has the pins, arcs and tables of the settled trial file} -body {
    expr {[shape [file join $root lib sbl_tt.lib] sbl_buf_x2]
        eq [shape [case liberty_model_sbl_buf_x2_tt.lib] sbl_buf_x2]}
} -result 1

foreach corner {tt ss} {
    set lib [file join $root lib sbl_$corner.lib]

    test written-1.1.$corner "lib/sbl_$corner.lib reads in OpenSTA with no warning" -body {
        sta_complaints $lib
    } -result {{} {CELLS 2}}

    test written-1.2.$corner "lib/sbl_$corner.lib reads in Yosys with no warning" -body {
        set output [exec yosys -p "read_liberty -lib $lib" 2>@1]
        lsearch -all -inline -nocase [split $output \n] *warning*
    } -result {}

    test written-1.3.$corner "lib/sbl_$corner.lib says which script wrote it" -body {
        lindex [split [char::cells::read_text $lib] \n] 0
    } -result "/* written by char/char.tcl from the decks in build/char/$corner */"

    test written-1.4.$corner "lib/sbl_$corner.lib equals build/lib/sbl_$corner.lib" -body {
        expr {[char::cells::read_text $lib] eq [char::cells::read_text [file join $root build lib sbl_$corner.lib]]}
    } -result 1
}

close $quiet
cleanupTests
