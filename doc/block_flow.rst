Block flow
==========

A block of the library is placed and routed by OpenROAD on sbl16t rows and written to GDS by Magic from the routed DEF and the cells' own layouts. The power grid carries five nets. VPWR and VGND run on the met1 rails of the rows, PC, PC_B and VCC on met3 straps laid over the met3 covers of the cells' tracks, and vertical met4 straps join the rows for all five. Until the min and second-min finder exists, the flow runs on the test block sbl_chain, a chain of 40 gates on alternating phases that holds every row cell (block/chain.tcl). Each logic function of the library takes two neighbouring stages of the chain, its base cell on PC and its twin on PC_B. sbl_and2_x1 takes the previous stage's rails on both inputs, so it passes the value on, and the B inputs of sbl_xor2_x1 and its twin come from block inputs of their own (b_stageN and b_stageN_n). The other stages are buffer twins, and the tap and fill cells are placed once each by the netlist and again by the flow.

The figures of the sections below come from ``make block`` on the chain of 40 buffer twins alone, run on 2026-12-20 with OpenROAD 26Q2 and Magic 8.3.629, unless their paragraph names another run. The flow runs OpenROAD on one thread and gave the same DEF on three runs. The chain with the two-input gates gave the figures in the table below (``make block``, 2026-12-20, build/block/flow.log), and signoff's routed check passed on it.

.. list-table:: The test block with sbl_and2_x1, sbl_xor2_x1 and their twins
   :header-rows: 1

   * - Item
     - Value
   * - Floorplan
     - 7 rows of 74 sites, core 34.04 by 38.08 um, die 45.08 by 48.96 um
   * - Cells of the netlist
     - 575.55 um2, utilisation 0.444, 0.488 with the taps
   * - Instances
     - 36 buffers, the 4 gates, 24 sbl_tap and 64 fill cells
   * - Global routing, usage of met1, met2, met3, met4
     - 5.28%, 0, 9.17%, 18.38%, no overflow
   * - Detailed routing
     - 0 violations after 11 in the first iteration, 502 um of wire (330 um of met1, 67 um of met2, 70 um of met3, 34 um of met4) and 285 vias
   * - signoff routed
     - 14 of 14 items passed (``signoff run signoff/sbl.toml``, 2026-12-20)

Steps
-----

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Output in build/block
     - Log
   * - Netlist
     - ``tclsh block/chain.tcl -lef lef build/block/sbl_chain.v``
     - sbl_chain.v
     - chain.log
   * - Place and route
     - ``openroad -exit -no_init block/flow.tcl``
     - placed.odb, sbl_chain.def, sbl_chain.odb, drc.rpt and drc.rpt-N.rpt
     - flow.log
   * - GDS
     - ``magic -dnull -noconsole -rcfile tech/magicrc block/gds.tcl -mag build/mag build/block/sbl_chain.def build/block/sbl_chain.gds``
     - sbl_chain.gds
     - gds.log

``make block`` runs the three steps. block/flow.tcl takes its netlist from BLOCK_NETLIST and writes to BLOCK_DIR, which default to build/block/sbl_chain.v and build/block. It stops with a message naming the file before OpenROAD reads anything when the kit's technology LEF, tech/sbl16t.lef, the netlist, the LEF of a cell that the netlist uses, or the layout in build/mag of any row cell is missing. block/gds.tcl stops in the same way when the layout of a placed cell is missing. It loads each layout by its file name before reading the DEF, so that no other copy on Magic's search path and no LEF abstract stands in for it, and it reads the kit's technology LEF for the rules of the vias that pdngen generates.

From an empty build/block, the netlist, place and route, and GDS steps took 7.7 s together on the 8-core build machine and 8.0 s under ``taskset -c 0,1`` (``time make block``, 2026-12-20). OpenROAD takes about 6.6 to 7.0 s of that and Magic about 1.1 to 1.3 s.

Floorplan
---------

