# sbl16t row template, in um; read by every layout script

namespace eval template {
    variable site_width   0.46
    variable row_height   5.44
    variable pitch        0.34
    variable grid         0.005

    # supply rails on met1, centred on the cell edges
    variable rail_width   0.48
    variable vgnd_y       0.0
    variable vpwr_y       5.44

    # n-well over the upper half, past the top edge so that rows flipped
    # about VPWR merge; 0.19 past the left and right edges as well
    variable nwell_bottom 2.72
    variable nwell_top    5.63
    variable nwell_side   0.19

    # power-clock and VCC tracks: met2 with a full-width met3 cover, one
    # via2 centred on each site
    variable track_met2_width 0.30
    variable track_met3_width 0.34
    variable via2_size        0.28
    # met3 covers run this far past both side edges, since a one-site cover
    # (0.46 by 0.34) is under the 0.24 um2 minimum met3 area (met3.6)
    variable cover_overhang   0.125
    variable track_y [dict create PC 4.42 PC_B 3.74 VCC 1.02]

    # signal pins on li1, centred on the site grid
    variable pin_x0       0.23
    variable pin_pitch    0.46
    variable pin_width    0.17

    # implant and hvtp bands over the full cell width, ending past the top
    # and bottom edges as the n-well does; nsdm stops where an ndiff 0.34
    # from the well still has its 0.125 enclosure
    variable nsdm_band {-0.19 2.505}
    variable psdm_band {2.77 5.63}
    variable hvtp_band {2.72 5.63}
    variable implant_strip 0.19

    # li1 rails under the met1 rails, joined to them by an mcon on each site
    variable li_rail_width 0.17
    variable contact_size  0.17

    # sbl_tap: one p-tap and one n-tap on the site centre, each in an
    # implant window of the other type cut into the band
    variable tap_diff_width 0.17
    variable tap_li_overlap 0.08
    variable ptap_y   {0.33 0.85}
    variable ntap_y   {4.59 5.11}
    variable ptap_window {0.19 0.99}
    variable ntap_window {4.45 5.25}

    # latch-up: no point of a well farther than this from a tap of that well
    variable tap_distance 15.0
}

proc template::track_span {net} {
    variable track_y
    variable track_met2_width
    set y [dict get $track_y $net]
    return [list [expr {$y - $track_met2_width / 2.0}] [expr {$y + $track_met2_width / 2.0}]]
}
