namespace eval netlist {
    variable ports {A A_N Y Y_N PC PC_B VCC VGND VPWR}
    variable logic_types {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
    variable boost_p sky130_fd_pr__pfet_01v8_hvt
    variable boost_n sky130_fd_pr__nfet_01v8
}

# one subcircuit as logical lines, continuations joined
proc netlist::load {path cell} {
    variable ports
    if {![file readable $path]} {
        error "$path: netlist not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [list]
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set body [list]
    set inside 0
    set header ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                set header $words
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        lappend body $words
    }
    if {$header eq ""} {
        error "$path: no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    set found [lrange $header 2 end]
    if {[string toupper $found] ne [string toupper $ports]} {
        error "$path: $cell ports are '$found', expected '$ports'"
    }
    return [dict create path $path cell $cell ports $found body $body]
}

# the role of a device line: logic, boost_p, boost_n or other
proc netlist::role {words} {
    variable boost_p
    variable boost_n
    set name [string toupper [lindex $words 0]]
    set model [string tolower [lindex $words 5]]
    if {[string match XL* $name]} {
        return logic
    }
    if {[string match XB* $name]} {
        if {$model eq $boost_p} {
            return boost_p
        }
        if {$model eq $boost_n} {
            return boost_n
        }
        error "boost device [lindex $words 0] has model [lindex $words 5]"
    }
    return other
}

proc netlist::set_param {words key value} {
    set result [list]
    set done 0
    foreach word $words {
        if {[regexp -nocase "^${key}=" $word]} {
            lappend result "$key=$value"
            set done 1
        } else {
            lappend result $word
        }
    }
    if {!$done} {
        lappend result "$key=$value"
    }
    return $result
}

proc netlist::get_param {words key} {
    foreach word $words {
        if {[regexp -nocase "^${key}=(\\S+)$" $word -> value]} {
            return $value
        }
    }
    return ""
}

# diffusion geometry as the kit's xschem symbols write it, W the total width
proc netlist::geometry {w nf} {
    set finger [expr {double($w) / $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    return [list w [format %.2f $w] nf $nf \
        ad [format %.4g [expr {$drains * $finger * 0.29}]] \
        as [format %.4g [expr {$sources * $finger * 0.29}]] \
        pd [format %.4g [expr {2 * $drains * ($finger + 0.29)}]] \
        ps [format %.4g [expr {2 * $sources * ($finger + 0.29)}]] \
        nrd [format %.4g [expr {0.29 / $w}]] \
        nrs [format %.4g [expr {0.29 / $w}]]]
}

# fingers of at most 1.5 um
proc netlist::fingers {w} {
    return [expr {max(1, int(ceil($w / 1.5 - 1e-9)))}]
}

# the subcircuit renamed, with the logic type set and sizes overridden
#
# sizes is a dict with any of logic, boost_p and boost_n, each a total width
# in um; the fingers and the diffusion geometry follow from it
proc netlist::variant {cell_netlist name type sizes} {
    variable logic_types
    if {$type ni $logic_types} {
        error "logic type $type is not one of $logic_types"
    }
    set counts [dict create logic 0 boost_p 0 boost_n 0]
    set lines [list ".subckt $name [dict get $cell_netlist ports]"]
    foreach words [dict get $cell_netlist body] {
        set role [role $words]
        if {$role eq "other"} {
            lappend lines [join $words]
            continue
        }
        dict incr counts $role
        if {$role eq "logic"} {
            if {[string tolower [lindex $words 5]] ni $logic_types} {
                error "[dict get $cell_netlist path]: logic device [lindex $words 0] has model [lindex $words 5]"
            }
            lset words 5 $type
        }
        if {[dict exists $sizes $role]} {
            set w [dict get $sizes $role]
            foreach {key value} [geometry $w [fingers $w]] {
                set words [set_param $words $key $value]
            }
        }

        # an exported CDL carries no diffusion geometry, and without it the
        # models draw no junction leakage
        if {[get_param $words ad] eq ""} {
            set w [get_param $words w]
            set nf [get_param $words nf]
            if {$nf eq ""} {
                set nf 1
            }
            if {![string is double -strict $w] || ![string is integer -strict $nf]} {
                error "[dict get $cell_netlist path]: device [lindex $words 0] has no numeric w and nf"
            }
            foreach {key value} [geometry $w $nf] {
                if {[get_param $words $key] eq ""} {
                    set words [set_param $words $key $value]
                }
            }
        }
        lappend lines [join $words]
    }
    lappend lines ".ends $name"
    foreach role {logic boost_p boost_n} {
        if {[dict get $counts $role] == 0} {
            error "[dict get $cell_netlist path]: no $role devices in [dict get $cell_netlist cell]"
        }
    }
    return [join $lines \n]
}
