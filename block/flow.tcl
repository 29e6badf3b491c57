# BLOCK_NETLIST=build/block/sbl_chain.v BLOCK_DIR=build/block openroad -exit -no_init block/flow.tcl
# (run from the repository root; both variables may be left out and then take the values shown)

source tech/template.tcl

namespace eval flow {
    variable netlist [expr {[info exists ::env(BLOCK_NETLIST)] ? $::env(BLOCK_NETLIST) : "build/block/sbl_chain.v"}]
    variable out_dir [expr {[info exists ::env(BLOCK_DIR)] ? $::env(BLOCK_DIR) : "build/block"}]
    variable lef_dir lef
    variable mag_dir build/mag
    variable site_lef tech/sbl16t.lef

    variable utilisation 0.45
    # the core corner sits on the kit's tracks: 12 sites (6 met4 pitches)
    # from the die edge, and one row (8 met3 pitches) above it
    variable margin_x 5.52
    variable margin_y 5.44

    variable signal_layers met1-met4
    variable tap_cell sbl_tap
    variable tap_pitch_sites 64
    variable fill_cells {sbl_fill_x8 sbl_fill_x4 sbl_fill_x2 sbl_fill_x1}

    # one set of five met4 straps, on adjacent met4 tracks, every 20 tracks
    variable met4_width 0.48
    variable met4_track 0.92
    variable met4_pitch 18.40
    variable met4_offset 4.14
}

proc flow::fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc flow::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# every input is looked for before OpenROAD reads any of them
proc flow::inputs {} {
    variable netlist
    variable lef_dir
    variable mag_dir
    variable site_lef
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set tech_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    foreach path [list $tech_lef $site_lef $netlist] {
        if {![file isfile $path]} {
            fail "missing file $path"
        }
    }
    set cell_lefs [lsort [glob -nocomplain -directory $lef_dir *.lef]]
    if {$cell_lefs eq ""} {
        fail "no cell LEF in $lef_dir"
    }

    set macros {}
    foreach path $cell_lefs {
        foreach {- name} [regexp -all -inline -line {^MACRO (\S+)$} [read_text $path]] {
            lappend macros $name
        }
    }
    set used {}
    foreach {- cell} [regexp -all -inline -line {^\s*(\w+)\s+[\w\\\[\]]+\s*\(} [read_text $netlist]] {
        if {$cell ne "module"} {
            lappend used $cell
        }
    }
    if {$used eq ""} {
        fail "no cell instance in $netlist"
    }

    # the netlist's cells need a LEF view, and every row cell a layout
    foreach cell [lsort -unique [concat $used $macros]] {
        if {$cell ni $macros} {
            fail "missing file [file join $lef_dir $cell.lef] for cell $cell"
        }
        set layout [file join $mag_dir $cell.mag]
        if {![file isfile $layout]} {
            fail "missing file $layout (layout of $cell)"
        }
    }
    list $tech_lef $cell_lefs
}

proc flow::module_name {} {
    variable netlist
    if {![regexp -line {^\s*module\s+(\w+)} [read_text $netlist] -> name]} {
        fail "no module in $netlist"
    }
    return $name
}

proc flow::um {dbu} {
    expr {$dbu / double([[ord::get_db_tech] getDbUnitsPerMicron])}
}

proc flow::cell_area {} {
    set area 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        set area [expr {$area + [um [$master getWidth]] * [um [$master getHeight]]}]
    }
    return $area
}

proc flow::utilisation {} {
    set core [[ord::get_db_block] getCoreArea]
    expr {[cell_area] / ([um [$core dx]] * [um [$core dy]])}
}

proc flow::rows {} {
    lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} \
        [[ord::get_db_block] getRows]
}

