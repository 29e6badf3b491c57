#!/usr/bin/env tclsh
# tclsh bench/cascade_block_load.tcl ?-lib PATTERN? ?-limits FILE? NETLIST PARAMS

namespace eval block_load [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $block_load::root char char.tcl]
source [file join $block_load::root bench netlist.tcl]
source [file join $block_load::root bench cascade_cells.tcl]

namespace eval block_load {
    variable options [dict create lib lib/sbl_{corner}.lib limits signoff/sbl.limits.toml]

    # load the bench gives every rail of a cell under test besides the
    # fanout pins of bench/cascade_cells.tcl: its wire (fF)
    variable bench_wire 2.0

    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
}

proc block_load::farads {text} {
    variable suffixes
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]
            || ![string is double -strict $number]
            || ![dict exists $suffixes [string tolower $suffix]]} {
        error "'$text' is not a capacitance"
    }
    return [expr {$number * [dict get $suffixes [string tolower $suffix]]}]
}

# capacitors of the top subcircuit as {node node farads}
proc block_load::capacitors {text top} {
    set found [list]
    set inside 0
    foreach statement [netlist::statements $text] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $top}]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $keyword]} {
            continue
        }
        if {[llength $words] < 4} {
            error "line $number: capacitor [lindex $words 0] has no value"
        }
        if {[catch {farads [lindex $words 3]} value]} {
            error "line $number: $value"
        }
        lappend found [list [lindex $words 1] [lindex $words 2] $value]
    }
    return $found
}

# fF on each node from the capacitors that touch it, coupling taken as if
# to ground
proc block_load::wire {capacitors} {
    set sums [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        foreach node [lsort -unique [list $first $second]] {
            set sum [expr {[dict exists $sums $node] ? [dict get $sums $node] : 0.0}]
            dict set sums $node [expr {$sum + $value * 1e15}]
        }
    }
    return $sums
}

# capacitance (fF) and direction of every pin of every cell in a Liberty file
proc block_load::pins {path} {
    set library [char::liberty::read_file $path]
    set found [dict create]
    foreach cell [char::liberty::children $library cell] {
        foreach pin [char::liberty::children $cell pin] {
            set capacitance [char::liberty::attribute $pin capacitance]
            set direction [char::liberty::attribute $pin direction]
            if {$direction eq "input" && ![measure::is_number $capacitance]} {
                error "$path: input [lindex [dict get $pin names] 0] of [lindex [dict get $cell names] 0] has no capacitance"
            }
            dict set found [lindex [dict get $cell names] 0] [lindex [dict get $pin names] 0] \
                [dict create direction $direction capacitance [expr {$direction eq "input" ? $capacitance * 1e3 : 0.0}]]
        }
    }
    return $found
}

# every rail of an SBL cell with its wire, its pins and the extra load
# beyond the bench's own, largest first
proc block_load::rails {instances wires pins} {
    variable bench_wire
    set rows [list]
    dict for {name instance} $instances {
        set cell [dict get $instance cell]
        if {$cell ni [cascade_cells::cells]} {
            continue
        }
        set twin [cascade_cells::twin $cell]
        dict for {output inputs} [cascade_cells::fanout_pins $cell] {
            set net [dict get $instance pins $output]
            if {![dict exists $wires $net]} {
                error "$name $output: net $net has no capacitance"
            }
            set on_net 0.0
            set names [list]
            dict for {other entry} $instances {
                dict for {port node} [dict get $entry pins] {
                    if {$node ne $net || ($other eq $name && $port eq $output)} {
                        continue
                    }
                    set other_cell [dict get $entry cell]
                    if {![dict exists $pins $other_cell $port]} {
                        error "$other $port on net $net: no pin $port of $other_cell in the Liberty"
                    }
                    if {[dict get $pins $other_cell $port direction] eq "input"} {
                        set on_net [expr {$on_net + [dict get $pins $other_cell $port capacitance]}]
                        lappend names $other/$port
                    }
                }
            }
            set bench $bench_wire
            foreach input $inputs {
                if {![dict exists $pins $twin $input capacitance]} {
                    error "no pin $input of $twin in the Liberty"
                }
                set bench [expr {$bench + [dict get $pins $twin $input capacitance]}]
            }
            set wire [dict get $wires $net]
            set total [expr {$wire + $on_net}]
            lappend rows [dict create instance $name cell $cell output $output net $net wire $wire \
                pins $on_net pin_names $names total $total bench $bench extra [expr {max(0.0, $total - $bench)}]]
        }
    }
    if {[llength $rows] == 0} {
        error "no instance of any SBL cell of bench/cascade_cells.tcl"
    }
    return [lsort -decreasing -command block_load::compare $rows]
}

