#!/usr/bin/env tclsh

namespace eval sleep_check [list variable root [file dirname [file dirname [file normalize [info script]]]]]
source [file join $sleep_check::root bench sleep_post.tcl]

namespace eval sleep_check {
    variable root
    variable out [file join $root build sleep_check]
    variable run ""

    # the SBL cells checked, every base cell of bench/cascade_cells.tcl unless
    # -cells names others
    variable cells ""
    variable well_cell sbl_tap
    variable deck [file join $root bench sleep.sp]

    variable sum_tolerance 0.01
    variable hand_tolerance 0.03
    variable gmin 1e-15
    variable boltzmann 8.617333262e-5

    variable nwell_model_file ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
    variable nwell_model sky130_fd_pr__model__parasitic__diode_ps2nw
    variable fet_file combined/continuous/models_fet.spice
    variable pfet_cards phighvt_model.*
    variable pfet sky130_fd_pr__pfet_01v8_hvt

    # DC parameters of the diode that bench/sleep.sp copies from the kit
    variable copied {js jsw n rs ik bv ibv eg xti tref}
    variable header "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905"

    variable failures [list]
}

proc sleep_check::usage {} {
    puts stderr "usage: tclsh bench/sleep_check.tcl -run RUN_FOLDER ?-out FOLDER? ?-cells LIST?"
    exit 2
}

proc sleep_check::options {argv} {
    variable run
    variable out
    variable cells
    foreach {option value} $argv {
        switch -- $option {
            -run {set run $value}
            -out {set out [file normalize $value]}
            -cells {set cells $value}
            default {usage}
        }
    }
    if {[llength $argv] % 2 || $run eq ""} {
        usage
    }
    if {$cells eq ""} {
        set cells [lmap cell [cascade_cells::cells] {expr {[cascade_cells::is_twin $cell] ? [continue] : $cell}}]
    }
}

proc sleep_check::read_text {path} {
    if {![file readable $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sleep_check::kit_file {relative} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech {*}[file split $relative]]
}

# model cards
#
# Returns a dict of card name to a dict of its parameters as written, for
# every .model whose name matches pattern. Comment lines inside a card do not
# end it, as the kit's diode cards have them between continuations.

proc sleep_check::model_cards {path pattern} {
    set cards [dict create]
    set current ""
    foreach line [split [read_text $path] \n] {
        set line [lindex [split $line ";"] 0]
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.model\s+(\S+)(.*)$} $line -> name rest]} {
            set current ""
            if {[string match $pattern $name]} {
                set current $name
                dict set cards $name [dict create]
                set line $rest
            }
        } elseif {![regexp {^\s*\+(.*)$} $line -> line]} {
            set current ""
        }
        if {$current eq ""} {
            continue
        }
        foreach {- key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^\}]*\}|\S+)} $line] {
            dict set cards $current [string tolower $key] $value
        }
    }
    if {[dict size $cards] == 0} {
        error "$path: no model card $pattern"
    }
    return $cards
}

# a plain number or a quotient of two, as the kit writes some parameters
proc sleep_check::number {text} {
    set text [string trim $text "'\{\} "]
    if {[measure::is_number $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([^/]+)/([^/]+)$} $text -> top bottom]
            && [measure::is_number $top] && [measure::is_number $bottom] && $bottom != 0} {
        return [expr {double($top) / $bottom}]
    }
    error "'$text' is not a number"
}

proc sleep_check::card_value {card name args} {
    if {![dict exists $card $name]} {
        if {[llength $args] == 1} {
            return [lindex $args 0]
        }
        error "parameter $name missing"
    }
    if {[catch {number [dict get $card $name]} value]} {
        error "parameter $name: $value"
    }
    return $value
}

proc sleep_check::diode_params {card} {
    set params [dict create]
    foreach name {js jsw n eg xti tref} {
        dict set params $name [card_value $card $name]
    }
    dict set params ns [card_value $card ns 1.0]
    return $params
}

