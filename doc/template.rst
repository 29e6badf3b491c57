Row template
============

Every cell of the library sits in the sbl16t row. The row carries the two supply rails on met1 and three horizontal tracks (PC, PC_B and VCC) on met2, each track covered by a met3 wire that the power grid lands on. The n-well fills the upper half of the row, NMOS devices sit in the lower half and the boost PMOS in the upper half, close to the power-clock tracks. Rows alternate between R0 and MX, so that neighbouring rows share a VPWR rail and its n-well, or a VGND rail.

All numbers below are held in tech/template.tcl, which every layout script reads. tech/frame.tcl draws the part of a cell that the template fixes (rails, well, implant bands, tracks, boundary, port labels and LEF properties), and tech/physical.tcl draws the tap and fill cells with it. Heights are measured from the lower cell edge in an R0 cell and widths in um.

Site and boundary
-----------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - sbl16t, 0.46 by 5.44, CLASS CORE, SYMMETRY Y (tech/sbl16t.lef)
   * - Track pitch of the template
     - 0.34, 16 pitches to a row
   * - Cell width
     - a whole number of sites
   * - Cell boundary
     - Magic FIXED_BBOX from the origin to the cell's width and the row height
   * - Cell LEF
     - SITE sbl16t, SYMMETRY X Y, SIZE equal to the boundary; CLASS CORE WELLTAP for sbl_tap, CORE SPACER for the fill cells and CORE for every other cell
   * - areaid.standardc (81/4)
     - the whole boundary, written by Magic from the MASKHINTS_STDCELL property
   * - Drawing grid
     - 0.005

Rails and wells
---------------

.. list-table::
   :header-rows: 1

   * - Shape
     - Layer
     - Lower edge
     - Upper edge
     - Left and right
   * - VGND rail, centred on the lower edge
     - met1
     - -0.24
     - 0.24
     - cell edges
   * - VPWR rail, centred on the upper edge
     - met1
     - 5.20
     - 5.68
     - cell edges
   * - li1 rails under both met1 rails
     - li1
     - rail centre less 0.085
     - rail centre plus 0.085
     - cell edges
   * - Rail contacts, one on each site centre
     - mcon
     - rail centre less 0.085
     - rail centre plus 0.085
     - site centre less and plus 0.085
   * - n-well
     - nwell
     - 2.72
     - 5.63
     - 0.19 past each edge

Rows flipped about a VPWR rail share the n-well, which runs past the upper edge for that reason. It also runs past the side edges, so that a one-site cell meets the minimum n-well width. The li1 rails straddle the cell edges as the met1 rails do, so that li1 that reaches a supply rail merges with the li1 of the row beyond it.

Implant bands
-------------

The implants of every cell are bands over the full cell width, so that any two cells abut in any flip. Magic writes them from the MASKHINTS_NSDM, MASKHINTS_PSDM and MASKHINTS_HVTP properties and adds the implant it derives from each diffusion, so a diffusion that keeps to the limits below never reaches past its band.

.. list-table::
   :header-rows: 1

   * - Band
     - Lower edge
     - Upper edge
     - Reason for the edge that faces the well edge
   * - nsdm (93/44)
     - -0.19
     - 2.505
     - an ndiff 0.34 below the n-well (diff/tap.9) with the implant's 0.125 enclosure
   * - psdm (94/20)
     - 2.77
     - 5.63
     - a pdiff 0.18 inside the n-well (diff/tap.8) with the implant's 0.125 enclosure, rounded down to the grid
   * - hvtp (78/44)
     - 2.72
     - 5.63
     - the n-well band, since every PMOS of the library is a pfet_01v8_hvt

The bands run past the upper and lower edges by the same amount as the n-well, so that a row edge always carries a strip of one implant that meets the minimum implant width, in the flipped row beyond it too. The strip between the nsdm and psdm bands carries no implant.

Power-clock and VCC tracks
--------------------------

.. list-table::
   :header-rows: 1

   * - Track
     - Centre
     - met2 width
     - met3 cover width
   * - PC
     - 4.42
     - 0.30
     - 0.34
   * - PC_B
     - 3.74
     - 0.30
     - 0.34
   * - VCC
     - 1.02
     - 0.30
     - 0.34

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - met2 track length
     - the cell width, edge to edge
   * - met3 cover length
     - the cell width and 0.125 past each side edge
   * - via2 between track and cover
     - one on each site centre (x = 0.23 + k times 0.46), drawn 0.28 square in Magic (a 0.20 cut)
   * - Pin
     - met2 track, via2 and met3 cover together, one port labelled on both metals

The met3 covers exist for the power grid (design review, finding R5). pdngen draws a strap only in its layer's preferred direction, and met2 is vertical in the kit's technology LEF, so it cannot lay a strap along a met2 track. It also connects a strap only to shapes of the strap's own layer, so met3 straps laid over bare met2 tracks would join nothing, and each row's PC, PC_B and VCC would float. With the covers, a horizontal met3 strap laid exactly over a cover joins it by overlap, and vertical met4 straps join the rows.

