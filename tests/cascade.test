package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cascade]
source [file join $root bench cascade_block_load.tcl]
source [file join $root bench cascade_post.tcl]
source [file join $root bench cascade_deck.tcl]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::root tests cases $name]
}

proc write_work {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set period 2e-9

# the test's own copy of the patterns: one bit a cycle from the start, the
# start-up bits first, and for two pairs A and B of each value
set single_bits {1 0 0 0 1 1 1 0 1 0 0 1 1 0 1 1 1 0}
set pair_bits {
    A {1 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0}
    B {1 0 0 1 0 0 0 1 1 1 0 1 1 0 0 1 1 0}
}

proc bits_of {cell pair} {
    if {[llength [cascade_cells::pairs $cell]] == 1} {
        return $::single_bits
    }
    return [dict get $::pair_bits $pair]
}

# waveforms of the ideal cascade of one cell, 20 ps a row, with the deck's
# columns. Each gate shows the value that it holds for bit k on its high rail
# at amplitude times its phase, from 0.25 periods before its window to 0.25
# after, and holds the other rail at low times its phase. Options change
# single half cycles of a gate (indices from 0 over the 16 measured ones) or
# the whole run.

set offsets {driver 0.75 cell 1.25 fanout 1.75}

proc ideal {cell args} {
    global period offsets
    set options [dict merge {peak 1.8 amplitude 0.95 high {} low {} swap {} phase {} flip {}
        data_lag {} drop {} value {}} $args]
    set peak [dict get $options peak]
    set lag [cascade_cells::lag $cell]
    set data_lag [expr {[dict get $options data_lag] eq "" ? $lag : [dict get $options data_lag]}]
    set own [cascade_cells::phase $cell]
    set other [expr {$own eq "pc" ? "pc_b" : "pc"}]
    set names [concat time [cascade_deck::probes $cell]]
    set names [lmap name $names {expr {$name in [dict get $options drop] ? [continue] : $name}}]
    set values [cascade_cells::values [llength [cascade_cells::pairs $cell]]]
    set last [expr {[llength $values] - 1}]
    set rows [list]
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 20e-12}]
        set angle [expr {2 * acos(-1) * $time / $period}]
        set clock [dict create pc [expr {$peak / 2.0 * (1 - cos($angle))}] pc_b [expr {$peak / 2.0 * (1 + cos($angle))}]]
        set row [dict create time $time v(pc) [dict get $clock pc] v(pc_b) [dict get $clock pc_b] v(${cell}_vcc) 0.5]
        foreach pair [cascade_cells::pairs $cell] {
            set cycle [expr {min($last, max(0, int(floor($time / $period - $data_lag))))}]
            set bit [lindex [bits_of $cell $pair] $cycle]
            if {[list $pair $cycle] eq [dict get $options flip]} {
                set bit [expr {1 - $bit}]
            }
            dict set row v(${cell}_data_[string tolower $pair]) $bit
        }
        foreach gate [cascade::gates $cell] {
            set kind [lindex [split $gate :] 0]
            set phase [expr {$kind eq "cell" ? $own : $other}]
            if {[dict exists $options phase $gate]} {
                set phase [dict get $options phase $gate]
            }
            set held [expr {int(floor($time / $period - [dict get $offsets $kind] - $lag + 0.25))}]
            lassign [cascade::rails $cell $gate] rail rail_n
            if {$held < 0} {
                dict set row $rail 0.0
                dict set row $rail_n 0.0
                continue
            }
            set held [expr {min($held, $last)}]
            set index [expr {$held - 2}]
            set value [cascade::expected $cell $gate [lindex $values $held]]
            if {[dict exists $options value $gate $index]} {
                set value [dict get $options value $gate $index]
            }
            set amplitude [dict get $options amplitude]
            if {[dict exists $options high $gate $index]} {
                set amplitude [dict get $options high $gate $index]
            }
            set level [expr {[dict exists $options low $gate $index] ? [dict get $options low $gate $index] : 0.0}]
            lassign [list $rail $rail_n] high_rail low_rail
            if {!$value} {
                lassign [list $rail_n $rail] high_rail low_rail
            }
            if {$gate in [dict get $options swap]} {
                lassign [list $low_rail $high_rail] high_rail low_rail
            }
            dict set row $high_rail [expr {$amplitude * [dict get $clock $phase]}]
            dict set row $low_rail [expr {$level * [dict get $clock $phase]}]
        }
        lappend rows [lmap name $names {dict get $row $name}]
    }
    return [dict create names $names rows $rows]
}

proc summary {result} {
    list [format %.4f [dict get $result swing]] [dict get $result worst] [dict get $result wrong]
}

proc write_wave {folder cell table} {
    set lines [list [join [dict get $table names]]]
    foreach row [dict get $table rows] {
        lappend lines [join [lmap value $row {format %.7e $value}]]
    }
    write_work [file join $folder [cascade::waveform $cell]] "[join $lines \n]\n"
    return [file join $::work $folder]
}

# the cell list and its patterns

test cells-1.1 {every SBL cell is followed by its twin, and the sleep bench adds the physical cells} -body {
    list [cascade_cells::cells] [lrange [cascade_cells::sleep_cells] 6 end]
} -result {{sbl_buf_x2 sbl_buf_x2_pcb sbl_and2_x1 sbl_and2_x1_pcb sbl_xor2_x1 sbl_xor2_x1_pcb} {sbl_tap sbl_fill_x1 sbl_fill_x2 sbl_fill_x4 sbl_fill_x8}}

