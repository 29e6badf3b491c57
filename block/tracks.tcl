#!/usr/bin/env tclsh
# tclsh block/tracks.tcl BLOCK.def

source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

namespace eval tracks {
    # every met2 signal wire has the kit's met2 WIDTH
    variable met2_width 0.14
}

proc tracks::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tracks::section {text name} {
    if {![regexp "(?w)^${name} \\d+ ;\\n(.*?)^END ${name}\\s*\$" $text -> body]} {
        error "the DEF has no $name section"
    }
    return $body
}

# routing of one net statement: a list of {layer points} items, points in
# DEF units; vias, patches and virtual points are read and dropped
proc tracks::routing {statement} {
    set items {}
    set words [regexp -all -inline {\S+} $statement]
    set index [lsearch -exact $words ROUTED]
    if {$index < 0} {
        set index [lsearch -exact $words FIXED]
    }
    if {$index < 0} {
        return {}
    }
    set count [llength $words]
    set index [expr {$index + 1}]
    while {$index < $count} {
        set layer [lindex $words $index]
        incr index
        set points {}
        set x ""
        set y ""
        while {$index < $count} {
            set word [lindex $words $index]
            if {$word eq "NEW"} {
                incr index
                break
            }
            if {$word eq "+"} {
                set next [lindex $words $index+1]
                if {$next in {SHAPE MASK}} {
                    incr index 3
                    continue
                }
                set index $count
                break
            }
            if {$word eq "("} {
                set close [lsearch -exact -start $index $words ")"]
                if {$close < 0} {
                    error "a point of $layer has no closing parenthesis"
                }
                set values [lrange $words $index+1 $close-1]
                if {[llength $values] < 2 || [llength $values] > 3} {
                    error "a point of $layer is \"[join $values]\""
                }
                lassign $values px py
                if {$px ne "*"} {
                    set x $px
                }
                if {$py ne "*"} {
                    set y $py
                }
                if {![string is integer -strict $x] || ![string is integer -strict $y]} {
                    error "a point of $layer is \"[join $values]\""
                }
                lappend points [list $x $y]
                set index [expr {$close + 1}]
            } elseif {$word eq "RECT"} {
                if {[lindex $words $index+1] ne "(" || [lindex $words $index+6] ne ")"} {
                    error "a RECT of $layer is not four numbers in parentheses"
                }
                incr index 7
            } elseif {$word in {VIRTUAL MASK}} {
                incr index 2
            } elseif {[string is integer -strict $word] && $points eq ""} {
                incr index
            } elseif {[regexp {^[A-Za-z_][\w.\[\]$-]*$} $word] && $points ne ""} {
                incr index
            } else {
                error "cannot read \"$word\" in the routing of $layer"
            }
        }
        lappend items [list $layer $points]
    }
    return $items
}

# {net layer x1 y1 x2 y2} for every wire segment of a section
proc tracks::segments {body} {
    set segments {}
    foreach statement [split $body ";"] {
        if {![regexp {^\s*-\s+(\S+)} $statement -> net]} {
            if {[string trim $statement] ne ""} {
                error "cannot read the net statement \"[string range [string trim $statement] 0 40]\""
            }
            continue
        }
        foreach item [routing $statement] {
            lassign $item layer points
            foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
                lappend segments [list $net $layer {*}$from {*}$to]
            }
        }
    }
    return $segments
}

# y ranges of the met2 tracks in every row, in DEF units
proc tracks::bands {text units} {
    set bands {}
    set height [expr {round($::template::row_height * $units)}]
    set half [expr {$::template::track_met2_width / 2.0 * $units}]
    set rows [regexp -all -inline -line {^ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;} $text]
    if {$rows eq ""} {
        error "the DEF has no horizontal ROW"
    }
    foreach {- name x y orient sites step} $rows {
        set right [expr {$x + $sites * $step}]
        dict for {net centre} $::template::track_y {
            set offset [expr {$centre * $units}]
            switch -- $orient {
                N - FN {set middle [expr {$y + $offset}]}
                S - FS {set middle [expr {$y + $height - $offset}]}
                default {error "row $name has orientation $orient"}
            }
            lappend bands [list $name $net $x [expr {$middle - $half}] $right [expr {$middle + $half}]]
        }
    }
    return $bands
}

