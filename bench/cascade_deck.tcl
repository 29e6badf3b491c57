#!/usr/bin/env tclsh
# tclsh bench/cascade_deck.tcl ?-check?

namespace eval cascade_deck [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $cascade_deck::root bench cascade_cells.tcl]

namespace eval cascade_deck {
    variable decks {cascade cascade_header cascade_load cascade_source_only}
    variable header_fet "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

    # each bit changes within this time (s) around the instant at which the
    # phase that multiplies it is at 0 V
    variable edge 20e-12

    variable step 10p
}

proc cascade_deck::script {} {
    return bench/cascade_deck.tcl
}

proc cascade_deck::lower {name} {
    return [string tolower $name]
}

proc cascade_deck::ns {seconds} {
    return [format %gn [expr {$seconds * 1e9}]]
}

proc cascade_deck::femtofarads {farads} {
    return [format %gf [expr {$farads * 1e15}]]
}

# bits held one period each from time 0 as a pwl source, delayed by delay
proc cascade_deck::pwl {bits {delay 0}} {
    variable edge
    set period $cascade_cells::period
    set points [list 0 [lindex $bits 0]]
    set previous [lindex $bits 0]
    set cycle 0
    foreach bit [lrange $bits 1 end] {
        incr cycle
        if {$bit != $previous} {
            lappend points [ns [expr {$cycle * $period - $edge / 2}]] $previous \
                [ns [expr {$cycle * $period + $edge / 2}]] $bit
        }
        set previous $bit
    }
    set text "pwl([join $points])"
    if {$delay > 0} {
        append text " td=[ns $delay]"
    }
    return [wrap $text]
}

# long lines as continuations of about 100 characters
proc cascade_deck::wrap {text} {
    set lines [list]
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length $line] + [string length $word] > 100} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# ports of the cascade around a cell: the driver inputs of every pair, the
# phases behind their resistors, the cell's own tapped phase, the ideal phase
# that makes the fanouts' other pairs valid, the supplies of the cascade and
# of the cell, and the cell's rails
proc cascade_deck::ports {cell} {
    set ports [list]
    foreach pair [cascade_cells::pairs $cell] {
        lappend ports [lower $pair] [lower $pair]_n
    }
    return [concat $ports {pc_in pcb_in own ideal vcc vpwr cut_vcc cut_vpwr y y_n}]
}