# the largest row of each SBL cell, or none for a cell that the block lacks
proc block_load::largest {rows} {
    set found [dict create]
    foreach cell [cascade_cells::cells] {
        dict set found $cell ""
    }
    foreach row $rows {
        set cell [dict get $row cell]
        if {[dict get $found $cell] eq ""} {
            dict set found $cell $row
        }
    }
    return $found
}

# by extra load, then by total where both are floored at 0
proc block_load::compare {first second} {
    foreach key {extra total} {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

proc block_load::describe {row} {
    return [format "%s %s (%s) on %s: %.3f fF of wire and %.3f fF of pins, %.3f fF in all, %.3f fF in the bench, %.3f fF extra" \
        [dict get $row instance] [dict get $row output] [dict get $row cell] [dict get $row net] \
        [dict get $row wire] [dict get $row pins] [dict get $row total] [dict get $row bench] [dict get $row extra]]
}

proc block_load::read_netlist {path} {
    set text [char::cells::read_text $path]
    set subckts [netlist::parse_netlist $text]
    set top [netlist::top $subckts]
    set capacitors [capacitors $text $top]
    if {[llength $capacitors] == 0} {
        error "$path: $top holds no capacitor, so it was extracted without capacitance"
    }
    return [dict create top $top instances [netlist::instances $subckts $top] wires [wire $capacitors]]
}

proc block_load::main {argv} {
    variable options
    variable root
    set files [list]
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {$word in {-lib -limits}} {
            if {[llength $argv] == 0} {
                error "$word needs a value"
            }
            set argv [lassign $argv value]
            dict set options [string range $word 1 end] $value
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 2} {
        error "usage: tclsh bench/cascade_block_load.tcl ?-lib PATTERN? ?-limits FILE? NETLIST PARAMS"
    }
    lassign $files netlist output

    set block [read_netlist $netlist]
    set top [dict get $block top]
    set corners [char::corners [dict get $options limits]]
    set lines [list]
    set params [list]
    set seen [dict create]
    set libs [list]
    set choices [dict create]
    dict for {name corner} $corners {
        set lib [string map [list \{corner\} $name] [dict get $options lib]]
        lappend libs $lib
        set rows [rails [dict get $block instances] [dict get $block wires] [pins $lib]]
        foreach row $rows {
            puts "$name: [describe $row]"
        }
        set vdd [dict get $corner vdd]
        if {[dict exists $seen $vdd]} {
            error "corners [dict get $seen $vdd] and $name share vdd $vdd, so a deck cannot tell them apart"
        }
        dict set seen $vdd $name

        dict for {cell row} [largest $rows] {
            if {$row eq ""} {
                lappend lines "* $cell is not in the block $top, so it gets no extra load at $name"
                set extra 0
            } else {
                lappend lines "* largest rail load of $cell at $name: [describe $row]"
                set extra [dict get $row extra]
            }
            lappend params [format ".param extra_load_%s_%s = %.4g" $cell $name $extra]
            dict lappend choices $cell "abs(vdd - $vdd) < 1e-6 ? extra_load_${cell}_$name * 1e-15"
        }
    }
    dict for {cell choice} $choices {
        lappend params ".param extra_$cell = {[join $choice { : }] : -1e-15}"
    }

    set text [list "* written by bench/cascade_block_load.tcl from $netlist, [join $libs {, }]" {*}$lines \
        "* extra loads in fF; signoff names no corner in a deck, so the corner is told" \
        "* by its vdd, and any other vdd gives -1 fF, which bench/cascade_post.tcl -load refuses" \
        {*}$params]
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts $channel [join $text \n]
    close $channel
    file rename -force $output.part $output
    puts "wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {block_load::main $argv} message]} {
        puts stderr "cascade_block_load.tcl: $message"
        exit 1
    }
}
