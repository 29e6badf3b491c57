package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench measure.tcl]
source [file join $root bench study.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# scratch folder for the simulator runs
set work [file join $root build study tests]
file delete -force $work
file mkdir $work

proc ngspice_run {deck} {
    set here [pwd]
    cd $::work
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $output"
    }
    return $output
}

set three_windows {{0.25 0.75 1} {1.25 1.75 0} {2.25 2.75 1}}
set two_windows {{0.25 0.75 1} {1.25 1.75 0}}

# span statistics: a waveform of ten samples, 0.1 apart, whose mean and least
# are known by hand; the window 0.2 to 0.6 holds 0.50 0.30 0.40 0.20 0.60

proc span_table {values} {
    set rows [list]
    set time 0.0
    foreach value $values {
        lappend rows [list [format %.1f $time] $value]
        set time [expr {$time + 0.1}]
    }
    return [dict create names {time v(vcc)} rows $rows]
}

test span-hand {mean and least of the samples inside a window, ends included} -body {
    set stats [measure::span_stats [span_table {0.9 0.9 0.5 0.3 0.4 0.2 0.6 0.9 0.9 0.9}] v(vcc) 0.2 0.6]
    list [format %.4f [dict get $stats mean]] [dict get $stats least]
} -result {0.4000 0.2}

test span-least-first {the least value first in the window} -body {
    dict get [measure::span_stats [span_table {0.9 0.9 0.1 0.3 0.4 0.2 0.6 0.9}] v(vcc) 0.2 0.6] least
} -result 0.1

test span-least-last {the least value last in the window} -body {
    dict get [measure::span_stats [span_table {0.9 0.9 0.5 0.3 0.4 0.2 0.1 0.9}] v(vcc) 0.2 0.6] least
} -result 0.1

test span-empty {a window that holds no sample fails} -body {
    measure::span_stats [span_table {0.5 0.4 0.3}] v(vcc) 0.25 0.28
} -returnCodes error -result {no samples of v(vcc) between 0.25 and 0.28}

test span-no-column {a column the table lacks fails} -body {
    measure::span_stats [span_table {0.5 0.4 0.3}] v(vpwr) 0.0 0.2
} -returnCodes error -result {no column v(vpwr)}

# swing reducer

test swing-lowest-first {lowest cycle first} -body {
    set table [measure::read_wrdata [case measure_swing_low_first.dat]]
    set result [measure::swing $table v(y) v(y_n) $three_windows 1.8]
    list [format %.4f [dict get $result swing]] [dict get $result worst] [dict get $result wrong]
} -result {0.8889 0 {}}

test swing-lowest-last {lowest cycle last} -body {
    set table [measure::read_wrdata [case measure_swing_low_last.dat]]
    set result [measure::swing $table v(y) v(y_n) $three_windows 1.8]
    list [format %.4f [dict get $result swing]] [dict get $result worst] [dict get $result wrong]
} -result {0.8889 2 {}}

test swing-wrong-past {low rail just above half the peak} -body {
    set table [measure::read_wrdata [case measure_swing_wrong_past.dat]]
    dict get [measure::swing $table v(y) v(y_n) $two_windows 1.8] wrong
} -result {1}

test swing-wrong-inside {low rail just below half the peak} -body {
    set table [measure::read_wrdata [case measure_swing_wrong_inside.dat]]
    dict get [measure::swing $table v(y) v(y_n) $two_windows 1.8] wrong
} -result {}

test swing-wrong-no-boost {low rail level with the high rail} -body {
    set table [dict create names {time v(y) v(y_n)} rows {{0.3 0.4 0.1} {0.5 0.5 0.5} {0.7 0.4 0.3}}]
    dict get [measure::swing $table v(y) v(y_n) {{0.25 0.75 1}} 1.8] wrong
} -result {0}

test swing-missing-file {missing table fails} -body {
    measure::read_wrdata [case measure_swing_absent.dat]
} -returnCodes error -match glob -result {*no waveform table}

test swing-garbled {garbled number fails} -body {
    measure::read_wrdata [case measure_swing_garbled.dat]
} -returnCodes error -match glob -result {*line 4: '1.7O' is not a number}

test swing-short-row {row with a missing field fails} -body {
    measure::read_wrdata [case measure_swing_short_row.dat]
} -returnCodes error -match glob -result {*line 3: 2 fields, expected 3}

test swing-empty-window {window without samples fails} -body {
    set table [measure::read_wrdata [case measure_swing_low_first.dat]]
    measure::swing $table v(y) v(y_n) {{5.0 5.5 1}} 1.8
} -returnCodes error -match glob -result {no samples between*}

test swing-windows {phase-high windows follow the driver by a cycle} -body {
    measure::pc_windows 2.0 {1 0 1} 1
} -result {{4.5 5.5 0} {6.5 7.5 1}}

# a sine of known amplitude, simulated: the high rail is 0.9 of PC
test swing-sine {sine at 0.9 of the peak reads 0.9} -body {
    file copy -force [case measure_sine.cir] $work
    ngspice_run measure_sine.cir
    set table [measure::read_wrdata [file join $work measure_sine.dat]]
    set result [measure::swing $table v(y) v(y_n) [measure::pc_windows 2e-9 {0 1 1 0} 0] 1.8]
    list [format %.3f [dict get $result swing]] [dict get $result wrong]
} -result {0.900 {}}