The core is sized from the cell area of the netlist and a target utilisation of 0.45, as near square as whole rows allow, and its width is a whole number of sites. The core corner lies 12 sites (6 met4 pitches) from the left die edge and one row height (8 met3 pitches) above the lower die edge, so the site grid, the met2 and met4 tracks and the met3 tracks fall on the template's positions in every row. OpenROAD starts the core with an R0 row, and the flow stops if the rows do not alternate R0 and MX from there, because the strap offsets below count on it.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 47.84 by 43.52 um
   * - Core
     - 36.80 by 32.64 um, from (5.52, 5.44)
   * - Margins
     - 5.52 um at the sides, 5.44 um above and below
   * - Rows
     - 6 rows of 80 sites, R0 and MX alternating, R0 at the bottom
   * - Cells of the netlist
     - 45 cells, 540.52 um2
   * - Utilisation
     - 0.450 from the netlist, 0.492 with the taps
   * - Taps
     - 21 sbl_tap (12 as endcaps, 8 from tapcell, 1 from the netlist)
   * - Fill
     - 51 fill cells placed by filler_placement, 55 with the netlist's own
   * - Signal pins
     - in, in_n, out and out_n on met4 at the upper die edge, placed by place_pins

Taps
----

The library allows at most 64 sites (29.44 um) between the tap centres of a row (doc/template.rst). tapcell places no tap at the row ends by itself. It puts a tap every ``-distance`` in the first and last rows and every twice ``-distance`` in the rows between, offset by ``-distance`` from one row to the next (the checkerboard of its manual). The flow therefore runs it with ``-distance 14.72`` (32 sites) and with sbl_tap as the endcap as well, so that every row ends in a tap at both sides and no tap pitch exceeds 64 sites.

.. list-table::
   :header-rows: 1

   * - Row
     - Tap cells at x (um, left edge)
     - Largest pitch
   * - 0 (R0)
     - 5.52, 20.24, 34.96, 41.86
     - 32 sites
   * - 1 (MX)
     - 5.52, 7.82, 34.96, 41.86
     - 59 sites
   * - 2 (R0)
     - 5.52, 20.24, 41.86
     - 47 sites
   * - 3 (MX)
     - 5.52, 34.96, 41.86
     - 64 sites
   * - 4 (R0)
     - 5.52, 20.24, 41.86
     - 47 sites
   * - 5 (MX)
     - 5.52, 20.24, 34.96, 41.86
     - 32 sites

The tap at 7.82 in row 1 is the netlist's own sbl_tap. With a pitch of 29.44 um, a point on the n-well's lower edge midway between two taps lies 14.87 um from both, within the 15 um of the library's rule, by the template's formula.

signoff's tap rule for placed cells (``signoff run ... --early``) runs only on a configuration of kind block and ends in SIGNOFF ERROR on the library's configuration, so the taps of the block are judged through signoff's routed check. Its Magic DRC in the full style codes the kit's LU.2 and LU.3 and found no violation in the block. A run of the same flow with ``tapcell -distance 100`` (taps at the row ends only, 36.34 um apart) failed that check with 14 LU.3 and 21 LU.2 errors (scratch run on 2026-12-20). Magic's rules measure from the diffusions, so the stricter rule on every point of a well rests on the pitch above.

Power grid
----------

The straps are laid by pdngen. All offsets are measured from the lower or left core edge to the strap's centre line.

.. list-table::
   :header-rows: 1

   * - Nets
     - Layer
     - Direction
     - Width (um)
     - Offset (um)
     - Spacing (um)
     - Pitch (um)
   * - VPWR, VGND
     - met1
     - horizontal, on the rails (followpins)
     - 0.48
     -
     -
     -
   * - PC_B, PC
     - met3
     - horizontal, over the covers of R0 rows
     - 0.34
     - 3.74
     - 0.34
     - 10.88
   * - PC, PC_B
     - met3
     - horizontal, over the covers of MX rows
     - 0.34
     - 6.46
     - 0.34
     - 10.88
   * - VCC
     - met3
     - horizontal, over the covers of R0 rows
     - 0.34
     - 1.02
     -
     - 10.88
   * - VCC
     - met3
     - horizontal, over the covers of MX rows
     - 0.34
     - 9.86
     -
     - 10.88
   * - VPWR, VGND, PC, PC_B, VCC
     - met4
     - vertical, on five adjacent met4 tracks
     - 0.48
     - 4.14
     - 0.44
     - 18.40

