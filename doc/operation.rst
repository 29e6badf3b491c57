Gate operation
==============

An SBL gate has a logic stage and a boost stage. The logic stage drives the output rails Y and Y_N from the DC supply VCC through four NMOS networks. The pull-up network of Y and the pull-down network of Y_N implement the function on the true input rails, and the other two implement its complement on the false rails. The boost stage is a cross-coupled inverter pair whose PMOS sources are tied to the gate's power-clock and whose NMOS sources are tied to VGND.

While the power-clock is low, the boost stage is off and the logic stage develops a difference of about VCC between the rails. As the power-clock rises, the boost stage amplifies that difference, so one rail follows the power-clock to its peak and the other is held at VGND. As the power-clock falls, the charge on the high rail returns to the power-clock source until the PMOS cuts off. Both rails are therefore low while the power-clock is low, which is the spacer state that the next gate's inputs need.

Gates on PC feed gates on PC_B and the reverse. A gate evaluates while its own phase is low, which is when the driving gate's phase is high and its outputs are valid. In a cascade each gate acts as a function followed by a latch that captures on the rising edge of its phase and clears while the phase is low, and the cascade advances one gate per half cycle. Inversion is an exchange of rails and costs nothing.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
   * - Process corner (kit models from libs.tech/combined)
     - tt
     - ss
   * - VPWR, and the peak of PC and PC_B
     - 1.80 V
     - 1.62 V
   * - VCC
     - 0.50 V
     - 0.50 V
   * - Temperature
     - 27 C
     - -40 C
   * - Power-clock frequency, PC_B 180 degrees behind PC
     - 500 MHz
     - 500 MHz
   * - Series resistance of each PC or PC_B source in the benches
     - 50 ohm
     - 50 ohm
   * - Wire load on each output rail in the benches
     - 2 fF
     - 2 fF

Sleep leakage is also measured at -40, 27 and 125 C at both corners. In sleep PC and PC_B are parked at 0 V, every input is at 0 V and VCC is gated, while VPWR stays on because it biases the n-wells and feeds the static cells. VCC is gated by an nfet_01v8 header (W = 0.42 um, L = 0.15 um) between the 0.5 V supply and the cell's VCC pin, with its gate at VPWR while awake and at VGND asleep. A pfet_01v8_hvt header cannot be used, because with its source at 0.5 V its gate can go no lower than 0 V, far short of its threshold (doc/studies/logic_nfet.rst, section "Sleep header"). In standby PC and PC_B are parked at 0 V and VCC stays at 0.5 V.

VCC must both source and sink current. With the data held, the rail that a falling phase leaves near 0.8 V discharges into VCC through the pull-up network, so a cascade can return net charge to VCC. A supply that can only source then lets VCC climb above the highest 0 of the output levels (VCC plus 0.1 V). The bench cascade_source_only shows this on the extracted buffer pair (doc/benches.rst, section Source-only supply). The header of a block sits outside the rows, one for the block, and is sized from the block's VCC current in both directions.

Phase twins
-----------

The power-clock tracks are part of every cell, so a cell's phase is fixed by its layout. Each SBL cell exists as a pair of twins with the same schematic, sizes and drawing. The base cell taps the PC track, and its twin, named with the suffix ``_pcb``, taps the PC_B track. The twin's schematic instantiates the base schematic with PC and PC_B exchanged, and its layout is written from the base layout by tech/twin.tcl, which moves the one via1 that joins the boost PMOS sources to a track.

In Liberty and Verilog the tapped track is the clock pin (PC in the base cell, PC_B in the twin), and the other track is a pass-through pin with no function.
