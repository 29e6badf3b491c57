#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] compare.tcl]

namespace eval sweep {
    # kind, SBL cell and kit cell of each row of bench/compare.sp
    variable pairs {
        buf sbl_buf_x2 sky130_fd_sc_hd__buf_2
        and2 sbl_and2_x1 sky130_fd_sc_hd__and2_1
        xor2 sbl_xor2_x1 sky130_fd_sc_hd__xor2_1
    }
    variable latch sky130_fd_sc_hd__dlxtp_1
    variable clock sky130_fd_sc_hd__clkbuf_1
    variable kit_lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
}

# the figures of one run folder of the sweep: the deck's and the post's
proc sweep::read_run {folder} {
    variable pairs
    set log [file join $folder run.log]
    set figures [dict create frequency [compare::frequency $log]]
    set names [list]
    foreach {kind sbl kit} $pairs {
        lappend names ${kind}_sbl_net_fj ${kind}_sbl_returned_share ${kind}_kit_fj ${kind}_kit_latched_fj \
            ${kind}_plain_fj ${kind}_plain_latched_fj
    }
    set printed [measure::pick [measure::read_printed $log] $log $names]
    set post [file join $folder post.log]
    set swings [list]
    foreach {kind sbl kit} $pairs {
        lappend swings ${kind}_swing
    }
    set printed [dict merge $printed [measure::pick [measure::read_printed $post] $post $swings]]
    return [dict merge $figures $printed]
}

# every run folder under a bench's output, in order of frequency
proc sweep::collect {folder} {
    set found [list]
    foreach child [glob -nocomplain -type d -directory $folder *] {
        if {[file exists [file join $child run.log]]} {
            set run [read_run $child]
            lappend found [list [dict get $run frequency] $run]
        }
    }
    if {[llength $found] < 2} {
        error "$folder holds [llength $found] runs of the sweep, expected at least 2"
    }
    set runs [list]
    foreach entry [lsort -real -index 0 $found] {
        lappend runs [lindex $entry 1]
    }
    set last ""
    foreach run $runs {
        set frequency [dict get $run frequency]
        if {$last ne "" && abs($frequency - $last) <= 1e-9 * $frequency} {
            error "$folder holds two runs at [format %g $frequency] Hz"
        }
        set last $frequency
    }
    return $runs
}

# where sbl - kit changes sign between neighbouring points, on a
# logarithmic frequency axis; points is a list of {frequency sbl kit}
proc sweep::crossings {points} {
    if {[llength $points] < 2} {
        error "[llength $points] points, expected at least 2"
    }
    set found [list]
    set previous ""
    foreach point $points {
        lassign $point frequency sbl kit
        foreach value [list $frequency $sbl $kit] {
            if {![measure::is_number $value]} {
                error "point '$point' is not three numbers"
            }
        }
        set difference [expr {$sbl - $kit}]
        if {$difference == 0} {
            lappend found $frequency
        } elseif {$previous ne ""} {
            lassign $previous last_frequency last_difference
            if {$last_difference * $difference < 0} {
                set share [expr {$last_difference / ($last_difference - $difference)}]
                lappend found [expr {10 ** (log10($last_frequency) + (log10($frequency) - log10($last_frequency)) * $share)}]
            }
        }
        set previous [list $frequency $difference]
    }
    return $found
}

proc sweep::megahertz {frequency} {
    return [format %.4g [expr {$frequency / 1e6}]]
}

# the sentence for one pair, from the same points
proc sweep::verdict {points} {
    set crossings [crossings $points]
    set span "from [megahertz [lindex $points 0 0]] to [megahertz [lindex $points end 0]] MHz"
    set side ""
    foreach point $points {
        lassign $point where sbl kit
        if {$sbl != $kit} {
            set side [expr {$sbl < $kit ? "below" : "above"}]
            break
        }
    }
    if {$side eq ""} {
        return "SBL equal to the kit cell at every point $span"
    }
    if {[llength $crossings] == 0} {
        return "SBL $side the kit cell at every point $span"
    }
    set places [list]
    foreach frequency $crossings {
        lappend places "[megahertz $frequency] MHz"
    }
    return "crosses at [join $places { and }], SBL $side the kit cell at [megahertz $where] MHz"
}

