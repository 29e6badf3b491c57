#!/usr/bin/env tclsh

namespace eval study [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $study::root bench measure.tcl]
source [file join $study::root bench study_netlist.tcl]

namespace eval study {
    variable root
    variable out
    variable jobs 4
    variable parts {sizing load header leakage gmin}
    variable use_cdl 0

    variable types {nfet sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt}
    variable corners {tt {peak 1.80 temp 27} ss {peak 1.62 temp -40}}
    variable leak_temps {-40 27 125}
    variable vcc 0.5
    variable period 2e-9
    variable source_r 50
    variable wire 2f
    variable step 10p

    # two start-up cycles, then 16 that hold and toggle
    variable startup {1 0}
    variable pattern {0 0 1 1 1 0 1 0 0 1 1 0 1 1 1 0}

    variable swing_target 0.95
    variable swing_limit 0.90
    variable block_load 35
    variable select_sizes {0.84 4.50 1.00}
    variable loads {0 5 10 15 20 25 30 35 45 60 80}

    # sizing sweep, widths in um of the logic, boost PMOS and boost NMOS devices
    variable grid {
        buf {
            {0.42 0.42 0.42} {0.42 0.84 0.42} {0.42 1.00 0.42} {0.42 1.50 0.42}
            {0.64 1.00 0.42} {0.42 1.00 0.64}
        }
        stack5 {
            {0.64 3.00 0.84} {0.84 3.00 0.64} {0.42 4.50 0.64} {0.64 4.50 0.64}
            {0.84 4.50 0.64} {0.84 4.50 0.84} {1.00 4.50 0.64} {1.26 4.50 0.84}
            {0.84 6.00 0.84}
        }
    }

    # the pfet header cannot turn on while awake, and the nfet header replaces it
    variable pfet_header {w 1.00 l 0.15}
    variable header_w 0.42
    variable header_l 0.15
    variable header_sweep {0.42 0.64 1.00 1.50}

    variable gmins {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17}
    variable leak_gmin 1e-15
    variable gmin_tolerance 0.02
    variable gmin_corner ss
    variable gmin_temps {-40 27 125}

    variable decks [list]
    variable results [dict create]
    variable failures [list]
}

proc study::usage {} {
    puts stderr "usage: tclsh bench/study.tcl ?-parts {sizing load header leakage gmin}? ?-jobs N? ?-cdl?"
    exit 2
}

proc study::options {argv} {
    variable jobs
    variable parts
    variable use_cdl
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set option [lindex $argv $index]
        switch -- $option {
            -parts {
                set parts [lindex $argv [incr index]]
                foreach part $parts {
                    if {$part ni {sizing load header leakage gmin}} {
                        puts stderr "unknown part $part"
                        usage
                    }
                }
            }
            -jobs {
                set jobs [lindex $argv [incr index]]
                if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
                    puts stderr "-jobs takes 1 to 4"
                    usage
                }
            }
            -cdl {
                set use_cdl 1
            }
            default {
                usage
            }
        }
    }
}

# gate netlists

proc study::gate_source {gate} {
    variable root
    variable use_cdl
    if {$gate eq "buf"} {
        if {$use_cdl} {
            return [list [file join $root cdl sbl_buf_x2.cdl] sbl_buf_x2]
        }
        return [list [file join $root bench study sbl_buf_x2.spice] sbl_buf_x2]
    }
    return [list [file join $root bench study stack5.spice] stack5]
}

proc study::gate_netlist {gate} {
    variable netlists
    if {![info exists netlists($gate)]} {
        lassign [gate_source $gate] path cell
        set netlists($gate) [netlist::load $path $cell]
    }
    return $netlists($gate)
}

# sizes is {} for the netlist's own sizes, else {logic boost_p boost_n}
proc study::variant {name gate type sizes} {
    variable types
    set override [dict create]
    if {[llength $sizes] == 3} {
        lassign $sizes logic boost_p boost_n
        set override [dict create logic $logic boost_p $boost_p boost_n $boost_n]
    }
    return [netlist::variant [gate_netlist $gate] $name [dict get $types $type] $override]
}

proc study::model_lib {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "$lib not found"
    }
    return ".lib \"$lib\" $corner"
}

proc study::write_deck {name text cost kind info} {
    variable out
    variable decks
    global env
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.cir] w]
    puts $channel $text
    close $channel
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech combined spinit] \
        [file join $folder .spiceinit]
    lappend decks [dict create name $name folder $folder cost $cost kind $kind info $info]
}