# near-square core in whole rows and sites, for the utilisation
proc flow::floorplan {} {
    variable utilisation
    variable margin_x
    variable margin_y
    set site $::template::site_width
    set height $::template::row_height
    set area [expr {[cell_area] / $utilisation}]
    set rows [expr {max(2, round(sqrt($area) / $height))}]
    set sites [expr {int(ceil($area / ($rows * $height) / $site - 1e-9))}]
    set width [expr {$sites * $site}]
    set core_height [expr {$rows * $height}]
    initialize_floorplan -site sbl16t \
        -die_area [list 0 0 [expr {$width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
        -core_area [list $margin_x $margin_y [expr {$margin_x + $width}] [expr {$margin_y + $core_height}]]

    # the strap offsets count on an R0 row at the lower core edge
    set index 0
    foreach row [rows] {
        set expected [expr {$index % 2 ? "MX" : "R0"}]
        if {[$row getOrient] ne $expected} {
            fail "row [$row getName] is [$row getOrient], not $expected"
        }
        incr index
    }
    puts [format "floorplan: %d rows of %d sites, core %.2f by %.2f um, die %.2f by %.2f um" \
        $rows $sites $width $core_height [expr {$width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]]
    puts [format "floorplan: netlist cells %.2f um2, utilisation %.3f for a target of %.2f" \
        [cell_area] [utilisation] $utilisation]
}

# the track grid of the kit's sky130hd platform
proc flow::tracks {} {
    make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
    make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
    make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
    make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
    make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
}

# tapcell alone leaves the row ends bare and spaces the taps of inner rows
# by twice -distance (a checkerboard), so sbl_tap is also the endcap and
# -distance is half the largest tap pitch
proc flow::taps {} {
    variable tap_cell
    variable tap_pitch_sites
    tapcell -distance [expr {$tap_pitch_sites / 2 * $::template::site_width}] \
        -tapcell_master $tap_cell -endcap_master $tap_cell
    puts [format "taps: utilisation %.3f" [utilisation]]
}

proc flow::power_grid {} {
    variable met4_width
    variable met4_track
    variable met4_pitch
    variable met4_offset
    set height $::template::row_height
    set cover $::template::track_met3_width
    set pc [dict get $::template::track_y PC]
    set pc_b [dict get $::template::track_y PC_B]
    set vcc [dict get $::template::track_y VCC]

    foreach net {VPWR PC PC_B VCC} {
        add_global_connection -net $net -pin_pattern "^$net\$" -power
    }
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power {PC PC_B VCC}

    define_pdn_grid -name core -voltage_domains CORE -pins met4
    add_pdn_stripe -grid core -layer met1 -width $::template::rail_width -followpins -nets {VPWR VGND}

    # met3 straps over the covers, one set for R0 rows and one for MX rows;
    # PC and PC_B share a set, since pdngen drops PC_B from a set of its own
    set pitch [expr {2 * $height}]
    set spacing [expr {abs($pc - $pc_b) - $cover}]
    add_pdn_stripe -grid core -layer met3 -width $cover -pitch $pitch -spacing $spacing \
        -offset $pc_b -nets {PC_B PC}
    add_pdn_stripe -grid core -layer met3 -width $cover -pitch $pitch -spacing $spacing \
        -offset [expr {2 * $height - $pc}] -nets {PC PC_B}
    add_pdn_stripe -grid core -layer met3 -width $cover -pitch $pitch -offset $vcc -nets VCC
    add_pdn_stripe -grid core -layer met3 -width $cover -pitch $pitch \
        -offset [expr {2 * $height - $vcc}] -nets VCC

    add_pdn_stripe -grid core -layer met4 -width $met4_width -pitch $met4_pitch -offset $met4_offset \
        -spacing [expr {$met4_track - $met4_width}] -nets {VPWR VGND PC PC_B VCC}
    add_pdn_connect -grid core -layers {met1 met4}
    add_pdn_connect -grid core -layers {met3 met4}
    pdngen
}

proc flow::main {} {
    variable netlist
    variable out_dir
    variable site_lef
    variable utilisation
    variable signal_layers
    variable fill_cells

    lassign [inputs] tech_lef cell_lefs
    file mkdir $out_dir
    set top [module_name]

    read_lef $tech_lef
    read_lef $site_lef
    foreach path $cell_lefs {
        read_lef $path
    }
    read_verilog $netlist
    link_design $top

    floorplan
    tracks
    place_pins -hor_layers met3 -ver_layers met4
    taps
    power_grid

    global_placement -density [expr {$utilisation + 0.15}]
    detailed_placement

    # a fill cell carries the met2 tracks, so it goes in before routing;
    # a gap left open lets the router run met2 across a row there
    filler_placement $fill_cells
    global_connect
    check_placement -verbose
    write_db [file join $out_dir placed.odb]

    # every met2 edge between two gcells of a column crosses a track, so
    # the global router gets no met2 and crosses rows on met4
    set_routing_layers -signal $signal_layers
    set_global_routing_layer_adjustment met2 1.0
    global_route -congestion_report_file [file join $out_dir congestion.rpt] -verbose
    detailed_route -output_drc [file join $out_dir drc.rpt] -drc_report_iter_step 1 -verbose 1

    check_placement -verbose
    write_def [file join $out_dir $top.def]
    write_db [file join $out_dir $top.odb]
}

flow::main
