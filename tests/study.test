package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench study.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# netlists

test netlist-type {logic type swapped on XL devices only} -body {
    set cell [netlist::load [case study_buf_cdl.cdl] sbl_buf_x2]
    set text [netlist::variant $cell v1 sky130_fd_pr__nfet_01v8_lvt {}]
    list [lindex [device $text XL4] 5] [lindex [device $text XB3] 5] [lindex [device $text XB1] 5]
} -result {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}

test netlist-continuation {continued device line is joined} -body {
    set cell [netlist::load [case study_buf_cdl.cdl] sbl_buf_x2]
    netlist::get_param [device [netlist::variant $cell v1 sky130_fd_pr__nfet_01v8 {}] XL4] w
} -result {0.42}

test netlist-geometry {exported devices get the diffusion geometry} -body {
    set cell [netlist::load [case study_buf_cdl.cdl] sbl_buf_x2]
    set line [device [netlist::variant $cell v1 sky130_fd_pr__nfet_01v8 {}] XB1]
    lmap key {ad as pd ps} {netlist::get_param $line $key}
} -result {0.435 0.87 3.58 7.16}

test netlist-resize {override sets width, fingers and geometry} -body {
    set cell [netlist::load [case study_buf_cdl.cdl] sbl_buf_x2]
    set sizes [dict create logic 0.64 boost_p 4.5 boost_n 0.84]
    set text [netlist::variant $cell v1 sky130_fd_pr__nfet_01v8 $sizes]
    set line [device $text XB2]
    list [netlist::get_param [device $text XL1] W] [netlist::get_param $line w] \
        [netlist::get_param $line nf] [netlist::get_param $line ad] \
        [netlist::get_param [device $text XB4] w]
} -result {0.64 4.50 3 0.87 0.84}

test netlist-ports {port order other than the library's fails} -body {
    netlist::load [case study_buf_ports.cdl] sbl_buf_x2
} -returnCodes error -match glob -result {*ports are 'A A_N Y Y_N PC_B PC VCC VGND VPWR'*}

test netlist-no-logic {netlist without XL devices fails} -body {
    set cell [netlist::load [case study_buf_renamed.cdl] sbl_buf_x2]
    netlist::variant $cell v1 sky130_fd_pr__nfet_01v8 {}
} -returnCodes error -match glob -result {*no logic devices in sbl_buf_x2}

test netlist-open {subcircuit without .ends fails} -body {
    netlist::load [case study_buf_open.cdl] sbl_buf_x2
} -returnCodes error -match glob -result {*has no .ends}

test netlist-missing {missing netlist fails} -body {
    netlist::load [case study_absent.cdl] sbl_buf_x2
} -returnCodes error -match glob -result {*netlist not found}

test netlist-bad-type {unknown logic type fails} -body {
    set cell [netlist::load [case study_buf_cdl.cdl] sbl_buf_x2]
    netlist::variant $cell v1 nokit_nfet {}
} -returnCodes error -match glob -result {logic type nokit_nfet is not one of*}

# largest load holding the limit

proc swing_result {swing {wrong {}}} {
    return [dict create swing $swing worst 0 wrong $wrong deck synthetic]
}

proc set_loads {bench figures} {
    foreach load $study::loads figure $figures {
        dict set study::results cascade ss $bench $load $figure
    }
}

test largest-gap {a miss ends the run even when a larger load holds} -setup {
    set saved $study::loads
    set study::loads {0 5 10 15}
    set study::results [dict create]
} -body {
    set_loads b1 [list [swing_result 0.95] [swing_result 0.91] [swing_result 0.899] [swing_result 0.93]]
    study::largest_load ss b1
} -cleanup {
    set study::loads $saved
} -result {5}

test largest-wrong {a wrong value misses whatever the swing} -setup {
    set saved $study::loads
    set study::loads {0 5 10}
    set study::results [dict create]
} -body {
    set_loads b1 [list [swing_result 0.95] [swing_result 0.95 {3}] [swing_result 0.95]]
    study::largest_load ss b1
} -cleanup {
    set study::loads $saved
} -result {0}

test largest-all {every load holding is reported as at least the last} -setup {
    set saved $study::loads
    set study::loads {0 5 10}
    set study::results [dict create]
} -body {
    set_loads b1 [list [swing_result 0.95] [swing_result 0.93] [swing_result 0.901]]
    study::largest_load ss b1
} -cleanup {
    set study::loads $saved
} -result {>= 10}

