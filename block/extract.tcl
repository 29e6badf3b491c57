# hierarchical SPICE netlist of a routed block, extracted from its GDS
# magic -dnull -noconsole -rcfile tech/magicrc block/extract.tcl BLOCK.gds OUTDIR

source [file join [file dirname [file normalize [info script]]] .. tech frame.tcl]

proc extract_block {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: magic -dnull -noconsole -rcfile tech/magicrc block/extract.tcl BLOCK.gds OUTDIR"
    }
    lassign $arguments gds folder
    if {![file isfile $gds]} {
        error "missing file $gds"
    }
    set gds [file normalize $gds]
    file mkdir $folder
    cd $folder

    gds read $gds
    set tops [lsearch -all -inline -not -exact [cellname list top] "(UNNAMED)"]
    if {[llength $tops] != 1} {
        error "$gds should hold one top cell, not [llength $tops] ([join $tops {, }])"
    }
    set top [lindex $tops 0]
    load $top
    select top cell

    # pieces of one net that carry the same label would otherwise be
    # merged by name, which hides a split net
    extract unique
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all

    file delete $top.spice
    ext2spice lvs
    ext2spice hierarchy on
    ext2spice -o $top.spice
    if {![file isfile $top.spice]} {
        error "magic wrote no $top.spice"
    }
    puts "extract.tcl: wrote [file join $folder $top.spice]"
}

if {[catch {extract_block [frame::script_args [info script]]} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
