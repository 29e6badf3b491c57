package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench energy_post.tcl]
source [file join $root bench energy_deck.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

set work [file join $root build tests energy]
file delete -force $work
file mkdir $work

proc fj {values} {
    return [dict map {quantity value} $values {expr {$value * 1e15}}]
}

proc rounded {values} {
    return [dict map {quantity value} $values {format %.1f $value}]
}

# a post run on a folder of its own, returning the exit status and output
proc post_run {name log raw} {
    set folder [file join $::work $name]
    file mkdir $folder
    file copy -force [case $log] [file join $folder run.log]
    file copy -force [case $raw] [file join $folder energy.raw]
    set status [catch {
        exec env SIGNOFF_DIR=$folder tclsh [file join $::root bench energy_post.tcl] 2>@1
    } output]
    return [list $status $output]
}

# raw reader

test raw-read {vectors of a raw file by name} -body {
    set raw [energy::read_raw [case energy_inside.raw]]
    list [dict get $raw names] [energy::vector $raw i(vown_pc)]
} -result {{time v(own_pcs) i(vown_pc)} {0.0 -0.001 0.0 0.000999 0.0}}

test raw-missing-file {missing raw file fails} -body {
    energy::read_raw [case energy_absent.raw]
} -returnCodes error -match glob -result {*no raw file}

test raw-garbled {garbled value fails} -body {
    energy::read_raw [case energy_garbled.raw]
} -returnCodes error -match glob -result {*point 3, i(vown_pc): '9.99e-O4' is not a number}

test raw-cut {raw file cut short fails} -body {
    energy::read_raw [case energy_cut.raw]
} -returnCodes error -match glob -result {*12 words of values, expected 20 for 5 points}

test raw-no-vector {raw file without the source current fails} -body {
    set raw [energy::read_raw [case energy_no_current.raw]]
    energy::integrate $raw own_pcs vown_pc 0 4e-9 1 50
} -returnCodes error -result {raw file has no vector i(vown_pc)}

test raw-window-outside {window past the end of the run fails} -body {
    set raw [energy::read_raw [case energy_inside.raw]]
    energy::integrate $raw own_pcs vown_pc 0 5e-9 1 50
} -returnCodes error -match glob -result {window 0 to 5e-9 lies outside the run*}

# integration

test integrate-split {power split by sign over a window} -body {
    set raw [energy::read_raw [case energy_inside.raw]]
    rounded [fj [energy::integrate $raw own_pcs vown_pc 0 4e-9 1 50]]
} -result {supplied 1000.0 returned 999.0 resistor 99.9}

test integrate-crossing {zero crossing inside an interval and a cut window} -body {
    set raw [dict create names {time v(n) i(v)} columns {{0 1e-9 2e-9} {1 1 1} {-2e-3 2e-3 2e-3}}]
    rounded [fj [energy::integrate $raw n v 0.25e-9 2e-9 1 0]]
} -result {supplied 125.0 returned 2500.0 resistor 0.0}

test integrate-cycles {energy is per cycle} -body {
    set raw [energy::read_raw [case energy_inside.raw]]
    rounded [fj [energy::integrate $raw own_pcs vown_pc 0 4e-9 2 50]]
} -result {supplied 500.0 returned 499.5 resistor 50.0}

# printed figures

test log-read {window and figures of a group} -body {
    set group [lindex [energy::read_log [case energy_inside.log]] 0]
    list [dict get $group name] [dict get $group from] [dict get $group to] [dict get $group cycles] \
        [dict get $group printed returned_fj]
} -result {own_pc 0 4e-09 1 999.0}

test log-missing-file {missing simulator output fails} -body {
    energy::read_log [case energy_absent.log]
} -returnCodes error -match glob -result {*no simulator output}

test log-garbled {garbled figure fails} -body {
    energy::read_log [case energy_garbled.log]
} -returnCodes error -match glob -result {*returned_fj of own_pc is not a number (1.0O)}

test log-missing-figure {figure not printed fails} -body {
    energy::read_log [case energy_missing.log]
} -returnCodes error -match glob -result {*resistor_fj of own_pc was not printed}

test log-garbled-window {garbled window line fails} -body {
    energy::read_log [case energy_window_garbled.log]
} -returnCodes error -match glob -result {*cycles 'one' is not a positive count}

test log-no-window {output without a window fails} -body {
    energy::read_log [case measure_printed.txt]
} -returnCodes error -match glob -result {*no energy window was printed}

# limits of the comparison

test judge-inside {difference just inside 2%} -body {
    set verdict [energy::judge {supplied 1019.9 returned 999} {supplied 1000 returned 999} 2]
    list [format %.2f [dict get $verdict difference_pct]] [dict get $verdict failures]
} -result {1.99 {}}

test judge-over {difference just over 2%} -body {
    set verdict [energy::judge {supplied 1020.1 returned 999} {supplied 1000 returned 999} 2]
    dict get $verdict failures
} -result {{ngspice and Tcl differ by 2.010%, more than 2%}}

test judge-over-below {ngspice 2.01% below Tcl} -body {
    set verdict [energy::judge {supplied 979.9 returned 500} {supplied 1000 returned 500} 2]
    dict get $verdict failures
} -result {{ngspice and Tcl differ by 2.010%, more than 2%}}

test judge-larger-returned {the larger difference is taken, returned larger} -body {
    set verdict [energy::judge {supplied 1015 returned 489} {supplied 1000 returned 500} 2]
    format %.2f [dict get $verdict difference_pct]
} -result {2.20}

test judge-larger-supplied {the larger difference is taken, supplied larger} -body {
    set verdict [energy::judge {supplied 1022 returned 507.5} {supplied 1000 returned 500} 2]
    format %.2f [dict get $verdict difference_pct]
} -result {2.20}

test judge-returned-below {returned just below 0 fails} -body {
    set verdict [energy::judge {supplied 1000 returned -1e-9} {supplied 1000 returned -1e-9} 2]
    dict get $verdict failures
} -result {{ngspice returned energy -1e-09 fJ is below 0} {Tcl returned energy -1e-09 fJ is below 0}}

test judge-returned-small {returned just above 0 passes} -body {
    set verdict [energy::judge {supplied 1000 returned 1e-9} {supplied 1000 returned 1e-9} 2]
    dict get $verdict failures
} -result {}

test judge-returned-zero {returned of exactly 0 cannot be compared} -body {
    set verdict [energy::judge {supplied 1000 returned 0} {supplied 1000 returned 0} 2]
    dict get $verdict failures
} -result {{Tcl returned energy is 0, so no relative difference can be formed}}

test judge-returned-above {returned just above supplied fails} -body {
    set raw [energy::read_raw [case energy_returned_above.raw]]
    set tcl [fj [energy::integrate $raw own_pcs vown_pc 0 4e-9 1 50]]
    set verdict [energy::judge {supplied 1000 returned 1001} $tcl 2]
    dict get $verdict failures
} -result {{ngspice returned energy 1001 fJ is above the supplied 1000 fJ} {Tcl returned energy 1001 fJ is above the supplied 1000 fJ}}

test judge-returned-inside {returned just below supplied passes} -body {
    set raw [energy::read_raw [case energy_inside.raw]]
    set tcl [fj [energy::integrate $raw own_pcs vown_pc 0 4e-9 1 50]]
    dict get [energy::judge {supplied 1000 returned 999} $tcl 2] failures
} -result {}

# the post script as signoff runs it

test post-inside {post passes and prints its figures} -body {
    lassign [post_run inside energy_inside.log energy_inside.raw] status output
    regexp {difference_pct = (\S+)} $output -> difference
    list $status [regexp -all -inline {\w+_fj = \S+} $output] [expr {$difference < 1e-9}]
} -result {0 {{supplied_tcl_fj = 1000} {returned_tcl_fj = 999}} 1}

test post-over {post fails past 2%} -body {
    lassign [post_run over energy_over.log energy_inside.raw] status output
    list $status [regexp -inline -line {^energy post: .*$} $output]
} -result {1 {{energy post: own_pc: ngspice and Tcl differ by 2.010%, more than 2%}}}

test post-under {post passes just inside 2%} -body {
    lassign [post_run under energy_under.log energy_inside.raw] status output
    list $status [regexp -inline {difference_pct = \S+} $output]
} -result {0 {{difference_pct = 1.99}}}

test post-above {post fails when returned is above supplied} -body {
    lassign [post_run above energy_above.log energy_returned_above.raw] status output
    list $status [llength [regexp -all -inline {is above the supplied} $output]]
} -result {1 2}

test post-negative {post fails when the printed returned energy is below 0} -body {
    lassign [post_run negative energy_negative.log energy_inside.raw] status output
    list $status [regexp -inline -line {^energy post: .*below 0$} $output]
} -result {1 {{energy post: own_pc: ngspice returned energy -0.001 fJ is below 0}}}

test post-no-raw {post without a raw file fails} -body {
    set folder [file join $::work no_raw]
    file mkdir $folder
    file copy -force [case energy_inside.log] [file join $folder run.log]
    list [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::root bench energy_post.tcl] 2>@1} output] \
        [string match *no\ raw\ file* $output]
} -result {1 1}