proc cascade_deck::subckt {cell} {
    set wire [femtofarads $cascade_cells::wire]
    set driver [cascade_cells::driver $cell]
    set twin [cascade_cells::twin $cell]
    set lines [list ".subckt cascade_$cell [join [ports $cell]] load=0"]

    set inputs [list]
    foreach pair [lmap name [cascade_cells::pairs $cell] {lower $name}] {
        lappend lines "xdriver_$pair $pair ${pair}_n d_$pair d_${pair}_n pc_in pcb_in vcc 0 vpwr $driver" \
            "cd_$pair d_$pair 0 $wire" "cd_${pair}_n d_${pair}_n 0 $wire"
        lappend inputs d_$pair d_${pair}_n
    }

    set phases [expr {[cascade_cells::is_twin $cell] ? "pc_in own" : "own pcb_in"}]
    lappend lines "xcut [join $inputs] y y_n $phases cut_vcc 0 cut_vpwr $cell" \
        "cy y 0 $wire" "cy_n y_n 0 $wire" "cload_y y 0 {load}" "cload_y_n y_n 0 {load}"

    set number 0
    foreach pair [cascade_cells::fanout_pairs $cell] {
        incr number
        set nodes [list]
        foreach name [cascade_cells::pairs $cell] {
            if {$name eq $pair} {
                lappend nodes y y_n
            } else {
                lappend nodes ideal 0
            }
        }
        lappend lines "xfanout$number [join $nodes] f$number f${number}_n pc_in pcb_in vcc 0 vpwr $twin" \
            "cf$number f$number 0 $wire" "cf${number}_n f${number}_n 0 $wire"
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# the probes of a cell's cascade, as wrdata writes them: the ideal phases,
# the driver data, then the rails of the drivers, the cell and its fanouts,
# and the cell's VCC pin
proc cascade_deck::probes {cell} {
    set probes {v(pc) v(pc_b)}
    foreach pair [cascade_cells::pairs $cell] {
        lappend probes "v(${cell}_data_[lower $pair])"
    }
    foreach pair [cascade_cells::pairs $cell] {
        set name [lower $pair]
        lappend probes "v(x$cell.d_$name)" "v(x$cell.d_${name}_n)"
    }
    lappend probes "v(${cell}_y)" "v(${cell}_y_n)"
    foreach number {1 2} {
        lappend probes "v(x$cell.f$number)" "v(x$cell.f${number}_n)"
    }
    lappend probes "v(${cell}_vcc)"
    return $probes
}

proc cascade_deck::waveform {cell} {
    return cascade_$cell.dat
}

proc cascade_deck::body {} {
    set period $cascade_cells::period
    set lines [list \
        "* cascades of every SBL cell around their own ideal data, written by [script] from" \
        "* bench/cascade_cells.tcl; the deck that includes this sets extra and places each cascade" \
        "" \
        "* power-clock, 500 MHz from 0 to vdd, PC_B 180 degrees behind PC" \
        "vpc pc 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 -90)" \
        "vpcb pc_b 0 sin({vdd / 2} {vdd / 2} 500meg 0 0 90)" \
        "vvpwr vpwr 0 {vdd}" \
        "vvcc vcc 0 {vcc}"]

    foreach cell [cascade_cells::cells] {
        set phase [cascade_cells::phase $cell]
        set delay [expr {[cascade_cells::lag $cell] * $period}]
        lappend lines "" "* $cell on [string toupper $phase]: its data, valid while the driver's phase is low,\
            and 50 ohm in each phase"
        foreach pair [cascade_cells::pairs $cell] {
            set data ${cell}_data_[lower $pair]
            set rail ${cell}_[lower $pair]
            lappend lines "v$data $data 0 [pwl [cascade_cells::pair_bits $cell $pair] $delay]" \
                "b$rail $rail 0 v = v($phase) * v($data)" \
                "b${rail}_n ${rail}_n 0 v = v($phase) * (1 - v($data))"
        }
        lappend lines "r${cell}_pc pc ${cell}_pc $cascade_cells::resistance" \
            "r${cell}_pcb pc_b ${cell}_pcb $cascade_cells::resistance"
    }

    foreach cell [cascade_cells::cells] {
        lappend lines "" [subckt $cell]
    }
    return "[join $lines \n]\n"
}

# the instance of a cell's cascade, with its VCC pin on node vcc and its
# extra load on each rail
proc cascade_deck::instance {cell load} {
    set nodes [list]
    foreach pair [cascade_cells::pairs $cell] {
        set rail ${cell}_[lower $pair]
        lappend nodes $rail ${rail}_n
    }
    set own [expr {[cascade_cells::is_twin $cell] ? "${cell}_pcb" : "${cell}_pc"}]
    lappend nodes ${cell}_pc ${cell}_pcb $own [cascade_cells::phase $cell] vcc vpwr ${cell}_vcc vpwr \
        ${cell}_y ${cell}_y_n
    return [wrap "x$cell [join $nodes] cascade_$cell load=$load"]
}

proc cascade_deck::deck {name} {
    variable header_fet
    variable step
    set script [script]
    switch -- $name {
        cascade {
            set title "power-clock cascade of every SBL cell at the bench load"
            set top {{.param extra = 0}}
        }
        cascade_header {
            set title "power-clock cascade with the VCC pin of each cell under test fed through the sleep header"
            set top {{.param extra = 0}}
        }
        cascade_load {
            set title "power-clock cascade with the block's largest rail load of each cell added to each of its rails"
            set top {{.include $ROOT/build/block/cap/cascade_load.param}}
        }
        cascade_source_only {
            set title "power-clock cascade with the sleep headers of every cell under test fed from a 0.5 V supply that can only source"
            set top {
                {.param extra = 0}
                {* the supply is a regulator of 1 S that sources current while its output is}
                {* below vcc and never sinks, so charge that the cells return to VCC stays there}
                {bsupply 0 vcc_supply i = {max(vcc - v(vcc_supply), 0)}}
                {rsupply_leak vcc_supply 0 1g}
            }
        }
        default {
            error "no cascade deck $name"
        }
    }
    set lines [list "* $title" "* written by $script from bench/cascade_cells.tcl" {*}$top \
        {.include $ROOT/bench/cascade_body.sp}]

    foreach cell [cascade_cells::cells] {
        lappend lines "" "* $cell"
        switch -- $name {
            cascade_header {
                lappend lines "x${cell}_header vcc vpwr ${cell}_vcc 0 $header_fet"
            }
            cascade_source_only {
                lappend lines "x${cell}_header vcc_supply vpwr ${cell}_vcc 0 $header_fet"
            }
            default {
                lappend lines "v${cell}_vcc vcc ${cell}_vcc 0"
            }
        }
        if {$name eq "cascade_load"} {
            lappend lines [instance $cell "{extra_$cell}"] ".csparam extra_${cell}_ff = {extra_$cell * 1e15}"
        } else {
            lappend lines [instance $cell "{extra}"]
        }
    }

    lappend lines ""
    if {$name ne "cascade_load"} {
        lappend lines ".csparam extra_ff = {extra * 1e15}"
    }
    if {$name eq "cascade_source_only"} {
        set from [ns [expr {3 * $cascade_cells::period}]]
        set to [ns [expr {19 * $cascade_cells::period}]]
        lappend lines ".meas tran vcc_mean_v avg v(vcc_supply) from=$from to=$to" \
            ".meas tran vcc_peak_v max v(vcc_supply) from=$from to=$to" \
            ".meas tran vcc_least_v min v(vcc_supply) from=$from to=$to"
    }

    lappend lines "" \
        "* the step is capped at $step; at half and twice the cap no swing of the buffer" \
        "* pair moved by more than 0.0002 (doc/benches.rst)" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "tran $step [ns [cascade_cells::stop]] 0 $step"
    foreach cell [cascade_cells::cells] {
        lappend lines "" "* $cell" [wrap "wrdata [waveform $cell] [join [probes $cell]]"]
        if {$name eq "cascade_load"} {
            lappend lines "echo \"extra_load_${cell}_ff = \$&extra_${cell}_ff\""
        }
    }
    lappend lines ""
    if {$name ne "cascade_load"} {
        lappend lines "echo \"extra_load_ff = \$&extra_ff\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# file (relative to the root) to text
proc cascade_deck::files {} {
    variable decks
    set files [dict create bench/cascade_body.sp [body]]
    foreach name $decks {
        dict set files bench/$name.sp [deck $name]
    }
    return $files
}

proc cascade_deck::read_text {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# committed files that differ from what the generator writes now
proc cascade_deck::stale {files} {
    variable root
    set found [list]
    dict for {relative text} $files {
        if {[read_text [file join $root $relative]] ne $text} {
            lappend found $relative
        }
    }
    return $found
}

proc cascade_deck::write {files} {
    variable root
    dict for {relative text} $files {
        set channel [open [file join $root $relative] w]
        puts -nonewline $channel $text
        close $channel
        puts "wrote $relative"
    }
}

proc cascade_deck::main {script argv files} {
    if {$argv eq "-check"} {
        set stale [stale $files]
        if {[llength $stale] > 0} {
            error "differ from what $script writes: [join $stale {, }]"
        }
        puts "every deck is as written"
    } elseif {[llength $argv] == 0} {
        write $files
    } else {
        error "usage: tclsh $script ?-check?"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cascade_deck::main [cascade_deck::script] $argv [cascade_deck::files]} message]} {
        puts stderr "cascade_deck.tcl: $message"
        exit 1
    }
}
