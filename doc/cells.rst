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
   * - sbl_and2_x1
     - Y = A & B
     -
   * - sbl_xor2_x1
     - Y = A ^ B
     -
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