The met4 sets of the block lie at x = 9.66 to 13.34 um and 28.06 to 31.74 um in die coordinates, each strap on a met4 routing track. The met4 straps are the block's pins for the five nets (``define_pdn_grid -pins met4``). pdngen ends each met3 strap 0.24 um past the outermost met4 strap of its own net, so the straps cover only the middle of each row (x = 11.26 to 30.14 um for PC). Beyond them the row's tracks continue through the abutted cells, fill and taps included, so every cell stays on its row's tracks.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Joined by
   * - met1 rails (VPWR, VGND)
     - met4 straps of the same net
     - stacked via, via2 and via3 placed by pdngen (add_pdn_connect met1 met4)
   * - met3 straps (PC, PC_B, VCC)
     - met4 straps of the same net
     - via3 placed by pdngen (add_pdn_connect met3 met4)
   * - met3 straps
     - met3 covers of the cells
     - overlap, the strap lying exactly on the cover
   * - met3 covers
     - met2 tracks
     - via2 on every site, inside the cells

Routing
-------

Signals are routed on met1 to met4 and reach the cells' li1 pins through mcon. met2 is blocked by a track at three heights in every row, so a met2 wire can never join two rows, and the global router is given no met2 (``set_global_routing_layer_adjustment met2 1.0``). It crosses rows on met4 only, and the detailed router uses met2 only for short stubs and via landings inside a row. Fill is placed before routing. A fill cell carries the met2 tracks, and a run that placed fill after detailed routing (scratch run on 2026-12-20) left vertical met2 wires in the gaps between cells, which the fill then shorted to PC, PC_B and VCC (signoff routed: the ports pc and pc_b are shorted, the ports pc and vcc are shorted).

The detailed router still tries met2 across a track while it searches. Its first iterations report shorts between signal met2 and the track nets, which later iterations remove.

.. list-table::
   :header-rows: 1

   * - Detailed routing iteration
     - Violations
     - met2 shorts with PC, PC_B or VCC
   * - 0
     - 16
     - not listed by net (9 met2 violations in all)
   * - 1
     - 13
     - 4
   * - 2
     - 9
     - 6
   * - 3
     - 0
     - 0

The met2 wiring was read once from the routed DEF of this run, by block/tracks.tcl of commit a133c53, which was later removed because signoff's routed check judges the routed block. The longest vertical met2 wire over the rows was 1.36 um and none touched a track. One met2 wire runs vertically in the left margin, beside the rows.

Global routing reported this congestion (the final congestion report in flow.log). It found no overflow, so it wrote no congestion.rpt.

.. list-table::
   :header-rows: 1

   * - Layer
     - Resource
     - Demand
     - Usage
     - Overflow
   * - met1
     - 467
     - 27
     - 5.78%
     - 0
   * - met2
     - 0 (130 before the adjustment)
     - 0
     - 0.00%
     - 0
   * - met3
     - 206
     - 21
     - 10.19%
     - 0
   * - met4
     - 210
     - 49
     - 23.33%
     - 0
   * - Total
     - 883
     - 97
     - 10.99%
     - 0

Detailed routing ended with no violation. The routed signal wiring is 287 um of met1, 46 um of met2, 48 um of met3 and 133 um of met4, with 298 vias. Signal wires use 13 of the die's 52 met4 tracks (133.72 um in all), and the straps take 10 more.

Checks on the routed block
--------------------------

signoff's routed check runs DRC and LVS on the block's GDS against the block's netlist, in which PC, PC_B and VCC are each one net. The project keeps no check of its own on the routed block's nets.

signoff's routed check (``signoff run build/scratch_flow/sbl_flow.toml --only routed``, a copy of signoff/sbl.toml with a [routed] table naming build/block/sbl_chain.odb and build/block/sbl_chain.gds, signoff 1.6c, 2026-12-20) passed all of its items.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - uses, for each of the 7 row cells
     - pass, as now drawn
   * - lvs
     - pass, 320 devices match
   * - drc/Magic
     - pass, no violation
   * - drc/KLayout
     - pass, no violation

The check leaves out the block's timing, antennas and density.
