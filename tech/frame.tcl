# row frame shared by every sbl16t cell, drawn in Magic from template.tcl

source [file join [file dirname [file normalize [info script]]] template.tcl]

namespace eval frame {
    variable port_order {PC PC_B VCC VGND VPWR}

    # a logic cell numbers its own pins first, in its schematic's order
    variable signal_ports {}
}

# magic internal units are 5 nm only under the magicrc's scalegrid
proc frame::internal {um} {
    if {[tech lambda] ne "1 2"} {
        error "frame: expected the 5 nm grid (tech lambda 1 2), found [tech lambda]"
    }
    set value [expr {$um / $::template::grid}]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6} {
        error "frame: $um um is off the $::template::grid um grid"
    }
    return $rounded
}

proc frame::coords {args} {
    lmap value $args {format %di [internal $value]}
}

proc frame::rect {layer x1 y1 x2 y2} {
    box values {*}[coords $x1 $y1 $x2 $y2]
    paint $layer
}

proc frame::width {sites} {
    expr {$sites * $::template::site_width}
}

proc frame::site_centres {sites} {
    set centres {}
    for {set k 0} {$k < $sites} {incr k} {
        lappend centres [expr {$::template::pin_x0 + $k * $::template::pin_pitch}]
    }
    return $centres
}

proc frame::port_index {name} {
    variable port_order
    variable signal_ports
    set index [lsearch -exact [concat $signal_ports $port_order] $name]
    if {$index < 0} {
        error "frame: $name is not a port of the cell"
    }
    expr {$index + 1}
}

# labels are sticky, as the kit's are, so that later paint edits (a twin's
# via1 on a via2) never shrink them
proc frame::stick_labels {} {
    select clear
    select area labels
    setlabel sticky true
    select clear
}

# one port label; a second label of the same name shares the index
proc frame::port_label {name layer x1 y1 x2 y2 use} {
    box values {*}[coords $x1 $y1 $x2 $y2]
    label $name c $layer
    port make [port_index $name]
    port use $use
    port class bidirectional
    port shape abutment
    stick_labels
}

# a signal pin of a logic cell, on li1; class is input or output
proc frame::pin_label {name x1 y1 x2 y2 class} {
    variable signal_ports
    if {[lsearch -exact $signal_ports $name] < 0} {
        error "frame: $name is not a signal port of the cell"
    }
    box values {*}[coords $x1 $y1 $x2 $y2]
    label $name c locali
    port make [port_index $name]
    port use signal
    port class $class
    stick_labels
}

proc frame::hint {layer rects} {
    set values {}
    foreach rect $rects {
        lappend values {*}[coords {*}$rect]
    }
    property MASKHINTS_$layer {*}$values
}

# default implant hints; the tap and any cell with implant windows pass their own
proc frame::bands {sites} {
    set width [width $sites]
    dict create \
        NSDM [list [list 0 [lindex $::template::nsdm_band 0] $width [lindex $::template::nsdm_band 1]]] \
        PSDM [list [list 0 [lindex $::template::psdm_band 0] $width [lindex $::template::psdm_band 1]]] \
        HVTP [list [list 0 [lindex $::template::hvtp_band 0] $width [lindex $::template::hvtp_band 1]]]
}

# signals: a logic cell's own ports, which come before the frame ports
proc frame::draw {name sites {implants {}} {signals {}}} {
    variable signal_ports
    set signal_ports $signals
    namespace upvar ::template \
        row_height height rail_width rail vgnd_y vgnd vpwr_y vpwr \
        nwell_bottom well_bottom nwell_top well_top nwell_side well_side \
        track_met3_width cover cover_overhang overhang via2_size via2 li_rail_width li_rail \
        contact_size contact
    set width [width $sites]
    if {$implants eq ""} {
        set implants [bands $sites]
    }

    # a fresh def, so that an older file of this name on the path is never read
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "frame: cell $name is already loaded"
    }
    cellname create $name
    load $name -silent

    # rails
    foreach {net y use} [list VGND $vgnd ground VPWR $vpwr power] {
        set low [expr {$y - $rail / 2.0}]
        set high [expr {$y + $rail / 2.0}]
        rect metal1 0 $low $width $high
        rect locali 0 [expr {$y - $li_rail / 2.0}] $width [expr {$y + $li_rail / 2.0}]
        foreach x [site_centres $sites] {
            rect mcon [expr {$x - $contact / 2.0}] [expr {$y - $contact / 2.0}] \
                [expr {$x + $contact / 2.0}] [expr {$y + $contact / 2.0}]
        }
        port_label $net metal1 0 $low $width $high $use
    }

    # n-well
    rect nwell [expr {-$well_side}] $well_bottom [expr {$width + $well_side}] $well_top

    # tracks with their met3 covers
    foreach net {PC PC_B VCC} {
        set y [dict get $::template::track_y $net]
        lassign [::template::track_span $net] low high
        set cover_low [expr {$y - $cover / 2.0}]
        set cover_high [expr {$y + $cover / 2.0}]
        rect metal2 0 $low $width $high
        rect metal3 [expr {-$overhang}] $cover_low [expr {$width + $overhang}] $cover_high
        foreach x [site_centres $sites] {
            rect via2 [expr {$x - $via2 / 2.0}] [expr {$y - $via2 / 2.0}] \
                [expr {$x + $via2 / 2.0}] [expr {$y + $via2 / 2.0}]
        }
        port_label $net metal3 [expr {-$overhang}] $cover_low [expr {$width + $overhang}] $cover_high power
        port_label $net metal2 0 $low $width $high power
    }

    # boundary, implants and LEF properties
    property FIXED_BBOX {*}[coords 0 0 $width $height]
    hint STDCELL [list [list 0 0 $width $height]]
    dict for {layer rects} $implants {
        hint $layer $rects
    }
    property LEFclass CORE
    property LEFsite sbl16t
    property LEFsymmetry "X Y"
    return $width
}

proc frame::save_cell {name folder} {
    file mkdir $folder
    select top cell
    save [file join $folder $name]
}

# arguments after the script's own name on magic's command line
proc frame::script_args {script} {
    set tail [file tail $script]
    set index -1
    for {set i 0} {$i < [llength $::argv]} {incr i} {
        if {[file tail [lindex $::argv $i]] eq $tail} {
            set index $i
        }
    }
    if {$index < 0} {
        error "frame: $tail not found on the command line"
    }
    lrange $::argv [expr {$index + 1}] end
}
