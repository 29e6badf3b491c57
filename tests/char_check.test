package require tcltest 2.5
namespace import tcltest::*

# signoff simulates no setup or hold under vectors, so the committed
# figures are simulated again here, a deck for each cell and corner

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build char tests check]
source [file join $root char char.tcl]
file delete -force $work
file mkdir $work

set cells {sbl_buf_x2 sbl_buf_x2_pcb sbl_and2_x1 sbl_and2_x1_pcb sbl_xor2_x1 sbl_xor2_x1_pcb}
set margin 0.3

# the libraries under test; CHAR_CHECK_LIB names another folder, such as
# build/lib, to check a run before it is committed
set libraries [file join $root lib]
if {[info exists env(CHAR_CHECK_LIB)]} {
    set libraries [file normalize $env(CHAR_CHECK_LIB)]
}

proc library {corner} {
    char::liberty::read_file [file join $::libraries sbl_$corner.lib]
}

# the one value of a scalar constraint table
proc constraint {cell pin type form} {
    set found [list]
    foreach timing [char::liberty::children [char::liberty::child $cell pin $pin] timing] {
        if {[char::liberty::attribute $timing timing_type] eq $type} {
            foreach table [char::liberty::children $timing $form] {
                lappend found {*}[char::liberty::rows $table]
            }
        }
    }
    if {[llength $found] != 1 || [llength [lindex $found 0]] != 1} {
        error "$pin: [llength $found] $type $form tables, expected one scalar"
    }
    return [lindex $found 0 0]
}

# the step (ns) signoff takes at the first load and slew, from the tables
proc first_step {cell} {
    set step 2.0
    foreach pin {Y Y_N} {
        foreach timing [char::liberty::children [char::liberty::child $cell pin $pin] timing] {
            foreach {delay slew} {cell_rise rise_transition cell_fall fall_transition} {
                set delays [char::liberty::children $timing $delay]
                if {[llength $delays] == 0} {
                    continue
                }
                set d [lindex [char::liberty::rows [lindex $delays 0]] 0 0]
                set s [lindex [char::liberty::rows [lindex [char::liberty::children $timing $slew] 0]] 0 0]
                set step [expr {max($step, 4 * $d + 5 * $s)}]
            }
        }
    }
    return $step
}

# the output that goes high when a data rail arrives under a side state, by
# the Liberty's next_state and the outputs' functions
proc raised {cell pairs rail side} {
    set storage [lindex [char::liberty::children $cell ff] 0]
    set levels $side
    foreach {true false} $pairs {
        if {$rail in [list $true $false]} {
            dict set levels $true [expr {$rail eq $true}]
        }
    }
    set state [char::liberty::evaluate [char::liberty::expression [char::liberty::attribute $storage next_state]] $levels]
    lassign [dict get $storage names] own inverse
    foreach pin {Y Y_N} {
        set function [char::liberty::attribute [char::liberty::child $cell pin $pin] function]
        if {($function eq $own && $state) || ($function eq $inverse && !$state)} {
            return $pin
        }
    }
    error "no output goes high when $rail arrives with {$side}"
}

# PWL text of straight ramps {centre length target} from a level, which add
# where they overlap and are clipped to 0 and 1
proc pwl {vdd start ramps} {
    set pieces [list]
    set level $start
    foreach ramp [lsort -real -index 0 $ramps] {
        lassign $ramp centre length target
        lappend pieces [list [expr {$centre - $length / 2}] $length [expr {$target - $level}]]
        set level $target
    }
    set times [lsort -real -unique [concat 0 [lmap piece $pieces {lindex $piece 0}] \
        [lmap piece $pieces {expr {[lindex $piece 0] + [lindex $piece 1]}}]]]
    set points [list]
    foreach time $times {
        set value $start
        foreach piece $pieces {
            lassign $piece from length change
            set value [expr {$value + $change * min(1.0, max(0.0, ($time - $from) / $length))}]
        }
        lappend points [format %.12g [expr {$time * 1e-9}]] [expr {min(1.0, max(0.0, $value)) * $vdd}]
    }
    return "pwl([join $points] 1000 [lindex $points end])"
}