# header is pfet or {nfet W L}, and the pfet body sits on the n-well at VPWR
proc study::header_line {name drain gate source body header} {
    variable pfet_header
    if {$header eq "pfet"} {
        set model sky130_fd_pr__pfet_01v8_hvt
        set w [dict get $pfet_header w]
        set l [dict get $pfet_header l]
    } else {
        set model sky130_fd_pr__nfet_01v8
        lassign $header - w l
    }
    set words [list $name $drain $gate $source $body $model l=$l]
    foreach {key value} [netlist::geometry $w [netlist::fingers $w]] {
        lappend words $key=$value
    }
    return [join $words]
}

# cascade deck
#
# Every bench has its own 50 ohm resistors on shared ideal sources, which is
# the same as a source per bench, so one transient serves all of them.
# bench: {name gate type sizes header}, header one of none, pfet, or {nfet W L}

proc study::bits {} {
    variable startup
    variable pattern
    return [concat $startup $pattern]
}

proc study::cascade_deck {name corner benches loads} {
    variable corners
    variable vcc
    variable period
    variable source_r
    variable wire
    variable step

    set peak [dict get $corners $corner peak]
    set temp [dict get $corners $corner temp]
    set bits [bits]
    set stop [expr {([llength $bits] + 1) * $period}]
    set half [expr {$peak / 2.0}]
    set frequency [expr {1.0 / $period}]

    set lines [list "* cascade $name" [model_lib $corner] ""]
    lappend lines "* power-clock, supplies and driver data"
    lappend lines "vpc pcs 0 sin($half $half $frequency 0 0 -90)"
    lappend lines "vpcb pcbs 0 sin($half $half $frequency 0 0 90)"
    lappend lines "vvpwr vpwr 0 $peak"
    lappend lines "vvcc vcc 0 $vcc"
    set points [list]
    set edge 10e-12
    for {set cycle 0} {$cycle < [llength $bits]} {incr cycle} {
        set bit [lindex $bits $cycle]
        lappend points [format %.4e [expr {$cycle * $period + $edge}]] $bit
        lappend points [format %.4e [expr {($cycle + 1) * $period - $edge}]] $bit
    }
    lappend lines "vbit bit 0 pwl([join $points { }])"
    lappend lines "bda da 0 v = v(pcs) * v(bit)"
    lappend lines "bdan dan 0 v = v(pcs) * (1 - v(bit))"
    lappend lines ""

    set probes [list]
    set first_load [lindex $loads 0]
    set index 0
    foreach bench $benches {
        incr index
        lassign $bench bench_name gate type sizes header
        set b b$index
        set cell v_$b
        lappend lines "* $bench_name"
        lappend lines [variant $cell $gate $type $sizes]
        lappend lines "r${b}pc pcs ${b}_pc $source_r"
        lappend lines "r${b}pcb pcbs ${b}_pcb $source_r"
        lappend lines "x${b}drv da dan ${b}_d ${b}_dn ${b}_pcb ${b}_pc vcc 0 vpwr $cell"
        lappend lines "c${b}d ${b}_d 0 $wire"
        lappend lines "c${b}dn ${b}_dn 0 $wire"
        set cut_vcc vcc
        if {$header eq "pfet"} {
            set cut_vcc ${b}_vcc
            lappend lines [header_line x${b}hdr ${b}_vcc 0 vcc vpwr pfet]
        } elseif {[lindex $header 0] eq "nfet"} {
            set cut_vcc ${b}_vcc
            lappend lines [header_line x${b}hdr vcc vpwr ${b}_vcc 0 $header]
        }
        lappend lines "x${b}cut ${b}_d ${b}_dn ${b}_y ${b}_yn ${b}_pc ${b}_pcb $cut_vcc 0 vpwr $cell"
        lappend lines "c${b}wy ${b}_y 0 $wire"
        lappend lines "c${b}wyn ${b}_yn 0 $wire"
        lappend lines "c${b}xy ${b}_y 0 ${first_load}f"
        lappend lines "c${b}xyn ${b}_yn 0 ${first_load}f"
        foreach fanout {f1 f2} {
            lappend lines "x${b}$fanout ${b}_y ${b}_yn ${b}_$fanout ${b}_${fanout}n ${b}_pcb ${b}_pc vcc 0 vpwr $cell"
            lappend lines "c${b}$fanout ${b}_$fanout 0 $wire"
            lappend lines "c${b}${fanout}n ${b}_${fanout}n 0 $wire"
        }
        lappend lines ""
        lappend probes "v(${b}_y)" "v(${b}_yn)"
        if {$cut_vcc ne "vcc"} {
            lappend probes "v(${b}_vcc)"
        }
    }

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"
    lappend lines "option temp=$temp"
    set load_index 0
    foreach load $loads {
        for {set bench 1} {$bench <= [llength $benches]} {incr bench} {
            lappend lines "alter cb${bench}xy = ${load}f"
            lappend lines "alter cb${bench}xyn = ${load}f"
        }
        lappend lines "tran $step $stop 0 $step"
        lappend lines "wrdata swing_$load_index.dat [join $probes { }]"
        lappend lines "echo \"load_$load_index = $load\""
        lappend lines "destroy all"
        incr load_index
    }
    lappend lines ".endc" ".end"

    set devices 0
    foreach bench $benches {
        incr devices [expr {[lindex $bench 1] eq "stack5" ? 24 : 8}]
    }
    set cost [expr {$devices * [llength $loads]}]
    write_deck $name [join $lines \n] $cost cascade \
        [dict create corner $corner peak $peak benches $benches loads $loads]
}

