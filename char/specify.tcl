#!/usr/bin/env tclsh
# tclsh char/specify.tcl ?-lib FILE? ?-models DIR? ?-out DIR? CELL ...

# Path delays are the middle entries (middle transition, middle load) of the
# cell_rise and cell_fall tables; setup and hold are the greatest entries of
# the constraint tables.

namespace eval char::specify {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable marker "// specify block written by char/specify.tcl from"
}

source [file join $char::specify::root char liberty.tcl]

proc char::specify::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc char::specify::middle {rows} {
    set row [expr {([llength $rows] - 1) / 2}]
    set column [expr {([llength [lindex $rows $row]] - 1) / 2}]
    return [list [lindex $rows $row $column] $row $column]
}

proc char::specify::group_text {timing} {
    set text "[::char::liberty::attribute $timing related_pin] [::char::liberty::attribute $timing timing_type]"
    set when [::char::liberty::attribute $timing when]
    if {$when ne ""} {
        append text " when $when"
    }
    return $text
}

# the edge of the related pin that starts an arc, and the table that times it
proc char::specify::edge_of {timing what} {
    set type [::char::liberty::attribute $timing timing_type]
    set sense [::char::liberty::attribute $timing timing_sense]
    if {$type eq "rising_edge"} {
        return {posedge cell_rise}
    }
    if {$type eq "clear" && $sense eq "positive_unate"} {
        return {negedge cell_fall}
    }
    error "$what: no specify path for a $type arc with sense '$sense'"
}

# related pin and edge to output: each delay is the greatest middle entry
# among the timing groups of that arc, with its source
proc char::specify::paths {cell pin} {
    set name [lindex [dict get $cell names] 0]
    set found [dict create]
    foreach timing [::char::liberty::children $pin timing] {
        set related [::char::liberty::attribute $timing related_pin]
        if {[regexp {^(setup|hold)_} [::char::liberty::attribute $timing timing_type]]} {
            continue
        }
        lassign [edge_of $timing "$name [group_text $timing]"] edge form
        set table [lindex [::char::liberty::children $timing $form] 0]
        if {$table eq ""} {
            error "$name: [group_text $timing] has no $form"
        }
        lassign [middle [::char::liberty::rows $table]] value row column
        if {![string is double -strict $value]} {
            error "$name: $form of [group_text $timing] has no middle entry"
        }
        if {[dict exists $found "$edge $related"]
                && [dict get $found "$edge $related" value] >= $value} {
            continue
        }
        dict set found "$edge $related" [dict create value $value \
            claim "$form\[$row,$column\] of [group_text $timing]"]
    }
    return $found
}

# the polarity of an output of the cell's ff, and its next_state as the
# path's data source
proc char::specify::data_of {cell output} {
    set name [lindex [dict get $cell names] 0]
    set storage [::char::liberty::children $cell ff]
    if {[llength $storage] != 1} {
        error "$name: a specify path needs exactly one ff group"
    }
    set storage [lindex $storage 0]
    set next_state [::char::liberty::attribute $storage next_state]
    if {[catch {::char::liberty::verilog [::char::liberty::expression $next_state]} data]} {
        error "$name: next_state: $data"
    }
    set function [::char::liberty::attribute [::char::liberty::child $cell pin $output] function]
    lassign [dict get $storage names] state inverse
    if {$function eq $state} {
        return [list + $data]
    }
    if {$function eq $inverse} {
        return [list - $data]
    }
    error "$name: $output is not a state of the ff"
}

# setup and hold of a data pin, the greatest entry of its tables
proc char::specify::limits {cell pin} {
    set found [list]
    foreach timing [::char::liberty::children $pin timing] {
        set type [::char::liberty::attribute $timing timing_type]
        if {![regexp {^(setup|hold)_(rising|falling)$} $type -> kind edge]} {
            continue
        }
        set values [list]
        foreach form {rise_constraint fall_constraint} {
            foreach table [::char::liberty::children $timing $form] {
                foreach row [::char::liberty::rows $table] {
                    lappend values {*}$row
                }
            }
        }
        if {[llength $values] == 0} {
            error "[dict get $cell names]: $type of [lindex [dict get $pin names] 0] has no table"
        }
        lappend found [dict create kind $kind edge [expr {$edge eq "rising" ? "posedge" : "negedge"}] \
            clock [::char::liberty::attribute $timing related_pin] data [lindex [dict get $pin names] 0] \
            value [tcl::mathfunc::max {*}$values] claim "greatest of [group_text $timing]"]
    }
    return $found
}