# printed values

test printed-pick {values are picked by name} -body {
    set values [measure::read_printed [case measure_printed.txt]]
    dict get [measure::pick $values probe {cell_vpwr_i cell_vccs_v}] cell_vpwr_i
} -result {-2.5e-11}

test printed-missing {missing value names the deck and the value} -body {
    set values [measure::read_printed [case measure_printed.txt]]
    measure::pick $values leakage_tt {cell_vpwr_i cell_vcc_i}
} -returnCodes error -result {leakage_tt: value cell_vcc_i was not printed}

test printed-garbled {unparsable value fails} -body {
    set values [measure::read_printed [case measure_printed.txt]]
    measure::pick $values leakage_tt {broken_vpwr_i}
} -returnCodes error -result {leakage_tt: value broken_vpwr_i is not a number (-2.5E-1l)}

test printed-empty {value printed empty after a failed operating point fails} -body {
    set values [measure::read_printed [case measure_printed.txt]]
    measure::pick $values leakage_tt {empty_vpwr_i}
} -returnCodes error -result {leakage_tt: value empty_vpwr_i was not printed}

test printed-no-file {missing simulator output fails} -body {
    measure::read_printed [case measure_absent.txt]
} -returnCodes error -match glob -result {*no simulator output}

# leakage sum

test leakage-sum {power is -v * i summed over the supplies} -body {
    set values [measure::read_printed [case measure_printed.txt]]
    set result [measure::leakage $values cell {vpwr vccs pc pcb}]
    list [format %.4g [dict get $result total]] [format %.4g [dict get $result parts vpwr]]
} -result {4.7e-11 4.5e-11}

test leakage-missing-supply {missing supply fails} -body {
    set values [measure::read_printed [case measure_printed.txt]]
    measure::leakage $values cell {vpwr vccs pc pcb vhdr}
} -returnCodes error -match glob -result {supply vhdr of cell: cell_vhdr_v missing}

test leakage-garbled {garbled number fails} -body {
    set values [measure::read_printed [case measure_printed.txt]]
    dict set values broken_vccs_v 0.5
    dict set values broken_vccs_i -1e-12
    measure::leakage $values broken {vccs vpwr}
} -returnCodes error -match glob -result {supply vpwr of broken: broken_vpwr_i is not a number*}

# known resistors through the deck's own print lines: 1.8 V across 1 G and
# 2 G, 0.5 V across 250 M, PC at 0 V draws no power
test leakage-resistors {leakage deck reads known resistors} -body {
    set channel [open [case measure_resistors.cir] r]
    set circuit [read $channel]
    close $channel
    set deck [file join $work measure_resistors_run.cir]
    set channel [open $deck w]
    puts $channel $circuit
    puts $channel ".control"
    puts $channel "op"
    puts $channel [join [study::leakage_print {{cell}} t27_g15] \n]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set output [ngspice_run measure_resistors_run.cir]
    set printed [file join $work measure_resistors.out]
    set channel [open $printed w]
    puts $channel $output
    close $channel
    set result [measure::leakage [measure::read_printed $printed] cell_t27_g15 {vpwr vccs pc pcb}]
    list [format %.4g [dict get $result total]] [format %.4g [dict get $result parts vpwr]] \
        [format %.3g [dict get $result parts pc]]
} -result {5.86e-09 4.86e-09 0}

# gmin flatness

set sweep_inside {{1e-12 2.0} {1e-13 1.2} {1e-14 1.02} {1e-15 1.0} {1e-16 0.9801} {1e-17 0.99}}
set sweep_past {{1e-12 2.0} {1e-13 1.2} {1e-14 1.02} {1e-15 1.0} {1e-16 0.99} {1e-17 0.9799}}

test gmin-inside {deviation just inside the tolerance} -body {
    set result [measure::gmin_flat $sweep_inside 1e-15 0.02]
    list [dict get $result flat] [format %.4f [dict get $result deviation]]
} -result {1 0.0199}

test gmin-past {deviation just past the tolerance, at the smallest gmin} -body {
    set result [measure::gmin_flat $sweep_past 1e-15 0.02]
    list [dict get $result flat] [format %.4f [dict get $result deviation]]
} -result {0 0.0201}

test gmin-past-middle {deviation past the tolerance at a middle gmin} -body {
    set sweep {{1e-15 1.0} {1e-16 1.021} {1e-17 1.001}}
    dict get [measure::gmin_flat $sweep 1e-15 0.02] flat
} -result {0}

test gmin-no-point {sweep without the chosen gmin fails} -body {
    measure::gmin_flat {{1e-12 2.0} {1e-16 1.0}} 1e-15 0.02
} -returnCodes error -result {gmin sweep has no point at 1e-15}

test gmin-nothing-below {sweep without a smaller gmin fails} -body {
    measure::gmin_flat {{1e-12 2.0} {1e-15 1.0}} 1e-15 0.02
} -returnCodes error -result {gmin sweep has no point below 1e-15}

test gmin-garbled {garbled figure fails} -body {
    measure::gmin_flat {{1e-15 1.0} {1e-16 x1}} 1e-15 0.02
} -returnCodes error -match glob -result {gmin sweep point*is not a pair of numbers}

cleanupTests