# every bin of the pfet must carry the same junction parameters
proc sleep_check::junction_params {cards} {
    set params ""
    dict for {name card} $cards {
        foreach {key fixed} {permod 1 diomod 1 tempmod 0} {
            if {[card_value $card $key] != $fixed} {
                error "$name: $key is [card_value $card $key], the hand calculation takes $fixed"
            }
        }
        set these [dict create]
        foreach key {jss jsws njs xtis tnom} {
            dict set these $key [card_value $card $key]
        }
        foreach {key default} {jswgs 0.0 bg0sub 1.16 tbgasub 7.02e-4 tbgbsub 1108.0 dwj 0.0} {
            dict set these $key [card_value $card $key $default]
        }
        if {$params eq ""} {
            set params $these
        } elseif {$params ne $these} {
            error "$name: junction parameters differ from the other bins"
        }
    }
    return $params
}

# hand calculations, reverse current in A at volts across the junction
#
# ngspice's diode with tlev 0 scales the area and sidewall parts with their own
# emission coefficients, and the sidewall's defaults to 1 where the kit gives none.

proc sleep_check::diode_reverse {params area perimeter temp volts} {
    variable boltzmann
    set kelvin [expr {$temp + 273.15}]
    set nominal [expr {[dict get $params tref] + 273.15}]
    set vt [expr {$boltzmann * $kelvin}]
    set ratio [expr {$kelvin / $nominal}]
    set total 0.0
    foreach {density size emission} [list [dict get $params js] $area [dict get $params n] \
            [dict get $params jsw] $perimeter [dict get $params ns]] {
        set scale [expr {exp(($ratio - 1) * [dict get $params eg] / ($emission * $vt)
                              + [dict get $params xti] / $emission * log($ratio))}]
        set total [expr {$total + $density * $size * $scale * (1 - exp(-$volts / ($emission * $vt)))}]
    }
    return $total
}

# BSIM4 source or drain junction, diomod 1 and tempmod 0; area in um2 and
# perimeters in um under the kit's scale of 1e-6, the gate edge taken out
# of the perimeter as permod 1 does
proc sleep_check::junction_reverse {params area perimeter width temp volts} {
    variable boltzmann
    set kelvin [expr {$temp + 273.15}]
    set nominal [expr {[dict get $params tnom] + 273.15}]
    set gap_nominal [expr {[dict get $params bg0sub]
        - [dict get $params tbgasub] * $nominal ** 2 / ($nominal + [dict get $params tbgbsub])}]
    set gap [expr {[dict get $params bg0sub]
        - [dict get $params tbgasub] * $kelvin ** 2 / ($kelvin + [dict get $params tbgbsub])}]
    set exponent [expr {$gap_nominal / ($boltzmann * $nominal) - $gap / ($boltzmann * $kelvin)
        + [dict get $params xtis] * log($kelvin / $nominal)}]
    set scale [expr {exp($exponent / [dict get $params njs])}]

    set width [expr {$width - 2 * [dict get $params dwj]}]
    set side [expr {max(0.0, $perimeter - $width)}]
    set saturation [expr {([dict get $params jss] * $area * 1e-12 + [dict get $params jsws] * $side * 1e-6
        + [dict get $params jswgs] * $width * 1e-6) * $scale}]
    set vt [expr {$boltzmann * $kelvin * [dict get $params njs]}]
    return [expr {$saturation * (1 - exp(-$volts / $vt))}]
}

# geometry

proc sleep_check::layout_path {cell} {
    variable root
    set drawn [file join $root cells $cell $cell.mag]
    if {[file exists $drawn]} {
        return $drawn
    }
    return [file join $root build mag $cell.mag]
}

# the n-well of a Magic layout, which must be one rectangle; um2 and um
proc sleep_check::nwell_outline {path} {
    set unit 0.01
    set layer ""
    set rects [list]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> top bottom]} {
            set unit [expr {0.01 * $top / $bottom}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer eq "nwell" && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    if {[llength $rects] != 1} {
        error "$path: the n-well is [llength $rects] rectangles, the bench takes one"
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $unit}]
    set height [expr {($y2 - $y1) * $unit}]
    return [dict create area [expr {$width * $height}] perimeter [expr {2 * ($width + $height)}]]
}

