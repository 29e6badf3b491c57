package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build scratch_char tests char]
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
    drift_Y_high_c0_t0_l0 drift energy_rise_c0_t0_l0 energy cap_A_rise_c0 capacitance
    leakage_s0 leakage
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
} -result {7 9.00005e-11 3.60654e-12}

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
    drift_Y_high_c0_t0_l0 -0.005 no
    drift_Y_high_c0_t0_l0 -0.0049 yes
    drift_Y_high_c0_t0_l0 0.005 no
    drift_Y_high_c0_t0_l0 0.0049 yes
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

# greatest over cases and edges, in both orders

set two_cases {outputs {Y} arcs {{hold {} outputs {Y}} {hold {} outputs {Y}}}}

proc two_case_figures {first second} {
    set figures [dict create]
    foreach case {0 1} value [list $first $second] {
        foreach edge {rise fall} {
            foreach quantity {delay slew} {
                dict set figures ${quantity}_Y_${edge}_c${case}_t0_l0 $value
            }
            dict set figures energy_${edge}_c${case}_t0_l0 [expr {$value * 1e-5}]
        }
    }
    return $figures
}

test reduce-1.1 {a table entry is the greater case, first case greater} -body {
    set tables [char::reduce::tables $two_cases {0.1} {2} [two_case_figures 3e-10 1e-10]]
    lmap key {delay_rise slew_fall energy_rise} {format %.6g [dict get $tables Y $key]}
} -result {0.3 0.3 3}

test reduce-1.2 {a table entry is the greater case, second case greater} -body {
    set tables [char::reduce::tables $two_cases {0.1} {2} [two_case_figures 1e-10 3e-10]]
    lmap key {delay_rise slew_fall energy_rise} {format %.6g [dict get $tables Y $key]}
} -result {0.3 0.3 3}

test reduce-1.3 {energy of a case that raises two outputs is shared} -body {
    set cell {outputs {Y Y_N} arcs {{hold {} outputs {Y Y_N}}}}
    set figures [dict create]
    foreach pin {Y Y_N} {
        foreach edge {rise fall} {
            dict set figures delay_${pin}_${edge}_c0_t0_l0 1e-10
            dict set figures slew_${pin}_${edge}_c0_t0_l0 1e-10
        }
    }
    dict set figures energy_rise_c0_t0_l0 4e-15
    dict set figures energy_fall_c0_t0_l0 2e-15
    set tables [char::reduce::tables $cell {0.1} {2} $figures]
    list [format %.6g [dict get $tables Y energy_rise]] [format %.6g [dict get $tables Y_N energy_fall]]
} -result {2 1}

test reduce-1.4 {a missing figure fails} -body {
    set figures [two_case_figures 1e-10 3e-10]
    dict unset figures delay_Y_fall_c1_t0_l0
    char::reduce::tables $two_cases {0.1} {2} $figures
} -returnCodes error -result {no figure delay_Y_fall_c1_t0_l0}

test reduce-2.1 {capacitance is the greatest over cases, first greater} -body {
    char::reduce::capacitance {inputs {A}} {cap_A_rise_c0 3e-15 cap_A_fall_c1 1e-15}
} -result {A 3.0}

test reduce-2.2 {capacitance is the greatest over cases, second greater} -body {
    char::reduce::capacitance {inputs {A}} {cap_A_rise_c0 1e-15 cap_A_fall_c1 3e-15}
} -result {A 3.0}

test reduce-2.3 {the figures of A_N are not those of A} -body {
    char::reduce::capacitance {inputs {A A_N}} {cap_A_N_rise_c0 9e-15 cap_A_rise_c0 1e-15}
} -result {A 1.0 A_N 9.0}

test reduce-2.4 {an input without a figure fails} -body {
    char::reduce::capacitance {inputs {A PC}} {cap_A_rise_c0 1e-15}
} -returnCodes error -result {no figures for the capacitance of PC}