proc char::specify::outputs {text name} {
    set found [list]
    foreach {- list} [regexp -all -inline {\moutput\s+(?:wire\s+|reg\s+)?([^;]+);} $text] {
        lappend found {*}[lmap word [split $list ,] {string trim $word}]
    }
    if {[llength $found] == 0} {
        error "$name: the model declares no output"
    }
    return $found
}

proc char::specify::block {library name outputs} {
    set cell [::char::liberty::child $library cell $name]
    if {$cell eq ""} {
        error "$name: no cell in the Liberty"
    }
    set lines [list "    specify"]
    foreach output $outputs {
        set pin [::char::liberty::child $cell pin $output]
        if {$pin eq ""} {
            error "$name: the Liberty has no pin $output"
        }
        set paths [paths $cell $pin]
        if {[dict size $paths] == 0} {
            error "$name: the Liberty has no arc to $output"
        }
        lassign [data_of $cell $output] polarity data
        foreach key [lsort -decreasing [dict keys $paths]] {
            lassign $key edge related
            set path [dict get $paths $key]
            if {[dict get $path value] <= 0} {
                error "$name: [dict get $path claim] is [dict get $path value],\
                    and a path delay must be positive"
            }
            lappend lines "        ($edge $related => ($output $polarity: $data)) = [dict get $path value];\
                // [dict get $path claim]"
        }
    }
    foreach pin [::char::liberty::children $cell pin] {
        foreach limit [limits $cell $pin] {
            dict with limit {
                if {$kind eq "setup"} {
                    lappend lines "        \$setup($data, $edge $clock, $value); // $claim"
                } else {
                    lappend lines "        \$hold($edge $clock, $data, $value); // $claim"
                }
            }
        }
    }
    lappend lines "    endspecify"
    return $lines
}

# the model with its old specify block and marker line replaced
proc char::specify::insert {model library name source} {
    variable marker
    if {![regexp {`timescale\s+1\s*ns\s*/} $model]} {
        error "$name: the model's timescale unit is not 1ns"
    }
    if {[::char::liberty::attribute $library time_unit] ne "1ns"} {
        error "$name: the Liberty's time unit is not 1ns"
    }
    set kept [list]
    set inside 0
    foreach line [split [string trimright $model \n] \n] {
        if {[string match "$marker*" $line]} {
            continue
        }
        if {[regexp {^\s*specify\s*$} $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend kept $line
        }
        if {[regexp {^\s*endspecify\s*$} $line]} {
            set inside 0
        }
    }
    set last [lsearch -all -regexp $kept {^\s*endmodule\M}]
    if {[llength $last] != 1} {
        error "$name: the model must hold exactly one endmodule"
    }
    set block [block $library $name [outputs $model $name]]
    set body [lrange $kept 0 [expr {$last - 1}]]
    if {[string trim [lindex $body end]] ne ""} {
        lappend body ""
    }
    set lines [concat [list "$marker $source"] $body $block [lrange $kept $last end]]
    return "[join $lines \n]\n"
}

# inside the repository, a path from its root
proc char::specify::relative {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc char::specify::main {argv} {
    set lib build/lib/sbl_tt.lib
    set models verilog
    set out verilog
    set cells [list]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -lib {set lib [lindex $argv [incr index]]}
            -models {set models [lindex $argv [incr index]]}
            -out {set out [lindex $argv [incr index]]}
            default {
                if {[string match -* $word]} {
                    error "usage: tclsh char/specify.tcl ?-lib FILE? ?-models DIR? ?-out DIR? CELL ..."
                }
                lappend cells $word
            }
        }
    }
    if {[llength $cells] == 0} {
        error "no cell named"
    }
    set library [::char::liberty::read_file $lib]
    set source [relative $lib]
    set written [dict create]
    foreach name $cells {
        set model [read_text [file join $models $name.v]]
        dict set written $name [insert $model $library $name $source]
    }
    file mkdir $out
    dict for {name text} $written {
        set channel [open [file join $out $name.v] w]
        puts -nonewline $channel $text
        close $channel
        puts "wrote [file join $out $name.v]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::specify::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