# One transient of a setup or hold case: the other rail is captured a step
# after the start and the phase falls a step later with the pair at the
# spacer (setup), or the phase falls from the capture (hold). The other
# pairs hold the side state throughout. All times in ns.
proc case_lines {tag kind rail other side pairs offset step clock vdd high low} {
    set quick [expr {0.05 / 0.6}]
    set phase [expr {0.4 / 0.6}]
    set data [expr {0.2 / 0.6}]
    set ramps [dict create $clock [list [list $step $quick 1]] $other [list [list $step $quick 0]] $rail {}]
    if {$kind eq "setup"} {
        set edge [expr {3 * $step + $phase}]
        dict lappend ramps $clock [list [expr {2 * $step}] $quick 0] [list $edge $phase 1]
        dict lappend ramps $rail [list [expr {$edge - $offset}] $data 1] [list $edge $data 0]
        set end [expr {$edge + $step}]
    } else {
        set edge [expr {2 * $step + $phase}]
        dict lappend ramps $clock [list $edge $phase 0]
        dict lappend ramps $rail [list [expr {$edge + $offset}] $data 1]
        set end [expr {$edge + $step}]
    }
    set starts [dict create $rail 0 $other 1 $clock 0]
    foreach {true false} $pairs {
        if {[dict exists $side $true]} {
            dict set starts $true [dict get $side $true]
            dict set starts $false [expr {![dict get $side $true]}]
            dict set ramps $true {}
            dict set ramps $false {}
        }
    }
    set lines [list]
    dict for {pin start} $starts {
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [string range [pwl $vdd $start [dict get $ramps $pin]] 4 end-1] \]"
    }
    lappend lines "tran 1p ${end}n 0 5p"
    if {$kind eq "setup"} {
        set judged [expr {$edge + 0.9 * $step}]
        lappend lines "meas tran ${tag}_high find v([string tolower $high]) at=${judged}n" \
            "meas tran ${tag}_low find v([string tolower $low]) at=${judged}n" \
            "echo \"${tag}_high = \$&${tag}_high\"" "echo \"${tag}_low = \$&${tag}_low\""
    } else {
        lappend lines "meas tran ${tag}_peak max v([string tolower $high]) from=${step}n to=${end}n" \
            "echo \"${tag}_peak = \$&${tag}_peak\""
    }
    lappend lines "destroy all"
    return $lines
}

proc case_tag {kind rail side which} {
    string tolower ${kind}_${rail}_s${side}_$which
}

# every case of a cell at a corner: the constraint from the Liberty, moved by
# the margin to each side, under each side state, simulated in one deck
proc cases {corner name} {
    global margin
    set library [library $corner]
    set cell [char::liberty::child $library cell $name]
    if {$cell eq ""} {
        error "$name is not in [file join $::libraries sbl_$corner.lib]"
    }
    set description [char::cells::describe $name]
    set pairs [dict get $description pairs]
    set clock [char::liberty::attribute [lindex [char::liberty::children $cell ff] 0] clocked_on]
    set corners [char::corners [file join $::root signoff sbl.limits.toml]]
    set vdd [char::liberty::attribute $library nom_voltage]
    set vcc [dict get $corners $corner vcc]
    if {$vdd != [dict get $corners $corner vdd]} {
        error "sbl_$corner.lib is at $vdd V, the corner at [dict get $corners $corner vdd] V"
    }
    set step [first_step $cell]
    set netlist [file join $::root build extracted $name.spice]
    set lines [list "* $name setup and hold check at $corner" [char::decks::model_line [dict get $corners $corner]] \
        ".temp [char::liberty::attribute $library nom_temperature]" ".include \"$netlist\""]
    foreach port [char::cells::ports $netlist $name] {
        switch -- $port {
            VPWR {lappend lines "vvpwr vpwr 0 $vdd"}
            VCC {lappend lines "vvcc vcc 0 $vcc"}
            VGND {lappend lines "vvgnd vgnd 0 0"}
            Y - Y_N {lappend lines "c[string tolower $port] [string tolower $port] 0 2f"}
            default {lappend lines "v[string tolower $port] [string tolower $port] 0 pwl(0 0 1000 0)"}
        }
    }
    lappend lines "xcell [string tolower [char::cells::ports $netlist $name]] $name" \
        ".option klu method=gear reltol=1e-3" ".control" "set num_threads=1"
    set expected [dict create]
    foreach {true false} $pairs {
        foreach rail [list $true $false] other [list $false $true] {
            set setup [constraint $cell $rail setup_rising rise_constraint]
            set hold [constraint $cell $rail hold_falling rise_constraint]
            set index 0
            foreach side [dict get $description sides $true] {
                set high [raised $cell $pairs $rail $side]
                set low [raised $cell $pairs $other $side]
                foreach kind {setup hold} value [list $setup $hold] {
                    foreach which {safe unsafe} sign {1 -1} {
                        set offset [expr {$value + $sign * $margin * abs($value)}]
                        set tag [case_tag $kind $rail $index $which]
                        lappend lines {*}[case_lines $tag $kind $rail $other $side $pairs $offset $step $clock \
                            $vdd $high $low]
                        dict set expected $tag [list $kind [expr {$which eq "safe"}] $offset]
                    }
                }
                incr index
            }
        }
    }
    lappend lines "echo \"char_end = 1\"" ".endc" ".end"
    return [list [join $lines \n] $expected $vdd $vcc]
}