test cells-1.2 {ports in the order of the cells' netlists} -body {
    list [cascade_cells::ports sbl_and2_x1_pcb] [cascade_cells::ports sbl_buf_x2] [cascade_cells::ports sbl_tap]
} -result {{A A_N B B_N Y Y_N PC PC_B VCC VGND VPWR} {A A_N Y Y_N PC PC_B VCC VGND VPWR} {PC PC_B VCC VGND VPWR}}

test cells-1.3 {the functions of the cells, over every input value} -body {
    lmap cell {sbl_buf_x2 sbl_and2_x1_pcb sbl_xor2_x1} {
        if {$cell eq "sbl_buf_x2"} {
            lmap a {0 1} {cascade_cells::output $cell [list $a]}
        } else {
            lmap value {{0 0} {0 1} {1 0} {1 1}} {cascade_cells::output $cell $value}
        }
    }
} -result {{0 1} {0 0 0 1} {0 1 1 0}}

test cells-1.4 {a value of the wrong width or with a bit that is no bit fails} -body {
    list [catch {cascade_cells::output sbl_and2_x1 {1}} first] $first \
        [catch {cascade_cells::output sbl_and2_x1 {1 x}} second] $second
} -result {1 {sbl_and2_x1 takes 2 input bits, not '1'} 1 {sbl_and2_x1: input bit 'x' is not 0 or 1}}

test cells-1.5 {a cell that the list lacks fails} -body {
    cascade_cells::pairs sbl_mux2_x1
} -returnCodes error -result {sbl_mux2_x1 is no SBL cell of bench/cascade_cells.tcl}

test cells-1.6 {the patterns are the test's own copies} -body {
    list [expr {[cascade_cells::pair_bits sbl_buf_x2_pcb A] eq $single_bits}] \
        [expr {[cascade_cells::pair_bits sbl_and2_x1 A] eq [dict get $pair_bits A]}] \
        [expr {[cascade_cells::pair_bits sbl_xor2_x1_pcb B] eq [dict get $pair_bits B]}]
} -result {1 1 1}

# from the last start-up value through the pattern: which values appear,
# which follow which, and which moves each input makes
proc coverage {count} {
    set values [lrange [cascade_cells::values $count] 1 end]
    set seen [dict create]
    set steps [dict create]
    set moves [dict create]
    set previous ""
    foreach value $values {
        dict set seen $value 1
        if {$previous ne ""} {
            dict set steps [list $previous $value] 1
            foreach before $previous after $value index [lsearch -all $value *] {
                dict set moves $index $before$after 1
            }
        }
        set previous $value
    }
    list [llength [cascade_cells::pattern $count]] [dict size $seen] [dict size $steps] \
        [lmap index [dict keys $moves] {lsort [dict keys [dict get $moves $index]]}]
}

test pattern-1.1 {one pair: 16 cycles that hold and toggle both ways} -body {
    coverage 1
} -result {16 2 4 {{00 01 10 11}}}

test pattern-1.2 {two pairs: 16 cycles, every value after every value, each input held and toggled both ways} -body {
    coverage 2
} -result {16 4 16 {{00 01 10 11} {00 01 10 11}}}

test pattern-1.3 {three pairs: every value, each input held and toggled both ways} -body {
    lrange [coverage 3] 0 1
} -result {16 8}

test pattern-1.4 {three pairs: every input held and toggled both ways} -body {
    lindex [coverage 3] 3
} -result {{00 01 10 11} {00 01 10 11} {00 01 10 11}}

test pattern-1.5 {no pattern for no pair} -body {
    cascade_cells::pattern 0
} -returnCodes error -result {no pattern for '0' input pairs}

test pattern-1.6 {the run covers the fanouts of the last bit of the twin} -body {
    format %.3g [cascade_cells::stop]
} -result 4e-08

test fanout-1.1 {the first fanout takes the rails on the first pair, the second on the second} -body {
    list [cascade_cells::fanout_pairs sbl_buf_x2] [cascade_cells::fanout_pairs sbl_and2_x1] \
        [cascade_cells::fanout_pins sbl_xor2_x1_pcb] [cascade_cells::fanout_bits sbl_and2_x1 1 0]
} -result {{A A} {A B} {Y {A B} Y_N {A_N B_N}} {1 0}}

test fanout-1.2 {what the fanouts of an and2 and an xor2 hold for each output} -body {
    lmap cell {sbl_and2_x1 sbl_xor2_x1} {
        lmap value {{0 0} {1 1}} {
            list [cascade::expected $cell fanout:1 $value] [cascade::expected $cell fanout:2 $value]
        }
    }
} -result {{{0 0} {1 1}} {{1 1} {1 1}}}

# reducer

test reduce-1.1 {an ideal cascade reads its amplitude for a buffer and a two-input cell} -body {
    list [summary [cascade::measure sbl_buf_x2 [ideal sbl_buf_x2] 1.8]] \
        [summary [cascade::measure sbl_and2_x1 [ideal sbl_and2_x1] 1.8]]
} -result {{0.9500 0 {}} {0.9500 0 {}}}

test reduce-1.2 {the lowest half cycle first} -body {
    summary [cascade::measure sbl_and2_x1 [ideal sbl_and2_x1 high {cell {0 0.93 15 0.94}}] 1.8]
} -result {0.9300 0 {}}

