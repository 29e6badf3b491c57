#!/usr/bin/env tclsh
# tclsh bench/energy_deck.tcl ?-check?

namespace eval energy_deck [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $energy_deck::root bench cascade_deck.tcl]

namespace eval energy_deck {
    # capacitors of the calibration (F) on sources in phase with PC and PC_B,
    # large enough that supplied and returned energy differ by 28% and 13%,
    # so a swapped sense cannot pass for the right one
    variable calibration {own_pc {phase pc capacitance 1p} own_pcb {phase pc_b capacitance 0.5p}}
}

proc energy_deck::script {} {
    return bench/energy_deck.tcl
}

proc energy_deck::sine {phase} {
    set shift [expr {$phase eq "pc" ? -90 : 90}]
    return "sin({vdd/2} {vdd/2} 500meg 0 0 $shift)"
}

# an ideal source in phase with PC or PC_B behind its own resistor; its
# measured node is NAMEs and the load goes on NAME
proc energy_deck::own_source {name phase} {
    return [list "v$name ${name}s 0 [sine $phase]" "r$name ${name}s $name $cascade_cells::resistance"]
}

# the window of a source whose load shows the pattern of a cell on phase:
# whole cycles from the end of the start-up, one cycle after the driver
# takes each bit
proc energy_deck::window {phase count} {
    set period $cascade_cells::period
    set lag [expr {$phase eq "pc" ? 0.0 : 0.5}]
    set from [expr {($cascade_cells::startup_cycles + 1 + $lag) * $period}]
    return [list $from [expr {$from + $count * $period}]]
}

proc energy_deck::seconds {value} {
    return [format %g $value]
}

# ngspice's integration of each source, its raw file and the printed figures;
# sources is a list of {name phase cycles}
proc energy_deck::measure {sources} {
    set resistance $cascade_cells::resistance
    set lines [list ".control" "set num_threads=1" "set filetype=ascii" \
        "tran 10p [cascade_deck::ns [cascade_cells::stop]] 0 10p" "" \
        "* power delivered by an ideal source is -v * i, split by sign, over the cycles" \
        "* in which its load shows the pattern"]
    set probes [list]
    foreach source $sources {
        lassign $source name phase cycles
        lassign [window $phase $cycles] from to
        set from [seconds $from]
        set to [seconds $to]
        lappend lines "let ${name}_power = -v(${name}s) * i(v$name)" \
            "let ${name}_outward = ${name}_power * (${name}_power gt 0)" \
            "let ${name}_inward = -${name}_power * (${name}_power lt 0)" \
            "let ${name}_heat = i(v$name) * i(v$name) * $resistance" \
            "meas tran ${name}_supplied integ ${name}_outward from=$from to=$to" \
            "meas tran ${name}_returned integ ${name}_inward from=$from to=$to" \
            "meas tran ${name}_resistor integ ${name}_heat from=$from to=$to"
        lappend probes v(${name}s) i(v$name)
    }
    lappend lines "" [cascade_deck::wrap "write energy.raw [join $probes]"]
    foreach source $sources {
        lassign $source name phase cycles
        lassign [window $phase $cycles] from to
        lappend lines "" \
            "echo \"energy window $name source v$name node ${name}s resistor $resistance from [seconds $from] to [seconds $to] cycles $cycles\"" \
            "let supplied_fj = ${name}_supplied / $cycles * 1e15" \
            "let returned_fj = ${name}_returned / $cycles * 1e15" \
            "let returned_share = ${name}_returned / ${name}_supplied" \
            "let resistor_fj = ${name}_resistor / $cycles * 1e15" \
            {echo "supplied_fj = $&supplied_fj"} \
            {echo "returned_fj = $&returned_fj"} \
            {echo "returned_share = $&returned_share"} \
            {echo "resistor_fj = $&resistor_fj"}
    }
    lappend lines ".endc"
    return $lines
}

# ports of a cell's energy cascade: the driver inputs of every pair, the
# cell's own tapped phase, the shared phases, the cascade's supplies and
# the cell's own
proc energy_deck::ports {cell} {
    set ports [list]
    foreach pair [cascade_cells::pairs $cell] {
        lappend ports [cascade_deck::lower $pair] [cascade_deck::lower $pair]_n
    }
    return [concat $ports {own pc pc_b vcc vpwr cut_vcc cut_vpwr}]
}