# leakage deck
#
# case: {name gate type bench header}, bench sleep or standby, header pfet or
# {nfet W L} for sleep. Every case has its own sources so that its supply
# currents are its own.

proc study::leakage_lines {cases peak} {
    variable vcc
    set lines [list]
    foreach case $cases {
        lassign $case case_name gate type bench header
        set c $case_name
        set cell v_$c
        lappend lines "* $c"
        lappend lines [variant $cell $gate $type {}]
        lappend lines "v${c}_vpwr ${c}_vpwr 0 $peak"
        lappend lines "v${c}_vccs ${c}_vccs 0 $vcc"
        lappend lines "v${c}_pc ${c}_pc 0 0"
        lappend lines "v${c}_pcb ${c}_pcb 0 0"
        if {$bench eq "standby"} {
            set pin ${c}_vccs
        } elseif {$header eq "pfet"} {
            set pin ${c}_vcc
            lappend lines [header_line x${c}_hdr ${c}_vcc ${c}_vpwr ${c}_vccs ${c}_vpwr pfet]
        } else {
            set pin ${c}_vcc
            lappend lines [header_line x${c}_hdr ${c}_vccs 0 ${c}_vcc 0 $header]
        }
        lappend lines "x${c}_cut 0 0 ${c}_y ${c}_yn ${c}_pc ${c}_pcb $pin 0 ${c}_vpwr $cell"
        lappend lines ""
    }
    return $lines
}

# a failed operating point leaves value undefined and prints an empty figure,
# which the parser refuses, rather than the last case's number
proc study::leakage_print {cases tag} {
    set lines [list]
    foreach case $cases {
        set c [lindex $case 0]
        foreach supply {vpwr vccs pc pcb} {
            lappend lines "let value = v(${c}_$supply)"
            lappend lines "echo \"${c}_${tag}_${supply}_v = \$&value\""
            lappend lines "unlet value"
            lappend lines "let value = v${c}_${supply}#branch"
            lappend lines "echo \"${c}_${tag}_${supply}_i = \$&value\""
            lappend lines "unlet value"
        }
    }
    return $lines
}

proc study::temp_tag {temp} {
    return [string map {- m} t$temp]
}

proc study::gmin_tag {gmin} {
    return g[expr {round(-log10($gmin))}]
}

proc study::leakage_deck {name corner cases temps gmins} {
    variable corners
    set peak [dict get $corners $corner peak]
    set lines [list "* leakage $name" [model_lib $corner] ""]
    lappend lines {*}[leakage_lines $cases $peak]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    if {[llength $gmins] == 1} {
        lappend lines "* gmin at $gmins: the default 1e-12 across every junction reads"
        lappend lines "* tens of picowatts that no device draws"
    } else {
        lappend lines "* gmin swept to show where the figure stops moving"
    }
    foreach gmin $gmins {
        lappend lines "option gmin=$gmin"
        foreach temp $temps {
            lappend lines "option temp=$temp"
            lappend lines "op"
            lappend lines {*}[leakage_print $cases [temp_tag $temp]_[gmin_tag $gmin]]
            lappend lines "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    set cost [expr {[llength $cases] * [llength $temps] * [llength $gmins]}]
    write_deck $name [join $lines \n] $cost leakage \
        [dict create corner $corner cases $cases temps $temps gmins $gmins]
}

# runs, at most $jobs at once, longest first

proc study::run_all {} {
    variable decks
    variable jobs
    variable queue
    variable running 0
    variable finished 0
    set queue [lsort -decreasing -integer -index 1 \
        [lmap deck $decks {list [dict get $deck name] [dict get $deck cost]}]]
    set started [clock seconds]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set name [lindex $queue 0 0]
            set queue [lrange $queue 1 end]
            start $name
        }
        vwait study::finished
    }
    puts "all decks done in [expr {[clock seconds] - $started}] s"
}