# n-well diodes of the deck: {bench cell} to {area perimeter}
proc sleep_check::deck_diodes {path} {
    set diodes [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^d(sleep|standby)_(\S+)_nwell\s.*\marea=(\S+)\s+pj=(\S+)} $line -> bench cell area perimeter]} {
            dict set diodes [list $bench $cell] [list [number $area] [number $perimeter]]
        }
    }
    return $diodes
}

# drain and source junctions of every pfet in a netlist, each {node area
# perimeter width}; the hand calculation takes the body on VPWR
proc sleep_check::pfet_junctions {path pfet} {
    set junctions [list]
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lsearch -exact $words $pfet] < 0} {
            continue
        }
        if {[lsearch -exact $words $pfet] != 5} {
            error "$path: [lindex $words 0] has not four terminals before $pfet"
        }
        lassign $words name drain gate source body
        if {$body ne "VPWR"} {
            error "$path: the body of $name is on $body, not on VPWR"
        }
        set sizes [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} [join [lrange $words 6 end]]] {
            dict set sizes $key [number $value]
        }
        foreach key {ad pd as ps w} {
            if {![dict exists $sizes $key]} {
                error "$path: a $pfet has no $key"
            }
        }
        lappend junctions [list $drain [dict get $sizes ad] [dict get $sizes pd] [dict get $sizes w]]
        lappend junctions [list $source [dict get $sizes as] [dict get $sizes ps] [dict get $sizes w]]
    }
    if {[llength $junctions] == 0} {
        error "$path: no $pfet"
    }
    return $junctions
}

# the level of each pin of a cell in the sleep bench: supplies and inputs as
# the bench drives them, and the output rails as the run printed them
proc sleep_check::pin_levels {cell values vdd} {
    set levels [dict create]
    foreach port [cascade_cells::ports $cell] {
        switch -- $port {
            VPWR {dict set levels $port $vdd}
            VCC {}
            Y - Y_N {
                set name sleep_${cell}_[string tolower $port]_v
                dict set levels $port [dict get [measure::pick $values run.log $name] $name]
            }
            default {dict set levels $port 0.0}
        }
    }
    return $levels
}

# the current (A) that VPWR drives through the junctions of every pfet, each
# reverse biased by VPWR less the level of its node, with gmin across it
proc sleep_check::pfet_reverse {params junctions levels temp vdd} {
    variable gmin
    set total 0.0
    foreach junction $junctions {
        lassign $junction node area perimeter width
        if {![dict exists $levels $node]} {
            error "a pfet junction is on $node, whose level the run does not give"
        }
        set volts [expr {$vdd - [dict get $levels $node]}]
        set total [expr {$total + [junction_reverse $params $area $perimeter $width $temp $volts] + $gmin * $volts}]
    }
    return $total
}

# comparisons

proc sleep_check::deviation {measured expected} {
    if {$expected == 0} {
        error "expected figure is zero"
    }
    return [expr {abs($measured - $expected) / abs($expected)}]
}

proc sleep_check::compare {label measured expected tolerance} {
    variable failures
    set relative [deviation $measured $expected]
    set verdict [expr {$relative <= $tolerance ? "agrees" : "MISSES"}]
    puts [format "%-54s %12.6g %12.6g  %6.3f%%  %s (within %g%%)" $label \
        [expr {$measured * 1e12}] [expr {$expected * 1e12}] [expr {100 * $relative}] $verdict \
        [expr {100 * $tolerance}]]
    if {$relative > $tolerance} {
        lappend failures $label
    }
    return $relative
}