proc energy_deck::cascades {} {
    set script [script]
    set resistance $cascade_cells::resistance
    set lines [list \
        "* power-clock cascades around every SBL cell on a source of its own, written by $script" \
        "* from bench/cascade_cells.tcl; each is the cascade of the cascade bench with the cell's" \
        "* tapped pin on own, 50 ohm in each shared phase, and VCC and VPWR of the cell on ports of their own"]
    foreach cell [cascade_cells::cells] {
        set inputs [lrange [ports $cell] 0 end-7]
        lappend lines "" [cascade_deck::subckt $cell] "" \
            ".subckt energy_cascade_$cell [join [ports $cell]]" \
            "rpc pc pc_in $resistance" \
            "rpcb pc_b pcb_in $resistance" \
            [cascade_deck::wrap "xcascade [join $inputs] pc_in pcb_in own [cascade_cells::phase $cell] vcc vpwr\
                cut_vcc cut_vpwr y y_n cascade_$cell"] \
            ".ends"
    }
    return "[join $lines \n]\n"
}

proc energy_deck::bench {} {
    set period $cascade_cells::period
    set lines [list "* energy supplied and returned by the own power-clock source of every SBL cell" \
        "* written by [script] from bench/cascade_cells.tcl" \
        ".param vdd=1.8 vcc=0.5" \
        ".include energy_cascade.sp" \
        "" \
        "* PC rises from 0 V at t = 0, and PC_B is half a cycle behind" \
        "vpc pcs 0 [sine pc]" \
        "vpcb pcbs 0 [sine pc_b]" \
        "vvpwr vpwr 0 {vdd}" \
        "vvcc vcc 0 {vcc}"]
    set sources [list]
    foreach cell [cascade_cells::cells] {
        set phase [cascade_cells::phase $cell]
        set shared [expr {$phase eq "pc" ? "pcs" : "pcbs"}]
        set delay [expr {[cascade_cells::lag $cell] * $period}]
        lappend lines "" "* $cell: its own source, in phase with [string toupper $phase], and its data, valid while\
            the driver's phase is low" {*}[own_source own_$cell $phase]
        set nodes [list]
        foreach pair [cascade_cells::pairs $cell] {
            set data ${cell}_data_[cascade_deck::lower $pair]
            set rail ${cell}_[cascade_deck::lower $pair]
            lappend lines "v$data $data 0 [cascade_deck::pwl [cascade_cells::pair_bits $cell $pair] $delay]" \
                "b$rail $rail 0 v = v($shared) * v($data)" \
                "b${rail}_n ${rail}_n 0 v = v($shared) * (1 - v($data))"
            lappend nodes $rail ${rail}_n
        }
        lappend lines [cascade_deck::wrap "x$cell [join $nodes] own_$cell pcs pcbs vcc vpwr vcc vpwr energy_cascade_$cell"]
        lappend sources [list own_$cell $phase [llength [cascade_cells::pattern [llength [cascade_cells::pairs $cell]]]]]
    }
    lappend lines "" {*}[measure $sources] ".end"
    return "[join $lines \n]\n"
}

proc energy_deck::calibration {} {
    variable calibration
    set lines [list "* energy bench calibration: linear capacitors in place of the cells" \
        "* written by [script]; the sources and measurements are those of bench/energy.sp" \
        ".param vdd=1.8 vcc=0.5" ""]
    set sources [list]
    dict for {name setup} $calibration {
        lappend lines {*}[own_source $name [dict get $setup phase]] \
            "c$name $name 0 [dict get $setup capacitance]"
        lappend sources [list $name [dict get $setup phase] [llength $cascade_cells::single]]
    }
    lappend lines "" {*}[measure $sources] ".end"
    return "[join $lines \n]\n"
}

proc energy_deck::files {} {
    return [dict create bench/energy_cascade.sp [cascades] bench/energy.sp [bench] \
        bench/energy_cap.sp [calibration]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cascade_deck::main [energy_deck::script] $argv [energy_deck::files]} message]} {
        puts stderr "energy_deck.tcl: $message"
        exit 1
    }
}