test largest-none {a miss at the bench load is reported as none} -setup {
    set saved $study::loads
    set study::loads {0 5}
    set study::results [dict create]
} -body {
    set_loads b1 [list [swing_result 0.899] [swing_result 0.95]]
    study::largest_load ss b1
} -cleanup {
    set study::loads $saved
} -result {none}

# decision rule on made-up figures

proc fill_leakage {sleep_nfet sleep_lvt standby_nfet standby_lvt} {
    foreach gate {buf stack5} {
        foreach corner {tt ss} {
            foreach temp $study::leak_temps {
                foreach {case value} [list sleep_${gate}_nfet $sleep_nfet sleep_${gate}_lvt $sleep_lvt \
                        standby_${gate}_nfet $standby_nfet standby_${gate}_lvt $standby_lvt] {
                    dict set study::results leakage $corner $study::leak_gmin $temp $case \
                        [dict create total $value parts [dict create vpwr $value] deck synthetic]
                }
            }
        }
    }
}

proc fill_block_load {nfet lvt} {
    foreach gate {buf stack5} {
        dict set study::results cascade ss load_${gate}_nfet $study::block_load [swing_result $nfet]
        dict set study::results cascade ss load_${gate}_lvt $study::block_load [swing_result $lvt]
    }
}

test decision-standby {sleep within 10%, standby picks the lower type} -setup {
    set study::results [dict create]
    set study::failures [list]
} -body {
    fill_leakage 1.00e-11 1.09e-11 2e-11 9e-11
    fill_block_load 0.92 0.93
    lindex [study::decision] end
} -result {chosen: nfet}

test decision-sleep {sleep more than 10% apart decides} -setup {
    set study::results [dict create]
    set study::failures [list]
} -body {
    fill_leakage 1.00e-11 1.11e-11 9e-11 2e-11
    fill_block_load 0.92 0.93
    lindex [study::decision] end
} -result {chosen: nfet}

test decision-sleep-lvt {sleep more than 10% apart with lvt lower decides for lvt} -setup {
    set study::results [dict create]
    set study::failures [list]
} -body {
    fill_leakage 1.11e-11 1.00e-11 2e-11 9e-11
    fill_block_load 0.92 0.93
    lindex [study::decision] end
} -result {chosen: lvt}

test decision-swing {lower standby type misses the swing limit, the other holds} -setup {
    set study::results [dict create]
    set study::failures [list]
} -body {
    fill_leakage 1.00e-11 1.05e-11 2e-11 9e-11
    fill_block_load 0.899 0.91
    lindex [study::decision] end
} -result {nfet misses the swing limit and lvt holds it; chosen: lvt}

proc fill_select {nfet lvt} {
    dict set study::results cascade ss select_buf_nfet $study::block_load [swing_result $nfet]
    dict set study::results cascade ss select_buf_lvt $study::block_load [swing_result $lvt]
}

test decision-tie {a standby tie counts for neither type} -setup {
    set study::results [dict create]
    set study::failures [list]
} -body {
    fill_leakage 1.00e-11 1.05e-11 2e-11 9e-11
    dict set study::results leakage ss $study::leak_gmin -40 standby_buf_lvt total 2e-11
    fill_block_load 0.92 0.93
    lindex [study::decision] end
} -result {chosen: nfet}

test decision-split {standby lower for each type somewhere does not decide} -setup {
    set study::results [dict create]
    set study::failures [list]
} -body {
    fill_leakage 1.00e-11 1.05e-11 2e-11 9e-11
    dict set study::results leakage ss $study::leak_gmin -40 standby_buf_lvt total 1e-11
    fill_block_load 0.92 0.93
    list [lindex [study::decision] end] [llength $study::failures]
} -result {{standby does not decide either} 1}

test decision-select {both miss at the study sizes, the select buffer decides} -setup {
    set study::results [dict create]
    set study::failures [list]
} -body {
    fill_leakage 1.00e-11 1.05e-11 9e-11 2e-11
    fill_block_load 0.5 0.6
    fill_select 0.95 0.899
    lindex [study::decision] end
} -result {lvt misses in the select buffer and nfet holds it; chosen: nfet}

test decision-none {no type holds the limit anywhere} -setup {
    set study::results [dict create]
    set study::failures [list]
} -body {
    fill_leakage 1.00e-11 1.05e-11 9e-11 2e-11
    fill_block_load 0.5 0.6
    fill_select 0.899 0.5
    list [lindex [study::decision] end] [llength $study::failures]
} -result {{no type holds the swing limit at +35 fF} 1}

cleanupTests
