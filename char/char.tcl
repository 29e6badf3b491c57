#!/usr/bin/env tclsh
# tclsh char/char.tcl ?-corners LIST? ?-cells LIST? ?-jobs N? ?-work DIR? ?-lib DIR?

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $char::root bench measure.tcl]
foreach part {cells decks figures reduce run model liberty} {
    source [file join $char::root char $part.tcl]
}

namespace eval char {
    variable options [dict create \
        corners {tt ss} \
        cells {sbl_buf_x2 sbl_buf_x2_pcb} \
        jobs {} \
        work build/char \
        lib build/lib \
        extracted build/extracted \
        lef lef \
        limits signoff/sbl.limits.toml]
}

proc char::usage {} {
    puts stderr "usage: tclsh char/char.tcl ?-corners LIST? ?-cells LIST? ?-jobs N? ?-work DIR? ?-lib DIR? ?-extracted DIR? ?-lef DIR? ?-limits FILE?"
    exit 2
}

proc char::path {relative} {
    variable root
    return [file normalize [file join $root $relative]]
}

# [[corner]] tables of the specification: name, process, vdd, temp, vcc
proc char::corners {path} {
    set text [cells::read_text $path]
    set entries [list]
    set current -1
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            if {$line eq {[[corner]]}} {
                lappend entries [dict create]
                set current [expr {[llength $entries] - 1}]
            } else {
                set current -1
            }
            continue
        }
        if {$current < 0 || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set entry [lindex $entries $current]
        if {$key eq "params"} {
            if {![regexp {vcc\s*=\s*([-0-9.eE+]+)} $value -> vcc]} {
                error "$path: corner params without vcc"
            }
            dict set entry vcc $vcc
        } elseif {$key in {name process vdd temp}} {
            dict set entry $key [string trim $value "\" "]
        }
        lset entries $current $entry
    }
    set corners [dict create]
    foreach entry $entries {
        foreach key {name process vdd temp vcc} {
            if {![dict exists $entry $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp vcc} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "$path: corner [dict get $entry name] $key is not a number"
            }
        }
        dict set corners [dict get $entry name] $entry
    }
    return $corners
}

proc char::options {argv} {
    variable options
    if {[llength $argv] % 2} {
        usage
    }
    foreach {option value} $argv {
        set key [string range $option 1 end]
        if {![string match -* $option] || ![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }
    if {[dict get $options jobs] eq ""} {
        dict set options jobs [runner::cores]
    }
}

proc char::write_deck {folder text} {
    global env
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.cir] w]
    puts $channel $text
    close $channel
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech combined spinit] \
        [file join $folder .spiceinit]
}

# every deck of every corner and cell, written to its folder
proc char::plan {} {
    variable options
    set corners [corners [path [dict get $options limits]]]
    set decks [list]
    foreach corner_name [dict get $options corners] {
        if {![dict exists $corners $corner_name]} {
            error "no corner $corner_name in [dict get $options limits]"
        }
        set corner [dict get $corners $corner_name]
        foreach name [dict get $options cells] {
            set cell [cells::describe $name]
            set netlist [path [file join [dict get $options extracted] $name.spice]]
            set ports [cells::ports $netlist $name]
            set setup [decks::setup $corner $name $cell $netlist $ports]
            foreach group {pins clock} {
                set deck [decks::${group}_deck $setup]
                set folder [path [file join [dict get $options work] $corner_name $name $group]]
                write_deck $folder [dict get $deck text]
                lappend decks [dict create name $corner_name/$name/$group folder $folder \
                    cost [dict get $deck cost] figures [dict get $deck figures] \
                    corner $corner_name cell $name group $group]
            }
        }
    }
    return $decks
}

proc char::record {decks result} {
    variable options
    set lines [list "# deck, cost (ns simulated), wall time (s); [dict get $options jobs] at once"]
    foreach name [dict get $result started] {
        foreach deck $decks {
            if {[dict get $deck name] eq $name} {
                set cost [dict get $deck cost]
            }
        }
        set seconds [expr {[dict exists $result times $name] ? [dict get $result times $name] : "none"}]
        lappend lines [format "%-36s %10.1f %8s" $name $cost $seconds]
    }
    lappend lines [format "%-36s %10s %8.1f" total "" [dict get $result total]]
    set path [path [file join [dict get $options work] times.txt]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

proc char::library {corner_name cells} {
    variable options
    set corners [corners [path [dict get $options limits]]]
    set corner [dict get $corners $corner_name]
    set voltages [dict create]
    dict for {supply level} $decks::supplies {
        dict set voltages $supply [dict get [dict create vdd [dict get $corner vdd] \
            vcc [dict get $corner vcc] 0 0] $level]
    }
    return [dict create name sbl_$corner_name by char/char.tcl \
        source "the decks in [file join [dict get $options work] $corner_name]" \
        corner $corner thresholds $decks::thresholds slews $decks::slews loads $decks::loads \
        voltages $voltages cells $cells]
}

proc char::main {argv} {
    variable options
    options $argv
    set decks [plan]
    set result [runner::run $decks [dict get $options jobs]]
    record $decks $result
    if {[llength [dict get $result failures]] > 0} {
        error "[join [dict get $result failures] \n]\nnot started: [join [dict get $result skipped]]"
    }

    set figures [dict create]
    set errors [list]
    foreach deck $decks {
        set out [file join [dict get $deck folder] out.txt]
        if {[catch {figures::parse [dict get $deck name] $out [dict get $deck figures]} found]} {
            lappend errors $found
            continue
        }
        dict set figures [dict get $deck corner] [dict get $deck cell] [dict get $deck group] $found
    }
    if {[llength $errors] > 0} {
        error [join $errors \n]
    }

    foreach corner_name [dict get $options corners] {
        set cells [list]
        foreach name [dict get $options cells] {
            set cell [cells::describe $name]
            set found [dict get $figures $corner_name $name]
            set area [cells::area [path [file join [dict get $options lef] $name.lef]] $name]
            lappend cells [model::cell $name $cell $area \
                [reduce::capacitance $cell [dict get $found pins]] \
                [reduce::leakage $cell [dict get $found pins]] \
                [reduce::tables $cell $decks::slews $decks::loads [dict get $found clock]]]
        }
        set path [path [file join [dict get $options lib] sbl_$corner_name.lib]]
        liberty::write [library $corner_name $cells] $path
        puts "wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
