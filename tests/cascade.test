package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cascade]
source [file join $root bench cascade_block_load.tcl]
source [file join $root bench cascade_post.tcl]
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

# waveforms of an ideal cascade, 20 ps a row: each cell under test shows its
# value on one rail at amplitude times its phase and holds the other at low
# times its phase. Options change single half cycles (indices from 0 over
# the 16 measured ones) or the whole run.

set period 2e-9
set bits {1 0 0 0 1 1 1 0 1 0 0 1 1 0 1 1 1 0}

proc wave {args} {
    global period bits
    set options [dict merge {peak 1.8 amplitude 0.95 high {} low {} twin_phase pc_b swap {}
        data_flip {} data_b_lag 0.5 drop {}} $args]
    set peak [dict get $options peak]
    set names {time v(pc) v(pc_b) v(data) v(data_b) v(buf_y) v(buf_yn) v(twin_y) v(twin_yn)}
    set names [lmap name $names {expr {$name in [dict get $options drop] ? [continue] : $name}}]
    set rows [list]
    set last [expr {[llength $bits] - 1}]
    for {set step 0} {$step <= 1950} {incr step} {
        set time [expr {$step * 20e-12}]
        set phase [expr {2 * acos(-1) * $time / $period}]
        set pc [expr {$peak / 2.0 * (1 - cos($phase))}]
        set pc_b [expr {$peak / 2.0 * (1 + cos($phase))}]
        set cycle [expr {min($last, int(floor($time / $period)))}]
        set cycle_b [expr {min($last, max(0, int(floor($time / $period - [dict get $options data_b_lag]))))}]
        set data [lindex $bits $cycle]
        if {$cycle == [dict get $options data_flip]} {
            set data [expr {1 - $data}]
        }
        set values [dict create time $time v(pc) $pc v(pc_b) $pc_b v(data) $data \
            v(data_b) [lindex $bits $cycle_b]]
        foreach cell {buf twin} {
            set clock [expr {$cell eq "buf" || [dict get $options twin_phase] eq "pc" ? $pc : $pc_b}]
            set lag [expr {$cell eq "buf" ? 0.0 : 0.5}]
            set held [expr {int(floor($time / $period - $lag)) - 1}]
            set high_rail y
            set low_rail yn
            if {$held < 0} {
                set amplitude 0.0
                set level 0.0
            } else {
                set index [expr {$held - 2}]
                set amplitude [dict get $options amplitude]
                if {[dict exists $options high $cell $index]} {
                    set amplitude [dict get $options high $cell $index]
                }
                set level [expr {[dict exists $options low $cell $index] ? [dict get $options low $cell $index] : 0.0}]
                if {![lindex $bits [min $held $last]]} {
                    lassign {yn y} high_rail low_rail
                }
                if {$cell in [dict get $options swap]} {
                    lassign [list $low_rail $high_rail] high_rail low_rail
                }
            }
            dict set values v(${cell}_$high_rail) [expr {$amplitude * $clock}]
            dict set values v(${cell}_$low_rail) [expr {$level * $clock}]
        }
        lappend rows [lmap name $names {dict get $values $name}]
    }
    return [dict create names $names rows $rows]
}

proc min {a b} {
    expr {min($a, $b)}
}

proc write_wave {folder table} {
    set lines [list [join [dict get $table names]]]
    foreach row [dict get $table rows] {
        lappend lines [join [lmap value $row {format %.7e $value}]]
    }
    write_work [file join $folder cascade.dat] "[join $lines \n]\n"
    return [file join $::work $folder]
}

proc summary {results} {
    set found [list]
    dict for {cell result} $results {
        lappend found $cell [format %.4f [dict get $result swing]] [dict get $result worst] [dict get $result wrong]
    }
    return $found
}

# reducer

test reduce-1.1 {an ideal cascade reads its amplitude for both cells} -body {
    summary [cascade::measure [wave] 1.8]
} -result {sbl_buf_x2 0.9500 0 {} sbl_buf_x2_pcb 0.9500 0 {}}

test reduce-1.2 {the lowest half cycle first} -body {
    summary [cascade::measure [wave high {buf {0 0.93 15 0.94}}] 1.8]
} -result {sbl_buf_x2 0.9300 0 {} sbl_buf_x2_pcb 0.9500 0 {}}

test reduce-1.3 {the lowest half cycle last} -body {
    summary [cascade::measure [wave high {buf {0 0.94 15 0.93}}] 1.8]
} -result {sbl_buf_x2 0.9300 15 {} sbl_buf_x2_pcb 0.9500 0 {}}

test reduce-1.4 {the twin's half cycles are its own, half a period after the cell's} -body {
    summary [cascade::measure [wave high {twin {6 0.91} buf {7 0.92}}] 1.8]
} -result {sbl_buf_x2 0.9200 7 {} sbl_buf_x2_pcb 0.9100 6 {}}

