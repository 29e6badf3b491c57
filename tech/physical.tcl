# physical cells of the sbl16t row: sbl_tap and sbl_fill_x1 .. x8
# magic -dnull -noconsole -rcfile tech/magicrc tech/physical.tcl OUTDIR ?CELL ...?

source [file join [file dirname [file normalize [info script]]] frame.tcl]

set physical_cells {sbl_tap 1 sbl_fill_x1 1 sbl_fill_x2 2 sbl_fill_x4 4 sbl_fill_x8 8}

proc draw_tap {} {
    namespace upvar ::template \
        site_width width pin_x0 x tap_diff_width diff contact_size contact \
        ptap_y ptap ntap_y ntap ptap_window pwindow ntap_window nwindow \
        nsdm_band nsdm psdm_band psdm hvtp_band hvtp implant_strip strip \
        tap_li_overlap overlap vgnd_y vgnd vpwr_y vpwr

    # implant windows cut into the bands; the strips at the edges keep the
    # band's own implant so that the row across each rail sees no change
    set implants [dict create \
        NSDM [list \
            [list 0 [lindex $nsdm 0] $width $strip] \
            [list 0 [lindex $pwindow 1] $width [lindex $nsdm 1]] \
            [list 0 [lindex $nwindow 0] $width [lindex $nwindow 1]]] \
        PSDM [list \
            [list 0 [lindex $pwindow 0] $width [lindex $pwindow 1]] \
            [list 0 [lindex $psdm 0] $width [lindex $nwindow 0]] \
            [list 0 [lindex $nwindow 1] $width [lindex $psdm 1]]] \
        HVTP [list [list 0 [lindex $hvtp 0] $width [lindex $hvtp 1]]]]
    frame::draw sbl_tap 1 $implants

    set left [expr {$x - $diff / 2.0}]
    set right [expr {$x + $diff / 2.0}]
    foreach {diffusion cut span rail} [list psubdiff psubdiffcont $ptap $vgnd nsubdiff nsubdiffcont $ntap $vpwr] {
        lassign $span bottom top
        set middle [expr {($bottom + $top) / 2.0}]
        frame::rect $diffusion $left $bottom $right $top
        frame::rect $cut $left [expr {$middle - $contact / 2.0}] $right [expr {$middle + $contact / 2.0}]

        # li1 from the contact to the li1 rail
        if {$rail < $middle} {
            frame::rect locali $left $rail $right [expr {$middle + $contact / 2.0 + $overlap}]
        } else {
            frame::rect locali $left [expr {$middle - $contact / 2.0 - $overlap}] $right $rail
        }
    }
}

proc main {arguments} {
    global physical_cells
    if {[llength $arguments] < 1} {
        error "usage: magic -dnull -noconsole -rcfile tech/magicrc tech/physical.tcl OUTDIR ?CELL ...?"
    }
    set outdir [lindex $arguments 0]
    set wanted [lrange $arguments 1 end]
    if {$wanted eq ""} {
        set wanted [dict keys $physical_cells]
    }
    foreach name $wanted {
        if {![dict exists $physical_cells $name]} {
            error "unknown cell $name"
        }
    }
    foreach name $wanted {
        if {$name eq "sbl_tap"} {
            draw_tap
            property LEFclass "CORE WELLTAP"
        } else {
            frame::draw $name [dict get $physical_cells $name]
            property LEFclass "CORE SPACER"
        }
        frame::save_cell $name $outdir
    }
}

if {[catch {main [frame::script_args [info script]]} message]} {
    puts stderr "physical.tcl: $message"
    exit 1
}
quit -noprompt