proc study::deck {name} {
    variable decks
    foreach deck $decks {
        if {[dict get $deck name] eq $name} {
            return $deck
        }
    }
    error "no deck $name"
}

proc study::start {name} {
    variable running
    variable started_at
    set folder [dict get [deck $name] folder]
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b deck.cir 2>@1] r]
    cd $here
    set log [open [file join $folder out.txt] w]
    fconfigure $channel -blocking 0
    set started_at($name) [clock seconds]
    fileevent $channel readable [list study::drain $channel $log $name]
    incr running
    puts "started $name"
}

proc study::drain {channel log name} {
    variable running
    variable finished
    variable failures
    variable started_at
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: ngspice ended with an error ([string range $message 0 200])"
    }
    close $log
    incr running -1
    incr finished
    puts "finished $name in [expr {[clock seconds] - $started_at($name)}] s"
}

# reduction

proc study::reduce_cascade {deck} {
    variable results
    variable period
    set info [dict get $deck info]
    set folder [dict get $deck folder]
    set values [measure::read_printed [file join $folder out.txt]]
    set bits [bits]
    set windows [measure::pc_windows $period $bits 2]
    set span_start [lindex $windows 0 0]
    set span_end [lindex $windows end 1]
    set load_index 0
    foreach load [dict get $info loads] {
        set printed [measure::pick $values [dict get $deck name] load_$load_index]
        if {abs([dict get $printed load_$load_index] - $load) > 1e-9} {
            error "[dict get $deck name]: load $load_index printed as [dict get $printed load_$load_index], expected $load"
        }
        set table [measure::read_wrdata [file join $folder swing_$load_index.dat]]
        set index 0
        foreach bench [dict get $info benches] {
            incr index
            set b b$index
            set figure [measure::swing $table "v(${b}_y)" "v(${b}_yn)" $windows [dict get $info peak]]
            if {[lindex $bench 4] ne "none"} {
                set stats [measure::span_stats $table "v(${b}_vcc)" $span_start $span_end]
                dict set figure vcc_mean [dict get $stats mean]
                dict set figure vcc_least [dict get $stats least]
            }
            dict set figure deck [dict get $deck name]
            dict set results cascade [dict get $info corner] [lindex $bench 0] $load $figure
        }
        incr load_index
    }
}

proc study::reduce_leakage {deck} {
    variable results
    set info [dict get $deck info]
    set folder [dict get $deck folder]
    set name [dict get $deck name]
    set values [measure::read_printed [file join $folder out.txt]]
    foreach gmin [dict get $info gmins] {
        foreach temp [dict get $info temps] {
            set tag [temp_tag $temp]_[gmin_tag $gmin]
            foreach case [dict get $info cases] {
                set c [lindex $case 0]
                set wanted [list]
                foreach supply {vpwr vccs pc pcb} {
                    lappend wanted ${c}_${tag}_${supply}_v ${c}_${tag}_${supply}_i
                }
                set picked [measure::pick $values $name $wanted]
                set sum [measure::leakage $picked ${c}_$tag {vpwr vccs pc pcb}]
                dict set sum deck $name
                dict set results leakage [dict get $info corner] $gmin $temp $c $sum
            }
        }
    }
}

# tables

proc study::fmt {value digits} {
    return [format %.${digits}f $value]
}

proc study::pw {watts} {
    return [format %.3g [expr {$watts * 1e12}]]
}

proc study::swing_text {figure} {
    if {[llength [dict get $figure wrong]] > 0} {
        return "wrong value"
    }
    return [fmt [dict get $figure swing] 3]
}

proc study::passes {figure limit} {
    return [expr {[llength [dict get $figure wrong]] == 0 && [dict get $figure swing] >= $limit}]
}

proc study::rst_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set column 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $column]} {
                lset widths $column [string length $cell]
            }
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text [list $rule]
    lappend text [join [lmap cell $header width $widths {format %-${width}s $cell}] "  "]
    lappend text $rule
    foreach row $rows {
        lappend text [string trimright [join [lmap cell $row width $widths {format %-${width}s $cell}] "  "]]
    }
    lappend text $rule
    return [join $text \n]
}