test reduce-3.1 {leakage conditions leave out the pass-through pin} -body {
    char::reduce::leakage {through PC_B leakage {{A 1 A_N 0 PC 0 PC_B 0}}} {leakage_s0 3.5e-12}
} -result {{when {A & !A_N & !PC} value 3.5}}

# cells and corners

test cells-1.1 {a twin exchanges PC and PC_B} -body {
    set twin [char::cells::describe sbl_buf_x2_pcb]
    list [dict get $twin clock] [dict get $twin through] [lindex [dict get $twin capacitance] 2] \
        [lindex [dict get $twin arcs] 0]
} -result {PC_B PC {from {PC_B 0} to {PC_B 1} hold {A 1 A_N 0 PC 0}} {hold {A 1 A_N 0 PC 0} outputs Y}}

test cells-1.2 {a capacitance case that leaves out an input fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict set cell capacitance {{from {A 0 A_N 1} to {A 1 A_N 0} hold {PC 0}}}
    char::cells::check broken $cell
} -returnCodes error -match glob -result {broken: capacitance case * does not set every input once}

test cells-1.3 {an input that no case moves fails} -body {
    set cell [char::cells::describe sbl_buf_x2]
    dict set cell capacitance [lrange [dict get $cell capacitance] 0 1]
    char::cells::check broken $cell
} -returnCodes error -result {broken: no capacitance case moves PC}

