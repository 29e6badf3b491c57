#!/usr/bin/env tclsh
# tclsh block/nets.tcl NETLIST ROWS

namespace eval nets {
    variable tracks {PC PC_B VCC}
}

proc nets::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# statements with their first line number, continuation lines joined
proc nets::statements {text} {
    set statements {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {[string match +* $line]} {
            if {$statements eq ""} {
                error "line $number: a continuation line with no statement before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend statements [list $number $line]
        }
    }
    return $statements
}

# subcircuit name -> ports, and the calls of other subcircuits inside it
proc nets::parse_netlist {text} {
    set subckts [dict create]
    set current ""
    foreach statement [statements $text] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$current ne ""} {
                    error "line $number: .subckt inside $current"
                }
                set current [lindex $words 1]
                if {$current eq "" || [dict exists $subckts $current]} {
                    error "line $number: .subckt with no name or a second time"
                }
                set ports [lmap word [lrange $words 2 end] {
                    expr {[string match *=* $word] ? [continue] : $word}
                }]
                dict set subckts $current [dict create ports $ports calls {}]
            }
            .ends {
                if {$current eq ""} {
                    error "line $number: .ends outside a subcircuit"
                }
                set current ""
            }
            .end - .global - .option* - .param - .include - .lib {}
            .* {
                error "line $number: unknown statement [lindex $words 0]"
            }
            x* {
                if {$current eq ""} {
                    error "line $number: [lindex $words 0] outside a subcircuit"
                }
                set terms [lmap word [lrange $words 1 end] {
                    expr {[string match *=* $word] ? [continue] : $word}
                }]
                if {[llength $terms] < 2} {
                    error "line $number: [lindex $words 0] has no nodes"
                }
                dict with subckts $current {
                    lappend calls [list $number [string range [lindex $words 0] 1 end] \
                        [lindex $terms end] [lrange $terms 0 end-1]]
                }
            }
            default {
                if {$current eq ""} {
                    error "line $number: [lindex $words 0] outside a subcircuit"
                }
                if {[llength $words] < 3} {
                    error "line $number: element [lindex $words 0] has under two nodes"
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    if {[dict size $subckts] == 0} {
        error "no .subckt"
    }
    return $subckts
}

# the one subcircuit that no other calls
proc nets::top {subckts} {
    set called {}
    dict for {name body} $subckts {
        foreach call [dict get $body calls] {
            lappend called [lindex $call 2]
        }
    }
    set tops [lmap name [dict keys $subckts] {expr {$name in $called ? [continue] : $name}}]
    if {[llength $tops] != 1} {
        error "[llength $tops] subcircuits are called by no other ([join $tops {, }]), not one"
    }
    lindex $tops 0
}

# instance -> cell and port -> node, for calls of subcircuits of the netlist
proc nets::instances {subckts top} {
    set instances [dict create]
    foreach call [dict get $subckts $top calls] {
        lassign $call number name cell nodes
        if {![dict exists $subckts $cell]} {
            continue
        }
        set ports [dict get $subckts $cell ports]
        if {[llength $ports] != [llength $nodes]} {
            error "line $number: X$name has [llength $nodes] nodes, $cell has [llength $ports] ports"
        }
        set pins [dict create]
        foreach port $ports node $nodes {
            dict set pins $port $node
        }
        dict set instances $name [dict create cell $cell pins $pins]
    }
    return $instances
}

# instance -> row, from the rows file that block/flow.tcl writes
proc nets::parse_rows {text} {
    set rows [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words name row orient cell
        if {[llength $words] != 4 || ![string is digit -strict $row]} {
            error "rows line $number is not \"instance row orientation master\": $line"
        }
        if {[dict exists $rows $name]} {
            error "rows line $number: $name is listed twice"
        }
        dict set rows $name [dict create row [scan $row %d] cell $cell]
    }
    if {[dict size $rows] == 0} {
        error "the rows file lists no instance"
    }
    return $rows
}

# every node of the top cell: its ports and the nodes of its calls
proc nets::nodes {subckts top} {
    set nodes [dict get $subckts $top ports]
    foreach call [dict get $subckts $top calls] {
        lappend nodes {*}[lindex $call 3]
    }
    lsort -unique $nodes
}

# problems with the track nets, and a summary line for each net
proc nets::check {netlist_text rows_text} {
    variable tracks
    set subckts [parse_netlist $netlist_text]
    set top [top $subckts]
    set instances [instances $subckts $top]
    set rows [parse_rows $rows_text]
    set nodes [nodes $subckts $top]
    set problems {}
    set summary {}

    # the netlist and the rows file must describe the same cells
    dict for {name body} $instances {
        if {![dict exists $rows $name]} {
            lappend problems "X$name ([dict get $body cell]) is in no row of the rows file"
        }
    }
    dict for {name body} $rows {
        set cell [dict get $body cell]
        if {[dict exists $subckts $cell] && ![dict exists $instances $name]} {
            lappend problems "$name ($cell, row [dict get $body row]) is missing from the netlist"
        }
    }

    set row_list [lsort -integer -unique [lmap {name body} $rows {dict get $body row}]]
    foreach net $tracks {
        set labelled [lsearch -all -inline -regexp $nodes "^(.*/)?${net}(_uq\\d+)?\$"]
        if {$net ni $nodes} {
            lappend problems "$net: no node named $net in $top"
        }
        if {[llength $labelled] > 1} {
            lappend problems "$net is split: [join $labelled {, }] carry its label"
        }

        set on_net [dict create]
        set count 0
        dict for {name body} $instances {
            if {![dict exists $body pins $net]} {
                continue
            }
            set node [dict get $body pins $net]
            set row [expr {[dict exists $rows $name] ? [dict get $rows $name row] : "?"}]
            if {$node ne $net} {
                lappend problems "$net: X$name (row $row) has its $net pin on $node"
            } else {
                dict incr on_net $row
                incr count
            }
        }
        foreach row $row_list {
            if {![dict exists $on_net $row]} {
                lappend problems "$net: no cell of row $row in the netlist has its $net pin on $net"
            }
        }
        lappend summary "$net: $count cells in [llength $row_list] rows on one net"
    }
    list $problems $summary
}

proc nets::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh block/nets.tcl NETLIST ROWS"
    }
    lassign $arguments netlist rows
    lassign [check [read_text $netlist] [read_text $rows]] problems summary
    if {$problems ne ""} {
        foreach problem $problems {
            puts stderr "nets.tcl: $problem"
        }
        return 1
    }
    foreach line $summary {
        puts "nets.tcl: $line"
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "nets.tcl"} {
    if {[catch {nets::main $argv} status]} {
        puts stderr "nets.tcl: $status"
        exit 1
    }
    exit $status
}
