Cells
=====

Every cell has VPWR and VGND on the rails and PC, PC_B and VCC on the tracks of the row template. An SBL cell exists as a pair of twins, the base cell tapping PC and the ``_pcb`` twin tapping PC_B. The areas below are those of ``signoff run signoff/sbl.toml`` on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Area (um2)
   * - sbl_buf_x2, sbl_buf_x2_pcb
     - Y = A, the phase-alignment buffer
     - 5
     - 12.512
   * - sbl_and2_x1, sbl_and2_x1_pcb
     - Y = A & B
     - 7
     - 17.517
   * - sbl_xor2_x1, sbl_xor2_x1_pcb
     - Y = A ^ B
     - 10
     - 25.024
   * - sbl_tap
     - ties the n-well to VPWR and the substrate to VGND
     - 1
     - 2.5024
   * - sbl_fill_x1, sbl_fill_x2, sbl_fill_x4, sbl_fill_x8
     - row fill
     - 1, 2, 4, 8
     - 2.5024 a site

sbl_buf_x2
----------

The buffer copies its dual-rail input to its output rails, one phase later. It carries a value that skips a stage of the pipeline, so that the value arrives on the phase of the stage that uses it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Description
   * - A
     - input
     - li1, x = 0.23
     - true input rail
   * - A_N
     - input
     - li1, x = 2.07
     - false input rail
   * - Y
     - output
     - li1, x = 0.69
     - true output rail
   * - Y_N
     - output
     - li1, x = 1.61
     - false output rail
   * - PC
     - power-clock
     - met2 and met3 track
     - sources of the boost PMOS in sbl_buf_x2, pass-through in the twin
   * - PC_B
     - power-clock
     - met2 and met3 track
     - pass-through in sbl_buf_x2, sources of the boost PMOS in the twin
   * - VCC
     - supply
     - met2 and met3 track
     - 0.5 V supply of the logic stage
   * - VGND
     - ground
     - met1 rail
     - boost NMOS sources, logic pull-downs and the substrate
   * - VPWR
     - supply
     - met1 rail
     - n-well

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W (um)
     - L (um)
   * - XL1 to XL4, logic stage
     - nfet_01v8
     - 0.42
     - 0.15
   * - XB1, XB2, boost pull-ups
     - pfet_01v8_hvt
     - 1.00
     - 0.15
   * - XB3, XB4, boost pull-downs
     - nfet_01v8
     - 0.42
     - 0.15

The sizes and the logic-stage device come from doc/studies/logic_nfet.rst. The layout has two NMOS tiers in the lower half, the logic stage below and the boost pull-downs above, sharing li1 contact columns with the two boost PMOS, whose polys continue those of the pull-downs. The boost PMOS sources reach the tracks through a met1 strap at x = 1.15, with its via1 on PC in sbl_buf_x2 and on PC_B in the twin. The logic stage's VCC drains reach the VCC track through via1 at x = 0.26 and 2.04.

The Liberty model is an ff on the rising edge of the cell's phase, cleared while the phase is low (doc/liberty_model.rst). The Verilog model keeps the last valid input pair seen while the phase is low, copies it to the output rails on the rising edge and drives both rails to 0 while the phase is low. A pair that is high on both rails gives x. PC and PC_B are inout in both views, because they are the row's tracks.

Two-input gates
---------------

sbl_and2_x1 and sbl_xor2_x1 are SBL gates with two dual-rail inputs, A and B. Their pins are those of the buffer with B and B_N added, in the port order A, A_N, B, B_N, Y, Y_N, PC, PC_B, VCC, VGND, VPWR. Each has a ``_pcb`` twin written by tech/twin.tcl, and everything below holds for both twins.