test reduce-1.3 {the lowest half cycle last} -body {
    summary [cascade::measure sbl_and2_x1 [ideal sbl_and2_x1 high {cell {0 0.94 15 0.93}}] 1.8]
} -result {0.9300 15 {}}

test reduce-1.4 {the twin's half cycles are its own, half a period after the cell's} -body {
    list [summary [cascade::measure sbl_xor2_x1_pcb [ideal sbl_xor2_x1_pcb high {cell {6 0.91}}] 1.8]] \
        [cascade::half_cycle sbl_xor2_x1_pcb cell 6] \
        [cascade::half_cycle sbl_xor2_x1 cell 6]
} -result {{0.9100 6 {}} {half cycle 7 of 16 (19.5 to 20.5 ns, A 0 B 1, Y 1)} {half cycle 7 of 16 (18.5 to 19.5 ns, A 0 B 1, Y 1)}}

test reduce-1.5 {a twin that follows the wrong phase reads half its amplitude} -body {
    format %.3f [dict get [cascade::measure sbl_and2_x1_pcb [ideal sbl_and2_x1_pcb phase {cell pc}] 1.8] swing]
} -result 0.475

test reduce-1.6 {exchanged rails are wrong in every half cycle} -body {
    lmap item [dict get [cascade::measure sbl_buf_x2 [ideal sbl_buf_x2 swap cell] 1.8] wrong] {lindex $item 1}
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test reduce-1.7 {a low rail just past half the peak is a wrong value} -body {
    dict get [cascade::measure sbl_and2_x1 [ideal sbl_and2_x1 low {cell {4 0.501}}] 1.8] wrong
} -result {{cell 4}}

test reduce-1.8 {a low rail just below half the peak is no wrong value} -body {
    dict get [cascade::measure sbl_and2_x1 [ideal sbl_and2_x1 low {cell {4 0.499}}] 1.8] wrong
} -result {}

test reduce-1.9 {data that differ from the pattern in one cycle fail} -body {
    cascade::measure sbl_and2_x1 [ideal sbl_and2_x1 flip {B 9}] 1.8
} -returnCodes error -match glob -result {v(sbl_and2_x1_data_b) is not 1 in cycle 10 of the pattern*}

test reduce-1.10 {twin data without its half-period delay fail} -body {
    cascade::measure sbl_buf_x2_pcb [ideal sbl_buf_x2_pcb data_lag 0.0] 1.8
} -returnCodes error -match glob -result {v(sbl_buf_x2_pcb_data_a) is not 1 in cycle 1 of the pattern*}

test reduce-1.11 {a PC peak just inside the stated peak} -body {
    summary [cascade::measure sbl_buf_x2 [ideal sbl_buf_x2 peak 1.8016] 1.8]
} -result {0.9508 0 {}}

test reduce-1.12 {a PC peak just past the stated peak fails} -body {
    cascade::measure sbl_buf_x2 [ideal sbl_buf_x2 peak 1.802] 1.8
} -returnCodes error -result {PC peaks at 1.802 V, not at the stated 1.8 V}

test reduce-1.13 {the peak of another corner fails} -body {
    cascade::measure sbl_buf_x2 [ideal sbl_buf_x2] 1.62
} -returnCodes error -result {PC peaks at 1.8 V, not at the stated 1.62 V}

test reduce-1.14 {a missing rail of a fanout fails} -body {
    cascade::measure sbl_and2_x1_pcb [ideal sbl_and2_x1_pcb drop v(xsbl_and2_x1_pcb.f2_n)] 1.8
} -returnCodes error -result {no column v(xsbl_and2_x1_pcb.f2_n)}

test reduce-1.15 {a peak that is no number fails} -body {
    cascade::measure sbl_buf_x2 [ideal sbl_buf_x2] 1.8V
} -returnCodes error -result {the PC peak '1.8V' is not a positive number}

test reduce-1.16 {the half cycles of the twin lag those of the cell by half a period} -body {
    set ns {{window} {lmap time [lrange $window 0 1] {format %.4g [expr {$time * 1e9}]}}}
    set base [lindex [cascade::windows sbl_buf_x2 cell] 0]
    set twin [lindex [cascade::windows sbl_buf_x2_pcb cell] 0]
    list [apply $ns [lindex $base 0]] [apply $ns [lindex $twin 0]] [lindex $twin end 2] [llength $twin]
} -result {{6.5 7.5} {7.5 8.5} 0 16}

test reduce-1.17 {a driver's half cycles come half a period before the cell's, its fanouts' half a period after} -body {
    lmap gate {driver:B cell fanout:2} {
        lmap time [lrange [lindex [cascade::windows sbl_and2_x1 $gate] 0 0] 0 1] {format %.4g [expr {$time * 1e9}]}
    }
} -result {{5.5 6.5} {6.5 7.5} {7.5 8.5}}

# the worst input value

test value-1.1 {the least of each input value, the lowest at 00} -body {
    set result [cascade::measure sbl_and2_x1 [ideal sbl_and2_x1 high {cell {0 0.91 13 0.93}}] 1.8]
    dict map {value swing} [dict get $result least] {format %.2f $swing}
} -result {{0 0} 0.91 {0 1} 0.95 {1 0} 0.95 {1 1} 0.93}

test value-1.2 {the least of each input value, the lowest at 11} -body {
    set result [cascade::measure sbl_and2_x1 [ideal sbl_and2_x1 high {cell {0 0.93 13 0.91}}] 1.8]
    list [dict map {value swing} [dict get $result least] {format %.2f $swing}] [summary $result]
} -result {{{0 0} 0.93 {0 1} 0.95 {1 0} 0.95 {1 1} 0.91} {0.9100 13 {}}}

test value-1.3 {a cell that gives A | B in place of A & B is wrong where the inputs differ} -body {
    set values [cascade_cells::pattern 2]
    set flipped [dict create]
    set index 0
    foreach value $values {
        if {[lindex $value 0] != [lindex $value 1]} {
            dict set flipped $index 1
        }
        incr index
    }
    set wrong [dict get [cascade::measure sbl_and2_x1 [ideal sbl_and2_x1 value [dict create cell $flipped]] 1.8] wrong]
    list [lmap item $wrong {lindex $item 1}] [lsort -unique [lmap item $wrong {lindex $item 0}]]
} -result {{1 3 6 7 8 9 11 12} cell}

test value-1.4 {a driver with a low rail past half the peak is a wrong value} -body {
    dict get [cascade::measure sbl_xor2_x1 [ideal sbl_xor2_x1 low {driver:B {12 0.6}}] 1.8] wrong
} -result {{driver:B 12}}

test value-1.5 {a fanout with exchanged rails is wrong in every half cycle} -body {
    set wrong [dict get [cascade::measure sbl_xor2_x1_pcb [ideal sbl_xor2_x1_pcb swap fanout:2] 1.8] wrong]
    list [llength $wrong] [lsort -unique [lmap item $wrong {lindex $item 0}]]
} -result {16 fanout:2}

# post script, as signoff runs it

proc post {folder {load ""} args} {
    set variables [dict merge [dict create SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt SIGNOFF_DIR $folder] $args]
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    dict for {name value} $variables {
        if {$value ne ""} {
            set ::env($name) $value
        }
    }
    set command [list tclsh [file join $::root bench cascade_post.tcl]]
    if {$load ne ""} {
        lappend command -load $load
    }
    set status [catch {exec {*}$command 2>@1} output]
    set output [string trimright [regsub {\nchild process exited abnormally$} $output ""]]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list $status $output
}

# a run folder with the ideal waveforms of every cell; changes holds options
# of ideal for some cells
proc run_folder {folder {changes {}}} {
    foreach cell [cascade_cells::cells] {
        set options [expr {[dict exists $changes $cell] ? [dict get $changes $cell] : {}}]
        write_wave $folder $cell [ideal $cell {*}$options]
    }
    return [file join $::work $folder]
}

set clean [run_folder clean {sbl_buf_x2 {high {cell {4 0.93}}} sbl_xor2_x1_pcb {high {cell {11 0.94}}}}]

test post-1.1 {the post script prints a swing for each cell, its lowest half cycle named} -body {
    lassign [post $clean] status output
    set lines [split $output \n]
    list $status [llength $lines] [lrange $lines 0 2] [lrange $lines end-2 end]
} -result {0 18 {{sbl_buf_x2 lowest in half cycle 5 of 16 (14.5 to 15.5 ns, A 1, Y 1)} {sbl_buf_x2 least by input value: A 0: 0.9500, A 1: 0.9300} {swing = 0.9300}} {{sbl_xor2_x1_pcb lowest in half cycle 12 of 16 (29.5 to 30.5 ns, A 1 B 0, Y 1)} {sbl_xor2_x1_pcb least by input value: A 0 B 0: 0.9500, A 0 B 1: 0.9500, A 1 B 0: 0.9400, A 1 B 1: 0.9500} {swing = 0.9400}}}

test post-1.2 {a wrong value fails the run and names its gate and half cycle} -body {
    post [run_folder wrong {sbl_and2_x1_pcb {low {fanout:1 {9 0.6}}}}]
} -result {1 {cascade_post.tcl: sbl_and2_x1_pcb, fanout 1 (sbl_and2_x1): wrong value in half cycle 10 of 16 (26.5 to 27.5 ns, A 0 B 1, Y 0), output due 0}}

test post-1.3 {a missing waveform fails} -body {
    post [file join $work nothing]
} -result [list 1 "cascade_post.tcl: [file join $work nothing cascade_sbl_buf_x2.dat]: no waveform table"]

test post-1.4 {a garbled waveform fails} -body {
    file mkdir [file join $work garbled]
    file copy -force [case cascade_garbled.dat] [file join $work garbled cascade_sbl_buf_x2.dat]
    post [file join $work garbled]
} -match glob -result {1 {cascade_post.tcl: *cascade_sbl_buf_x2.dat line 3: '4.99999O7e-01' is not a number}}

test post-1.5 {a run without SIGNOFF_DIR fails} -body {
    post $clean "" SIGNOFF_DIR ""
} -result {1 {cascade_post.tcl: SIGNOFF_DIR is not set}}

test post-1.6 {a run that lacks the waveform of one cell fails} -body {
    set folder [run_folder partial]
    file delete [file join $folder cascade_sbl_xor2_x1.dat]
    post $folder
} -result [list 1 "cascade_post.tcl: [file join $work partial cascade_sbl_xor2_x1.dat]: no waveform table"]

# block loads of every cell at both corners, as bench/cascade_block_load.tcl
# writes them
proc load_params {name tt ss} {
    set lines [list]
    foreach cell [cascade_cells::cells] {
        lappend lines ".param extra_load_${cell}_tt = [dict get $tt $cell]" ".param extra_load_${cell}_ss = [dict get $ss $cell]"
    }
    write_work $name "[join $lines \n]\n"
}

proc loads {value args} {
    set loads [dict create]
    foreach cell [cascade_cells::cells] {
        dict set loads $cell $value
    }
    return [dict merge $loads $args]
}

set params [load_params loads.param [loads 0 sbl_and2_x1 0.51] [loads 0 sbl_and2_x1 0.61]]

proc printed_loads {folder loads} {
    set lines [list]
    dict for {cell load} $loads {
        lappend lines "extra_load_${cell}_ff = $load"
    }
    write_work [file join $folder run.log] "[join $lines \n]\n"
}

test post-2.1 {the block load each cell ran with is the one of its corner} -body {
    printed_loads clean [loads 0 sbl_and2_x1 0.61]
    lindex [post $clean $params SIGNOFF_CORNER ss] 0
} -result 0

test post-2.2 {a load of the other corner fails} -body {
    printed_loads clean [loads 0 sbl_and2_x1 0.61]
    post $clean $params
} -result [list 1 "cascade_post.tcl: sbl_and2_x1 ran with 0.61 fF, but $params gives 0.51 fF at tt"]

test post-2.3 {the -1 fF of an unknown vdd fails} -body {
    printed_loads clean [loads -1]
    lindex [post $clean $params] 0
} -result 1

test post-2.4 {a corner that the load file lacks fails} -body {
    printed_loads clean [loads 0 sbl_and2_x1 0.51]
    post $clean $params SIGNOFF_CORNER ff
} -result [list 1 "cascade_post.tcl: $params: no load of sbl_buf_x2 for corner ff"]

test post-2.5 {a run that printed no load of a cell fails} -body {
    printed_loads clean [dict remove [loads 0 sbl_and2_x1 0.51] sbl_xor2_x1_pcb]
    post $clean $params
} -result {1 {cascade_post.tcl: run.log: value extra_load_sbl_xor2_x1_pcb_ff was not printed}}

test post-2.6 {a load file that lacks a cell fails} -body {
    set text [regsub -all -line {^\.param extra_load_sbl_xor2_x1_\w+ = .*$} [char::cells::read_text $params] ""]
    printed_loads clean [loads 0 sbl_and2_x1 0.51]
    post $clean [write_work short.param $text]
} -result [list 1 "cascade_post.tcl: [file join $work short.param]: no load of sbl_xor2_x1 for corner tt"]

# decks written by bench/cascade_deck.tcl

test deck-1.1 {every committed cascade deck is what bench/cascade_deck.tcl writes now} -body {
    cascade_deck::stale [cascade_deck::files]
} -result {}

test deck-1.2 {each deck says in its first lines which script wrote it} -body {
    lmap path [dict keys [cascade_deck::files]] {
        string match "*written by bench/cascade_deck.tcl*" [join [lrange [split [char::cells::read_text [file join $root $path]] \n] 0 1]]
    }
} -result {1 1 1 1 1}

test deck-1.3 {a deck that differs from the generator is found} -body {
    set files [cascade_deck::files]
    dict set files bench/cascade.sp "[dict get $files bench/cascade.sp]* one more line\n"
    cascade_deck::stale $files
} -result {bench/cascade.sp}

test deck-1.4 {the data of a deck are those of the list, a bit a cycle, the twin's half a period later} -body {
    set body [dict get [cascade_deck::files] bench/cascade_body.sp]
    list [regexp {vsbl_and2_x1_data_b sbl_and2_x1_data_b 0 pwl\(0 1 1\.99n 1 2\.01n 0 5\.99n 0 6\.01n 1 } $body] \
        [regexp {vsbl_and2_x1_pcb_data_b [^\n]*(\n\+[^\n]*)*\) td=1n} $body]
} -result {1 1}

test deck-1.5 {each fanout of a two-input cell takes the rails on its own pair, the other pair valid from the ideal phase} -body {
    regexp -all -inline -line {^xfanout\d .*$} [cascade_deck::subckt sbl_and2_x1_pcb]
} -result {{xfanout1 y y_n ideal 0 f1 f1_n pc_in pcb_in vcc 0 vpwr sbl_and2_x1} {xfanout2 ideal 0 y y_n f2 f2_n pc_in pcb_in vcc 0 vpwr sbl_and2_x1}}

# the characteriser's deck: the groups of the cells that a run leaves out go

test char-1.1 {a run of the buffer pair keeps its groups and drops the others} -body {
    set saved $char::options
    dict set char::options cells {sbl_buf_x2 sbl_buf_x2_pcb}
    set text [char::cascade::text {name tt vdd 1.8 temp 27 vcc 0.5} {a.spice} 0 ""]
    set char::options $saved
    list [regexp -all -line {^xsbl_\w+ } $text] [regexp -all -line {^wrdata } $text] [regexp {and2|xor2} [join [lrange [split $text \n] 0 7]]] \
        [regexp -all -line {^x\w+ .*$} $text]
} -result {2 2 0 2}

test char-1.2 {a run of every cell keeps the whole deck} -body {
    set saved $char::options
    dict set char::options cells [cascade_cells::cells]
    set text [char::cascade::text {name tt vdd 1.8 temp 27 vcc 0.5} {a.spice} 0 ""]
    set char::options $saved
    set deck [split [string trimright [char::cells::read_text [file join $root bench cascade.sp]] \n] \n]
    set body [lmap line [lrange $deck 1 end-1] {string map [list \$ROOT $root] $line}]
    set lines [split $text \n]
    set start [lsearch -exact $lines [lindex $body 0]]
    expr {[lrange $lines $start [expr {$start + [llength $body] - 1}]] eq [lreplace $body 1 1 {.param extra = 0f}]}
} -result 1

test char-1.3 {a cell without its twin or its drivers in the run fails} -body {
    set saved $char::options
    set found [list]
    foreach cells {{sbl_and2_x1 sbl_buf_x2 sbl_buf_x2_pcb} {sbl_and2_x1 sbl_and2_x1_pcb}} {
        dict set char::options cells $cells
        catch {char::cascade::cells} message
        lappend found $message
    }
    set char::options $saved
    set found
} -result {{the cascade of sbl_and2_x1 needs sbl_and2_x1_pcb characterised in the same run} {the cascade of sbl_and2_x1 needs sbl_buf_x2_pcb characterised in the same run}}

test char-1.4 {max_capacitance of a two-input cell counts the A and the B pin of its twin on each rail} -body {
    set char::cascade::found [dict create]
    foreach {step swing} {0 0.97 2 0.95 5 0.91 10 0.83} {
        dict set char::cascade::found ss $step sbl_and2_x1 [dict create swing $swing wrong 0]
    }
    set pins {A {capacitance 0.0016} A_N {capacitance 0.0019} B {capacitance 0.0012} B_N {capacitance 0.0013}}
    set limits [char::cascade::max_capacitance ss sbl_and2_x1 $pins]
    list [dict get $limits step] [format %.4f [dict get $limits Y]] [format %.4f [dict get $limits Y_N]]
} -result {5 0.0098 0.0102}

test char-1.5 {a twin without the capacitance of its B pin fails} -body {
    set pins {A {capacitance 0.0016} A_N {capacitance 0.0019} B_N {capacitance 0.0013}}
    char::cascade::max_capacitance ss sbl_and2_x1 $pins
} -returnCodes error -result {sbl_and2_x1 at ss: no capacitance of B of sbl_and2_x1_pcb}

# block loads

test block-1.1 {capacitances with and without a suffix} -body {
    lmap text {0.10052f 0 -0 1.5e-15 2p} {format %.4g [block_load::farads $text]}
} -result {1.005e-16 0 0 1.5e-15 2e-12}

test block-1.2 {a garbled capacitance fails} -body {
    block_load::farads 0.1x5f
} -returnCodes error -result {'0.1x5f' is not a capacitance}

proc rails {netlist lib} {
    set block [block_load::read_netlist $netlist]
    set rows [block_load::rails [dict get $block instances] [dict get $block wires] [block_load::pins $lib]]
    lmap row $rows {
        list [dict get $row instance] [dict get $row output] [format %.2f [dict get $row total]] \
            [format %.2f [dict get $row bench]] [format %.2f [dict get $row extra]]
    }
}

test block-2.1 {wire and pins of every rail, less the bench's own load, largest last in the netlist} -body {
    rails [case cascade_block.spice] [case cascade_block_tt.lib]
} -result {{stage2 Y 6.00 5.20 0.80} {stage0 Y 5.71 5.20 0.51} {stage1 Y_N 5.61 5.60 0.01} {stage2 Y_N 5.79 5.80 0.00} {stage1 Y 3.70 5.40 0.00} {stage0 Y_N 3.40 5.80 0.00}}

test block-2.2 {the largest rail first in the netlist} -body {
    set text [string map {"C5 out VGND 6.0f" "C5 out VGND 5.7f"} [char::cells::read_text [case cascade_block.spice]]]
    lindex [rails [write_work first.spice $text] [case cascade_block_tt.lib]] 0
} -result {stage0 Y 5.71 5.20 0.51}

test block-2.3 {a netlist extracted without capacitance fails} -body {
    set text [regsub -all -line {^C.*$} [char::cells::read_text [case cascade_block.spice]] ""]
    block_load::read_netlist [write_work bare.spice $text]
} -returnCodes error -match glob -result {*bare.spice: sbl_chain holds no capacitor, so it was extracted without capacitance}

test block-2.4 {a rail without capacitance fails} -body {
    set text [string map {"C2 n1n VGND 1.0f" "" "C1 n1 n1n 0.5f" ""} [char::cells::read_text [case cascade_block.spice]]]
    rails [write_work open.spice $text] [case cascade_block_tt.lib]
} -returnCodes error -result {stage0 Y_N: net n1n has no capacitance}

test block-2.5 {a cell on a rail that the Liberty lacks fails} -body {
    set text [regsub {cell \(sbl_buf_x2_pcb\) \{.*?\n    \}\n} [char::cells::read_text [case cascade_block_tt.lib]] ""]
    rails [case cascade_block.spice] [write_work half.lib $text]
} -returnCodes error -result {stage1 A on net n1: no pin A of sbl_buf_x2_pcb in the Liberty}

test block-2.6 {a garbled capacitor fails with its line} -body {
    set text [string map {"C3 n2 VGND 2f" "C3 n2 VGND 2,0f"} [char::cells::read_text [case cascade_block.spice]]]
    block_load::read_netlist [write_work comma.spice $text]
} -returnCodes error -result {line 18: '2,0f' is not a capacitance}

# an and2 pair between two buffers: the bench puts the twin's A and B on each rail
test block-2.7 {a two-input cell's bench load holds the A and the B pin of its twin} -body {
    rails [case cascade_block_and2.spice] [case cascade_block_and2_tt.lib]
} -result {{stage1 Y 6.50 4.90 1.60} {stage2 Y 6.01 5.00 1.01} {stage1 Y_N 5.25 5.10 0.15} {stage2 Y_N 4.60 5.25 0.00} {stage0 Y 3.15 5.20 0.00} {stage0 Y_N 2.55 5.80 0.00}}

test block-2.8 {the largest rail of each cell, and none for a cell the block lacks, in both orders} -body {
    set block [block_load::read_netlist [case cascade_block_and2.spice]]
    set rows [block_load::rails [dict get $block instances] [dict get $block wires] [block_load::pins [case cascade_block_and2_tt.lib]]]
    set found [list]
    foreach order [list $rows [lreverse $rows]] {
        set largest [block_load::largest [lsort -decreasing -command block_load::compare $order]]
        lappend found [dict map {cell row} $largest {expr {$row eq "" ? "none" : "[dict get $row instance]/[dict get $row output]"}}]
    }
    set found
} -result {{sbl_buf_x2 stage0/Y sbl_buf_x2_pcb none sbl_and2_x1 stage2/Y sbl_and2_x1_pcb stage1/Y sbl_xor2_x1 none sbl_xor2_x1_pcb none} {sbl_buf_x2 stage0/Y sbl_buf_x2_pcb none sbl_and2_x1 stage2/Y sbl_and2_x1_pcb stage1/Y sbl_xor2_x1 none sbl_xor2_x1_pcb none}}

test block-2.9 {a block with no SBL cell of the list fails} -body {
    set text [string map {sbl_buf_x2 other_buf} [char::cells::read_text [case cascade_block.spice]]]
    set block [block_load::read_netlist [write_work other.spice $text]]
    block_load::rails [dict get $block instances] [dict get $block wires] {}
} -returnCodes error -result {no instance of any SBL cell of bench/cascade_cells.tcl}

proc block_params {netlist name} {
    set output [file join $::work $name]
    block_load::main [list -lib [file join tests cases ${netlist}_{corner}.lib] [case $netlist.spice] $output]
    return $output
}

test block-3.1 {the load file holds the largest extra load of each cell and corner, and names the cells the block lacks} -body {
    set lines [split [char::cells::read_text [block_params cascade_block loads.tt_ss.param]] \n]
    list [lsearch -all -inline $lines {.param extra_load_sbl_buf_x2*}] [lsearch -all -inline $lines {.param extra_load_sbl_and2_x1_tt*}] \
        [lsearch -all -inline $lines {* sbl_and2_x1 *}]
} -output {*} -match glob -result {{{.param extra_load_sbl_buf_x2_tt = 0.8} {.param extra_load_sbl_buf_x2_pcb_tt = 0.01} {.param extra_load_sbl_buf_x2_ss = 1} {.param extra_load_sbl_buf_x2_pcb_ss = 0.11}} {{.param extra_load_sbl_and2_x1_tt = 0}} {{* sbl_and2_x1 is not in the block sbl_chain, so it gets no extra load at tt} {* sbl_and2_x1 is not in the block sbl_chain, so it gets no extra load at ss}}}

test block-3.2 {the and2 pair of a block gets its own load} -body {
    set lines [split [char::cells::read_text [block_params cascade_block_and2 loads.and2.param]] \n]
    lsearch -all -inline $lines {.param extra_load_sbl_and2_x1*}
} -output {*} -match glob -result {{.param extra_load_sbl_and2_x1_tt = 1.01} {.param extra_load_sbl_and2_x1_pcb_tt = 1.6} {.param extra_load_sbl_and2_x1_ss = 1.21} {.param extra_load_sbl_and2_x1_pcb_ss = 1.6}}

# ngspice picks the corner's load by vdd, and -1 fF for a vdd of no corner
proc load_at {vdd} {
    set deck [write_work load_$vdd.cir "* block load at vdd $vdd\n.param vdd = $vdd\n.include \"[file join $::work loads.tt_ss.param]\"\n.csparam extra_ff = {extra_sbl_buf_x2 * 1e15}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"extra_load_ff = \$&extra_ff\"\n.endc\n.end\n"]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {$status} {
        error "ngspice failed: $output"
    }
    set printed [write_work load_$vdd.txt $output]
    dict get [measure::read_printed $printed] extra_load_ff
}

test block-3.3 {ngspice takes each corner's load by its vdd} -body {
    list [load_at 1.8] [load_at 1.62] [load_at 1.7]
} -result {0.8 1 -1}

test block-3.4 {corners that share a vdd fail} -body {
    set limits [write_work twins.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nparams = {vcc = 0.5}\n\n\[\[corner\]\]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = -40\nparams = {vcc = 0.5}\n"]
    block_load::main [list -limits $limits -lib [file join tests cases cascade_block_{corner}.lib] \
        [case cascade_block.spice] [file join $work twins.param]]
} -output {*} -match glob -returnCodes error -result {corners tt and ss share vdd 1.8, so a deck cannot tell them apart}

# The second reading of the swing: the real deck at tt, and ngspice's own
# maximum of the rail that should be high in each measured half cycle, its
# windows and rails written out here from the definition, for the buffer and
# for the and2 of the same run

proc netlist_of {cell} {
    foreach path [list [file join $::root build extracted $cell.spice] [file join $::root cdl $cell.cdl] \
            [file join $::root build cdl $cell.cdl]] {
        if {[file isfile $path]} {
            return $path
        }
    }
    error "no netlist of $cell: run make liberty, or make build/cdl/$cell.cdl"
}

proc second_reading {} {
    global root work period single_bits pair_bits
    set corner [dict get [char::corners [file join $root signoff sbl.limits.toml]] tt]
    set cells {sbl_buf_x2 sbl_buf_x2_pcb sbl_and2_x1 sbl_and2_x1_pcb}
    set netlists [lmap cell $cells {netlist_of $cell}]
    set saved $char::options
    dict set char::options cells $cells
    set text [char::cascade::text $corner $netlists 0 [char::decks::model_line $corner]]
    set char::options $saved

    set lines [list ".control"]
    for {set index 0} {$index < 16} {incr index} {
        set start [expr {($index + 3.25) * $period}]
        set end [expr {($index + 3.75) * $period}]
        set rail [expr {[lindex $single_bits $index+2] ? "sbl_buf_x2_y" : "sbl_buf_x2_y_n"}]
        lappend lines "meas tran buf_$index max v($rail) from=$start to=$end"
        set high [expr {[lindex [dict get $pair_bits A] $index+2] && [lindex [dict get $pair_bits B] $index+2]}]
        set rail [expr {$high ? "sbl_and2_x1_y" : "sbl_and2_x1_y_n"}]
        lappend lines "meas tran and2_$index max v($rail) from=$start to=$end"
    }
    lappend lines ".endc" ".end"
    if {[string range $text end-4 end] ne "\n.end"} {
        error "the deck does not end in .end"
    }
    set text "[string range $text 0 end-4][join $lines \n]"
    set folder [file join $work deck]
    char::write_deck $folder $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.cir 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: [string range $output end-500 end]"
    }
    set highs [dict create buf {} and2 {}]
    foreach line [split $output \n] {
        if {[regexp {^(buf|and2)_(\d+)\s+=\s+(\S+)} $line -> name index value]} {
            dict lappend highs $name $value
        }
    }
    set found [list]
    foreach {name cell} {buf sbl_buf_x2 and2 sbl_and2_x1} {
        set values [dict get $highs $name]
        if {[llength $values] != 16} {
            error "ngspice printed [llength $values] maxima of $cell, not 16"
        }
        set least [tcl::mathfunc::min {*}$values]
        set table [measure::read_wrdata [file join $folder [cascade::waveform $cell]]]
        set swing [dict get [cascade::measure $cell $table [dict get $corner vdd]] swing]
        lappend found [list $cell [expr {$least / [dict get $corner vdd]}] $swing [lsearch $values $least]]
    }
    return $found
}

test second-1.1 {the swing of sbl_buf_x2 and sbl_and2_x1 at tt is ngspice's least maximum over the peak, within 0.0005} -body {
    set found [list]
    foreach item [second_reading] {
        lassign $item cell expected swing worst
        puts "$cell: ngspice [format %.5f $expected] in half cycle [expr {$worst + 1}], post script [format %.5f $swing]"
        lappend found [expr {abs($swing - $expected) <= 0.0005}] [expr {$expected > 0.9}]
    }
    set found
} -output {sbl_buf_x2: ngspice * in half cycle *, post script *
sbl_and2_x1: ngspice * in half cycle *, post script *} -match glob -result {1 1 1 1}

# the benches' cell list and the characteriser's descriptions name the same
# cells, pairs and functions

proc bench_against_char {logic} {
    set differ [list]
    dict for {name entry} $logic {
        set cell [char::cells::describe $name]
        set pairs [lmap {true false} [dict get $cell pairs] {set true}]
        if {$pairs ne [dict get $entry pairs]} {
            lappend differ "$name pairs"
            continue
        }
        set tree [char::liberty::expression [dict get $cell next_state]]
        set count [llength $pairs]
        for {set value 0} {$value < (1 << $count)} {incr value} {
            set bits [list]
            set levels [dict create]
            foreach pin $pairs {
                set bit [expr {($value >> ($count - 1 - [llength $bits])) & 1}]
                lappend bits $bit
                dict set levels $pin $bit
            }
            set bench [expr {[apply [list $pairs [list expr [dict get $entry function]]] {*}$bits] ? 1 : 0}]
            if {$bench != [char::liberty::evaluate $tree $levels]} {
                lappend differ "$name at $bits"
            }
        }
    }
    return $differ
}

test cells-2.1 {every SBL cell of the benches has the characteriser's pairs and function} -body {
    set names [lsort [dict keys $cascade_cells::logic]]
    list $names [bench_against_char $cascade_cells::logic]
} -result {{sbl_and2_x1 sbl_buf_x2 sbl_xor2_x1} {}}

test cells-2.2 {a function that differs in one input value is found} -body {
    bench_against_char {sbl_and2_x1 {pairs {A B} function {$A | $B}}}
} -result {{sbl_and2_x1 at 0 1} {sbl_and2_x1 at 1 0}}

test cells-2.3 {pairs in another order are found} -body {
    bench_against_char {sbl_xor2_x1 {pairs {B A} function {$A ^ $B}}}
} -result {{sbl_xor2_x1 pairs}}

cleanupTests