The covers run past the side edges because a one-site cover alone would be under the minimum met3 area (met3.6). In a row the overhang lies on the neighbour's cover of the same net.

The tracks run against met2's preferred direction and block vertical met2 where they lie. Vertical met2 inside a cell is free only in these bands:

.. list-table::
   :header-rows: 1

   * - Band
     - Lower edge
     - Upper edge
   * - Below VCC
     - 0.07
     - 0.73
   * - Between VCC and PC_B
     - 1.31
     - 3.45
   * - Above PC
     - 4.71
     - 5.37

Between PC_B and PC the gap left after the met2 spacing on both sides is narrower than the minimum met2 width, so no met2 can pass there.

Met3 routing tracks
-------------------

The kit's met3 routing tracks are horizontal. Because the row height is a whole number of their pitch, every row has the same track heights, and each cover is centred on one of them. A routing wire of the minimum met3 width on the next track clears a cover by more than the met3 spacing.

.. list-table::
   :header-rows: 1

   * - Kit met3 routing
     - Value
   * - Pitch
     - 0.68
   * - Offset
     - 0.34

.. list-table::
   :header-rows: 1

   * - Track centre above the row's lower edge
     - In an R0 row
     - In an MX row
   * - 0.34
     - free
     - free
   * - 1.02
     - VCC cover
     - PC cover
   * - 1.70
     - free
     - PC_B cover
   * - 2.38
     - free
     - free
   * - 3.06
     - free
     - free
   * - 3.74
     - PC_B cover
     - free
   * - 4.42
     - PC cover
     - VCC cover
   * - 5.10
     - free
     - free

Power grid straps
-----------------

OpenROAD's initialize_floorplan starts the core with an R0 row, so the covers repeat every two rows. pdngen offsets are measured from the lower core edge to the strap's centre line. All met3 straps are as wide as a cover and share the pitch below.

.. list-table::
   :header-rows: 1

   * - Rows
     - Nets, bottom to top
     - Offset of the first strap
     - Spacing between the two straps
   * - R0
     - PC_B, PC
     - 3.74
     - 0.34
   * - MX
     - PC, PC_B
     - 6.46
     - 0.34
   * - R0
     - VCC
     - 1.02
     -
   * - MX
     - VCC
     - 9.86
     -
   * - Pitch of every strap set
     -
     - 10.88
     -

PC and PC_B must be laid as one strap set of two nets for each row orientation. When each net had add_pdn_stripe calls of its own, pdngen created only the nets listed first and reported "No shapes were created" for PC_B. With the sets above, every strap fell exactly on the covers of four sbl_fill_x8 cells placed in four rows (OpenROAD 26Q2, pdngen with met4 straps joining the rows, run on 2026-12-20).

Signal pins and cell contents
-----------------------------

