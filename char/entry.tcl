#!/usr/bin/env tclsh
# tclsh char/entry.tcl ?-out FILE? CELL ...

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {liberty cells decks} {
    source [file join $char::root char $part.tcl]
}

namespace eval char::entry {
    variable width 120
}

# both rails of each pair switch together, and both high never occurs
proc char::entry::legal {cell} {
    set terms [lmap {true false} [dict get $cell pairs] {expr {"$true ^ $false"}}]
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [join [lmap term $terms {expr {"($term)"}}] " & "]
}

# the highest 0 and the lowest 1 that the characteriser judges by
proc char::entry::levels {cell} {
    set limits $::char::decks::constraint
    set pair "\[\"vcc + [format %g [dict get $limits margin]]\", \"[format %g [dict get $limits high]] * vdd\"\]"
    return "\{[join [lmap output [dict get $cell outputs] {expr {"$output = $pair"}}] {, }]\}"
}

proc char::entry::vector_texts {cell} {
    return [lmap vector [dict get $cell sequence] {
        join [lmap {pin level} $vector {expr {"$pin=$level"}}]
    }]
}

# the vectors key, wrapped under its first item
proc char::entry::vectors {cell} {
    variable width
    set head "vectors = \["
    set indent [string repeat " " [string length $head]]
    set lines [list]
    set line $head
    set items [lmap text [vector_texts $cell] {expr {"\"$text\""}}]
    set last [expr {[llength $items] - 1}]
    set index 0
    foreach item $items {
        set piece [expr {$index == $last ? "$item\]" : "$item,"}]
        if {$line ne $head && $line ne $indent && [string length "$line $piece"] > $width} {
            lappend lines $line
            set line $indent$piece
        } elseif {$line eq $head || $line eq $indent} {
            append line $piece
        } else {
            append line " $piece"
        }
        incr index
    }
    lappend lines $line
    return [join $lines \n]
}

proc char::entry::entry {name} {
    set cell [::char::cells::describe $name]
    return [join [list {[[cell]]} "name = \"$name\"" "legal = \"[legal $cell]\"" \
        "levels = [levels $cell]" [vectors $cell]] \n]
}

proc char::entry::main {argv} {
    set out ""
    set cells [list]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "-out"} {
            set out [lindex $argv [incr index]]
        } elseif {[string match -* $word]} {
            error "usage: tclsh char/entry.tcl ?-out FILE? CELL ..."
        } else {
            lappend cells $word
        }
    }
    if {[llength $cells] == 0} {
        error "no cell named"
    }
    set entries [lmap name $cells {entry $name}]
    set text "# \[\[cell\]\] keys written by char/entry.tcl from char/cells.tcl\n\n[join $entries \n\n]\n"
    if {$out eq ""} {
        puts -nonewline $text
        return
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::entry::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