test cells-1.4 {an unknown cell fails} -body {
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

# hand calculations on linear cells, through the same decks and parser

set test_corner {name tt process tt vdd 1.8 temp 27 vcc 0.5}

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

set linear_cell {
    clock PC through PC_B inputs {A A_N PC PC_B} outputs {Y Y_N}
    capacitance {
        {from {A 0 A_N 1} to {A 1 A_N 0} hold {PC 0 PC_B 0}}
        {from {PC 0} to {PC 1} hold {A 1 A_N 0 PC_B 0}}
        {from {PC_B 0} to {PC_B 1} hold {A 0 A_N 1 PC 0}}
    }
    leakage {{A 1 A_N 0 PC 0 PC_B 0} {A 0 A_N 1 PC 0 PC_B 0}}
    arcs {}
}

proc linear_figures {} {
    set netlist [case char_linear.spice]
    set setup [char::decks::setup $::test_corner char_linear $::linear_cell $netlist \
        [char::cells::ports $netlist char_linear] models "" hold 2.0]
    set deck [char::decks::pins_deck $setup]
    run_deck linear [dict get $deck text] [dict get $deck figures]
}

# A and A_N move apart across the 1 fF between them, so each sees it twice
test hand-1.1 {charge over swing of linear capacitors} -body {
    set figures [linear_figures]
    set wanted {A 5 A_N 4 PC 4 PC_B 1.5}
    set misses [list]
    dict for {pin farads} [char::reduce::capacitance $linear_cell $figures] {
        if {![near $farads [dict get $wanted $pin] 0.005]} {
            lappend misses "$pin $farads fF, not [dict get $wanted $pin]"
        }
    }
    dict for {figure value} $figures {
        if {[string match cap_* $figure] && ![near [expr {$value * 1e15}] [dict get $wanted [lindex [regexp -inline {^cap_(.*)_(rise|fall)_c\d+$} $figure] 1]] 0.005]} {
            lappend misses "$figure $value"
        }
    }
    set misses
} -result {}

# V2/R of 18 Mohm at VPWR, 5 Mohm at VCC, and 36 Mohm at A or 72 Mohm at A_N
test hand-1.2 {leakage of known resistors in two states} -body {
    set states [char::reduce::leakage $linear_cell [linear_figures]]
    set wanted [list [expr {(1.8 * 1.8 / 18e6 + 0.25 / 5e6 + 1.8 * 1.8 / 36e6) * 1e12}] \
        [expr {(1.8 * 1.8 / 18e6 + 0.25 / 5e6 + 1.8 * 1.8 / 72e6) * 1e12}]]
    lmap state $states value $wanted {
        expr {[near [dict get $state value] $value 0.001] ? "[dict get $state when] ok" : "[dict get $state when] [dict get $state value]"}
    }
} -result {{A & !A_N & !PC ok} {!A & A_N & !PC ok}}

# node Y of char_rc: C dY/dt = (PC - Y)/R1 + (VPWR - Y)/R2, solved exactly on
# each straight piece of PC

namespace eval rc {
    variable vdd 1.8
    variable r1 10e3
    variable r2 30e3
    variable slews {0.05 0.2}
    variable loads {20 50}
    variable hold 4.0
    variable span 0.5e-9
    variable start 0.1e-9
}

proc rc::timeline {slew} {
    variable start
    variable hold
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set back [expr {$start + $ramp + $hold * 1e-9}]
    set stop [expr {$back + $ramp + $hold * 1e-9}]
    return [list $ramp $back $stop]
}

proc rc::pc {t ramp back} {
    variable vdd
    variable start
    if {$t <= $start} {return 0.0}
    if {$t <= $start + $ramp} {return [expr {$vdd * ($t - $start) / $ramp}]}
    if {$t <= $back} {return $vdd}
    if {$t <= $back + $ramp} {return [expr {$vdd * (1 - ($t - $back) / $ramp)}]}
    return 0.0
}

proc rc::y {t load ramp back} {
    variable vdd
    variable r1
    variable r2
    variable start
    set share [expr {$r2 / ($r1 + $r2)}]
    set rest [expr {$vdd * $r1 / ($r1 + $r2)}]
    set tau [expr {$load * 1e-15 * $r1 * $r2 / ($r1 + $r2)}]
    set bounds [list 0 $start [expr {$start + $ramp}] $back [expr {$back + $ramp}] 1]
    set slopes [list 0 [expr {$vdd / $ramp}] 0 [expr {-$vdd / $ramp}] 0]
    set y $rest
    for {set piece 0} {$piece < 5} {incr piece} {
        set from [lindex $bounds $piece]
        set to [lindex $bounds [expr {$piece + 1}]]
        set level [expr {$share * [pc $from $ramp $back] + $rest}]
        set slope [expr {$share * [lindex $slopes $piece]}]
        set u [expr {min($t, $to) - $from}]
        set y [expr {$level + $slope * ($u - $tau) + ($y - $level + $slope * $tau) * exp(-$u / $tau)}]
        if {$t <= $to} {
            return $y
        }
    }
    return $y
}

# first crossing of level after time from, found to 1e-16 s
proc rc::crossing {level from edge load ramp back} {
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set step 0.5e-12
    set t $from
    set before [expr {$sign * ([y $t $load $ramp $back] - $level)}]
    while {$t < $from + 5e-9} {
        set after [expr {$sign * ([y [expr {$t + $step}] $load $ramp $back] - $level)}]
        if {$before < 0 && $after >= 0} {
            set low $t
            set high [expr {$t + $step}]
            while {$high - $low > 1e-16} {
                set middle [expr {($low + $high) / 2}]
                if {$sign * ([y $middle $load $ramp $back] - $level) < 0} {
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

# Simpson's rule on each straight piece of PC
proc rc::integral {body from to breaks} {
    set points [lsort -real [concat $from $to [lmap t $breaks {expr {$t > $from && $t < $to ? $t : [continue]}}]]]
    set sum 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set n 400
        set h [expr {($b - $a) / $n}]
        for {set k 0} {$k <= $n} {incr k} {
            set weight [expr {$k == 0 || $k == $n ? 1 : ($k % 2 ? 4 : 2)}]
            set sum [expr {$sum + $weight * $h / 3 * [apply $body [expr {$a + $k * $h}]]}]
        }
    }
    return $sum
}

# what the sources give, less their standing currents and the load's stored energy
proc rc::energy {from to load ramp back} {
    variable vdd
    variable r1
    variable r2
    variable span
    variable start
    set end [expr {$to - $span}]
    set pc_end [expr {([pc $end $ramp $back] - [y $end $load $ramp $back]) / $r1}]
    set pwr_end [expr {($vdd - [y $end $load $ramp $back]) / $r2}]
    set body [list {t} "
        set pc \[rc::pc \$t $ramp $back\]
        set y \[rc::y \$t $load $ramp $back\]
        expr {\$pc * ((\$pc - \$y) / $r1 - $pc_end) + $vdd * (($vdd - \$y) / $r2 - $pwr_end)}
    "]
    set breaks [list $start [expr {$start + $ramp}] $back [expr {$back + $ramp}]]
    set given [integral $body $from $to $breaks]
    set y_from [y $from $load $ramp $back]
    set y_to [y $to $load $ramp $back]
    return [expr {$given - 0.5 * $load * 1e-15 * ($y_to * $y_to - $y_from * $y_from)}]
}

proc rc::expected {slew load} {
    variable vdd
    variable start
    lassign [timeline $slew] ramp back stop
    set low [y $start $load $ramp $back]
    set high [y $back $load $ramp $back]
    set end [y $stop $load $ramp $back]
    set middle [expr {0.5 * $vdd}]
    dict set found delay_rise [expr {[crossing $middle $start rise $load $ramp $back] - ($start + $ramp / 2)}]
    dict set found delay_fall [expr {[crossing $middle $back fall $load $ramp $back] - ($back + $ramp / 2)}]
    dict set found slew_rise [expr {[crossing [expr {$low + 0.8 * ($high - $low)}] $start rise $load $ramp $back]
        - [crossing [expr {$low + 0.2 * ($high - $low)}] $start rise $load $ramp $back]}]
    dict set found slew_fall [expr {[crossing [expr {$high + 0.8 * ($end - $high)}] $back fall $load $ramp $back]
        - [crossing [expr {$high + 0.2 * ($end - $high)}] $back fall $load $ramp $back]}]
    dict set found energy_rise [energy $start $back $load $ramp $back]
    dict set found energy_fall [energy $back $stop $load $ramp $back]
    return $found
}

proc rc_figures {} {
    set cell {
        clock PC through PC_B inputs {A A_N PC PC_B} outputs {Y Y_N}
        capacitance {} leakage {} arcs {{hold {A 1 A_N 0 PC_B 0} outputs {Y}}}
    }
    set netlist [case char_rc.spice]
    set setup [char::decks::setup $::test_corner char_rc $cell $netlist \
        [char::cells::ports $netlist char_rc] models "" slews $rc::slews loads $rc::loads hold $rc::hold]
    set deck [char::decks::clock_deck $setup]
    run_deck rc [dict get $deck text] [dict get $deck figures]
}

set rc_figures [rc_figures]

proc rc_misses {quantities tolerance} {
    set misses [list]
    foreach slew $rc::slews slew_index {0 1} {
        foreach load $rc::loads load_index {0 1} {
            set wanted [rc::expected $slew $load]
            foreach quantity $quantities {
                lassign [split $quantity _] kind edge
                set tag c0_t${slew_index}_l$load_index
                set figure [expr {$kind eq "energy" ? "energy_${edge}_$tag" : "${kind}_Y_${edge}_$tag"}]
                set value [dict get $::rc_figures $figure]
                if {![near $value [dict get $wanted $quantity] $tolerance]} {
                    lappend misses "$figure: ngspice $value, by hand [dict get $wanted $quantity]"
                }
            }
        }
    }
    return $misses
}

# rise and fall differ, since Y rests at 0.45 V and crosses 0.9 V a third of
# the way up but two thirds of the way down
test hand-2.1 {delays through an RC against the closed form} -body {
    rc_misses {delay_rise delay_fall} 0.01
} -result {}

test hand-2.2 {transitions through an RC against the closed form} -body {
    rc_misses {slew_rise slew_fall} 0.01
} -result {}

test hand-2.3 {energy through an RC against the closed form} -body {
    rc_misses {energy_rise energy_fall} 0.02
} -result {}

test hand-2.4 {the closed form tells rise from fall} -body {
    set wanted [rc::expected 0.1 20]
    expr {abs([dict get $wanted delay_rise] / [dict get $wanted delay_fall] - 1) > 0.2}
} -result 1

close $quiet
cleanupTests
