package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set outdir [file join $root build tests twin]

proc run_twin {args} {
    global root
    set command [list magic -dnull -noconsole -rcfile [file join $root tech magicrc] \
        [file join $root tech twin.tcl] {*}$args]
    set status [catch {exec {*}$command << "" 2>@1} output]
    set messages [lsearch -all -inline [split $output "\n"] "twin:*"]
    list $status [join $messages "\n"]
}

proc twin_of {name} {
    global cases outdir
    file delete -force $outdir
    run_twin [file join $cases $name.mag] $outdir
}

# rects by layer, in 5 nm units whatever the file's scale
proc mag_rects {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale 2
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    if {[info exists numerator]} {
        set scale [expr {2 * $numerator / $denominator}]
    }
    set rects [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    return $rects
}

proc layers {rects args} {
    set out {}
    foreach layer $args {
        if {[dict exists $rects $layer]} {
            lappend out {*}[dict get $rects $layer]
        }
    }
    return $out
}

proc inside {x y rects} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
            return 1
        }
    }
    return 0
}

# same area covered by both lists of rects
proc same_region {first second} {
    set xs {}
    set ys {}
    foreach rect [concat $first $second] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            if {[inside $x $y $first] != [inside $x $y $second]} {
                return 0
            }
        }
    }
    return 1
}

proc labels {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale [expr {[regexp -line {^magscale 1 2$} $text] ? 1 : 2}]
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^rlabel (\S+) (s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer sticky x1 y1 x2 y2 name]} {
            lappend out [list $name $layer [string trim $sticky] {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
        }
    }
    lsort $out
}

test twin-1.1 {vias on PC move to PC_B at the same x; the unrelated via stays} -body {
    lassign [twin_of twin_strap] status message
    set via1 [lsort [layers [mag_rects [file join $outdir twin_strap_pcb.mag]] via1]]
    list $status $via1
} -result {0 {{112 224 164 276} {112 722 164 774} {20 722 72 774}}}

test twin-1.2 {metal1 and metal2 cover the same area before and after} -body {
    twin_of twin_strap
    set base [mag_rects [file join $cases twin_strap.mag]]
    set twin [mag_rects [file join $outdir twin_strap_pcb.mag]]
    list [same_region [layers $base metal1 via1] [layers $twin metal1 via1]] \
        [same_region [layers $base metal2 via1] [layers $twin metal2 via1]]
} -result {1 1}

test twin-1.3 {labels and the fixed bounding box are kept} -body {
    twin_of twin_strap
    set twin [file join $outdir twin_strap_pcb.mag]
    set channel [open $twin r]
    set text [read $channel]
    close $channel
    regexp -line {^string FIXED_BBOX (.*)$} $text -> box
    list [expr {[labels $twin] eq [labels [file join $cases twin_strap.mag]]}] \
        [lmap value $box {expr {$value * ([regexp -line {^magscale 1 2$} $text] ? 1 : 2)}}]
} -result {1 {0 0 184 1088}}

test twin-1.4 {a strap that reaches the PC_B via exactly is enough} -body {
    lassign [twin_of twin_exact_strap] status message
    list $status [layers [mag_rects [file join $outdir twin_exact_strap_pcb.mag]] via1]
} -result {0 {{20 722 72 774}}}

test twin-1.8 {an mcon inside a landing counts as metal1 and stays under the moved via} -body {
    lassign [twin_of twin_mcon_landing] status message
    set twin [mag_rects [file join $outdir twin_mcon_landing_pcb.mag]]
    list $status [same_region [layers $twin via1] {{112 224 164 276} {112 722 164 774} {20 722 72 774}}] \
        [layers $twin viali]
} -result {0 1 {{20 731 72 765}}}

test twin-1.5 {sticky labels stay sticky} -body {
    twin_of twin_exact_strap
    labels [file join $outdir twin_exact_strap_pcb.mag]
} -result {{PC metal2 s 0 854 184 914} {PC_B metal2 s 0 718 184 778}}

test twin-1.6 {a via1 stacked on a track's via2 moves and leaves the via2 and the labels as they were} -body {
    lassign [twin_of twin_stacked] status message
    set base [mag_rects [file join $cases twin_stacked.mag]]
    set twin [mag_rects [file join $outdir twin_stacked_pcb.mag]]
    list $status [layers $twin via1] \
        [same_region [layers $base via2] [layers $twin via2]] \
        [same_region [layers $base metal3 via2] [layers $twin metal3 via2]] \
        [same_region [layers $base metal2 via1 via2] [layers $twin metal2 via1 via2]] \
        [expr {[labels [file join $outdir twin_stacked_pcb.mag]] eq [labels [file join $cases twin_stacked.mag]]}]
} -result {0 {{20 722 72 774}} 1 1 1 1}

test twin-1.7 {the same via gives the same twin when run twice} -body {
    twin_of twin_strap
    set first [mag_rects [file join $outdir twin_strap_pcb.mag]]
    twin_of twin_strap
    set second [mag_rects [file join $outdir twin_strap_pcb.mag]]
    expr {$first eq $second}
} -result 1

test twin-2.1 {no via1 on the PC track fails} -body {
    lassign [twin_of twin_no_pc] status message
    list $status $message [file exists [file join $outdir twin_no_pc_pcb.mag]]
} -result {1 {twin: twin_no_pc has no via1 on the PC track} 0}

test twin-2.2 {a via1 already on the PC_B track fails} -body {
    lassign [twin_of twin_on_pcb] status message
    list $status [string match "*already has a via1 on the PC_B track*" $message] \
        [file exists [file join $outdir twin_on_pcb_pcb.mag]]
} -result {1 1 0}

test twin-2.3 {a strap ending one grid step short of the PC_B via fails} -body {
    lassign [twin_of twin_short_strap] status message
    list $status [string match "*would not land on metal1*" $message] \
        [file exists [file join $outdir twin_short_strap_pcb.mag]]
} -result {1 1 0}

test twin-2.4 {a file that is not a layout fails} -body {
    lassign [twin_of twin_garbled] status message
    list $status [string match "*is not a magic layout*" $message]
} -result {1 1}

test twin-2.5 {a missing layout fails} -body {
    lassign [twin_of twin_absent] status message
    list $status [string match "*no layout*" $message]
} -result {1 1}

test twin-2.6 {a missing output folder argument fails} -body {
    lassign [run_twin [file join $cases twin_strap.mag]] status message
    list $status [string match "*usage:*" $message]
} -result {1 1}

cleanupTests