# study plan

proc study::size_tag {sizes} {
    if {[llength $sizes] == 0} {
        return netlist
    }
    return [join [lmap width $sizes {format %.2f $width}] _]
}

proc study::plan_sizing {} {
    variable grid
    variable corners
    variable types
    foreach corner [dict keys $corners] {
        dict for {gate sets} $grid {
            set index 0
            foreach sizes $sets {
                set benches [list]
                foreach type [dict keys $types] {
                    lappend benches [list size_${gate}_${type}_[size_tag $sizes] $gate $type $sizes none]
                }
                cascade_deck sizing_${corner}_${gate}_[incr index] $corner $benches {0}
            }
        }
    }
}

proc study::plan_load {} {
    variable corners
    variable types
    variable loads
    foreach corner [dict keys $corners] {
        foreach gate {buf stack5} {
            foreach type [dict keys $types] {
                cascade_deck load_${corner}_${gate}_$type $corner \
                    [list [list load_${gate}_$type $gate $type {} none]] $loads
            }
        }
    }
}

proc study::plan_select {} {
    variable corners
    variable types
    variable select_sizes
    variable block_load
    foreach corner [dict keys $corners] {
        set benches [list]
        foreach type [dict keys $types] {
            lappend benches [list select_buf_$type buf $type $select_sizes none]
        }
        cascade_deck select_$corner $corner $benches [list 0 $block_load]
    }
}

proc study::plan_header {} {
    variable corners
    variable types
    variable header_sweep
    variable header_l
    foreach gate {buf stack5} {
        set benches [list]
        foreach type [dict keys $types] {
            lappend benches [list pfet_${gate}_$type $gate $type {} pfet]
        }
        cascade_deck header_pfet_$gate tt $benches {0}
    }
    foreach corner [dict keys $corners] {
        foreach gate {buf stack5} {
            foreach width $header_sweep {
                set benches [list]
                foreach type [dict keys $types] {
                    lappend benches [list nhdr_${gate}_${type}_[format %.2f $width] $gate $type {} \
                        [list nfet $width $header_l]]
                }
                cascade_deck header_${corner}_${gate}_[format %.2f $width] $corner $benches {0}
            }
        }
    }
}

proc study::leakage_cases {gates} {
    variable types
    variable header_w
    variable header_l
    set cases [list]
    foreach gate $gates {
        foreach type [dict keys $types] {
            lappend cases [list sleep_${gate}_$type $gate $type sleep [list nfet $header_w $header_l]]
            lappend cases [list standby_${gate}_$type $gate $type standby {}]
            lappend cases [list pfethdr_${gate}_$type $gate $type sleep pfet]
        }
    }
    return $cases
}

proc study::plan_leakage {} {
    variable corners
    variable leak_temps
    variable leak_gmin
    foreach corner [dict keys $corners] {
        leakage_deck leakage_$corner $corner [leakage_cases {buf stack5}] $leak_temps [list $leak_gmin]
    }
}

proc study::plan_gmin {} {
    variable gmins
    variable gmin_corner
    variable gmin_temps
    set cases [lsearch -all -inline -not -glob [leakage_cases {buf}] pfethdr_*]
    leakage_deck gmin_$gmin_corner $gmin_corner $cases $gmin_temps $gmins
}

# tables and judgements

proc study::figure {corner bench load} {
    variable results
    if {![dict exists $results cascade $corner $bench $load]} {
        error "no result for $bench at $corner, load $load fF"
    }
    return [dict get $results cascade $corner $bench $load]
}

proc study::leak {corner gmin temp case} {
    variable results
    if {![dict exists $results leakage $corner $gmin $temp $case]} {
        error "no leakage result for $case at $corner, $temp C, gmin $gmin"
    }
    return [dict get $results leakage $corner $gmin $temp $case]
}

proc study::miss {text} {
    variable failures
    lappend failures $text
}

# largest load of the sweep up to which every load holds the limit
proc study::largest_load {corner bench} {
    variable loads
    variable swing_limit
    set held ""
    foreach load $loads {
        if {![passes [figure $corner $bench $load] $swing_limit]} {
            break
        }
        set held $load
    }
    if {$held eq ""} {
        return "none"
    }
    if {$held == [lindex $loads end]} {
        return ">= $held"
    }
    return $held
}