proc tracks::report {text} {
    variable met2_width
    if {![regexp -line {^UNITS DISTANCE MICRONS (\d+) ;} $text -> units]} {
        error "the DEF has no UNITS DISTANCE MICRONS line"
    }
    if {![regexp -line {^TRACKS X (-?\d+) DO (\d+) STEP (\d+) LAYER met4 ;} $text -> - met4_count -]} {
        error "the DEF has no met4 TRACKS X line"
    }
    set signal [segments [section $text NETS]]
    set power [segments [section $text SPECIALNETS]]
    set bands [bands $text $units]
    set problems {}

    set used {}
    set length 0
    foreach segment $signal {
        lassign $segment net layer x1 y1 x2 y2
        if {$layer eq "met4" && $x1 == $x2 && $y1 != $y2} {
            lappend used $x1
            set length [expr {$length + abs($y2 - $y1)}]
        }
    }
    set straps [lsort -integer -unique [lmap segment $power {
        lassign $segment net layer x1 y1 x2 y2
        expr {$layer eq "met4" && $x1 == $x2 ? $x1 : [continue]}
    }]]
    set used [lsort -integer -unique $used]

    set core_left [tcl::mathfunc::min {*}[lmap band $bands {lindex $band 2}]]
    set core_right [tcl::mathfunc::max {*}[lmap band $bands {lindex $band 4}]]
    set met2_segments 0
    set outside 0
    set longest 0
    set half [expr {$met2_width / 2.0 * $units}]
    foreach segment $signal {
        lassign $segment net layer x1 y1 x2 y2
        if {$layer ne "met2"} {
            continue
        }
        incr met2_segments
        set left [expr {min($x1, $x2) - $half}]
        set right [expr {max($x1, $x2) + $half}]
        set low [expr {min($y1, $y2) - $half}]
        set high [expr {max($y1, $y2) + $half}]
        if {$right < $core_left || $left > $core_right} {
            incr outside
        } else {
            set longest [expr {max($longest, abs($y2 - $y1))}]
        }
        foreach band $bands {
            lassign $band row track band_left bottom band_right top
            if {$low <= $top && $high >= $bottom && $left <= $band_right && $right >= $band_left} {
                lappend problems [format "met2 of %s from (%.3f %.3f) to (%.3f %.3f) touches the %s track of %s" \
                    $net [expr {$x1 / double($units)}] [expr {$y1 / double($units)}] \
                    [expr {$x2 / double($units)}] [expr {$y2 / double($units)}] $track $row]
            }
        }
    }

    set lines {}
    lappend lines [format "met4: signal wires on %d of %d tracks (%.2f um), power straps on %d" \
        [llength $used] $met4_count [expr {$length / double($units)}] [llength $straps]]
    lappend lines [format "met2: %d signal segments, %d of them beside the rows, the longest vertical one over the rows %.2f um, %d over a PC, PC_B or VCC track" \
        $met2_segments $outside [expr {$longest / double($units)}] [llength $problems]]
    list $problems $lines
}

proc tracks::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh block/tracks.tcl BLOCK.def"
    }
    lassign [report [read_text [lindex $arguments 0]]] problems lines
    foreach line $lines {
        puts "tracks.tcl: $line"
    }
    foreach problem $problems {
        puts stderr "tracks.tcl: $problem"
    }
    expr {$problems eq "" ? 0 : 1}
}

if {[info exists argv0] && [file tail $argv0] eq "tracks.tcl"} {
    if {[catch {tracks::main $argv} status]} {
        puts stderr "tracks.tcl: $status"
        exit 1
    }
    exit $status
}