# the run that signoff made: its corner, temperature and supplies
proc sleep_check::run_conditions {folder} {
    set text [read_text [file join $folder run.sp]]
    if {![regexp -line {^\.include\s+\S*/corners/(\w+)\.spice\s*$} $text -> corner]} {
        error "$folder/run.sp includes no corner of the kit"
    }
    if {![regexp -line {^\.temp\s+(\S+)} $text -> temp]} {
        error "$folder/run.sp has no .temp"
    }
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $text -> vdd]} {
        error "$folder/run.sp has no vdd"
    }
    if {![regexp -line {^\.param\s+vcc\s*=\s*(\S+)} $text -> vcc]} {
        error "$folder/run.sp has no vcc"
    }
    return [dict create corner $corner temp [number $temp] vdd [number $vdd] vcc [number $vcc]]
}

# the nodes of a cell alone in sleep, its inputs on VGND
proc sleep_check::sleep_pins {cell} {
    set nodes {Y y Y_N y_n PC pc PC_B pcb VCC vcc VGND 0 VPWR vpwr}
    return [lmap port [cascade_cells::ports $cell] {
        expr {[dict exists $nodes $port] ? [dict get $nodes $port] : 0}
    }]
}

# the deck of one cell alone, summed by ngspice from its sources' own power.
# The rails of the boost pair have two sleep states, and the operating point
# is started from the bench's, so that both decks solve the same one
proc sleep_check::single_deck {cell corner conditions netlist outline levels} {
    variable header
    variable gmin
    variable nwell_model_file
    variable nwell_model
    return [list "* $cell alone in sleep" \
        ".lib \"[kit_file combined/sky130.lib.spice]\" $corner" \
        ".param ${nwell_model}__ajunction_mult=1 ${nwell_model}__pjunction_mult=1" \
        ".include \"[kit_file $nwell_model_file]\"" \
        ".include \"$netlist\"" \
        ".temp [dict get $conditions temp]" \
        "" \
        "vvpwr vpwr 0 [dict get $conditions vdd]" \
        "vvhdr vhdr 0 [dict get $conditions vcc]" \
        "vpc pc 0 0" \
        "vpcb pcb 0 0" \
        "xhdr vhdr 0 vcc 0 sky130_fd_pr__nfet_01v8 $header" \
        "xcell [sleep_pins $cell] $cell" \
        "dnwell 0 vpwr $nwell_model area=[dict get $outline area] pj=[dict get $outline perimeter]" \
        ".nodeset v(y)=[dict get $levels Y] v(y_n)=[dict get $levels Y_N]" \
        "" \
        ".control" \
        "set num_threads=1" \
        "option gmin=$gmin" \
        "op" \
        "let total = -(@vvpwr\[p\] + @vvhdr\[p\] + @vpc\[p\] + @vpcb\[p\])" \
        "echo \"single_leakage_w = \$&total\"" \
        "let vpwr_part = -@vvpwr\[p\]" \
        "echo \"single_vpwr_w = \$&vpwr_part\"" \
        ".endc" \
        ".end"]
}

proc sleep_check::single_run {cell corner conditions outline levels} {
    variable root
    variable out

    set folder [file join $out single_${cell}_$corner]
    file delete -force $folder
    file mkdir $folder
    file copy [kit_file combined/spinit] [file join $folder .spiceinit]
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "$netlist not found (signoff extract signoff/sbl.toml $cell)"
    }
    set channel [open [file join $folder deck.cir] w]
    puts $channel [join [single_deck $cell $corner $conditions $netlist $outline $levels] \n]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.cir > out.txt 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    return [measure::pick [measure::read_printed [file join $folder out.txt]] $folder/deck.cir \
        {single_leakage_w single_vpwr_w}]
}

