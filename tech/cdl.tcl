# CDL views from the cell schematics, netlisted by xschem in LVS mode

namespace eval cdl {
    variable tech [file dirname [file normalize [info script]]]
    variable root [file dirname $tech]
    variable run_count 0

    # xschem chatter that every clean run prints
    variable quiet_lines {
        {^Using run time directory XSCHEM_SHAREDIR = }
        {^Sourcing .* init file$}
    }
}

proc cdl::read_text {file} {
    set channel [open $file r]
    fconfigure $channel -translation lf -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc cdl::write_text {file text} {
    set channel [open $file w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# symbol pins in .subckt order
proc cdl::symbol_pins {file} {
    set pins {}
    foreach {record attributes} [regexp -all -inline -line {^B 5 [^\{]*\{([^\}]*)\}} [read_text $file]] {
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            error "pin without a name in [file tail $file]"
        }
        lappend pins $name
    }
    if {[llength $pins] == 0} {
        error "no pins in [file tail $file]"
    }
    return $pins
}

# join continuation lines
proc cdl::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc cdl::without_parameters {words} {
    set kept {}
    foreach word $words {
        if {[string first = $word] < 0} {
            lappend kept $word
        }
    }
    return $kept
}

# netlist checks
proc cdl::netlist_problems {text cell pins} {
    set problems {}
    set defined {}
    set used {}
    set ports {}
    set found 0
    set pininfo {}
    set current {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            lappend defined $current
            if {$current eq $cell && !$found} {
                set found 1
                set ports [without_parameters [lrange $words 2 end]]
            }
        } elseif {$first eq ".ends"} {
            set current {}
        } elseif {$first eq "*.pininfo" && $current eq $cell} {
            foreach item [lrange $words 1 end] {
                lappend pininfo [lindex [split $item :] 0]
            }
        } elseif {[string index $first 0] eq "*"} {
            if {[string match {*IS MISSING*} $line]} {
                lappend problems "missing symbol: [string trim $line {* }]"
            }
        } elseif {[string index $first 0] eq "x"} {
            set subckt [lindex [without_parameters $words] end]
            if {![string match sky130_fd_pr__* $subckt]} {
                lappend used $subckt
            }
        }
    }

    if {!$found} {
        lappend problems "no .subckt line for $cell"
        return $problems
    }
    if {$ports ne $pins} {
        lappend problems "ports of .subckt $cell are \"$ports\", the symbol has \"$pins\""
    }
    if {[lsort $pininfo] ne [lsort $pins]} {
        lappend problems "schematic pins of $cell are \"$pininfo\", the symbol has \"$pins\""
    }
    foreach subckt [lsort -unique $used] {
        if {$subckt ni $defined} {
            lappend problems "subcircuit $subckt is used but not defined in the netlist"
        }
    }
    return $problems
}

proc cdl::unexpected_log_lines {text} {
    variable quiet_lines
    set unexpected {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set quiet 0
        foreach pattern $quiet_lines {
            if {[regexp $pattern $line]} {
                set quiet 1
                break
            }
        }
        if {!$quiet} {
            lappend unexpected $line
        }
    }
    return $unexpected
}

proc cdl::relative_path {path} {
    variable root
    global env
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set kit [file normalize $env(PDK_ROOT)]
        if {[string first $kit/ $path] == 0} {
            return "\$PDK_ROOT/[string range $path [string length $kit/] end]"
        }
    }
    return {}
}

# header and relative paths
proc cdl::rewrite {text source} {
    set lines [split [string trimright $text] \n]
    if {![string match {\*\* sch_path: *} [lindex $lines 0]]} {
        error "netlist does not start with xschem's sch_path line"
    }
    set out [list "* written by tech/cdl.tcl from $source with xschem"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\*\* (sch_path|sym_path): (.*)$} $line -> kind path]} {
            set path [relative_path $path]
            if {$path ne ""} {
                lappend out "** $kind: $path"
            }
            continue
        }
        lappend out [string trimright $line]
    }
    return "[join $out \n]\n"
}

