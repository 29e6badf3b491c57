package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench compare_post.tcl]
source [file join $root bench compare_plain.tcl]
source [file join $root bench sweep_table.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

set work [file join $root build tests compare]
file delete -force $work
file mkdir $work

proc small {} {
    return [compare::read_file [case compare_kit.lib]]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Liberty groups and tables

test liberty-driver {the buffer's input capacitance and transitions} -body {
    set buffer [compare::driver [small] sky130_fd_sc_hd__buf_2 A X]
    list [dict get $buffer capacitance] [compare::lookup [dict get $buffer rise_transition] 0.01 0.0005]
} -result {0.001 0.01}

test liberty-no-cell {a cell that is not there fails} -body {
    compare::driver [small] sky130_fd_sc_hd__buf_4 A X
} -returnCodes error -result {no cell sky130_fd_sc_hd__buf_4 in the Liberty file}

test liberty-no-pin {a pin that is not there fails} -body {
    compare::driver [small] sky130_fd_sc_hd__buf_2 A Y
} -returnCodes error -result {sky130_fd_sc_hd__buf_2: 0 groups pin (Y), expected 1}

test liberty-other-arc {internal power related to a pin that is not an input fails} -body {
    compare::gate [compare::read_file [case compare_two_arcs.lib]] sky130_fd_sc_hd__buf_2 A X
} -returnCodes error -result {sky130_fd_sc_hd__buf_2 pin X: internal power related to B, not an input under test}

test liberty-garbled {garbled table value fails} -body {
    compare::driver [compare::read_file [case compare_garbled.lib]] sky130_fd_sc_hd__buf_2 A X
} -returnCodes error -match glob -result {*'0.1O00000000' is not a number}

test liberty-missing-file {missing Liberty file fails} -body {
    compare::read_file [case compare_absent.lib]
} -returnCodes error -match glob -result {*no Liberty file}

test liberty-short-row {a row of the wrong length fails} -body {
    compare::table {index_1("1, 2"); index_2("1, 2"); values("1, 2", "3");} short
} -returnCodes error -result {short: a row of 1 values, expected 2}

test liberty-missing-index {a table without index_2 fails} -body {
    compare::table {index_1("1, 2"); values("1, 2", "3, 4");} bare
} -returnCodes error -result {bare has no index_2}

test liberty-gate {a two-input cell: pin capacitance, pin energy and both arcs} -body {
    set cell [compare::gate [small] sky130_fd_sc_hd__and2_1 {A B} X]
    list [dict get $cell pins A capacitance] [dict get $cell pins B capacitance] \
        [compare::lookup1 [dict get $cell pins A rise_power] 0.05] [dict exists $cell pins B rise_power] \
        [format %.4g [compare::lookup [dict get $cell arcs B rise_power] 0.05 0.005]]
} -result {0.0015 0.002 -0.002 0 0.014}

test liberty-gate-missing-arc {an input without an arc fails} -body {
    compare::gate [small] sky130_fd_sc_hd__buf_2 {A B} X
} -returnCodes error -result {sky130_fd_sc_hd__buf_2: 0 groups pin (B), expected 1}

test liberty-gate-no-arc {an output without internal power for an input fails} -body {
    compare::gate {cell ("c") { pin ("A") { capacitance : 0.001; } pin ("X") { } }} c A X
} -returnCodes error -result {c pin X: no internal power related to A}

test liberty-gate-when {internal power with a when condition fails} -body {
    compare::gate {cell ("c") { pin ("A") { capacitance : 0.001; } pin ("X") { internal_power () {
        related_pin : "A"; when : "B"; } } }} c A X
} -returnCodes error -result {c pin X: internal power with a when condition}

test liberty-gate-twice {two arcs of one input fail} -body {
    compare::gate {cell ("c") { pin ("A") { capacitance : 0.001; } pin ("X") {
        internal_power () { related_pin : "A"; } internal_power () { related_pin : "A"; } } }} c A X
} -returnCodes error -result {c pin X: two groups internal_power related to A}

test liberty-one-index {a one-index table} -body {
    set table [compare::table1 {index_1("1, 3"); values("2, 6");} pin]
    list [compare::lookup1 $table 1] [compare::lookup1 $table 2] [compare::lookup1 $table 3]
} -result {2.0 4.0 6.0}

test liberty-one-index-two {a one-index table with index_2 fails} -body {
    compare::table1 {index_1("1, 3"); index_2("1, 3"); values("2, 6");} pin
} -returnCodes error -result {pin has index_2, expected one index}

test liberty-one-index-short {a one-index table of the wrong length fails} -body {
    compare::table1 {index_1("1, 3"); values("2");} pin
} -returnCodes error -result {pin: 1 values, expected 2}

test liberty-one-index-garbled {a garbled one-index value fails} -body {
    compare::table1 {index_1("1, 3"); values("2, 6x");} pin
} -returnCodes error -result {pin values: '6x' is not a number}

# bilinear lookup

set plane [dict create index_1 {0.0 1.0 3.0} index_2 {0.0 2.0} values {{0.0 2.0} {1.0 3.0} {3.0 5.0}}]

test lookup-grid {a grid point reads its value} -body {
    compare::lookup $plane 1.0 2.0
} -result {3.0}

test lookup-between {a plane is read exactly between grid points} -body {
    compare::lookup $plane 2.0 0.5
} -result {2.5}

test lookup-edge {the last grid point of each index reads its value} -body {
    compare::lookup $plane 3.0 2.0
} -result {5.0}

test lookup-outside-load {a load past the table fails} -body {
    compare::lookup $plane 1.0 2.1
} -returnCodes error -result {load 2.1 lies outside the table (0.0 to 2.0)}

test lookup-outside-transition {a transition below the table fails} -body {
    compare::lookup $plane -0.1 1.0
} -returnCodes error -result {transition -0.1 lies outside the table (0.0 to 3.0)}

# events of the data

test events-buf {a buffer's edges follow its input} -body {
    set result [list]
    foreach event [compare::events buf {{1 0 0 1 1 0}} 1 5] {
        lappend result [dict get $event inputs A] [dict get $event output]
    }
    set result
} -result {fall fall none none rise rise none none fall fall}

test events-and2 {and2: an input edge with the other input low moves nothing} -body {
    set result [list]
    foreach event [compare::events and2 {{0 1 1 0 1} {0 0 1 1 0}} 1 4] {
        lappend result [dict values [dict get $event inputs]] [dict get $event output]
    }
    set result
} -result {{rise none} none {none rise} rise {fall none} fall {rise fall} none}

test events-xor2 {xor2: both inputs moving together leave the output} -body {
    set result [list]
    foreach event [compare::events xor2 {{0 1 0} {0 1 1}} 1 2] {
        lappend result [dict get $event output]
    }
    set result
} -result {none rise}

test events-unequal {streams of unequal length fail} -body {
    compare::events and2 {{0 1 1} {0 1}} 1 1
} -returnCodes error -result {input streams of 2 and 3 bits}

test events-range {cycles past the data fail} -body {
    compare::events buf {{0 1 1}} 1 3
} -returnCodes error -result {cycles 1 to 3 do not lie within the 3 bits after the first}

test events-first {a first cycle with nothing before it fails} -body {
    compare::events buf {{0 1 1}} 0 2
} -returnCodes error -result {cycles 0 to 2 do not lie within the 3 bits after the first}

# energy from the Liberty, by hand on the small library with V = 1.8 V:
# the and2 load is 1.5 + 2.0 + 2 fF = 5.5 fF, so C V^2 / 2 = 8.91 fJ; a rise
# through A draws 8.91 + 12 fJ, a fall through A 8.91 + 1 fJ, a rise of both
# 8.91 + (12 + 14) / 2 fJ, and A rising or falling alone -2 and +3 fJ

proc and2_hand {streams first last} {
    set cell [compare::gate [small] sky130_fd_sc_hd__and2_1 {A B} X]
    set buffer [compare::driver [small] sky130_fd_sc_hd__buf_2 A X]
    return [compare::hand_energy $cell $buffer [compare::events and2 $streams $first $last] 0.012 0.0055 1.8]
}

test hand-rise-fall {a rise and a fall through A} -body {
    set hand [and2_hand {{0 1 0} {1 1 1}} 1 2]
    list [dict get $hand toggles] [format %.5f [dict get $hand load_part]] [format %.5f [dict get $hand arc_part]] \
        [format %.5f [dict get $hand total]]
} -result {2 0.01782 0.01300 0.03082}

test hand-both {a rise of both inputs averages the two arcs} -body {
    format %.5f [dict get [and2_hand {{0 1} {0 1}} 1 1] total]
} -result {0.02191}

test hand-pin {an input edge that leaves the output draws the pin's energy} -body {
    set hand [and2_hand {{0 1 0} {0 0 0}} 1 2]
    list [dict get $hand toggles] [format %.5f [dict get $hand pin_part]] [format %.5f [dict get $hand load_part]]
} -result {0 0.00100 0.00000}

test hand-pin-absent {an input without pin energy draws nothing} -body {
    format %.5f [dict get [and2_hand {{0 0 0} {0 1 0}} 1 2] total]
} -result {0.00000}

test hand-transitions {the driver's transitions at each input's capacitance} -body {
    set hand [and2_hand {{0 1} {0 1}} 1 1]
    list [format %.6f [dict get $hand transitions A rise]] [format %.6f [dict get $hand transitions B rise]] \
        [format %.6f [dict get $hand transitions A fall]]
} -result {0.020339 0.025287 0.020000}

test hand-no-input {an output edge with no input edge fails} -body {
    set cell [compare::gate [small] sky130_fd_sc_hd__and2_1 {A B} X]
    set buffer [compare::driver [small] sky130_fd_sc_hd__buf_2 A X]
    compare::hand_energy $cell $buffer [list [dict create cycle 4 inputs {A none B none} output rise]] 0.012 0.0055 1.8
} -returnCodes error -result {cycle 4: the output moves with no input}

# the kit's own tt Liberty at the bench point: each cell is driven by buf_2
# from 12 ps, loaded by two of its own kind and 2 fF, and makes one rise and
# one fall through A with B at 1 (and2_1) or 0 (xor2_1), which draw C V^2 of
# the load and both arcs' energies
#
#   cell     load (fF)             buf_2 edges (ps)  rise, fall arcs (fJ)  C V^2 (fJ)  total (fJ)
#   buf_2    2 x 1.727 + 2 = 5.454    22.91, 21.39      19.99, 6.97          17.67       44.63
#   and2_1   1.462 + 1.496 + 2 = 4.958 21.74, 20.71     16.81, 2.18          16.06       35.06
#   xor2_1   4.377 + 4.339 + 2 = 10.72 34.67, 28.08     35.82, -18.68        34.72       51.86
#
# the edges are buf_2's rise and fall transitions at 12 ps and A's capacitance

proc kit_pair {name inputs kind load} {
    global env
    set text [compare::read_file [file join $env(PDK_ROOT) $compare::liberty]]
    set cell [compare::gate $text $name $inputs X]
    set buffer [compare::driver $text sky130_fd_sc_hd__buf_2 A X]
    set other [expr {$kind eq "and2" ? {1 1 1} : {0 0 0}}]
    set streams [lrange [list {0 1 0} $other] 0 [llength $inputs]-1]
    set hand [compare::hand_energy $cell $buffer [compare::events $kind $streams 1 2] 0.012 $load 1.8]
    set rise [dict get $hand transitions A rise]
    set fall [dict get $hand transitions A fall]
    return [list [format %.2f [expr {$rise * 1e3}]] [format %.2f [expr {$fall * 1e3}]] \
                [format %.2f [expr {[compare::lookup [dict get $cell arcs A rise_power] $rise $load] * 1e3}]] \
                [format %.2f [expr {[compare::lookup [dict get $cell arcs A fall_power] $fall $load] * 1e3}]] \
                [format %.2f [expr {$load * 1.8 * 1.8 * 1e3}]] [format %.2f [expr {[dict get $hand total] * 1e3}]]]
}

test kit-liberty-buf {buf_2 of the kit's tt Liberty at the bench point} -body {
    kit_pair sky130_fd_sc_hd__buf_2 A buf 0.005454
} -result {22.91 21.39 19.99 6.97 17.67 44.63}

test kit-liberty-and2 {and2_1 of the kit's tt Liberty at the bench point} -body {
    kit_pair sky130_fd_sc_hd__and2_1 {A B} and2 0.004958
} -result {21.74 20.71 16.81 2.18 16.06 35.06}

test kit-liberty-xor2 {xor2_1 of the kit's tt Liberty at the bench point} -body {
    kit_pair sky130_fd_sc_hd__xor2_1 {A B} xor2 0.010716
} -result {34.67 28.08 35.82 -18.68 34.72 51.86}

# waveforms

test interval-constant {constant power splits by the bounds} -body {
    compare::interval_energies {0 1 2 3 4} {1 1 1 1 1} {-2 -2 -2 -2 -2} {0 1 3 4}
} -result {2.0 4.0 2.0}

test interval-cut {a bound between samples cuts the trapezoid} -body {
    compare::interval_energies {0 2} {1 1} {0 -2} {0 1 2}
} -result {0.5 1.5}

test interval-outside {bounds past the run fail} -body {
    compare::interval_energies {0 1 2} {1 1 1} {0 0 0} {0 1 3}
} -returnCodes error -result {bounds 0 to 3 lie outside the run (0 to 2)}

test interval-order {bounds out of order fail} -body {
    compare::interval_energies {0 1 2} {1 1 1} {0 0 0} {0 1.5 1 2}
} -returnCodes error -result {bounds 1.5 and 1 are not in order}

test sample-between {a value between samples} -body {
    compare::sample {0 1 2} {0 2 6} 1.5
} -result {4.0}

test sample-outside {a time past the run fails} -body {
    compare::sample {0 1 2} {0 2 6} 2.5
} -returnCodes error -result {time 2.5 lies outside the run}

# the run as the post reads it: 36 cycles of 2 ns with the data of
# bench/compare_data.tcl, sampled at both ends and at every tenth of a cycle

set period 2e-9
set vdd 1.8
set streams [compare::streams]

# options: swing of every SBL cell, a wrong value at one half cycle, a flipped
# kit output, the energy of each kit cell's cycles and a scale of its single
# cycles, and a flipped data bit
proc synthetic {args} {
    global period vdd streams
    set options [dict merge {swing 0.95 low_swing {} wrong {} wrong_level 0.6 flip {} level {} energies {} scale {} bit {} offset 0.0} $args]
    set names {time v(pcs) v(bit) v(bit_b)}
    foreach kind {buf and2 xor2} {
        lappend names v(xsbl_$kind.y) v(xsbl_$kind.y_n)
    }
    foreach side {kit plain} {
        foreach kind {buf and2 xor2} {
            lappend names v(x${kind}_$side.y)
        }
    }
    foreach kind {buf and2 xor2} {
        lappend names v(${kind}_kit_cut) i(v${kind}_kit_cut)
    }
    set due [dict create]
    foreach kind {buf and2 xor2} {
        dict set due $kind [compare::expected $kind $streams]
    }
    set data $streams
    if {[dict get $options bit] ne ""} {
        lset data 0 [dict get $options bit] [expr {1 - [lindex $data 0 [dict get $options bit]]}]
    }
    foreach name $names {
        set column($name) [list]
    }
    for {set cycle 0} {$cycle < 36} {incr cycle} {
        set bit [expr {min($cycle, 33)}]
        foreach tenth {0 1 2 3 4 5 6 7 8 9 10} {
            set time [expr {($cycle + $tenth / 10.0) * $period}]
            lappend column(time) $time
            lappend column(v(pcs)) [expr {$vdd / 2 * (1 - cos(2 * acos(-1) * $tenth / 10.0))}]
            lappend column(v(bit)) [expr {[lindex $data 0 $bit] + [dict get $options offset]}]
            lappend column(v(bit_b)) [lindex $data 1 $bit]
            foreach kind {buf and2 xor2} {
                # the SBL cell shows bit cycle - 1 while PC is high
                set shown [expr {$cycle >= 1 ? [lindex [dict get $due $kind] [expr {min($cycle - 1, 33)}]] : 0}]
                set swing [dict get $options swing]
                if {[dict exists $options low_swing $kind $cycle]} {
                    set swing [dict get $options low_swing $kind $cycle]
                }
                set level [expr {$tenth == 5 ? $swing * $vdd : 0.0}]
                set other 0.0
                if {[dict exists $options wrong $kind] && [dict get $options wrong $kind] == $cycle && $tenth == 5} {
                    set other [expr {[dict get $options wrong_level] * $vdd}]
                }
                lappend column(v(xsbl_$kind.y)) [expr {$shown ? $level : $other}]
                lappend column(v(xsbl_$kind.y_n)) [expr {$shown ? $other : $level}]
                foreach side {kit plain} {
                    set value [lindex [dict get $due $kind] $bit]
                    if {[dict exists $options flip $kind] && [dict get $options flip $kind] == $cycle} {
                        set value [expr {1 - $value}]
                    }
                    set high [expr {[dict exists $options level $kind] ? [dict get $options level $kind] : 1.0}]
                    lappend column(v(x${kind}_$side.y)) [expr {$value * $high * $vdd}]
                }
                lappend column(v(${kind}_kit_cut)) $vdd
                set power 0.0
                if {[dict exists $options energies $kind] && $cycle >= 2 && $cycle <= 33} {
                    set power [expr {[lindex [dict get $options energies $kind] [expr {$cycle - 2}]] / $period}]
                }
                lappend column(i(v${kind}_kit_cut)) [expr {-$power / $vdd}]
            }
        }
    }
    set columns [list]
    foreach name $names {
        lappend columns $column($name)
    }
    return [dict create names $names columns $columns]
}

# the energy of each measured cycle that the small library gives, in J,
# with the cycles in which both inputs move at twice their hand figure
proc cycle_energies {kind name inputs {scale 1.0}} {
    global streams vdd
    set cell [compare::gate [small] $name $inputs X]
    set buffer [compare::driver [small] sky130_fd_sc_hd__buf_2 A X]
    set load 0.002
    foreach input [expr {[llength $inputs] == 1 ? [list A A] : $inputs}] {
        set load [expr {$load + [dict get $cell pins $input capacitance]}]
    }
    set energies [list]
    foreach event [compare::events $kind [compare::inputs_of $kind $streams] 2 33] {
        set hand [dict get [compare::hand_energy $cell $buffer [list $event] 0.012 $load $vdd] total]
        set moved [llength [lsearch -all -not [dict values [dict get $event inputs]] none]]
        lappend energies [expr {$hand * 1e-12 * ($moved > 1 ? 2.0 : $scale)}]
    }
    return $energies
}

proc write_raw {path raw} {
    set names [dict get $raw names]
    set columns [dict get $raw columns]
    set points [llength [lindex $columns 0]]
    set lines [list "Title: compare test case" "Date: Sun Dec 20 12:00:00  2026" "Plotname: Transient Analysis" \
                   "Flags: real" "No. Variables: [llength $names]" "No. Points: $points" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\t[expr {$index == 0 ? "time" : "voltage"}]"
        incr index
    }
    lappend lines "Values:"
    for {set point 0} {$point < $points} {incr point} {
        set first 1
        foreach column $columns {
            lappend lines [expr {$first ? " $point\t[lindex $column $point]" : "\t[lindex $column $point]"}]
            set first 0
        }
    }
    write_file $path "[join $lines \n]\n"
}

proc run_log {path figures {frequency 5e+08}} {
    set lines [list "compare frequency $frequency" \
                   "compare window sbl from 6e-09 to 7e-08 cycles 32" \
                   "compare window kit from 4e-09 to 6.8e-08 cycles 32"]
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    write_file $path "[join $lines \n]\n"
}

test data-match {the data columns hold the bits} -body {
    compare::check_data [synthetic] $period $streams
} -result {}

test data-flipped {a data column that differs from compare_data.tcl fails} -body {
    compare::check_data [synthetic bit 7] $period $streams
} -returnCodes error -match glob -result {bit is * in cycle 7, not the bit * of bench/compare_data.tcl}

test data-inside {a data column 0.009 off its bit passes} -body {
    compare::check_data [synthetic offset 0.009] $period $streams
} -result {}

test data-past {a data column 0.011 off its bit fails} -body {
    compare::check_data [synthetic offset 0.011] $period $streams
} -returnCodes error -match glob -result {bit is 1.011 in cycle 0, not the bit 1 of bench/compare_data.tcl}

test peak-inside {PC peaking 0.09% off vdd passes} -body {
    compare::check_peak [synthetic] [expr {$vdd * 1.0009}]
} -result {}

test peak-past {PC peaking 0.11% off vdd fails} -body {
    compare::check_peak [synthetic] [expr {$vdd * 1.0011}]
} -returnCodes error -match glob -result {the ideal PC peaks at 1.8 V, not at *}

test windows-match {the windows of a 500 MHz run} -body {
    compare::check_windows [run_log [file join $work windows run.log] {}] $period
} -result {}

test windows-off {a kit window a cycle off fails} -body {
    set log [file join $work windows_off run.log]
    write_file $log "compare window sbl from 6e-09 to 7e-08 cycles 32\ncompare window kit from 6e-09 to 7e-08 cycles 32\n"
    compare::check_windows $log $period
} -returnCodes error -match glob -result {*the kit window is 6e-09 7e-08 32, expected 4e-9 6.8e-8 32}

test frequency-line {the frequency line} -body {
    compare::frequency [run_log [file join $work frequency run.log] {} 2.5E+08]
} -result {250000000.0}

test frequency-missing {a run without a frequency line fails} -body {
    compare::frequency [write_file [file join $work frequency_missing run.log] "x = 1\n"]
} -returnCodes error -match glob -result {*0 frequency lines, expected 1}

test frequency-garbled {a garbled frequency fails} -body {
    compare::frequency [write_file [file join $work frequency_garbled run.log] "compare frequency 5E+O8\n"]
} -returnCodes error -match glob -result {*garbled frequency line 'compare frequency 5E+O8'}

test window-garbled {a garbled window line fails} -body {
    compare::window [write_file [file join $work window_garbled run.log] "compare window kit from 2e-09 to 8e-O9 cycles 8\n"] kit
} -returnCodes error -match glob -result {*garbled window line*}

# swing and function

test swing-value {the lowest high rail over the measured half cycles} -body {
    set failures [compare::swing [synthetic swing 0.97] and2 sbl_and2_x1 $streams $period $vdd]
    list $failures
} -output {*and2_swing = 0.97*} -match glob -result {{}}

test swing-worst-first {the lower of two rails is taken when it comes first} -body {
    compare::swing [synthetic swing 0.97 low_swing {buf {3 0.91 20 0.93}}] buf sbl_buf_x2 $streams $period $vdd
} -output {sbl_buf_x2 lowest in half cycle 1 of 32 (6.5 to 7.5 ns, value 0)
buf_swing = 0.91
} -result {}

test swing-worst-last {the lower of two rails is taken when it comes last} -body {
    compare::swing [synthetic swing 0.97 low_swing {buf {3 0.93 20 0.91}}] buf sbl_buf_x2 $streams $period $vdd
} -output {sbl_buf_x2 lowest in half cycle 18 of 32 (40.5 to 41.5 ns, value 0)
buf_swing = 0.91
} -result {}

test swing-wrong {a low rail above half the peak is a wrong value} -body {
    compare::swing [synthetic wrong {xor2 9}] xor2 sbl_xor2_x1 $streams $period $vdd
} -output {*} -match glob -result {{sbl_xor2_x1 holds a wrong value in half cycle 7 of 32 (18.5 to 19.5 ns, 1 due)}}

test swing-wrong-inside {a low rail at 0.49 of the peak is no wrong value} -body {
    compare::swing [synthetic wrong {xor2 9} wrong_level 0.49] xor2 sbl_xor2_x1 $streams $period $vdd
} -output {*} -match glob -result {}

test swing-wrong-past {a low rail at 0.51 of the peak is a wrong value} -body {
    llength [compare::swing [synthetic wrong {xor2 9} wrong_level 0.51] xor2 sbl_xor2_x1 $streams $period $vdd]
} -output {*} -match glob -result {1}

test swing-missing {a raw file without the rails fails} -body {
    compare::swing [dict create names {time v(pcs)} columns {{0 1} {0 0}}] buf sbl_buf_x2 $streams $period $vdd
} -returnCodes error -result {raw file has no vector v(xsbl_buf.y)}

test outputs-right {the kit cells read their function} -body {
    compare::check_outputs [synthetic] xor2 sky130_fd_sc_hd__xor2_1 plain $streams $period $vdd
} -result {}

test outputs-wrong {a kit output that misses its function fails} -body {
    compare::check_outputs [synthetic flip {and2 12}] and2 sky130_fd_sc_hd__and2_1 kit $streams $period $vdd
} -result {{sky130_fd_sc_hd__and2_1 (kit) reads 1 in cycle 12, 0 due}}

test outputs-above-half {a high output at 0.51 of vdd reads 1} -body {
    compare::check_outputs [synthetic level {buf 0.51}] buf sky130_fd_sc_hd__buf_2 kit $streams $period $vdd
} -result {}

test outputs-below-half {a high output at 0.49 of vdd reads 0 in each of the 18 cycles of A at 1} -body {
    llength [compare::check_outputs [synthetic level {buf 0.49}] buf sky130_fd_sc_hd__buf_2 kit $streams $period $vdd]
} -result {18}

# the kit check against the small library

proc kit_check {kind name inputs scale {printed_scale 1.0}} {
    global period vdd streams work
    set energies [cycle_energies $kind $name $inputs $scale]
    set total 0.0
    foreach energy $energies {
        set total [expr {$total + $energy}]
    }
    set log [run_log [file join $work kit_$kind$scale$printed_scale run.log] \
                 [dict create ${kind}_kit_fj [expr {$total / 32 * 1e15 * $printed_scale}]]]
    return [compare::kit_check [synthetic energies [dict create $kind $energies]] $log $kind $name $inputs \
                $streams $period $vdd [small]]
}

test kit-inside-above {19.9% above the Liberty passes} -body {
    kit_check and2 sky130_fd_sc_hd__and2_1 {A B} 1.199
} -output {*and2_kit_liberty_pct = 19.9*} -match glob -result {}

test kit-past-above {20.1% above the Liberty fails} -body {
    llength [kit_check and2 sky130_fd_sc_hd__and2_1 {A B} 1.201]
} -output {*and2_kit_liberty_pct = 20.1*} -match glob -result {1}

test kit-inside-below {19.9% below the Liberty passes} -body {
    kit_check xor2 sky130_fd_sc_hd__xor2_1 {A B} 0.801
} -output {*xor2_kit_liberty_pct = -19.9*} -match glob -result {}

test kit-past-below {20.1% below the Liberty fails} -body {
    llength [kit_check xor2 sky130_fd_sc_hd__xor2_1 {A B} 0.799]
} -output {*xor2_kit_liberty_pct = -20.1*} -match glob -result {1}

test kit-doubled {a cell at twice its Liberty fails} -body {
    kit_check buf sky130_fd_sc_hd__buf_2 A 2.0
} -output {*buf_kit_liberty_pct = 100*} -match glob -result {{sky130_fd_sc_hd__buf_2 energy * is 100% off the Liberty's *, more than 20%}}

test kit-together {cycles in which both inputs move are left out and listed} -body {
    kit_check and2 sky130_fd_sc_hd__and2_1 {A B} 1.0
} -output {*and2_kit_cycles = 25*and2_kit_liberty_pct = *7 cycles in which both inputs change*} -match glob -result {}

test kit-agree-inside {a printed figure 1.9% off the raw file's cycles passes} -body {
    kit_check buf sky130_fd_sc_hd__buf_2 A 1.0 1.019
} -output {*buf_kit_liberty_pct = *} -match glob -result {}

test kit-agree-past {a printed figure 2.1% off the raw file's cycles fails} -body {
    kit_check buf sky130_fd_sc_hd__buf_2 A 1.0 1.021
} -match glob -result {{sky130_fd_sc_hd__buf_2: the cycles of compare.raw sum to * fJ a cycle, -2.06% off the printed *, more than 2%}}

test kit-no-figure {a run that did not print the kit figure fails} -body {
    set log [run_log [file join $work kit_no_figure run.log] {}]
    compare::kit_check [synthetic] $log buf sky130_fd_sc_hd__buf_2 A $streams $period $vdd [small]
} -returnCodes error -result {compare: value buf_kit_fj was not printed}

# the post as signoff runs it

proc post_folder {name args} {
    global work
    set folder [file join $work $name]
    set figures [dict create]
    set energies [dict create]
    foreach {kind cell inputs} {buf sky130_fd_sc_hd__buf_2 A and2 sky130_fd_sc_hd__and2_1 {A B} xor2 sky130_fd_sc_hd__xor2_1 {A B}} {
        set each [cycle_energies $kind $cell $inputs]
        dict set energies $kind $each
        set total 0.0
        foreach energy $each {
            set total [expr {$total + $energy}]
        }
        dict set figures ${kind}_kit_fj [expr {$total / 32 * 1e15}]
    }
    run_log [file join $folder run.log] $figures
    write_raw [file join $folder compare.raw] [synthetic energies $energies {*}$args]
    write_file [file join $folder pdk $compare::liberty] [small]
    return $folder
}

proc post {folder corner} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=$corner SIGNOFF_VDD=1.8 PDK_ROOT=[file join $folder pdk] \
                         tclsh [file join $::root bench compare_post.tcl] 2>@1} output options]
    return [list [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

test post-tt {the post at tt: swings and three kit checks} -body {
    lassign [post [post_folder post_tt] tt] code output
    list $code [regexp -all -line {^\w+_swing = } $output] [regexp -all -line {^\w+_kit_liberty_pct = } $output]
} -result {0 3 3}

test post-other-corner {the post at ss says that it checks the Liberty at tt only} -body {
    lassign [post [post_folder post_ss] ss] code output
    list $code [lindex [split $output \n] end]
} -result {0 {the kit check against the Liberty is made at tt only, not at ss}}

test post-wrong {a wrong SBL value fails the run} -body {
    lassign [post [post_folder post_wrong wrong {buf 30}] ss] code output
    list $code [regexp -inline -line {^compare post: .*$} $output]
} -result {1 {{compare post: sbl_buf_x2 holds a wrong value in half cycle 28 of 32 (60.5 to 61.5 ns, 0 due)}}}

test post-no-raw {a run without its raw file fails} -body {
    set folder [post_folder post_no_raw]
    file delete [file join $folder compare.raw]
    lassign [post $folder tt] code output
    list $code [string match {*no raw file*} $output]
} -result {2 1}

test post-garbled-raw {a garbled raw file fails} -body {
    set folder [post_folder post_garbled_raw]
    set channel [open [file join $folder compare.raw] a]
    puts $channel "x"
    close $channel
    lassign [post $folder tt] code output
    list $code [string match {*words of values*} $output]
} -result {2 1}

test post-unset {a post without SIGNOFF_DIR fails} -body {
    catch {exec env -u SIGNOFF_DIR tclsh [file join $root bench compare_post.tcl]} output
    set output
} -result {SIGNOFF_DIR is not set}

# random data

test data-deck {compare_data.sp is what compare_data.tcl writes} -body {
    set channel [open [file join $root bench compare_data.sp] r]
    set text [read $channel]
    close $channel
    expr {$text eq "[compare_data::deck]\n"}
} -result {1}

test data-toggles {A toggles 16 times and B 15 times in the measured cycles} -body {
    set counts [list]
    foreach bits [compare::streams] {
        set count 0
        for {set index 2} {$index < [llength $bits]} {incr index} {
            incr count [expr {[lindex $bits $index] != [lindex $bits $index-1]}]
        }
        lappend counts [llength $bits] $count
    }
    set counts
} -result {34 16 34 15}

test data-events {the measured cycles of the two-input cells} -body {
    set result [list]
    foreach kind {and2 xor2} {
        set toggles 0
        set together 0
        foreach event [compare::events $kind [compare::streams] 2 33] {
            incr toggles [expr {[dict get $event output] ne "none"}]
            incr together [expr {[llength [lsearch -all -not [dict values [dict get $event inputs]] none]] > 1}]
        }
        lappend result $kind $toggles $together
    }
    set result
} -result {and2 10 7 xor2 17 7}

# the kit's own netlists under their own names

test plain-deck {the script writes the five kit cells under their plain names, each body as in the kit} -body {
    global env
    set path [file join $work plain written.sp]
    exec tclsh [file join $root bench compare_plain.tcl] $path
    set text [read [set channel [open $path r]]][close $channel]
    set kit [compare_plain::read_library [file join $env(PDK_ROOT) $compare_plain::library]]
    set same [lmap cell $compare_plain::cells {
        set mine [lrange [compare_plain::subcircuit $text plain_$cell] 1 end-1]
        set theirs [lrange [compare_plain::subcircuit $kit sky130_fd_sc_hd__$cell] 1 end-1]
        expr {$mine eq $theirs}
    }]
    list [regexp -all -line {^\.subckt plain_} $text] $same
} -result {5 {1 1 1 1 1}}

test plain-no-output {the script without an output path fails} -body {
    list [catch {exec tclsh [file join $root bench compare_plain.tcl]} message] $message
} -result {1 {usage: tclsh bench/compare_plain.tcl OUTPUT.sp}}

test plain-renamed {a subcircuit is renamed and keeps its body} -body {
    set library [file join $work plain pdk $compare_plain::library]
    write_file $library ".subckt sky130_fd_sc_hd__buf_2 A X\nX0 A X n\n.ends\n"
    set saved $compare_plain::cells
    set compare_plain::cells buf_2
    set text [compare_plain::deck [file join $work plain pdk]]
    set compare_plain::cells $saved
    lrange [split $text \n] 2 end
} -result {{} {.subckt plain_buf_2 A X} {X0 A X n} {.ends plain_buf_2}}

test plain-missing {a cell that the kit's netlist lacks fails} -body {
    compare_plain::subcircuit ".subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n" sky130_fd_sc_hd__buf_4
} -returnCodes error -result {no subcircuit sky130_fd_sc_hd__buf_4 in the kit netlist}

test plain-twice {a cell defined twice fails} -body {
    compare_plain::subcircuit ".subckt c A\n.ends\n.subckt c A\n.ends\n" c
} -returnCodes error -result {subcircuit c is defined twice in the kit netlist}

test plain-open {a subcircuit without .ends fails} -body {
    compare_plain::subcircuit ".subckt c A\nX0 A n\n" c
} -returnCodes error -result {subcircuit c is not closed}

test plain-no-file {a missing kit netlist fails} -body {
    compare_plain::deck [file join $work absent]
} -returnCodes error -match glob -result {*: no kit netlist}

# the sweep table

proc sweep_run {folder frequency figures {swing 0.95}} {
    set names [dict create]
    foreach kind {buf and2 xor2} {
        foreach name {sbl_returned_share kit_latched_fj plain_fj plain_latched_fj} {
            dict set names ${kind}_$name 1.0
        }
    }
    run_log [file join $folder run.log] [dict merge $names $figures] $frequency
    write_file [file join $folder post.log] "buf_swing = $swing\nand2_swing = $swing\nxor2_swing = $swing\n"
}

proc sweep_figures {buf_sbl buf_kit} {
    return [dict create buf_sbl_net_fj $buf_sbl buf_kit_fj $buf_kit and2_sbl_net_fj 1 and2_kit_fj 2 \
                xor2_sbl_net_fj 1 xor2_kit_fj 2]
}

test sweep-collect {runs come in order of frequency} -body {
    set folder [file join $work sweep_collect]
    sweep_run [file join $folder b] 1e9 [sweep_figures 3 2]
    sweep_run [file join $folder a] 1e8 [sweep_figures 1 2]
    set runs [sweep::collect $folder]
    list [dict get [lindex $runs 0] frequency] [dict get [lindex $runs 1] buf_sbl_net_fj] [dict get [lindex $runs 0] xor2_swing]
} -result {100000000.0 3.0 0.95}

test sweep-one-run {a sweep of one run fails} -body {
    set folder [file join $work sweep_one]
    sweep_run [file join $folder a] 1e8 [sweep_figures 1 2]
    sweep::collect $folder
} -returnCodes error -match glob -result {*holds 1 runs of the sweep, expected at least 2}

test sweep-same-frequency {two runs at one frequency fail} -body {
    set folder [file join $work sweep_same]
    sweep_run [file join $folder a] 1e8 [sweep_figures 1 2]
    sweep_run [file join $folder b] 1e8 [sweep_figures 1 2]
    sweep::collect $folder
} -returnCodes error -match glob -result {*holds two runs at 1e+08 Hz}

test sweep-missing-figure {a run without a figure fails} -body {
    set folder [file join $work sweep_missing]
    sweep_run [file join $folder a] 1e8 [sweep_figures 1 2]
    run_log [file join $folder b run.log] {buf_sbl_net_fj 1} 1e9
    sweep::collect $folder
} -returnCodes error -match glob -result {*value * was not printed}

test sweep-garbled-swing {a garbled swing fails} -body {
    set folder [file join $work sweep_garbled]
    sweep_run [file join $folder a] 1e8 [sweep_figures 1 2] 0.9x5
    sweep::read_run [file join $folder a]
} -returnCodes error -match glob -result {*value buf_swing is not a number (0.9x5)}

test crossing-rising {SBL below, then above: the crossing on a logarithmic axis} -body {
    format %.6g [lindex [sweep::crossings {{1e8 1.0 2.0} {1e9 3.0 2.0}}] 0]
} -result {3.16228e+08}

test crossing-falling {SBL above, then below} -body {
    format %.6g [lindex [sweep::crossings {{1e8 4.0 2.0} {1e9 1.0 2.0}}] 0]
} -result {4.64159e+08}

test crossing-none {no change of sign, no crossing} -body {
    list [sweep::crossings {{1e8 1.0 2.0} {5e8 1.5 2.0} {1e9 1.9 2.0}}] \
        [sweep::verdict {{1e8 1.0 2.0} {5e8 1.5 2.0} {1e9 1.9 2.0}}]
} -result {{} {SBL below the kit cell at every point from 100 to 1000 MHz}}

test crossing-equal {a point where both are equal is a crossing} -body {
    sweep::verdict {{1e8 1.0 2.0} {5e8 2.0 2.0} {1e9 1.9 2.0}}
} -result {crosses at 500 MHz, SBL below the kit cell at 100 MHz}

test crossing-verdict {the verdict names the crossing and the side below it} -body {
    sweep::verdict {{1e8 3.0 2.0} {1e9 1.0 2.0}}
} -result {crosses at 316.2 MHz, SBL above the kit cell at 100 MHz}

test crossing-garbled {a point that is not three numbers fails} -body {
    sweep::crossings {{1e8 1.0 2.0} {1e9 x 2.0}}
} -returnCodes error -result {point '1e9 x 2.0' is not three numbers}

test crossing-short {one point fails} -body {
    sweep::crossings {{1e8 1.0 2.0}}
} -returnCodes error -result {1 points, expected at least 2}

test lef-area {the area of a macro} -body {
    sweep::lef_area [case compare_cells.lef] sbl_and2_x1
} -result {15.0144}

test lef-no-macro {a macro that the LEF lacks fails} -body {
    sweep::lef_area [case compare_cells.lef] sbl_xor2_x1
} -returnCodes error -match glob -result {*has no MACRO sbl_xor2_x1}

test lef-garbled {a garbled SIZE fails} -body {
    sweep::lef_area [case compare_cells.lef] sbl_garbled
} -returnCodes error -match glob -result {*MACRO sbl_garbled has no SIZE of two positive numbers}

test lef-open {a macro without its END fails} -body {
    sweep::lef_area [case compare_cells.lef] sbl_open
} -returnCodes error -match glob -result {*MACRO sbl_open is not closed}

test lef-longer-name {a macro whose name begins another's reads its own size} -body {
    sweep::lef_area [case compare_cells.lef] sbl_and2_x1_pcb
} -result {48.96}

test lef-missing {a missing LEF file fails} -body {
    sweep::lef_area [case compare_absent.lef] sbl_and2_x1
} -returnCodes error -match glob -result {*no LEF file}

test sweep-table {the table and its crossings} -body {
    set folder [file join $work sweep_table]
    sweep_run [file join $folder a] 1e8 [sweep_figures 1 2]
    sweep_run [file join $folder b] 1e9 [sweep_figures 3 2]
    set areas [dict create]
    foreach cell {sbl_buf_x2 sbl_and2_x1 sbl_xor2_x1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__and2_1
                  sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__clkbuf_1} {
        dict set areas $cell 10
    }
    set text [sweep::table [sweep::collect $folder] $areas caption]
    list [llength [regexp -all -inline -line {^   \* - sbl_buf_x2 against buf_2$} $text]] \
        [regexp -inline -line {^     - crosses at .*$} $text]
} -result {2 {{     - crosses at 316.2 MHz, SBL below the kit cell at 100 MHz}}}

test sweep-table-no-area {a cell without an area fails} -body {
    sweep::table [sweep::collect [file join $work sweep_table]] [dict create sbl_buf_x2 10] caption
} -returnCodes error -result {no area of sky130_fd_sc_hd__buf_2}

test sweep-script-no-lef {the script fails with no LEF of the library's cells} -body {
    set code [catch {exec env PDK_ROOT=[file join $work absent] tclsh [file join $root bench sweep_table.tcl] \
                         [file join $work sweep_table] caption [file join $work absent]} output options]
    list $code [lindex [dict get $options -errorcode] 2] $output
} -match glob -result {1 2 {sweep table: *no LEF file}}

cleanupTests