test post-garbled-raw {post with a garbled raw file fails} -body {
    lassign [post_run garbled energy_inside.log energy_garbled.raw] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

# decks written by bench/energy_deck.tcl

test deck-committed {every committed energy deck is what bench/energy_deck.tcl writes now} -body {
    cascade_deck::stale [energy_deck::files]
} -result {}

test deck-written-by {each deck says in its first lines which script wrote it} -body {
    lmap path [dict keys [energy_deck::files]] {
        set channel [open [file join $root $path] r]
        set head [join [lrange [split [read $channel] \n] 0 1]]
        close $channel
        string match "*written by bench/energy_deck.tcl*" $head
    }
} -result {1 1 1}

test deck-windows {every cell has its own source, measured over the 16 cycles of its pattern} -body {
    set text [dict get [energy_deck::files] bench/energy.sp]
    lmap {- name from to cycles} [regexp -all -inline -line {^echo "energy window (\w+) .* from (\S+) to (\S+) cycles (\d+)"$} $text] {
        list $name $from $to $cycles
    }
} -result {{own_sbl_buf_x2 6e-09 3.8e-08 16} {own_sbl_buf_x2_pcb 7e-09 3.9e-08 16} {own_sbl_and2_x1 6e-09 3.8e-08 16} {own_sbl_and2_x1_pcb 7e-09 3.9e-08 16} {own_sbl_xor2_x1 6e-09 3.8e-08 16} {own_sbl_xor2_x1_pcb 7e-09 3.9e-08 16}}

test deck-own-pin {the cell under test taps its own source, and its twin's on PC_B} -body {
    set text [dict get [energy_deck::files] bench/energy_cascade.sp]
    list [regexp -line {^xcut d_a d_a_n d_b d_b_n y y_n own pcb_in cut_vcc 0 cut_vpwr sbl_and2_x1$} $text] \
        [regexp -line {^xcut d_a d_a_n y y_n pc_in own cut_vcc 0 cut_vpwr sbl_buf_x2_pcb$} $text]
} -result {1 1}

test deck-ports {the ports of each cell's energy cascade, which bench/compare.sp places too} -body {
    regexp -all -line -inline {^\.subckt energy_cascade_sbl_(?:buf|and2)_x\d .*$} [dict get [energy_deck::files] bench/energy_cascade.sp]
} -result {{.subckt energy_cascade_sbl_buf_x2 a a_n own pc pc_b vcc vpwr cut_vcc cut_vpwr} {.subckt energy_cascade_sbl_and2_x1 a a_n b b_n own pc pc_b vcc vpwr cut_vcc cut_vpwr}}

# closed form

# the closed form against a direct sum of the steady-state waveform
test closed-form-sum {closed form matches a sum over one cycle} -body {
    set offset 0.9
    set amplitude 0.9
    set frequency 5e8
    set resistance 50.0
    set capacitance 1e-12
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $frequency}]
    set wrc [expr {$omega * $resistance * $capacitance}]
    set gain [expr {1 / sqrt(1 + $wrc * $wrc)}]
    set theta [expr {atan($wrc)}]
    set steps 200000
    set dt [expr {1.0 / $frequency / $steps}]
    set supplied 0.0
    set returned 0.0
    set heat 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set x [expr {$omega * ($step + 0.5) * $dt}]
        set volts [expr {$offset - $amplitude * cos($x)}]
        set amps [expr {$capacitance * $amplitude * $gain * $omega * sin($x - $theta)}]
        set power [expr {$volts * $amps * $dt}]
        if {$power > 0} {
            set supplied [expr {$supplied + $power}]
        } else {
            set returned [expr {$returned - $power}]
        }
        set heat [expr {$heat + $amps * $amps * $resistance * $dt}]
    }
    set summed [dict create supplied $supplied returned $returned resistor $heat]
    energy::calibrate $summed [energy::closed_form $offset $amplitude $frequency $resistance $capacitance] 0.01
} -result {}