proc study::table_sizing {} {
    variable grid
    variable types
    set rows [list]
    dict for {gate sets} $grid {
        foreach sizes $sets {
            set row [list $gate {*}[lmap width $sizes {format %.2f $width}]]
            foreach corner {tt ss} {
                foreach type [dict keys $types] {
                    lappend row [swing_text [figure $corner size_${gate}_${type}_[size_tag $sizes] 0]]
                }
            }
            lappend rows $row
        }
    }
    return [rst_table {Gate "Logic W" "Boost P W" "Boost N W" "tt nfet" "tt lvt" "ss nfet" "ss lvt"} $rows]
}

proc study::table_load {} {
    variable types
    variable block_load
    variable swing_target
    set rows [list]
    foreach gate {buf stack5} {
        foreach type [dict keys $types] {
            set row [list $gate $type]
            foreach corner {tt ss} {
                set bench load_${gate}_$type
                set base [figure $corner $bench 0]
                if {![passes $base $swing_target]} {
                    miss "$gate $type at $corner: swing [swing_text $base] at the bench load, below $swing_target ([dict get $base deck])"
                }
                lappend row [swing_text $base] [swing_text [figure $corner $bench $block_load]] \
                    [largest_load $corner $bench]
            }
            lappend rows $row
        }
    }
    return [rst_table [list Gate Type "tt bench" "tt +${block_load} fF" "tt largest fF" \
        "ss bench" "ss +${block_load} fF" "ss largest fF"] $rows]
}

proc study::table_loads_full {} {
    variable types
    variable loads
    set rows [list]
    foreach corner {tt ss} {
        foreach gate {buf stack5} {
            foreach type [dict keys $types] {
                set row [list $corner $gate $type]
                foreach load $loads {
                    lappend row [swing_text [figure $corner load_${gate}_$type $load]]
                }
                lappend rows $row
            }
        }
    }
    return [rst_table [concat Corner Gate Type [lmap load $loads {format "+%s fF" $load}]] $rows]
}

proc study::table_select {} {
    variable types
    variable block_load
    set rows [list]
    foreach type [dict keys $types] {
        set row [list $type]
        foreach corner {tt ss} {
            lappend row [swing_text [figure $corner select_buf_$type 0]] \
                [swing_text [figure $corner select_buf_$type $block_load]]
        }
        lappend rows $row
    }
    return [rst_table [list Type "tt bench" "tt +${block_load} fF" "ss bench" "ss +${block_load} fF"] $rows]
}

proc study::table_header {} {
    variable types
    variable header_sweep
    variable header_w
    variable swing_limit
    set pfet_rows [list]
    foreach gate {buf stack5} {
        foreach type [dict keys $types] {
            set result [figure tt pfet_${gate}_$type 0]
            lappend pfet_rows [list $gate $type [fmt [dict get $result vcc_mean] 3] \
                [fmt [dict get $result vcc_least] 3] [swing_text $result]]
        }
    }
    set sweep_rows [list]
    foreach width $header_sweep {
        foreach gate {buf stack5} {
            foreach type [dict keys $types] {
                set row [list [format %.2f $width] $gate $type]
                foreach corner {tt ss} {
                    set result [figure $corner nhdr_${gate}_${type}_[format %.2f $width] 0]
                    lappend row [fmt [dict get $result vcc_mean] 3] [swing_text $result]
                    if {abs($width - $header_w) < 1e-9 && ![passes $result $swing_limit]} {
                        miss "header W $width with $gate $type at $corner: swing [swing_text $result] ([dict get $result deck])"
                    }
                }
                lappend sweep_rows $row
            }
        }
    }
    return [list \
        [rst_table {Gate Type "VCC mean V" "VCC least V" Swing} $pfet_rows] \
        [rst_table {"Header W" Gate Type "tt VCC mean V" "tt swing" "ss VCC mean V" "ss swing"} $sweep_rows]]
}

proc study::table_leakage {} {
    variable types
    variable corners
    variable leak_temps
    variable leak_gmin
    set rows [list]
    foreach gate {buf stack5} {
        foreach type [dict keys $types] {
            foreach corner [dict keys $corners] {
                foreach temp $leak_temps {
                    set sleep [leak $corner $leak_gmin $temp sleep_${gate}_$type]
                    set standby [leak $corner $leak_gmin $temp standby_${gate}_$type]
                    set pfet [leak $corner $leak_gmin $temp pfethdr_${gate}_$type]
                    lappend rows [list $gate $type $corner $temp [pw [dict get $sleep total]] \
                        [pw [dict get $sleep parts vpwr]] [pw [dict get $standby total]] \
                        [pw [dict get $standby parts vpwr]] [pw [dict get $pfet total]]]
                }
            }
        }
    }
    return [rst_table {Gate Type Corner "Temp C" "Sleep pW" "Sleep VPWR pW" "Standby pW" \
        "Standby VPWR pW" "Sleep, pfet header pW"} $rows]
}

