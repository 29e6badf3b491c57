Block
=====

The library is proved by a block that finds the minimum and the second minimum of four unsigned 4-bit magnitudes and the index of the minimum, as the check node of a min-sum decoder does, and gives the exclusive-or of four sign bits. It is a two-phase pipeline in which every stage is a column of SBL gates on one phase and the next stage is on the other. The block is not built yet, and it stands in signoff/pending. This page holds the rules that it must meet.

Stages
------

.. list-table::
   :header-rows: 1

   * - Stage
     - Phase
     - Work
   * - 1
     - PC
     - sbl_in_x1 samples the sixteen magnitude bits
   * - 2
     - PC_B
     - sbl_cmp4_x1 twins give c01 = (x0 < x1) and c23 = (x2 < x3), and sbl_in_x1 twins sample the four sign bits
   * - 3
     - PC
     - sbl_buf_x4 fan out c01 and c23, and sbl_xor2_x1 pair the signs
   * - 4
     - PC_B
     - sbl_mux2_x1 twins form min01, max01, min23 and max23, and a third xor2 completes the sign parity
   * - 5
     - PC
     - sbl_cmp4_x1 give c = (min01 < min23), d = (min01 < max23) and e = (min23 < max01)
   * - 6
     - PC_B
     - sbl_buf_x4 twins fan out c, d and e
   * - 7
     - PC
     - sbl_mux2_x1 form the minimum (c), t1 = e ? min23 : max01 and t0 = d ? min01 : max23, and sbl_and2_x1 starts the index
   * - 8
     - PC_B
     - sbl_mux2_x1 twins form the second minimum as c ? t1 : t0, and sbl_ao21_x1 twins finish the index
   * - 9
     - static
     - sbl_out_x1 capture every result, and sbl_sbuf_x2 drive the outputs

Input window
------------

The magnitudes are sampled at the rise of PC and the signs at the next rise of PC_B, half a cycle later. Every input of a frame must therefore be stable from before PC rises until after the following rise of PC_B. A source that changes its outputs on the rise of PC, as registers clocked by PC do, would mix the signs of the next frame with the magnitudes of this one. The block's gate-level test changes its inputs just outside this window, once on each side.

Power-clock balance
-------------------

PC and PC_B must present capacitances that differ by less than 5%. The capacitance of a phase is the sum of:

* the extracted wiring capacitance of the power-clock net, with the cells' own track wiring counted once,
* the phase pin capacitance, from the tt Liberty, of every cell tied to that phase, and
* for every gate on that phase, the extracted wire and fanout capacitance of its high rail, taken as the mean of Y and Y_N, because the rising phase charges that rail through the boost PMOS.