proc cdl::absolute_paths {text} {
    variable root
    set found {}
    foreach line [split $text \n] {
        if {[regexp {(?:^|[\s=:"'])(/[A-Za-z0-9_.~-]+/\S*)} $line -> path]} {
            lappend found $path
        } elseif {[string first $root $line] >= 0} {
            lappend found $root
        }
    }
    return $found
}

proc cdl::temp_dir {} {
    variable run_count
    global env
    set base /tmp
    if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
        set base $env(TMPDIR)
    }
    while 1 {
        incr run_count
        set dir [file join $base sbl_cdl_[pid]_$run_count]
        if {![file exists $dir]} {
            file mkdir $dir
            return [file normalize $dir]
        }
    }
}

# one xschem run in a HOME of its own
proc cdl::netlist {schematic name work} {
    variable tech
    set home [file join $work home]
    set scratch [file join $work xschem]
    set out [file join $work netlist]
    file mkdir [file join $home .xschem] $scratch $out
    set log [file join $work xschem.log]

    # each run gets its own XSCHEM_TMP_DIR, because xschem names its folder
    # in /tmp from a generator seeded with the time in seconds, and runs
    # started in the same second collide there
    set command [list env HOME=$home xschem -n -s -q -x -r \
        --rcfile [file join $tech xschemrc] \
        --preinit [list set XSCHEM_TMP_DIR $scratch] \
        --tcl {set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; set flat_netlist 0} \
        -o $out -N $name.cdl $schematic]

    set status 0
    if {[catch {exec {*}$command < /dev/null >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            error "xschem did not run: $message"
        }
    }
    set log_text {}
    if {[file exists $log]} {
        set log_text [read_text $log]
    }
    return [list $status $log_text [file join $out $name.cdl]]
}

proc cdl::find_schematic {cells_dir cell} {
    foreach base [list [file join $cells_dir $cell $cell] [file join $cells_dir $cell]] {
        if {[file isfile $base.sch]} {
            return $base
        }
    }
    error "no schematic $cell.sch under $cells_dir"
}

proc cdl::export {cells_dir outdir cell} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set base [find_schematic $cells_dir $cell]
    if {![file isfile $base.sym]} {
        error "no symbol [file tail $base].sym beside the schematic"
    }
    set pins [symbol_pins $base.sym]
    set source [relative_path [file normalize $base.sch]]
    if {$source eq ""} {
        set source [file tail $base.sch]
    }

    set work [temp_dir]
    try {
        lassign [netlist [file normalize $base.sch] $cell $work] status log_text netlist
        set problems {}
        if {$status != 0} {
            lappend problems "xschem exited with status $status"
        }
        foreach line [unexpected_log_lines $log_text] {
            lappend problems "xschem: $line"
        }
        if {![file isfile $netlist] || [file size $netlist] == 0} {
            lappend problems "xschem wrote no netlist"
        } else {
            set text [read_text $netlist]
            lappend problems {*}[netlist_problems $text $cell $pins]
        }
        if {[llength $problems] == 0} {
            set text [rewrite $text $source]
            foreach path [absolute_paths $text] {
                lappend problems "absolute path left in the netlist: $path"
            }
        }
        if {[llength $problems] > 0} {
            error [join $problems "\n  "]
        }
        file mkdir $outdir
        set partial [file join $outdir .$cell.cdl.[pid]]
        write_text $partial $text
        file rename -force $partial [file join $outdir $cell.cdl]
    } finally {
        file delete -force $work
    }
}

# make dependencies
proc cdl::dependencies {schematic} {
    variable root
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech xschem]
    set search [list $kit [file join $root cells] {*}[lsort [glob -nocomplain -type d [file join $root cells *]]]]
    set pending [list $schematic]
    set seen {}
    while {[llength $pending] > 0} {
        set pending [lassign $pending file]
        if {$file in $seen || ![file isfile $file]} {
            continue
        }
        lappend seen $file
        if {[file extension $file] ne ".sch"} {
            continue
        }
        lappend pending "[file rootname $file].sym"
        foreach {record reference} [regexp -all -inline -line {^C \{([^\}]+)\}} [read_text $file]] {
            foreach dir $search {
                set symbol [file join $dir $reference]
                if {[file isfile $symbol]} {
                    lappend pending $symbol [file rootname $symbol].sch
                    break
                }
            }
        }
    }
    return $seen
}

proc cdl::make_path {file} {
    variable root
    global env
    set file [file normalize $file]
    if {[string first $root/ $file] == 0} {
        return [string range $file [string length $root/] end]
    }
    set kit [file normalize $env(PDK_ROOT)]
    if {[string first $kit/ $file] == 0} {
        return "\$(PDK_ROOT)/[string range $file [string length $kit/] end]"
    }
    return $file
}

proc cdl::write_dependencies {file outdir cells_dir cells} {
    set text {}
    set listed {}
    foreach cell $cells {
        set files {}
        foreach path [dependencies [file normalize [find_schematic $cells_dir $cell].sch]] {
            lappend files [make_path $path]
        }
        append text "[file join $outdir $cell.cdl]: [join $files]\n"
        lappend listed {*}$files
    }
    foreach path [lsort -unique $listed] {
        append text "\n$path:\n"
    }
    file mkdir [file dirname $file]
    write_text $file $text
}

proc cdl::main {arguments} {
    variable root
    set cells_dir [file join $root cells]
    set depend_file {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -cells { set cells_dir [file normalize $value] }
            -deps { set depend_file $value }
            default {
                puts stderr "cdl: unknown option $option"
                return 2
            }
        }
    }
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh tech/cdl.tcl ?-cells DIR? ?-deps FILE? OUTDIR CELL ..."
        return 2
    }
    set cells [lassign $arguments outdir]
    set failed 0
    foreach cell $cells {
        if {[catch {export $cells_dir $outdir $cell} message]} {
            puts stderr "cdl: $cell failed:\n  $message"
            set failed 1
        }
    }
    if {!$failed && $depend_file ne ""} {
        write_dependencies $depend_file $outdir $cells_dir $cells
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cdl::main $argv]
}