# runs every deck at once and gives, for each case, what it should do and
# what it did; a cell whose deck cannot be written has its error instead
proc outcomes {} {
    set decks [list]
    set wanted [dict create]
    set found [dict create]
    foreach corner {tt ss} {
        foreach name $::cells {
            if {[catch {cases $corner $name} written]} {
                dict set found $corner/$name [list error $written]
                continue
            }
            lassign $written text expected vdd vcc
            set folder [file join $::work $corner $name]
            char::write_deck $folder $text
            set figures [list]
            dict for {tag case} $expected {
                if {[lindex $case 0] eq "setup"} {
                    lappend figures ${tag}_high level ${tag}_low level
                } else {
                    lappend figures ${tag}_peak level
                }
            }
            lappend decks [dict create name $corner/$name folder $folder cost [dict size $expected]]
            dict set wanted $corner/$name [list $expected $figures $vdd $vcc]
        }
    }
    set quiet [open [file join $::work runner.log] w]
    set result [char::runner::run $decks [char::runner::cores] $quiet]
    close $quiet
    if {[llength [dict get $result failures]] > 0} {
        error [join [dict get $result failures] \n]
    }
    dict for {deck entry} $wanted {
        lassign $entry expected figures vdd vcc
        set values [char::figures::parse $deck [file join $::work $deck out.txt] $figures]
        dict for {tag case} $expected {
            lassign $case kind passes offset
            if {$kind eq "setup"} {
                set did [char::reduce::captures [dict get $values ${tag}_high] [dict get $values ${tag}_low] $vdd $vcc]
            } else {
                set did [char::reduce::holds [dict get $values ${tag}_peak] $vcc]
            }
            dict set found $deck $tag [list $passes $did [format %.4f $offset]]
        }
    }
    return $found
}

test check-1.1 {each data pin has exactly one scalar setup_rising and hold_falling table each way} -body {
    set counts [list]
    foreach corner {tt ss} {
        set library [library $corner]
        foreach name $cells {
            set cell [char::liberty::child $library cell $name]
            foreach pin [dict get [char::cells::describe $name] pairs] {
                foreach type {setup_rising hold_falling} {
                    foreach form {rise_constraint fall_constraint} {
                        lappend counts [string is double -strict [constraint $cell $pin $type $form]]
                    }
                }
            }
        }
    }
    list [llength $counts] [lsort -unique $counts]
} -result {160 1}

test check-1.2 {no data pin is constrained to another edge} -body {
    set types [list]
    foreach corner {tt ss} {
        set library [library $corner]
        foreach name $cells {
            foreach pin [dict get [char::cells::describe $name] pairs] {
                foreach timing [char::liberty::children [char::liberty::child [char::liberty::child $library cell $name] pin $pin] timing] {
                    lappend types [char::liberty::attribute $timing timing_type]
                }
            }
        }
    }
    lsort -unique $types
} -result {hold_falling setup_rising}

# every deck is simulated by the first check-2 test that runs, and the
# outcomes, or the error, are kept for the others
unset -nocomplain simulated

proc outcome {deck tag} {
    global simulated
    if {![info exists simulated]} {
        set status [catch {outcomes} result options]
        set simulated [list $status $result $options]
    }
    lassign $simulated status result options
    if {$status} {
        return -code error -errorinfo [dict get $options -errorinfo] $result
    }
    set cases [dict get $result $deck]
    if {[dict exists $cases error]} {
        error [dict get $cases error]
    }
    return [lindex [dict get $cases $tag] 1]
}

# A rail that arrives 30% early must be captured, and held off 30% late,
# under every side state. 30% to the other side must fail under at least
# one, the side state that set the figure.
set percent [expr {round($margin * 100)}]
foreach corner {tt ss} {
    foreach name $cells {
        set description [char::cells::describe $name]
        foreach {true false} [dict get $description pairs] {
            set sides [dict get $description sides $true]
            foreach rail [list $true $false] {
                foreach kind {setup hold} {
                    set deck $corner/$name
                    set verb [expr {$kind eq "setup" ? "captures" : "holds"}]
                    for {set side 0} {$side < [llength $sides]} {incr side} {
                        set tag [case_tag $kind $rail $side safe]
                        set what [expr {[llength $sides] > 1 ? " with [char::cells::side_text [lindex $sides $side]]" : ""}]
                        test check-2.$deck.$tag "$deck $tag: the rail $percent% to the safe side of its $kind time$what $verb" -body {
                            outcome $deck $tag
                        } -result 1
                    }
                    set tags [list]
                    for {set side 0} {$side < [llength $sides]} {incr side} {
                        lappend tags [case_tag $kind $rail $side unsafe]
                    }
                    set tag [string tolower ${kind}_${rail}_unsafe]
                    set verb [expr {$kind eq "setup" ? "capture" : "hold"}]
                    test check-2.$deck.$tag "$deck $tag: the rail $percent% to the unsafe side of its $kind time does not $verb under some side state" -body {
                        set passes [lmap tag $tags {outcome $deck $tag}]
                        expr {0 in $passes}
                    } -result 1
                }
            }
        }
    }
}

cleanupTests
