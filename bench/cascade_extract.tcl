# hierarchical SPICE netlist of a routed block with the capacitance of its wiring
# magic -dnull -noconsole -rcfile tech/magicrc bench/cascade_extract.tcl BLOCK.gds OUTDIR

source [file join [file dirname [file normalize [info script]]] .. tech frame.tcl]

proc extract_capacitance {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: magic -dnull -noconsole -rcfile tech/magicrc bench/cascade_extract.tcl BLOCK.gds OUTDIR"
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

    # so that a split net is not merged by name
    extract unique
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # every capacitor is kept, however small, since the loads are sums
    file delete $top.spice
    ext2spice hierarchy on
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice -o $top.spice
    if {![file isfile $top.spice]} {
        error "magic wrote no $top.spice"
    }
    puts "cascade_extract.tcl: wrote [file join $folder $top.spice]"
}

if {[catch {extract_capacitance [frame::script_args [info script]]} message]} {
    puts stderr "cascade_extract.tcl: $message"
    exit 1
}
quit -noprompt