proc study::table_gmin {} {
    variable gmins
    variable gmin_corner
    variable gmin_temps
    variable leak_gmin
    variable gmin_tolerance
    variable types
    set names [list]
    foreach bench {sleep standby} {
        foreach type [dict keys $types] {
            lappend names ${bench}_buf_$type
        }
    }
    set rows [list]
    foreach temp $gmin_temps {
        foreach gmin $gmins {
            set row [list $temp $gmin]
            foreach name $names {
                lappend row [pw [dict get [leak $gmin_corner $gmin $temp $name] total]]
            }
            lappend rows $row
        }
        set relative [list $temp "deviation below $leak_gmin"]
        set absolute [list $temp "the same in pW"]
        foreach name $names {
            set sweep [lmap gmin $gmins {list $gmin [dict get [leak $gmin_corner $gmin $temp $name] total]}]
            set verdict [measure::gmin_flat $sweep $leak_gmin $gmin_tolerance]
            set percent [format %.3g%% [expr {100 * [dict get $verdict deviation]}]]
            set reference [dict get [leak $gmin_corner $leak_gmin $temp $name] total]
            lappend relative $percent
            lappend absolute [pw [expr {[dict get $verdict deviation] * $reference}]]
            if {![dict get $verdict flat]} {
                miss "gmin sweep of $name at $gmin_corner, $temp C moves by $percent below $leak_gmin, more than [expr {100 * $gmin_tolerance}]%"
            }
        }
        lappend rows $relative $absolute
    }
    return [rst_table [linsert [lmap name $names {string map {_buf_ " "} $name}] 0 "Temp C" gmin] $rows]
}

# type decision, step by step
proc study::decision {} {
    variable types
    variable corners
    variable leak_temps
    variable leak_gmin
    variable swing_limit
    variable block_load
    set lines [list]
    set conditions [list]
    foreach gate {buf stack5} {
        foreach corner [dict keys $corners] {
            foreach temp $leak_temps {
                lappend conditions [list $gate $corner $temp]
            }
        }
    }

    set largest 0.0
    set lower_sleep [dict create nfet 0 lvt 0]
    foreach condition $conditions {
        lassign $condition gate corner temp
        set nfet [dict get [leak $corner $leak_gmin $temp sleep_${gate}_nfet] total]
        set lvt [dict get [leak $corner $leak_gmin $temp sleep_${gate}_lvt] total]
        set difference [expr {abs($lvt - $nfet) / min($lvt, $nfet)}]
        if {$difference > $largest} {
            set largest $difference
        }
        if {$difference > 0.10} {
            dict incr lower_sleep [expr {$nfet < $lvt ? "nfet" : "lvt"}]
        }
    }
    lappend lines "sleep: largest difference between the types [format %.1f%% [expr {100 * $largest}]] over [llength $conditions] conditions"
    set count [llength $conditions]
    set choice ""
    foreach type {nfet lvt} {
        if {[dict get $lower_sleep $type] == $count} {
            set choice $type
            lappend lines "sleep decides: $type is lower by more than 10% in every condition"
        }
    }

    if {$choice eq ""} {
        set lower_standby [dict create nfet 0 lvt 0]
        set smallest ""
        foreach condition $conditions {
            lassign $condition gate corner temp
            set nfet [dict get [leak $corner $leak_gmin $temp standby_${gate}_nfet] total]
            set lvt [dict get [leak $corner $leak_gmin $temp standby_${gate}_lvt] total]
            if {$nfet != $lvt} {
                dict incr lower_standby [expr {$nfet < $lvt ? "nfet" : "lvt"}]
            }
            set ratio [expr {max($nfet, $lvt) / min($nfet, $lvt)}]
            if {$smallest eq "" || $ratio < $smallest} {
                set smallest $ratio
            }
        }
        lappend lines "sleep does not decide; standby: nfet lower in [dict get $lower_standby nfet], lvt lower in [dict get $lower_standby lvt] of $count conditions, smallest ratio [format %.2f $smallest]"
        foreach {type other} {nfet lvt lvt nfet} {
            if {[dict get $lower_standby $type] > 0 && [dict get $lower_standby $other] == 0} {
                set choice $type
            }
        }
        if {$choice eq ""} {
            lappend lines "standby does not decide either"
            miss "decision: neither sleep nor standby leakage orders the types in every condition"
            return $lines
        }
        lappend lines "standby picks $choice"
    }

    set other [expr {$choice eq "nfet" ? "lvt" : "nfet"}]
    set held [dict create]
    set held_select [dict create]
    foreach type [list $choice $other] {
        set verdicts [list]
        set all 1
        foreach gate {buf stack5} {
            set result [figure ss load_${gate}_$type $block_load]
            lappend verdicts "$gate [swing_text $result]"
            if {![passes $result $swing_limit]} {
                set all 0
            }
        }
        dict set held $type $all
        lappend lines "ss, -40 C, +$block_load fF with $type at the study sizes: [join $verdicts {, }]"
    }
    if {[dict get $held $choice]} {
        lappend lines "chosen: $choice"
        return $lines
    }
    if {[dict get $held $other]} {
        lappend lines "$choice misses the swing limit and $other holds it; chosen: $other"
        return $lines
    }
    foreach type [list $choice $other] {
        set result [figure ss select_buf_$type $block_load]
        dict set held_select $type [passes $result $swing_limit]
        lappend lines "ss, -40 C, +$block_load fF with $type in the select buffer: [swing_text $result]"
    }
    if {[dict get $held_select $choice]} {
        lappend lines "both types miss at the study sizes, and the select buffer holds the limit with $choice; chosen: $choice"
    } elseif {[dict get $held_select $other]} {
        lappend lines "$choice misses in the select buffer and $other holds it; chosen: $other"
    } else {
        lappend lines "no type holds the swing limit at +$block_load fF"
        miss "decision: no type holds the swing limit at +$block_load fF at ss"
    }
    return $lines
}