test closed-form-negative {closed form refuses a source that goes below 0 V} -body {
    energy::closed_form 0.5 0.9 5e8 50 1e-12
} -returnCodes error -result {the closed form needs the source to stay at or above 0 V}

# calibration: the energy bench with capacitors in place of the cells, run once

set capacitors {own_pc 1e-12 own_pcb 0.5e-12}

proc calibration_run {} {
    if {[info exists ::calibration]} {
        return $::calibration
    }
    set folder [file join $::work calibration]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file join $::root bench energy_cap.sp] > run.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on energy_cap.sp: $message"
    }
    set ::calibration [dict create groups [energy::read_log [file join $folder run.log]] \
                           raw [energy::read_raw [file join $folder energy.raw]]]
    return $::calibration
}

proc expected {name} {
    return [fj [energy::closed_form 0.9 0.9 5e8 50 [dict get $::capacitors $name]]]
}

proc printed {group} {
    set values [dict get $group printed]
    return [dict create supplied [dict get $values supplied_fj] returned [dict get $values returned_fj] \
                resistor [dict get $values resistor_fj]]
}

proc integrated {group {sign 1} {to ""} {cycles ""}} {
    set raw [dict get [calibration_run] raw]
    set source [dict get $group source]
    if {$sign < 0} {
        set index [lsearch -exact [dict get $raw names] i($source)]
        set columns [dict get $raw columns]
        lset columns $index [lmap value [lindex $columns $index] {expr {-$value}}]
        dict set raw columns $columns
    }
    if {$to eq ""} {
        set to [dict get $group to]
    }
    if {$cycles eq ""} {
        set cycles [dict get $group cycles]
    }
    return [fj [energy::integrate $raw [dict get $group node] $source [dict get $group from] $to \
                    $cycles [dict get $group resistor]]]
}