# cell area in um2 from a LEF file that holds its macro
proc sweep::lef_area {path macro} {
    if {![file readable $path]} {
        error "$path: no LEF file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [regexp -inline -indices -line "^MACRO $macro\\s*\$" $text]
    if {[llength $start] == 0} {
        error "$path has no MACRO $macro"
    }
    if {![regexp -indices -line -start [lindex $start 0 1] "^END $macro\\s*\$" $text end]} {
        error "$path: MACRO $macro is not closed"
    }
    set body [string range $text [lindex $start 0 1] [lindex $end 0]]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
        || ![measure::is_number $width] || ![measure::is_number $height] || $width <= 0 || $height <= 0} {
        error "$path: MACRO $macro has no SIZE of two positive numbers"
    }
    return [expr {$width * $height}]
}

# the sweep and its crossings as reStructuredText list tables
proc sweep::table {runs areas caption} {
    variable pairs
    variable latch
    variable clock
    set lines [list ".. list-table:: $caption" "   :header-rows: 1" "" "   * - Pair" "     - Frequency (MHz)" \
                   "     - SBL net (fJ)" "     - Recovered share" "     - Swing" "     - Kit alone (fJ)" \
                   "     - Kit with dlxtp_1 (fJ)" "     - Plain alone (fJ)" "     - Plain with dlxtp_1 (fJ)"]
    set verdicts [list ".. list-table:: Crossings of the same runs, and cell areas from the LEF" "   :header-rows: 1" "" \
                      "   * - Pair" "     - Areas (um2)" "     - Against the kit cell alone" "     - Against the kit cell with dlxtp_1"]
    foreach {kind sbl kit} $pairs {
        set alone [list]
        set latched [list]
        foreach run $runs {
            set frequency [dict get $run frequency]
            lappend alone [list $frequency [dict get $run ${kind}_sbl_net_fj] [dict get $run ${kind}_kit_fj]]
            lappend latched [list $frequency [dict get $run ${kind}_sbl_net_fj] [dict get $run ${kind}_kit_latched_fj]]
            lappend lines "   * - $sbl against [string map {sky130_fd_sc_hd__ {}} $kit]" "     - [megahertz $frequency]"
            foreach name {sbl_net_fj sbl_returned_share swing kit_fj kit_latched_fj plain_fj plain_latched_fj} {
                lappend lines "     - [format %.4g [dict get $run ${kind}_$name]]"
            }
        }
        foreach cell [list $sbl $kit] {
            if {![dict exists $areas $cell]} {
                error "no area of $cell"
            }
        }
        lappend verdicts "   * - $sbl, [string map {sky130_fd_sc_hd__ {}} $kit]" \
            "     - [format %.4g [dict get $areas $sbl]], [format %.4g [dict get $areas $kit]]" \
            "     - [verdict $alone]" "     - [verdict $latched]"
    }
    foreach cell [list $latch $clock] {
        if {![dict exists $areas $cell]} {
            error "no area of $cell"
        }
    }
    lappend verdicts "" "The latch dlxtp_1 adds [format %.4g [dict get $areas $latch]] um2 and its clock buffer clkbuf_1\
        [format %.4g [dict get $areas $clock]] um2."
    return [join [concat $lines [list ""] $verdicts] \n]
}

proc sweep::areas {lef_folder kit_lef} {
    variable pairs
    variable latch
    variable clock
    set areas [dict create]
    foreach {kind sbl kit} $pairs {
        dict set areas $sbl [lef_area [file join $lef_folder $sbl.lef] $sbl]
        dict set areas $kit [lef_area $kit_lef $kit]
    }
    foreach cell [list $latch $clock] {
        dict set areas $cell [lef_area $kit_lef $cell]
    }
    return $areas
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] ni {2 3} || ![info exists env(PDK_ROOT)]} {
        puts stderr "usage: tclsh bench/sweep_table.tcl RUNS_FOLDER CAPTION ?LEF_FOLDER?, with PDK_ROOT set"
        exit 2
    }
    lassign $argv folder caption lef_folder
    if {$lef_folder eq ""} {
        set lef_folder [file join $root lef]
    }
    if {[catch {
        set areas [sweep::areas $lef_folder [file join $env(PDK_ROOT) $sweep::kit_lef]]
        puts [sweep::table [sweep::collect $folder] $areas $caption]
    } message]} {
        puts stderr "sweep table: $message"
        exit 2
    }
}
