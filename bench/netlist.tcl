# reader of the flat and hierarchical SPICE netlists that Magic writes

namespace eval netlist {}

proc netlist::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# statements with their first line number, continuation lines joined
proc netlist::statements {text} {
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
proc netlist::parse_netlist {text} {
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
proc netlist::top {subckts} {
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
proc netlist::instances {subckts top} {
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