test reduce-1.5 {a twin that follows the wrong phase reads half its amplitude} -body {
    set result [dict get [cascade::measure [wave twin_phase pc] 1.8] sbl_buf_x2_pcb]
    format %.3f [dict get $result swing]
} -result 0.475

test reduce-1.6 {exchanged rails are wrong in every half cycle} -body {
    dict get [cascade::measure [wave swap buf] 1.8] sbl_buf_x2 wrong
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test reduce-1.7 {a low rail just past half the peak is a wrong value} -body {
    dict get [cascade::measure [wave low {buf {4 0.501}}] 1.8] sbl_buf_x2 wrong
} -result 4

test reduce-1.8 {a low rail just below half the peak is no wrong value} -body {
    dict get [cascade::measure [wave low {buf {4 0.499}}] 1.8] sbl_buf_x2 wrong
} -result {}

test reduce-1.9 {data that differ from the pattern in one cycle fail} -body {
    cascade::measure [wave data_flip 9] 1.8
} -returnCodes error -match glob -result {v(data) is not 0 in cycle 10 of the pattern*}

test reduce-1.10 {twin data without its half-period delay fail} -body {
    cascade::measure [wave data_b_lag 0.0] 1.8
} -returnCodes error -match glob -result {v(data_b) is not 1 in cycle 1 of the pattern*}

test reduce-1.11 {a PC peak just inside the stated peak} -body {
    summary [cascade::measure [wave peak 1.8016] 1.8]
} -result {sbl_buf_x2 0.9508 0 {} sbl_buf_x2_pcb 0.9508 0 {}}

test reduce-1.12 {a PC peak just past the stated peak fails} -body {
    cascade::measure [wave peak 1.802] 1.8
} -returnCodes error -result {PC peaks at 1.802 V, not at the stated 1.8 V}

test reduce-1.13 {the peak of another corner fails} -body {
    cascade::measure [wave] 1.62
} -returnCodes error -result {PC peaks at 1.8 V, not at the stated 1.62 V}

test reduce-1.14 {a missing rail fails} -body {
    cascade::measure [wave drop v(twin_yn)] 1.8
} -returnCodes error -result {no column v(twin_yn)}

test reduce-1.15 {a peak that is no number fails} -body {
    cascade::measure [wave] 1.8V
} -returnCodes error -result {the PC peak '1.8V' is not a positive number}

test reduce-1.16 {the half cycles of the twin lag those of the cell by half a period} -body {
    set ns {{window} {lmap time [lrange $window 0 1] {format %.4g [expr {$time * 1e9}]}}}
    list [apply $ns [lindex [cascade::windows 0.0] 0]] [apply $ns [lindex [cascade::windows 0.5] 0]] \
        [lindex [cascade::windows 0.5] end 2] [llength [cascade::windows 0.5]]
} -result {{6.5 7.5} {7.5 8.5} 0 16}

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

set clean [write_wave clean [wave high {buf {4 0.93} twin {11 0.94}}]]

test post-1.1 {the post script prints a swing for each cell, its lowest half cycle named} -body {
    post $clean
} -result {0 {sbl_buf_x2 lowest in half cycle 5 of 16 (14.5 to 15.5 ns, value 1)
swing = 0.9300
sbl_buf_x2_pcb lowest in half cycle 12 of 16 (29.5 to 30.5 ns, value 0)
swing = 0.9400}}

test post-1.2 {a wrong value fails the run and names its half cycle} -body {
    post [write_wave wrong [wave low {twin {9 0.6}}]]
} -result {1 {cascade_post.tcl: sbl_buf_x2_pcb: wrong value in half cycle 10 of 16 (25.5 to 26.5 ns, value 1)}}

test post-1.3 {a missing waveform fails} -body {
    post [file join $work nothing]
} -result [list 1 "cascade_post.tcl: [file join $work nothing cascade.dat]: no waveform table"]

test post-1.4 {a garbled waveform fails} -body {
    file mkdir [file join $work garbled]
    file copy -force [case cascade_garbled.dat] [file join $work garbled cascade.dat]
    post [file join $work garbled]
} -match glob -result {1 {cascade_post.tcl: *cascade.dat line 3: '4.99999O7e-01' is not a number}}

test post-1.5 {a run without SIGNOFF_DIR fails} -body {
    post $clean "" SIGNOFF_DIR ""
} -result {1 {cascade_post.tcl: SIGNOFF_DIR is not set}}

set params [write_work loads.param ".param extra_load_tt = 0.51\n.param extra_load_ss = 0.61\n"]

proc printed_load {folder text} {
    write_work [file join $folder run.log] $text
}

test post-2.1 {the block load the deck ran with is the one of its corner} -body {
    printed_load clean "extra_load_ff = 0.61\n"
    lindex [post $clean $params SIGNOFF_CORNER ss] 0
} -result 0

test post-2.2 {a load of the other corner fails} -body {
    printed_load clean "extra_load_ff = 0.61\n"
    post $clean $params
} -result [list 1 "cascade_post.tcl: the deck ran with 0.61 fF, but $params gives 0.51 fF at tt"]

test post-2.3 {the -1 fF of an unknown vdd fails} -body {
    printed_load clean "extra_load_ff = -1\n"
    lindex [post $clean $params] 0
} -result 1

test post-2.4 {a corner that the load file lacks fails} -body {
    printed_load clean "extra_load_ff = 0.51\n"
    post $clean $params SIGNOFF_CORNER ff
} -result [list 1 "cascade_post.tcl: $params: no load for corner ff"]

test post-2.5 {a run that printed no load fails} -body {
    printed_load clean "swing = 1\n"
    post $clean $params
} -result {1 {cascade_post.tcl: run.log: value extra_load_ff was not printed}}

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

proc block_params {} {
    set output [file join $::work loads.tt_ss.param]
    block_load::main [list -lib [file join tests cases cascade_block_{corner}.lib] [case cascade_block.spice] $output]
    return $output
}

test block-3.1 {the load file holds the largest extra load of each corner} -body {
    set path [block_params]
    lsearch -all -inline [split [char::cells::read_text $path] \n] {.param extra_load_*}
} -output {*} -match glob -result {{.param extra_load_tt = 0.8} {.param extra_load_ss = 1}}

# ngspice picks the corner's load by vdd, and -1 fF for a vdd of no corner
proc load_at {vdd} {
    set deck [write_work load_$vdd.cir "* block load at vdd $vdd\n.param vdd = $vdd\n.include \"[file join $::work loads.tt_ss.param]\"\n.csparam extra_ff = {extra * 1e15}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"extra_load_ff = \$&extra_ff\"\n.endc\n.end\n"]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {$status} {
        error "ngspice failed: $output"
    }
    set printed [write_work load_$vdd.txt $output]
    dict get [measure::read_printed $printed] extra_load_ff
}

test block-3.2 {ngspice takes each corner's load by its vdd} -body {
    list [load_at 1.8] [load_at 1.62] [load_at 1.7]
} -result {0.8 1 -1}

test block-3.3 {corners that share a vdd fail} -body {
    set limits [write_work twins.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nparams = {vcc = 0.5}\n\n\[\[corner\]\]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = -40\nparams = {vcc = 0.5}\n"]
    block_load::main [list -limits $limits -lib [file join tests cases cascade_block_{corner}.lib] \
        [case cascade_block.spice] [file join $work twins.param]]
} -output {*} -match glob -returnCodes error -result {corners tt and ss share vdd 1.8, so a deck cannot tell them apart}

# The second reading of the swing: the real deck at tt, and ngspice's own
# maximum of the rail that should be high in each measured half cycle, its
# windows and rails written out here from the definition

proc second_reading {} {
    global root work period bits
    set corner [dict get [char::corners [file join $root signoff sbl.limits.toml]] tt]
    set netlists [lmap cell {sbl_buf_x2 sbl_buf_x2_pcb} {file join $root build extracted $cell.spice}]
    foreach netlist $netlists {
        if {![file isfile $netlist]} {
            error "no netlist $netlist: run make liberty first"
        }
    }
    set text [char::cascade::text $corner $netlists 0 [char::decks::model_line $corner]]
    set lines [list ".control"]
    for {set index 0} {$index < 16} {incr index} {
        set bit [lindex $bits [expr {$index + 2}]]
        set rail [expr {$bit ? "buf_y" : "buf_yn"}]
        set start [expr {($index + 3.25) * $period}]
        set end [expr {($index + 3.75) * $period}]
        lappend lines "meas tran high_$index max v($rail) from=$start to=$end"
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
    set highs [list]
    foreach line [split $output \n] {
        if {[regexp {^high_(\d+)\s+=\s+(\S+)} $line -> index value]} {
            lappend highs $value
        }
    }
    if {[llength $highs] != 16} {
        error "ngspice printed [llength $highs] maxima, not 16"
    }
    set least [tcl::mathfunc::min {*}$highs]
    set printed [post $folder "" SIGNOFF_VDD [dict get $corner vdd]]
    if {[lindex $printed 0] != 0} {
        error "post script failed: [lindex $printed 1]"
    }
    regexp {swing = (\S+)} [lindex $printed 1] -> swing
    list [expr {$least / [dict get $corner vdd]}] $swing [lsearch $highs $least]
}

test second-1.1 {the printed swing of sbl_buf_x2 at tt is ngspice's least maximum over the peak, within 0.0005} -body {
    lassign [second_reading] expected swing worst
    puts "ngspice [format %.5f $expected] in half cycle [expr {$worst + 1}], post script $swing"
    list [expr {abs($swing - $expected) <= 0.0005}] [expr {$expected > 0.9}]
} -output {ngspice * in half cycle *, post script *} -match glob -result {1 1}

cleanupTests