proc sleep_check::main {argv} {
    variable run
    variable out
    variable cells
    variable well_cell
    variable deck
    variable sum_tolerance
    variable hand_tolerance
    variable gmin
    variable nwell_model_file
    variable nwell_model
    variable fet_file
    variable pfet_cards
    variable pfet
    variable copied
    variable failures
    variable root

    options $argv
    file mkdir $out
    set conditions [run_conditions $run]
    set corner [dict get $conditions corner]
    set temp [dict get $conditions temp]
    set vdd [dict get $conditions vdd]
    set values [measure::read_printed [file join $run run.log]]
    set figures [sleep::reduce $values]
    puts "run $run: $corner, $temp C, VPWR $vdd V; figures in pW\n"
    puts [format "%-54s %12s %12s  %7s" "" measured expected deviation]

    # the deck's copy of the kit's diode, and its geometry against the layouts
    set kit [dict get [model_cards [kit_file $nwell_model_file] $nwell_model] $nwell_model]
    set copy [dict get [model_cards $deck sbl_nwell_psub] sbl_nwell_psub]
    foreach name $copied {
        if {[card_value $copy $name] != [card_value $kit $name]} {
            lappend failures "deck parameter $name"
            puts "deck parameter $name is [card_value $copy $name], the kit's is [card_value $kit $name]"
        }
    }
    set diodes [deck_diodes $deck]
    foreach name $sleep::cells {
        set outline [nwell_outline [layout_path $name]]
        foreach bench {sleep standby} {
            if {![dict exists $diodes [list $bench $name]]} {
                error "$deck: no n-well diode for $name in $bench"
            }
            lassign [dict get $diodes [list $bench $name]] area perimeter
            if {abs($area - [dict get $outline area]) > 1e-3 || abs($perimeter - [dict get $outline perimeter]) > 1e-3} {
                lappend failures "n-well of $name in $bench"
                puts "n-well of $name in $bench: deck $area um2 and $perimeter um, layout\
                    [format %.4f [dict get $outline area]] um2 and [format %.4f [dict get $outline perimeter]] um"
            }
        }
    }

    # the n-well junction floor by hand
    set nwell [diode_params $kit]
    set outline [nwell_outline [layout_path $well_cell]]
    set hand [expr {$vdd * ([diode_reverse $nwell [dict get $outline area] [dict get $outline perimeter] $temp $vdd]
        + $gmin * $vdd)}]
    compare "$well_cell VPWR part, bench / n-well by hand" [dict get $figures $well_cell vpwr] $hand $hand_tolerance

    set junction [junction_params [model_cards [kit_file $fet_file] $pfet_cards]]
    set parts [list]
    foreach cell $cells {
        # the bench's sum against the cell run alone
        set outline [nwell_outline [layout_path $cell]]
        set levels [pin_levels $cell $values $vdd]
        set single [single_run $cell $corner $conditions $outline $levels]
        compare "$cell leakage, bench / cell alone" \
            [dict get $figures $cell leakage] [dict get $single single_leakage_w] $sum_tolerance
        compare "$cell VPWR part, bench / cell alone" \
            [dict get $figures $cell vpwr] [dict get $single single_vpwr_w] $sum_tolerance

        # the n-well and the pfet junctions by hand, each pfet drain at the
        # level of its rail in the run
        set well [expr {[diode_reverse $nwell [dict get $outline area] [dict get $outline perimeter] $temp $vdd]
            + $gmin * $vdd}]
        set pmos [pfet_reverse $junction [pfet_junctions [file join $root build extracted $cell.spice] $pfet] \
            $levels $temp $vdd]
        compare "$cell VPWR part, bench / n-well and pfet by hand" \
            [dict get $figures $cell vpwr] [expr {$vdd * ($well + $pmos)}] $hand_tolerance
        lappend parts [format "%s: n-well %.4g pW, %s junctions %.4g pW, Y at %.4g V and Y_N at %.4g V" $cell \
            [expr {$vdd * $well * 1e12}] $pfet [expr {$vdd * $pmos * 1e12}] [dict get $levels Y] [dict get $levels Y_N]]
    }
    puts "\nhand parts of [join $parts "\nhand parts of "]"
    puts "$nwell_model: [join [lmap {key value} $nwell {list $key=$value}] {, }]"
    puts "$pfet ($pfet_cards): [join [lmap {key value} $junction {list $key=$value}] {, }]"

    if {[llength $failures] > 0} {
        puts "\nsleep check FAILED: [join $failures {; }]"
        return 1
    }
    puts "\nsleep check passed"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sleep_check::main $argv} status]} {
        puts stderr "sleep_check.tcl: $status"
        exit 1
    }
    exit $status
}