.. list-table:: Signal pins, all on li1 (x of the pin's centre, in um)
   :header-rows: 1

   * - Cell
     - A
     - A_N
     - B
     - B_N
     - Y
     - Y_N
   * - sbl_and2_x1
     - 0.23
     - 1.15
     - 0.69
     - 2.07
     - 1.15, below A_N
     - 2.07, above B_N
   * - sbl_xor2_x1
     - 1.61
     - 1.15
     - 2.07
     - 0.69
     - 3.45
     - 4.37

.. list-table:: Logic networks
   :header-rows: 1

   * - Cell
     - Pull-up of Y and pull-down of Y_N
     - Pull-up of Y_N and pull-down of Y
   * - sbl_and2_x1
     - A and B in series
     - A_N and B_N in parallel
   * - sbl_xor2_x1
     - A with B_N in parallel with A_N with B, the two A devices shared with the other network
     - A with B in parallel with A_N with B_N

.. list-table:: Devices (L = 0.15 um everywhere)
   :header-rows: 1

   * - Cell
     - Logic stage, nfet_01v8
     - Boost pull-ups, pfet_01v8_hvt
     - Boost pull-downs, nfet_01v8
   * - sbl_and2_x1
     - 8 of W = 0.42 um
     - 2 of W = 1.00 um
     - 2 of W = 0.42 um
   * - sbl_xor2_x1
     - 12 of W = 0.42 um
     - 2 of W = 1.26 um
     - 2 of W = 0.42 um

The sizes follow the device study's method (doc/studies/logic_nfet.rst): the schematic cascade of bench/sizing/CELL_ss.sp and CELL_tt.sp, with buffer twins as drivers, two fanouts of the cell's own twin (Y on the A pair of one and on the B pair of the other) and 2 fF on every rail, over a pattern that reaches every ordered pair of input values, at ss and -40 C. Only the boost PMOS was swept, since wider logic or boost NMOS devices lowered the swing in every case tried. The smallest boost PMOS that gave 0.95 was 0.71 um for the AND and 0.88 um for the XOR. Both cells keep a margin above it, as the buffer does, because extraction cost them 0.02 to 0.07 of swing at ss in these runs. At 0.71 um the extracted AND held only 0.919, and at 0.88 um the extracted XOR held only 0.878 (scratch cascades with the extracted cell and fanouts, 2026-12-20).

.. list-table:: Swing of the schematic cascade at the chosen sizes (``ngspice -b bench/sizing/CELL_CORNER.sp``, 2026-12-20)
   :header-rows: 1

   * - Cell
     - tt
     - ss
   * - sbl_and2_x1
     - 0.9940
     - 0.9768
   * - sbl_xor2_x1
     - 0.9928
     - 0.9755

In the XOR the B devices of the two networks sit in neighbouring columns joined by two poly bridges, so B and B_N carry about twice the capacitance of A and A_N. The AND's Y carries 0.7 fF more wiring than its Y_N, from the route of its lower pull-down row.

.. list-table:: Input and phase pin capacitance in fF, from lib/sbl_tt.lib and lib/sbl_ss.lib (the base cell; the twin is within 0.02 fF, with PC and PC_B exchanged)
   :header-rows: 1

   * - Cell, corner
     - A
     - A_N
     - B
     - B_N
     - PC
     - PC_B
   * - sbl_and2_x1, tt
     - 1.288
     - 1.377
     - 1.301
     - 1.422
     - 5.498
     - 1.049
   * - sbl_and2_x1, ss
     - 1.212
     - 1.295
     - 1.218
     - 1.340
     - 4.934
     - 1.048
   * - sbl_xor2_x1, tt
     - 1.576
     - 1.470
     - 3.388
     - 3.604
     - 7.177
     - 1.467
   * - sbl_xor2_x1, ss
     - 1.498
     - 1.391
     - 3.221
     - 3.438
     - 6.492
     - 1.464

.. list-table:: Figures of the extracted cells from ``signoff run signoff/sbl.toml`` and ``make liberty`` on 2026-12-20 (worse twin)
   :header-rows: 1

   * - Figure
     - sbl_and2_x1, tt
     - sbl_and2_x1, ss
     - sbl_xor2_x1, tt
     - sbl_xor2_x1, ss
   * - Swing in the cascade bench
     - 0.9920
     - 0.9594
     - 0.9894
     - 0.9314
   * - Swing through the sleep header
     - 0.9921
     - 0.9572
     - 0.9896
     - 0.9278
   * - Largest extra load step that holds 0.90
     - 15 fF
     - 2 fF
     - 15 fF
     - 2 fF
   * - max_capacitance of Y and Y_N
     - 19.6 to 19.8 fF
     - 6.43 to 6.64 fF
     - 21.96 to 22.11 fF
     - 8.72 to 8.86 fF

The worst input value at ss is A = 1 and B = 1 for the AND, whose Y then rises through the series pair, and A = 0 and B = 0 for the XOR. Both gates hold the swing limit at ss only up to 2 fF of load beyond the bench's own, against 5 fF for the buffer, so a rail of the block that carries more than the max_capacitance of its gate needs a buffer between. In the routed test block every rail of both gates stays below the bench's own load (build/block/cap/cascade_load.param, ``make cascade-load``). Energy and sleep figures are in doc/benches.rst, and the comparison with the kit's and2_1 and xor2_1 in doc/comparison.rst.

The Liberty model is the buffer's ff with next_state "A & B" or "A ^ B", and the Verilog model evaluates that function on the rising edge of the phase from the last valid pair of each input seen while the phase was low (doc/liberty_model.rst, section Gates with several inputs).

Cells not drawn yet
-------------------

The cells below belong to the specification and are listed in signoff/pending until they are drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Rule that the cell must meet
   * - sbl_buf_x1, sbl_buf_x4
     - Y = A
     - sbl_buf_x4 drives the selects of the block and is sized for a swing of at least 0.95 at its block load. A probe at logic 0.84 um, boost PMOS 4.50 um and boost NMOS 1.00 um held 0.943 at ss with 35 fF extra.
   * - sbl_cmp4_x1
     - Y = (A < B), unsigned 4-bit
     - At most five devices in series. At the stack5 sizes it holds the swing limit at ss only up to about 5 fF extra, so its max_capacitance will be small.
   * - sbl_ao21_x1
     - Y = (A1 & A2) | B1
     -
   * - sbl_mux2_x1
     - Y = S ? A1 : A0
     -
   * - sbl_in_x1
     - CMOS to dual rail, D sampled on the rising edge of the cell's phase
     - The inputs of its SBL stage must return to the spacer while the cell's phase is high, for example by gating D and its complement with the opposite power-clock. Otherwise a held D keeps the gate transparent, below the swing limit and open to a D that changes after the edge (second review, case 1).
   * - sbl_out_x1
     - dual rail to CMOS, Q set by A and cleared by A_N, held through the spacer
     -
   * - sbl_inv_x1, sbl_sbuf_x2, sbl_tie
     - static inverter, buffer and tie cell
     -
