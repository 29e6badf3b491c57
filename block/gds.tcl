# GDS of a routed block from its DEF and the cells' own layouts
# magic -dnull -noconsole -rcfile tech/magicrc block/gds.tcl ?-mag DIR? BLOCK.def OUTPUT.gds

source [file join [file dirname [file normalize [info script]]] .. tech frame.tcl]

namespace eval gds {
    variable mag_dir build/mag
}

proc gds::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# cell masters of the COMPONENTS section
proc gds::masters {def} {
    set text [read_text $def]
    if {![regexp {(?w)^COMPONENTS \d+ ;\n(.*?)^END COMPONENTS} $text -> section]} {
        error "$def has no COMPONENTS section"
    }
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $section] {
        lappend cells $cell
    }
    if {$cells eq ""} {
        error "$def places no component"
    }
    lsort -unique $cells
}

proc gds::design {def} {
    if {![regexp -line {^DESIGN\s+(\S+)\s*;} [read_text $def] -> name]} {
        error "$def has no DESIGN line"
    }
    return $name
}

proc gds::main {arguments} {
    variable mag_dir
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-mag"} {
            set arguments [lassign $arguments mag_dir]
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 2} {
        error "usage: magic -dnull -noconsole -rcfile tech/magicrc block/gds.tcl ?-mag DIR? BLOCK.def OUTPUT.gds"
    }
    lassign $files def output

    set tech_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    foreach path [list $def $tech_lef] {
        if {![file isfile $path]} {
            error "missing file $path"
        }
    }
    set cells [masters $def]
    foreach cell $cells {
        if {![file isfile [file join $mag_dir $cell.mag]]} {
            error "missing file [file join $mag_dir $cell.mag] (layout of $cell)"
        }
    }

    # each layout is loaded by its file name before the DEF names it, so
    # that no other copy on magic's search path stands in for it
    foreach cell $cells {
        load [file join $mag_dir $cell.mag]
        if {[property FIXED_BBOX] eq ""} {
            error "[file join $mag_dir $cell.mag] has no FIXED_BBOX"
        }
    }

    # the technology LEF gives the via rules of the DEF's generated vias
    lef read $tech_lef
    def read $def
    set top [design $def]
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "DEF read made no cell $top"
    }
    load $top
    select top cell
    file mkdir [file dirname $output]
    gds write $output
    if {![file isfile $output]} {
        error "magic wrote no $output"
    }
    puts "gds.tcl: wrote $output, top cell $top, [llength $cells] cell layouts from $mag_dir"
}

if {[catch {gds::main [frame::script_args [info script]]} message]} {
    puts stderr "gds.tcl: $message"
    exit 1
}
quit -noprompt
