# PC_B twin of an SBL cell: every via1 on the PC track moves, at the same x, to the PC_B track
# magic -dnull -noconsole -rcfile tech/magicrc tech/twin.tcl BASE.mag OUTDIR

source [file join [file dirname [file normalize [info script]]] frame.tcl]

namespace eval twin {}

proc twin::read_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a magic layout"
    }
    return $lines
}

# a file without magscale is in lambda, two internal units each
proc twin::file_scale {lines} {
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            return [expr {2 * $numerator / $denominator}]
        }
    }
    return 2
}

# labels with their port lines, coordinates in internal units
proc twin::read_labels {path} {
    set lines [read_lines $path]
    set scale [file_scale $lines]
    set labels {}
    foreach line $lines {
        set words [split $line " "]
        switch -- [lindex $words 0] {
            rlabel {
                set sticky [expr {[lindex $words 2] eq "s"}]
                set first [expr {2 + $sticky}]
                set numbers [lmap value [lrange $words $first $first+3] {expr {$value * $scale}}]
                lappend labels [list [lindex $words 1] $sticky {*}$numbers {*}[lrange $words $first+4 end]]
            }
            flabel {
                set sticky [expr {[lindex $words 2] eq "s"}]
                set first [expr {2 + $sticky}]
                set numbers [lmap value [lrange $words $first $first+3] {expr {$value * $scale}}]
                lassign [lrange $words $first+4 end] rotation font size turn dx dy
                lappend labels [list [lindex $words 1] $sticky {*}$numbers $rotation $font \
                    [expr {$size * $scale}] $turn [expr {$dx * $scale}] [expr {$dy * $scale}] \
                    {*}[lrange $words $first+10 end]]
            }
            port {
                lset labels end [linsert [lindex $labels end] end {*}$words]
            }
        }
    }
    lsort $labels
}

# rectangles of each layer section of a .mag file, in internal units
proc twin::read_rects {path} {
    set lines [read_lines $path]
    set scale [file_scale $lines]
    set layer ""
    set rects [dict create]
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $rects
}

# magic splits a via into tiles; touching tiles form one via
proc twin::merge {rects} {
    set groups {}
    foreach rect $rects {
        set merged $rect
        set others {}
        foreach group $groups {
            if {[touches $group $merged]} {
                set merged [bound $group $merged]
            } else {
                lappend others $group
            }
        }
        set groups [linsert $others end $merged]
    }

    # a merge can make an earlier group touch; repeat until stable
    if {[llength $groups] < [llength $rects]} {
        return [merge $groups]
    }
    return $groups
}

proc twin::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

proc twin::bound {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

proc twin::on_track {rect net} {
    lassign [lmap value [::template::track_span $net] {frame::internal $value}] low high
    lassign $rect x1 y1 x2 y2
    expr {$y1 < $high && $y2 > $low}
}

# true when the union of rects covers target entirely
proc twin::covered {target rects} {
    lassign $target tx1 ty1 tx2 ty2
    set xs [list $tx1 $tx2]
    set ys [list $ty1 $ty2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            if {$x > $tx1 && $x < $tx2} {lappend xs $x}
        }
        foreach y [list $y1 $y2] {
            if {$y > $ty1 && $y < $ty2} {lappend ys $y}
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set inside 0
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

proc twin::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: magic -dnull -noconsole -rcfile tech/magicrc tech/twin.tcl BASE.mag OUTDIR"
    }
    lassign $arguments base outdir
    if {![file isfile $base]} {
        error "no layout $base"
    }
    set name [file rootname [file tail $base]]
    set twin ${name}_pcb

    set rects [read_rects $base]
    set vias [merge [expr {[dict exists $rects via1] ? [dict get $rects via1] : {}}]]

    # via1 and mcon (viali in a .mag file) carry metal1 with them
    set metal1 {}
    foreach layer {metal1 via1 viali} {
        if {[dict exists $rects $layer]} {
            lappend metal1 {*}[dict get $rects $layer]
        }
    }

    set pc_vias {}
    set pcb_vias {}
    foreach via $vias {
        if {[on_track $via PC]} {
            lappend pc_vias $via
        }
        if {[on_track $via PC_B]} {
            lappend pcb_vias $via
        }
    }
    if {$pc_vias eq ""} {
        error "$name has no via1 on the PC track"
    }
    if {$pcb_vias ne ""} {
        error "$name already has a via1 on the PC_B track at [lindex $pcb_vias 0]"
    }

    set shift [frame::internal [expr {[dict get $::template::track_y PC_B] - [dict get $::template::track_y PC]}]]
    set moves {}
    foreach via [lsort -index 0 -integer $pc_vias] {
        lassign $via x1 y1 x2 y2
        set target [list $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]]
        if {![covered $target $metal1]} {
            error "$name: the via1 at $via would not land on metal1 at $target"
        }
        lappend moves $via $target
    }

    load $base -silent
    if {[cellname list self] ne $name} {
        error "loaded [cellname list self] in place of $name"
    }

    # magic shrinks a label whose layer a paint change interrupts, and a
    # via1 painted onto a via2 does that to a track label, so every label is
    # sticky while the vias move
    set labels [read_labels $base]
    select top cell
    box values {*}[lmap value [select bbox] {format %di $value}]
    select area labels
    setlabel sticky true
    select clear

    foreach {via target} $moves {
        # erasing metal1 from a via1 leaves its metal2, so the track is never cut
        box values {*}[lmap value $via {format %di $value}]
        erase metal1
        paint metal1
        box values {*}[lmap value $target {format %di $value}]
        paint via1
    }
    foreach sticky {0 1} {
        foreach label $labels {
            if {[lindex $label 1] == $sticky} {
                box values {*}[lmap value [lrange $label 2 5] {format %di $value}]
                select clear
                select area labels
                setlabel sticky [expr {$sticky ? "true" : "false"}]
            }
        }
    }
    select clear

    cellname rename $name $twin
    file mkdir $outdir
    set written [file join $outdir $twin.mag]
    save $written
    if {[read_labels $written] ne $labels} {
        file delete $written
        error "$name: labels changed while moving the vias"
    }
    puts "twin: $twin written, [llength $pc_vias] via1 moved from PC to PC_B"
}

if {[catch {twin::main [frame::script_args [info script]]} message]} {
    puts stderr "twin: $message"
    exit 1
}
quit -noprompt