Signal pins are li1 strips of the minimum li1 width, centred on the site grid. Everything a logic cell draws besides the frame keeps to these limits, so that it passes DRC beside any other cell, flipped or not, and beside the rows above and below.

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
   * - li1 signal pins
     - 0.17 wide, centred on x = 0.23 + k times 0.46
   * - li1 apart from the rails
     - from 0.255 to 5.185 in height (the li1 spacing from the li1 rails), unless it joins a rail
   * - met1 apart from the rails and straps
     - from 0.38 to 5.06 in height (the met1 spacing from the rails)
   * - met2
     - inside the free bands above
   * - met3
     - none besides the covers
   * - ndiff
     - upper edge at most 2.38
   * - pdiff
     - lower edge at least 2.90
   * - Distance from the side edges
     - half the layer's minimum spacing: diffusion 0.135, poly 0.105, li1 0.085, met1 and met2 0.07
   * - PMOS
     - pfet_01v8_hvt only; the hvtp band covers it
   * - via1 landing of the strap
     - a 0.26 square (Magic's via1) centred on the PC or PC_B track at the strap's x
   * - Poly contact from a side edge
     - at least 0.235, so that its npc keeps 0.135 from the edge (npc.2 across the abutment)
   * - Poly contact in the NMOS half
     - upper edge at most 2.66, 0.11 below the psdm band (licon.9)
   * - Poly contact in the PMOS half
     - only inside an nsdm window cut into the psdm band, as the tap's window at 4.45 to 5.25
   * - Port numbers of a logic cell
     - the cell's own pins first, in the order of its .subckt line, then PC, PC_B, VCC, VGND and VPWR

Only abutment with another cell shows an npc too close to a side edge, and the kit's KLayout deck does not code licon.9, so these two limits are kept by drawing.

The boost PMOS sources of an SBL cell reach the tracks through one vertical met1 strap that crosses both PC_B and PC. The strap must cover the via1 landing on both tracks, with the met1 overlap of via1 in the vertical direction. The base cell has its via1 on PC only. tech/twin.tcl writes the _pcb twin by moving every via1 on the PC track to the PC_B track at the same x, and stops with an error when the cell has no via1 on PC, already has one on PC_B, or the moved via would not land on met1. The strap's via1 and met1 must therefore be paint of the cell itself, not of a subcell. A strap on a site centre puts its via1 under the track's via2, which the kit allows and the twin script handles.

Tap cell and tap spacing
------------------------

sbl_tap ties the n-well to VPWR through an n-tap and the substrate to VGND through a p-tap, each contacted by licon and joined by li1 to the li1 rail above or below it. Each tap diffusion sits in a window of its own implant cut into the other band, and the strip at the cell edge keeps the band's implant.

.. list-table::
   :header-rows: 1

   * - Shape
     - Lower edge
     - Upper edge
     - Width
   * - p-tap diffusion (psubdiff), on the site centre
     - 0.33
     - 0.85
     - 0.17
   * - psdm window in the nsdm band
     - 0.19
     - 0.99
     - cell width
   * - n-tap diffusion (nsubdiff), on the site centre
     - 4.59
     - 5.11
     - 0.17
   * - nsdm window in the psdm band
     - 4.45
     - 5.25
     - cell width
   * - li1 overlap of each tap contact on the side away from its rail
     - 0.08
     -
     -

The kit's latch-up rules are LU.2 (N-diff distance to P-tap must be < 15.0um) and LU.3 (P-diff distance to N-tap must be < 15.0um), as named in the DRC section of the sky130A Magic technology file. The library holds a stricter form of them: no point of a well may lie farther than 15 um from a tap of that well (signoff's tap_distance_um). The farthest point of either well from its tap contact, measured up or down, lies on the n-well's lower edge. Counting only the taps of its own row, a point there midway between two taps is within the limit when the tap pitch p satisfies (p / 2) squared + d squared <= 15 squared, where d is that vertical distance.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Tap contact centres
     - 0.59 (p-tap) and 4.85 (n-tap)
   * - Vertical distance d from either contact centre to the n-well's lower edge
     - 2.13
   * - Largest tap pitch p from the formula
     - 29.69
   * - Largest tap pitch in a row, centre to centre, in whole sites
     - 64 sites (29.44)

Physical cells
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width
     - Area (um2)
     - Contents
   * - sbl_tap
     - 1
     - 0.46
     - 2.5024
     - frame, p-tap, n-tap
   * - sbl_fill_x1
     - 1
     - 0.46
     - 2.5024
     - frame
   * - sbl_fill_x2
     - 2
     - 0.92
     - 5.0048
     - frame
   * - sbl_fill_x4
     - 4
     - 1.84
     - 10.0096
     - frame
   * - sbl_fill_x8
     - 8
     - 3.68
     - 20.0192
     - frame

Every cell has the ports PC, PC_B, VCC, VGND and VPWR, numbered in that order. The rails are labelled on met1 with port use ground (VGND) and power (VPWR), and each track is labelled on its met3 cover and on its met2 with port use power. The labels are sticky, as the kit's are. The .mag files of these cells are written into build/mag by ``make physical-layout`` (tech/layout.mk) and are not committed.

Magic behaviour
---------------

.. list-table::
   :header-rows: 1

   * - Subject
     - Behaviour in Magic 8.3.629
   * - Mask hints
     - A ``MASKHINTS_`` property takes its rectangles as separate arguments in the current units; a single quoted string leaves it empty. On reading any .mag file with mask hints, the kit's included, Magic prints "Mask-hint property number of values is not divisible by four" and still reads the values in full.
   * - lef write, pins
     - A pin holds every li1, met1, met2 and met3 shape connected to its label, and the tap's VPWR pin also holds the n-well. No cut layer (licon, mcon, via, via2) is written.
   * - lef write, obstructions
     - Unconnected li1, met1 and met2 go into OBS (via1 appears there as met1), again with no cut layer. A fill cell's n-well, tied to nothing in the cell, goes into OBS.
   * - lef write, header
     - Magic writes NOWIREEXTENSIONATPIN, which LEF 5.7 readers reject with a warning. tech/lef.tcl removes that line and adds a first line naming itself and the layout.
   * - Label adjustment
     - Painting a via1 onto a via2 shrinks a non-sticky met2 label that spans it. tech/twin.tcl makes every label sticky while it moves the vias and restores each label's own flag afterwards.
   * - DRC, drc(full) style
     - A fill cell alone fails nwell.4 (an n-well with no tap); between two taps, with the row flipped about VPWR above, it passes (run on 2026-12-20). The default drc(fast) style finds nothing in any physical cell alone.
