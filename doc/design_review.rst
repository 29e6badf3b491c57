Design review
=============

The library's architecture was reviewed before any cell was drawn, a second set of cases was read from the architecture and its specification later, and its next phase was reviewed once the buffer pair was built. Each finding is kept here with the part of the library that answers it and the test or run that covers it. A row whose test does not exist yet names the part that will carry it, and that part stands in signoff/pending until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Answer in the library
     - Test or run
   * - R1
     - With full-swing inputs held while the phase is high, an SBL gate is transparent, its high rail reaches only about 0.6 to 0.78 of the peak and PC draws a static current. While the phase is low one rail rests near VCC, and signoff feeds a port named VCC from vdd unless told otherwise.
     - high
     - The Liberty model is settled on sbl_buf_x2 with signoff's logic, liberty and arcs checks, first on the schematic and then on the extracted layout, with ``bias`` for VCC, output ``levels`` and ``legal`` dual-rail pairs. What the harness cannot express becomes a 'tool:' row with the cascade bench standing in.
     - signoff logic, liberty and arcs pass on the extracted sbl_buf_x2 pair at tt and ss with the model of doc/liberty_model.rst. Each later SBL cell is held to the same checks.
   * - R2
     - The first stage table could not form the second minimum, which is a choice among four values under three selects, fanned out a select in the stage that uses it, and lacked a third xor2 for the sign parity.
     - high
     - The block is nine stages: eight SBL phases and a static capture, with select fan-out in stages of its own, two mux levels for the second minimum and the third xor2.
     - Not built yet: the block generator's reference model against Icarus on fixed vectors (both failing examples, ties, second minima from the other pair) and on random vectors from a fixed seed.
   * - R3
     - A select rail driving eight mux2 carries about 15 to 35 fF, while the swing bench loads a cell with two fanouts and 2 fF, so the swing limit is never tested at the block's loads.
     - high
     - Each output pin carries max_capacitance from the largest load that meets the swing limit in the cascade bench at each corner. The swing row is also run at the block's largest load, and an OpenSTA report on the routed block fails any net above its driver's max_capacitance.
     - The characteriser steps the cascade bench's extra load and writes max_capacitance into lib/ at both corners, and the row swing_block_load runs the bench at the routed block's largest rail load (doc/benches.rst). Not built yet: the OpenSTA max_capacitance report on the routed block (library:block:max_capacitance in signoff/pending).
   * - R4
     - A block that uses only one twin of most functions cannot pass signoff's routed check, which needs every row cell.
     - high
     - Every function appears on both phases, and the block generator's test fails when any row cell, twin or fill size is missing from the netlist.
     - Not built yet: the generator test and signoff routed.
   * - R5
     - pdngen cannot draw horizontal met2 straps (met2 is vertical in the kit's LEF) and cannot connect met3 straps to met2 pins, so the power-clock nets would float as one island per row.
     - high
     - Every cell covers its three met2 tracks with full-width met3 joined by via2, as part of the pin. pdngen lays horizontal met3 straps over the covers, with two offsets per net for R0 and MX rows, and vertical met4 straps join the rows (doc/template.rst).
     - signoff routed passes on the test chain of buffer twins, placed and routed by block/flow.tcl (doc/block_flow.rst).
   * - R6
     - The budgets cannot hold on two cores: signoff re-simulates every cell at every corner, and each planted fault re-simulates the library on one core.
     - high
     - The 2-core times are measured under ``taskset -c 0,1``. Sleep is one deck a corner and temperature, fault entries name the patched cell, and the balance fault needs no new routing.
     - .ci/run stage times in doc/ci_times.rst.
   * - R7
     - One deck for sbl_cmp4_x1 would set the characterisation time (16 data pins, up to 64 constraint tables).
     - high
     - Decks are split by pin group and run longest first, and constraint tables hold one value or two by two.
     - The characteriser prints each deck's time, and doc/liberty_model.rst gives the longest deck and the sum. The comparator's decks are timed when it is drawn.
   * - R8
     - The sleep study cannot tell the two NMOS types apart: in gated sleep the logic stage has no voltage across it, and ngspice's default gmin reads far more than the device leakage.
     - medium
     - Leakage decks set gmin to 1e-15, with a gmin sweep on one cell. Gated sleep decides only when the types differ by more than 10%; otherwise standby leakage and the swing at ss, -40 C and the block's largest load decide.
     - doc/studies/logic_nfet.rst and the gmin sweep in it.
   * - R9
     - A single 100 pW limit at 125 C is missed by every cell, because the reverse-biased VPWR n-well junctions draw 100 to 250 pW there.
     - medium
     - The limit is 100 pW a cell at -40 C and 27 C and 2 nW at 125 C, with misses listed.
     - The sleep bench on the extracted cells at tt and ss, -40, 27 and 125 C (rows sleep_leakage and sleep_leakage_hot, doc/benches.rst).
   * - R10
     - The energy cross-check cannot catch a swapped sense or a factor of 2, because both integrations share the sign rule and the window.
     - medium
     - A linear capacitor in place of the cell gives supplied, returned and resistor energy in closed form, and both integrations must match it within 2%. A run with returned energy below 0 or above supplied fails.
     - tests/energy.test runs bench/energy_cap.sp and holds both integrations to the closed form within 2%.
   * - R11
     - The swing margin of minimum buffers does not carry over to a five-device stack at ss and -40 C or to sbl_buf_x4 at its block load.
     - medium
     - The device study sizes a five-device stack gate and sbl_buf_x2 for a swing of at least 0.95 at the bench load before layout. sbl_buf_x4 is sized the same way when it is drawn.
     - doc/studies/logic_nfet.rst. Not built yet: sbl_buf_x4.
   * - R12
     - PC and PC_B cannot be balanced by choosing twins, because a gate's phase is fixed by its stage.
     - medium
     - The block generator counts each phase's load per stage and balances the phases with buffer strengths, reporting both totals.
     - Not built yet: the balance check on the routed block and the one-phase fault.
   * - R13
     - Sampling the swing at the PC peak penalises the rail's lag.
     - low
     - Swing is the maximum of the rail that should be high within each phase-high half cycle, the lowest over the pattern.
     - The swing reducer in bench/ and its tests.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 26 34

   * - Case
     - Failing case
     - Answer in the library
     - Test or run, and status
   * - 1
     - sbl_in_x1 has only a static inverter before an SBL gate, so D or its complement stays at VPWR while the cell's phase is high. The gate is then transparent, its high rail stops short of the 0.90 limit, and a D that changes just after the edge passes to the output.
     - sbl_in_x1 must present inputs that return to the spacer while its own phase is high, for example by gating D and its complement with the opposite power-clock, so that both internal rails are low then.
     - The case holds. The extracted sbl_buf_x2 on PC, its inputs driven to 0 V and VPWR and held while PC is high, with the cascade bench's fanouts and 2 fF, reached 0.802 of the peak at tt and 0.895 at ss, and a D that changed 0.2 ns after PC rose reached the output at both corners (build/scratch_review/case1_tt.sp and case1_ss.sp, 2026-12-21). Not built yet: sbl_in_x1, whose bench must hold D static and change D just after the phase rises, meeting the swing row and holding the sampled value in both.
   * - 2
     - The PC and PC_B balance check adds only the power-clock wiring and the phase pins' capacitance, while each rising phase also charges the high rail of every gate on it, with its wire and fanout. Equal pin sums can hide a 30% difference in the load the sources see.
     - Each phase's sum must add, for every gate on that phase, the extracted wire and fanout capacitance of its high rail, taken as the mean of Y and Y_N, and count the cell's own track wiring once.
     - The case holds. In the cascade bench's set-up at tt, the own PC source of an extracted sbl_buf_x2 supplied 17.0 fC a cycle, and 28.5 fC with 10 fF more on each rail, while the cell's PC pin capacitance in lib/sbl_tt.lib is 4.9 fF, or 8.7 fC at the peak (build/scratch_review/case2_tt.sp, 2026-12-21). The same run supplied 23.58 fJ a cycle with no extra load, the energy bench's figure for the cell. Not built yet: the balance check on the routed block.
   * - 3
     - The sleep header first specified, a pfet_01v8_hvt with its gate at VPWR asleep, cannot turn on when awake, because its gate can go no lower than 0 V and a source-gate voltage of 0.5 V is well below its threshold.
     - The schematic cascade at tt through that header, gate at 0 V, lets the VCC pin sag below 0 V and gives wrong values in three of four runs. The header is now an nfet_01v8 of W = 0.42 um and L = 0.15 um, gate at VPWR awake and VGND asleep, which keeps every swing within 0.003 of the directly fed figure at tt and ss. Sleep leakage is measured through it.
     - The header case and the header sweep in doc/studies/logic_nfet.rst, section "Sleep header". The row swing_through_header of the specification holds the extracted cells to it, and the sleep bench measures leakage through the same header.
   * - 4
     - Signs are sampled half a cycle after the magnitudes, so inputs that change after the rise of PC mix two frames, and no input window is stated.
     - Every input of a frame must be stable from before PC rises until after the next PC_B rise. The block's gate-level test changes its inputs just outside that window.
     - The case holds by the stage table, which samples the magnitudes in stage 1 on PC and the signs in stage 2 on PC_B. Nothing was simulated, since sbl_in_x1 and the block are not built. Not built yet: the block and its gate-level test.

Next-phase review
-----------------

After the template, the buffer pair, the routed test chain and the Liberty model existed, the architecture's next phase was read again against the built library, with short cascade decks at the device study's sizes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Answer in the library
     - Test or run
   * - R14
     - A comparator input rail is heavy. An sbl_mux2_x1 output with a 1 um boost PMOS that drives two sbl_cmp4_x1 input rails and a buffer holds only 0.899 of the peak at ss and -40 C with 2 fF of wire, and 0.860 with 5 fF. An sbl_in_x1 output that drives one comparator and a buffer holds 0.912 with 5 fF.
     - high
     - Every driver is sized for its load in the block. sbl_in_x1 and sbl_mux2_x1 are sized in the cascade bench at their block loads, or the operand is formed twice so that each output feeds one comparator.
     - Not built yet: the cells that drive sbl_cmp4_x1, their swing_block_load rows, and the OpenSTA max_capacitance report on the routed block (library:review:R14 and library:block:max_capacitance in signoff/pending).
   * - R15
     - The six central cells cannot route in the min and second-min block before the other cells exist, since that block also needs sbl_mux2_x1, the sbl_ao21_x1 twins and sbl_buf_x4.
     - medium
     - The central cells route in the test block first, sbl_cmp4_x1 is drawn before the gates that drive it, and the min and second-min block follows the remaining cells.
     - signoff routed on the test block as each central cell joins it: the buffer pair, sbl_and2_x1 and sbl_xor2_x1 route there now (doc/block_flow.rst). Not built yet: sbl_cmp4_x1, sbl_in_x1 and sbl_out_x1 (library:review:R15).
   * - R16
     - VCC must sink current. With held data a cascade returns net charge to VCC at tt, and a supply that can only source lets VCC climb until a spacer rail rests above the highest 0 of the output levels. A header per row has no place, because every row cell carries the same VCC track.
     - medium
     - VCC is specified as a supply that sources and sinks (doc/operation.rst). A block has one nfet header outside its rows, sized from its VCC current in both directions. sbl_out_x1 keeps its set and reset off with an input at VCC plus 0.1 V.
     - The reported bench cascade_source_only, whose supply only sources, reaches a mean of 0.673 V and a peak of 0.953 V at tt and 0.558 V and 0.678 V at ss (doc/benches.rst, section Source-only supply). Not built yet: the block's header and its VCC current at tt and ss, and the sbl_out_x1 bench (library:review:R16).
   * - R17
     - A twin generator that moves only the boost strap's via would put both the boost and the gating of sbl_in_x1 on one track, which is the transparent case of R1 again, and the other track would no longer be a pass-through in Liberty.
     - medium
     - The twin generator exchanges every connection to the two tracks. The gating track of sbl_in_x1 is declared in Liberty with its capacitance and counted on its own phase in the balance check.
     - Not built yet: the twin generator's test on a cell that taps both tracks and the LVS of sbl_in_x1_pcb (library:review:R17).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 26 24

   * - ID
     - Failing case
     - Answer in the library
     - Test or run
   * - L1
     - The Liberty model page called the clear arcs a cascade's fall. A rail fed by a gate falls later, because the next value arrives one rising_edge delay after the phase falls.
     - doc/liberty_model.rst states the clear arcs' stimulus.
     - None.