proc study::main {argv} {
    variable root
    variable out
    variable parts
    variable decks
    variable failures
    variable use_cdl
    variable grid
    variable block_load

    options $argv
    set out [file join $root build study]
    file mkdir $out
    if {$use_cdl && ![file exists [file join $root cdl sbl_buf_x2.cdl]]} {
        puts stderr "cdl/sbl_buf_x2.cdl does not exist yet"
        exit 2
    }

    foreach part $parts {
        plan_$part
        if {$part eq "load"} {
            plan_select
        }
    }
    set started [clock seconds]
    run_all

    foreach deck $decks {
        if {[catch {reduce_[dict get $deck kind] $deck} message]} {
            miss "[dict get $deck name]: $message"
        }
    }

    set sections [list]
    set titles {
        sizing "Sizing sweep, swing at the bench load"
        load "Swing at the final sizes"
        header "Sleep header"
        leakage "Leakage"
        gmin "gmin sweep"
    }
    foreach part $parts {
        lappend sections [dict get $titles $part] ""
        if {[catch {
            switch -- $part {
                sizing {
                    lappend sections [table_sizing]
                }
                load {
                    lappend sections [table_load] "" [table_loads_full] "" \
                        "Select driver probe, buf at [join $::study::select_sizes /] um:" "" [table_select]
                }
                header {
                    lassign [table_header] pfet sweep
                    lappend sections "pfet header, gate at 0 V, tt:" "" $pfet "" "nfet header sweep:" "" $sweep
                }
                leakage {
                    lappend sections [table_leakage]
                }
                gmin {
                    lappend sections [table_gmin]
                }
            }
        } message]} {
            miss "table $part: $message"
        }
        lappend sections ""
    }
    if {"leakage" in $parts && "load" in $parts} {
        lappend sections "Decision" ""
        if {[catch {lappend sections {*}[lmap line [decision] {string cat "- " $line}]} message]} {
            miss "decision: $message"
        }
        lappend sections ""
    }

    set words [lmap word $argv {expr {[regexp {\s} $word] ? "\"$word\"" : $word}}]
    set command "tclsh bench/study.tcl [join $words { }]"
    set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M"]
    set channel [open [file join $out tables.rst] w]
    puts $channel ".. written by bench/study.tcl"
    puts $channel ".. run: [string trim $command], $stamp, [expr {[clock seconds] - $started}] s"
    if {$use_cdl} {
        puts $channel ".. sbl_buf_x2 from cdl/sbl_buf_x2.cdl"
    }
    puts $channel ""
    puts $channel [join $sections \n]
    close $channel
    puts "tables in [file join $out tables.rst]"

    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts "miss: $failure"
        }
        exit 1
    }
    puts "every figure within its limit"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study::main $argv
}