test cap-deck-values {the deck holds the capacitors of the closed form} -body {
    set channel [open [file join $root bench energy_cap.sp] r]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^cown_\w+ \w+ 0 \S+$} $text
} -result {{cown_pc own_pc 0 1p} {cown_pcb own_pcb 0 0.5p}}

test cap-closed-form {closed form of both capacitors} -body {
    list [rounded [expected own_pc]] [rounded [expected own_pcb]]
} -result {{supplied 1795.4 returned 1405.3 resistor 390.1} {supplied 857.2 returned 757.9 resistor 99.3}}

test cap-ngspice {ngspice's integration matches the closed form within 2%} -body {
    set failures [list]
    foreach group [dict get [calibration_run] groups] {
        lappend failures {*}[energy::calibrate [printed $group] [expected [dict get $group name]] 2]
    }
    list [llength [dict get [calibration_run] groups]] $failures
} -result {2 {}}

test cap-tcl {the Tcl integration matches the closed form within 2%} -body {
    set failures [list]
    foreach group [dict get [calibration_run] groups] {
        lappend failures {*}[energy::calibrate [integrated $group] [expected [dict get $group name]] 2]
    }
    set failures
} -result {}

test cap-post {the post passes on the calibration run} -body {
    set failures [energy::post [file join $work calibration]]
} -output {*difference_pct = *difference_pct = *} -match glob -result {}

test cap-swapped-sign {the current negated fails} -body {
    set group [lindex [dict get [calibration_run] groups] 0]
    set failures [energy::calibrate [integrated $group -1] [expected own_pc] 2]
    regexp -all -inline {(?:supplied|returned|resistor) \S+ against} $failures
} -result {{supplied 1405.3 against} {returned 1795.45 against}}

test cap-swapped-sign-pcb {the current negated fails on own_pcb too} -body {
    set group [lindex [dict get [calibration_run] groups] 1]
    llength [energy::calibrate [integrated $group -1] [expected own_pcb] 2]
} -result {2}

test cap-doubled-window {two cycles counted as one fail} -body {
    set group [lindex [dict get [calibration_run] groups] 0]
    set to [expr {[dict get $group from] + 4e-9}]
    llength [energy::calibrate [integrated $group 1 $to 1] [expected own_pc] 2]
} -result {3}

test cap-factor-two {printed figures off by a factor of 2 fail} -body {
    set group [lindex [dict get [calibration_run] groups] 0]
    set doubled [dict map {quantity value} [printed $group] {expr {2 * $value}}]
    set halved [dict map {quantity value} [printed $group] {expr {$value / 2}}]
    list [llength [energy::calibrate $doubled [expected own_pc] 2]] \
        [llength [energy::calibrate $halved [expected own_pc] 2]]
} -result {3 3}

test cap-swapped-cells {the two windows exchanged fail} -body {
    set groups [dict get [calibration_run] groups]
    llength [energy::calibrate [printed [lindex $groups 1]] [expected own_pc] 2]
} -result {3}

cleanupTests
