Liberty model of an SBL gate
============================

Every SBL cell is described in Liberty as a flip-flop that captures on the rising edge of the cell's phase and is cleared while the phase is low. Clear and preset are both active on the low phase and both state variables then read low, so both output rails are 0 (the spacer) while the phase is low and carry the captured value while it is high. signoff drives the cell with the configuration's own input sequence, in which the inputs return to the spacer as the phase rises and the next value arrives as the phase falls.

The model was settled on sbl_buf_x2 and its twin sbl_buf_x2_pcb, first on the schematic netlists and then on the netlists from ``signoff extract``, at tt and ss (design review, R1). A latch that is transparent while the phase is high was tried first and was dropped, because it does not describe the cascade. Both candidates and their results are listed under Candidates. Every run named on this page was made on 2026-12-20.

Model
-----

The base cell taps PC and the twin taps PC_B. In the twin every PC below reads PC_B and the reverse.

.. list-table:: Storage group
   :header-rows: 1

   * - Attribute
     - Value
   * - group
     - ``ff (IQ, IQN)``
   * - clocked_on
     - ``"PC"``
   * - next_state
     - the cell's function of its true rails: ``"A"``, ``"A & B"``, ``"A ^ B"``
   * - clear
     - ``"!PC"``
   * - preset
     - ``"!PC"``
   * - clear_preset_var1, clear_preset_var2
     - ``L``, ``L``

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Attributes
   * - A, A_N (and B, B_N of the two-input gates)
     - input
     - capacitance, rise_capacitance and fall_capacitance, setup_rising and hold_falling arcs to PC
   * - PC
     - inout
     - ``clock : true``, capacitance, rise_capacitance and fall_capacitance
   * - PC_B
     - inout
     - capacitance, rise_capacitance and fall_capacitance, no function and no arc (the pass-through track)
   * - Y
     - output
     - ``function : "IQ"``, rising_edge and clear arcs and internal_power from PC
   * - Y_N
     - output
     - ``function : "IQN"``, rising_edge and clear arcs and internal_power from PC
   * - VPWR, VCC, VGND
     - pg_pin
     - primary_power (voltage_name VPWR), primary_power (VCC), primary_ground (VGND)

Every signal pin carries ``related_power_pin : VPWR`` and ``related_ground_pin : VGND``. signoff takes the swing of an input and the rails of an output from the related power pin. Without it, signoff takes the first supply named VDD, VCC or VPWR among the cell's ports, which is VCC at 0.5 V, and then drives A only to 0.5 V.

PC and PC_B are inout because the LEF declares the tracks ``DIRECTION INOUT`` with ``USE POWER``, and signoff's liberty check compares the directions of Liberty, Verilog and LEF. signoff still drives them as inputs, since neither has a function.

.. list-table:: Arcs
   :header-rows: 1

   * - Pin
     - Related pin
     - timing_type
     - timing_sense
     - Tables
   * - Y, Y_N
     - PC
     - rising_edge
     -
     - cell_rise, rise_transition
   * - Y, Y_N
     - PC
     - clear
     - positive_unate
     - cell_fall, fall_transition
   * - every data rail
     - PC
     - setup_rising
     -
     - rise_constraint, fall_constraint
   * - every data rail
     - PC
     - hold_falling
     -
     - rise_constraint, fall_constraint

The rising_edge arc is the capture, the clear arc is the return of both rails to the spacer as PC falls, the setup_rising arc is the cascade's own setup, and the hold_falling arc keeps the next value out while the phase is still high (see Cascade). A constraint's rise_constraint is for the pin's own rail leaving the spacer and its fall_constraint for the other rail leaving it, since a dual-rail input takes the value 0 when A_N rises while A stays low.

Sign-off configuration
----------------------

The cell's entry in signoff/sbl.toml sets the following keys, beside ``bias = {VCC = "vcc"}`` of [library].

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Reason
   * - legal
     - ``"A ^ A_N"``, and ``"(A ^ A_N) & (B ^ B_N)"`` for two inputs
     - the two rails of a value switch together, and both high never occurs
   * - levels
     - ``{Y = ["vcc + 0.1", "0.9 * vdd"], Y_N = ["vcc + 0.1", "0.9 * vdd"]}``
     - while the phase is low a rail rests at VCC (0.500 V in every run here), so the highest 0 lies 0.1 V above it, and the lowest 1 is the swing limit of the specification
   * - vectors
     - the 15 vectors below, or the 19 of a two-input gate (Gates with several inputs)
     - the inputs move as in a cascade
   * - corner lib
     - ``lib/sbl_tt.lib``, ``lib/sbl_ss.lib``
     - added to the corners of signoff/sbl.limits.toml from signoff/sbl.toml

``legal``, ``levels`` and ``vectors`` are set in each SBL cell's [[cell]] entry and not in [library], because signoff fails a ``levels`` key that names a pin which a cell of that entry lacks, and the physical cells have no Y.

The three keys are written from the cell's description in char/cells.tcl by ``tclsh char/entry.tcl ?-out FILE? CELL ...``, which prints a [[cell]] entry with the name and the three keys. It takes the levels from the limits that the characteriser judges setup and hold by (0.9 of vdd, VCC plus 0.1 V), and refuses a description that the checker refuses. tests/char.test compares these keys with those of every cell that both signoff/sbl.toml and char/cells.tcl name, so the sequence that signoff drives and the one that the characteriser walks cannot drift apart.

These keys are in signoff/sbl.toml together with the Liberty files. Without a Liberty group signoff reads the pin directions from the Verilog model, takes the inout PC and PC_B as outputs and refuses a vector that sets them (``vectors holds 'PC=1'; write PIN=0 or PIN=1, of A A_N``, scratch_model_ext_ff_nolib).

.. list-table:: Input sequence of sbl_buf_x2 (in the twin PC and PC_B are exchanged)
   :header-rows: 1

   * - Vector
     - Pins set
     - What the cell does
   * - 1
     - A=1
     - start with PC low and the true rail valid, Y at VCC and Y_N at 0
   * - 2
     - PC=1 A=0
     - PC rises as A returns to the spacer, so 1 is captured and Y rises to the peak
   * - 3
     - PC=0 A_N=1
     - PC falls as the false rail arrives, Y falls to 0 and Y_N to VCC
   * - 4
     - PC=1 A_N=0
     - captures 0, Y_N rises
   * - 5
     - PC=0 A=1
     - Y_N falls to 0 and Y to VCC
   * - 6
     - PC=1 A=0
     - captures 1
   * - 7
     - PC=0 A=1
     - Y falls to VCC, since the next value is 1 again
   * - 8
     - PC=1 A=0
     - captures 1
   * - 9
     - PC=0 A_N=1
     - Y falls to 0
   * - 10
     - PC=1 A_N=0
     - captures 0
   * - 11
     - PC=0 A_N=1
     - Y_N falls to VCC
   * - 12
     - PC=1 A_N=0
     - captures 0
   * - 13
     - PC=0 A=1
     - Y_N falls to 0
   * - 14
     - PC_B=1
     - the pass-through track rises alone
   * - 15
     - PC_B=0
     - the pass-through track falls

In the configuration each vector is a string such as ``"PC=1 A=0"``. signoff starts every input at 0, holds each vector for one step, and judges the outputs 0.9 step after each vector. Liberty's function is judged only in the six steps where PC is high and a value has been captured, because Liberty states no level while clear and preset are both active. The Verilog model is judged in the 14 steps from vector 2 on.

Gates with several inputs
-------------------------

A gate with several dual-rail inputs is modelled in the same way. Its ff captures the cell's function of the true rails, and every data rail has its own setup_rising and hold_falling arcs to the phase. char/cells.tcl describes each cell by the keys below. The buffer is written out in full, as it was settled. A gate gives only pairs, next_state and sides, and ``char::cells::gate`` writes the rest, so that a wider gate (sbl_ao21_x1, sbl_mux2_x1, sbl_cmp4_x1) needs no more than these three keys.

.. list-table:: Description of a cell in char/cells.tcl
   :header-rows: 1

   * - Key
     - Holds
     - sbl_and2_x1
   * - clock, through
     - the tapped track and the pass-through track
     - PC, PC_B
   * - inputs, outputs
     - the ports driven and the ports measured
     - A A_N B B_N PC PC_B, and Y Y_N
   * - functions
     - the state variable that each output shows
     - Y IQ, Y_N IQN
   * - next_state
     - the function of the true rails, in Liberty's syntax
     - A & B
   * - pairs
     - each data input as its true and its false rail
     - A A_N B B_N
   * - sides
     - for each pair, the side states under which its setup and hold are measured
     - A {{B 1}}, B {{A 1}}
   * - sequence
     - the vectors, each as the pins it sets, every input starting at 0
     - the 19 vectors below
   * - arcs
     - the vectors at which each output's rise and fall are measured
     - see Arcs of the gates
   * - leakage
     - the three vectors whose states give the leakage_power groups
     - 17, 13 and 14

A twin is its base cell's description with PC and PC_B exchanged. The characteriser and char/entry.tcl refuse a description in which

* a key is missing, or next_state names a pin that is no true rail,
* a vector sets a pin twice, sets a pin that is no input, or sets a level other than 0 or 1,
* after some vector a pair has both rails high, has both low while the phase is low, or has one high while the phase is high, or a vector moves a data rail without moving the phase,
* a side state does not set every other true rail once, or leaves the output the same for both values of its pair,
* a rise arc names a vector that does not raise the phase or that captures a 0 on its output, or a fall arc names a vector that does not lower the phase after its output captured a 1, or does not take its output both to 0 and to VCC, or an output has other than one arc each way,
* the leakage states are not three different vectors, or an input is not moved both ways,
* a value of the inputs is never captured, never captured twice running, or never followed by another value.

Sequence of a gate
~~~~~~~~~~~~~~~~~~

A gate takes every value of its inputs in turn, from all rails false upwards with the first pair as the most significant bit, and captures each value twice, so that each is held once (captured twice running) and toggled once (followed by another). The data rails return to the spacer as the phase rises and the next value arrives as it falls. The sequence ends with its first value and then moves the pass-through track alone, as the buffer's does. A gate of n pairs has 2^(n + 2) + 3 vectors, 19 for two inputs. For the eight pairs of sbl_cmp4_x1 that would be 1027, and its values will have to be chosen.

.. list-table:: Input sequence of sbl_and2_x1 and sbl_xor2_x1 (in the twins PC and PC_B are exchanged)
   :header-rows: 1

   * - Vector
     - Pins set
     - Value (A B)
     - Y of sbl_and2_x1
     - Y of sbl_xor2_x1
   * - 1
     - A_N=1 B_N=1
     - starts with 00 on the rails
     -
     -
   * - 2
     - PC=1 A_N=0 B_N=0
     - captures 00
     - 0
     - 0
   * - 3
     - PC=0 A_N=1 B_N=1
     - 00 arrives
     -
     -
   * - 4
     - PC=1 A_N=0 B_N=0
     - captures 00
     - 0
     - 0
   * - 5
     - PC=0 A_N=1 B=1
     - 01 arrives
     -
     -
   * - 6
     - PC=1 A_N=0 B=0
     - captures 01
     - 0
     - 1
   * - 7
     - PC=0 A_N=1 B=1
     - 01 arrives
     -
     -
   * - 8
     - PC=1 A_N=0 B=0
     - captures 01
     - 0
     - 1
   * - 9
     - PC=0 A=1 B_N=1
     - 10 arrives
     -
     -
   * - 10
     - PC=1 A=0 B_N=0
     - captures 10
     - 0
     - 1
   * - 11
     - PC=0 A=1 B_N=1
     - 10 arrives
     -
     -
   * - 12
     - PC=1 A=0 B_N=0
     - captures 10
     - 0
     - 1
   * - 13
     - PC=0 A=1 B=1
     - 11 arrives
     -
     -
   * - 14
     - PC=1 A=0 B=0
     - captures 11
     - 1
     - 0
   * - 15
     - PC=0 A=1 B=1
     - 11 arrives
     -
     -
   * - 16
     - PC=1 A=0 B=0
     - captures 11
     - 1
     - 0
   * - 17
     - PC=0 A_N=1 B_N=1
     - 00 arrives
     -
     -
   * - 18
     - PC_B=1
     - the pass-through track rises alone
     -
     -
   * - 19
     - PC_B=0
     - the pass-through track falls
     -
     -

Y_N is the complement of Y while PC is high, and both are 0 while it is low.

Arcs of the gates
~~~~~~~~~~~~~~~~~

The rising_edge arc of an output is measured at every vector that captures a 1 on it, and its clear arc at the fall of PC that follows each of them. That fall takes the output to VCC when the value that arrives gives it a 1 again, and to 0 otherwise. Each entry of a table is the slowest of these ways, since signoff requires a delay to be that of the slowest side state that its ``when`` allows, and these arcs have no ``when``. The same holds for the transition and energy tables.

.. list-table::
   :header-rows: 1

   * - Cell
     - Y rise
     - Y fall
     - Y_N rise
     - Y_N fall
   * - sbl_and2_x1
     - 14, 16
     - 15 (to VCC), 17 (to 0)
     - 2, 4, 6, 8, 10, 12
     - 3, 5, 7, 9, 11 (to VCC), 13 (to 0)
   * - sbl_xor2_x1
     - 6, 8, 10, 12
     - 7, 9, 11 (to VCC), 13 (to 0)
     - 2, 4, 14, 16
     - 3, 15, 17 (to VCC), 5 (to 0)

A way can have a negative delay. In vector 17 of sbl_and2_x1 A_N and B_N rise with the falling phase at the table's slew, and the two parallel pull-down devices take Y below 50% of VPWR before PC crosses 50% at the slews of 0.7 and 1 ns. The table keeps the slowest way, which is positive, and the characteriser refuses a table entry that is not.

Leakage states of the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three states follow the rule that gives the buffer's three: the last vector that lowers the phase, the first vector in which the phase is low and Y has the other value, and the first vector that captures a 1 on Y.

.. list-table::
   :header-rows: 1

   * - Cell
     - Phase low, last value
     - Phase low, Y the other way
     - Phase high, 1 captured on Y
   * - sbl_buf_x2
     - 13, ``A & !A_N & !PC``
     - 3, ``!A & A_N & !PC``
     - 2, ``!A & !A_N & PC``
   * - sbl_and2_x1
     - 17, ``!A & A_N & !B & B_N & !PC``
     - 13, ``A & !A_N & B & !B_N & !PC``
     - 14, ``!A & !A_N & !B & !B_N & PC``
   * - sbl_xor2_x1
     - 17, ``!A & A_N & !B & B_N & !PC``
     - 5, ``!A & A_N & B & !B_N & !PC``
     - 6, ``!A & !A_N & !B & !B_N & PC``

Side states of setup and hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A rail's setup and hold are measured with the other pairs at side values under which that rail decides the output. Their true and false rails are held at full swing through the whole transient, and the pair under test moves as for the buffer. Under such a side state no network conducts while the pair under test is at the spacer, since a network that conducted would give the output the same value for both values of the pair, so the rail under test alone decides when the output turns. The side states are stated in char/cells.tcl and the checker refuses one under which the pair does not decide the output.

.. list-table::
   :header-rows: 1

   * - Cell
     - A and A_N
     - B and B_N
     - Table of the rail
   * - sbl_and2_x1
     - B = 1
     - A = 1
     - the one search
   * - sbl_xor2_x1
     - B = 0 and B = 1
     - A = 0 and A = 1
     - the greater of the two searches

At 0 the other input of sbl_and2_x1 holds the output at 0 whatever the rail does, so it has one side state. Each side state of sbl_xor2_x1 is searched on its own, and the pin's table holds the greater figure. A pin's rise_constraint is its own rail's figure and its fall_constraint its partner's, as for the buffer.

Runs of the gates
~~~~~~~~~~~~~~~~~

The gates were first characterised on their schematic netlists (build/cdl/CELL.cdl copied to build/scratch_char/sch, with 0.5 fF on the pass-through track, which has no device in a schematic and would fail the capacitance range), without the max_capacitance decks. That trial found the four things that the characteriser now handles: a way with a negative delay, delays past 2 ns at the heavy end of the grid at ss, a first step round too short for an output to cross, and holds below the buffer's window at ss.

They were then characterised on the netlists that ``signoff extract build/scratch_char/sbl.toml CELL`` wrote, and the committed Liberty comes from ``make liberty`` on the netlists of ``signoff extract signoff/sbl.toml CELL``, with the four gates in SBL_CELLS of the Makefile and the ss grid that ends at 10 fF (2026-12-20). That run held 777 decks and took 3 min 22 s with eight at once, on a machine shared with other runs. The deck times add up to 1518 s, 1017 s for the decks of the gates, 80 s for those of the buffer pair and 421 s for the 22 max_capacitance decks, which now hold a cascade for each of the six cells. On two cores the stage would take about 13 min, past its estimate of 8 min and well inside the 60 minutes of the whole run. The arcs decks of the gates, whose walks reach vector 17, are the first place to cut when more cells join.

.. list-table:: Figures of the extracted gates (build/char/summary.txt and lib/), base cell and twin
   :header-rows: 1

   * - Figure
     - sbl_and2_x1, tt
     - sbl_and2_x1, ss
     - sbl_xor2_x1, tt
     - sbl_xor2_x1, ss
   * - steps at the five loads (ns)
     - 2, 2, 2.36, 3.93, 6.35
     - 5.64, 7.33, 9.04, 10.75, 12.47
     - 2, 2, 2.36 to 2.37, 3.89, 6.20 to 6.21
     - 5.87 to 5.88, 7.50, 9.18 to 9.19, 10.84 to 10.86, 12.52 to 12.53
   * - setup, over rails and side states (ps)
     - 188 to 196
     - 249 to 266
     - 202 to 219
     - 276 to 302
   * - hold, over rails and side states (ps)
     - -478 to -380
     - -607 to -501
     - -745 to -690
     - -749 to -699
   * - leakage states (pW)
     - 3.60, 3.62, 2.93
     - 0.011, 0.011, 0.48
     - 3.33, 3.33, 2.70
     - 0.012, 0.012, 0.49
   * - max_capacitance of Y (fF)
     - 19.6
     - 6.43 to 6.44
     - 22.0
     - 8.72 to 8.75

On the earlier grid, whose ss loads reached 35 fF, the largest step at ss was 33.8 ns, set by the clear arc of Y of sbl_and2_x1 to VCC at 35 fF (3.46 ns and a 4.02 ns transition), and the first round at 2 ns could not reach it. The setups differ between the side states of sbl_xor2_x1 by up to 9 ps and its holds by up to 35 ps, and the table keeps the worse of each.

``signoff run signoff/sbl.toml`` on 2026-12-20, with the four gates in the configuration, their [[cell]] entries from ``tclsh char/entry.tcl`` and the specify blocks that ``make update-specify`` wrote from lib/sbl_tt.lib, passed logic 49 of 49, liberty 74 of 74 and arcs 225 of 225 items, those of the buffer pair and the physical cells included. The gates' share was as follows, the same counts as in the scratch run on build/scratch_char/sbl.toml before them.

.. list-table::
   :header-rows: 1

   * - Check
     - sbl_and2_x1 and its twin
     - sbl_xor2_x1 and its twin
   * - logic
     - 16 of 16 passed, 4 a cell and corner
     - 16 of 16 passed
   * - liberty
     - 22 of 22 passed, the specify items included
     - 22 of 22 passed
   * - arcs
     - 77 of 77 passed, 19 or 20 a cell and corner
     - 78 of 78 passed

signoff measures every way of an arc, and its ngspice range for the clear arc of Y_N of sbl_xor2_x1_pcb at tt, 0.7 ns and 5 fF ran from -34.7 ps, a negative way, to the table's 460.8 ps. It notes that the constraints were not simulated. ``tclsh tests/all.tcl -file char_check.test`` on the committed lib/ passed all 194 cases, 192 of them simulations, and with every setup and hold of the scratch libraries halved or doubled (CHAR_CHECK_LIB=build/scratch_char/lib) it failed 96 cases each time, each setup or hold of every cell, corner, rail and side state on the side that the change moves.

An earlier signoff run on the same libraries failed 14 arcs items of sbl_and2_x1 and its twin (slews 11 to 19% off, a leakage state by a factor of 1.54), because the layout of sbl_and2_x1 had changed and been extracted again after that characterisation. The figures above come from netlists that were copied before the run and compared with build/extracted after the signoff run.

Cascade
-------

Gates on PC feed gates on PC_B and the reverse. The inputs of a gate on PC come from gates on PC_B, so they are valid while PC is low and return to the spacer as PC rises. The model describes this as follows.

* The value of A when PC rises is stored, and Y and Y_N show it while PC is high. This is next_state and the rising_edge arcs.
* Both rails return to 0 as PC falls. This is the clear arcs. They are taken with the next value arriving as PC falls (see What the model leaves out). The table gives the slower of the two ways a rail falls, to 0 when the next value is the other one and to VCC when it is the same one.
* A rail must leave the spacer at least the setup time before PC crosses 50%. The setup is measured with the rail returning to the spacer exactly at that crossing, as the driving gate's clear arc does in a cascade.
* The next value from the driving gate must not arrive before PC has fallen, because a gate whose phase is high follows a valid input (it is transparent). This is the hold_falling arc. With PC and PC_B as clocks 180 degrees apart, OpenSTA checks it against the falling edge of the capturing gate's phase, which coincides with the launching edge.

OpenSTA was run on a three-stage chain (sbl_buf_x2, sbl_buf_x2_pcb, sbl_buf_x2) with the trial library of the extracted cells at tt, PC and PC_B defined as 2 ns clocks with waveforms {0 1} and {1 2}, and ``set_clock_transition 0.4``. It read the library with no warning. The path from the first stage to the second has a setup check at the rising edge of PC_B half a cycle after the launch and a hold check at the falling edge of PC_B that coincides with the launch, and the same holds from the second stage to the third (``sta -no_splash -exit chain.tcl`` in build/scratch_model/sta). Without ``set_clock_transition`` OpenSTA takes the ideal clock edges as steps and reads the tables below their first index, so the block's constraints must set the PC slew.

The Verilog models (verilog/sbl_buf_x2.v and verilog/sbl_buf_x2_pcb.v) keep the last valid pair seen while the phase is low, copy it into the outputs on the rising edge, and drive both rails to 0 while the phase is low. A pair that is high on both rails gives x. A return to the spacer while the phase is low keeps the last value, as the rails keep it as charge. Because the model evaluates while the phase is low, a driving gate whose outputs fall to the spacer in the same time step as the phase rises is still captured. In an Icarus Verilog testbench of three stages (build/scratch_model/cascade/cascade_tb.v) a 16-bit pattern came out of the third stage with no error, three half cycles after it went in, with both rails at 0 in every low phase. The previous model, which sampled A on the edge, got all 16 bits wrong in the same testbench, since the spacer arrived in the same time step. PC and PC_B are inout, so a testbench drives them through wires.

What the model leaves out
-------------------------

* A valid input that changes while the phase is high. Under held full-swing inputs the gate follows its inputs while its phase is high, with its high rail at 0.82 of the peak at tt and 0.94 at ss and a standing PC current of 62 uA at tt and 16 uA at ss (schematic, ``ngspice -b explore_tt.cir`` and ``explore_ss.cir`` in build/scratch_model/sim). A cascade never does this, and hold_falling keeps the next value out until the phase has fallen, but the ff does not show it.
* The rail that a falling phase leaves behind when the inputs are still at the spacer. It stays at 0.84 V at tt and 1.04 V at ss (the same runs), above the highest 0. The sequence brings the next value in as the phase falls, so signoff never judges that state.
* The arrival of the next value. The clear arcs are taken with the next value arriving as the phase falls. In a cascade the driving gate brings it one rising_edge delay later, so a rail fed by a gate falls later, and more slowly, than cell_fall and fall_transition give.
* The shape of the phase. signoff and the characteriser drive PC with a straight ramp, while the cascade's PC is a sine, whose 20 to 80% slew at 500 MHz is 0.41 ns.
* The energy drawn from the phase. The library's internal_power is the energy of the supplies VPWR and VCC, as signoff defines it (see Energy). The energy supplied and returned per cycle by PC comes from the cascade and energy benches.
* Whether a load meets max_capacitance. signoff does not simulate max_capacitance, which comes from the cascade bench (see Maximum capacitance).
* Constraints in signoff. With ``vectors`` signoff simulates no setup or hold, and notes this. They are the characteriser's own measurement (see What the characteriser measures), tests/char_check.test simulates them again, and the cascade bench shows whether a cascade meets them.

Candidates
----------

Both candidates were run with the same bias and legal pairs, each with a Verilog model of its own function, through ``signoff run CONFIG --only logic,liberty,arcs -j 3 -v`` on scratch configurations under build/scratch_model/. The schematic configurations are of kind models with ``schematic = "cdl/{cell}.cdl"``, and the extracted ones are copies of signoff/sbl.toml (kind cells) with the trial libraries added to the corners. The scratch Verilog models carry a specify block written from the trial tt tables, so that the liberty check's specify item could be judged. The committed models had none at the time. The trial libraries hold both buffers at one corner each, with figures from ngspice runs of throwaway scripts under build/scratch_model/ that build their trials the way signoff builds its own.

.. list-table:: Results
   :header-rows: 1

   * - Candidate and netlist
     - logic
     - liberty
     - arcs
   * - latch, schematic (scratch_model_sch_latch)
     - 16 of 16 passed
     - 22 of 22 passed
     - 152 of 152 passed, with no PC arc, no PC capacitance and no setup or hold simulated
   * - latch, extracted (scratch_model_ext_latch)
     - 17 of 17 passed
     - 30 of 30 passed
     - 88 of 88 passed, with no PC arc, no PC capacitance and no setup or hold simulated
   * - ff with vectors, schematic (scratch_model_sch_ff)
     - 16 of 16 passed
     - 22 of 22 passed
     - 94 of 94 passed, constraints not simulated
   * - ff with vectors, extracted (scratch_model_ext_ff)
     - 17 of 17 passed
     - 30 of 30 passed
     - 62 of 62 passed, constraints not simulated

Latch
~~~~~

The latch is transparent while PC is high (``enable : "PC"``, ``data_in : "A"``) and cleared while it is low in the same way as the ff. Its arcs are A to Y and A_N to Y (positive_unate and negative_unate, and the reverse to Y_N), PC to Y rising_edge, PC to Y clear, and setup_falling and hold_falling to PC. Under its function signoff tours every legal input vector and holds the inputs at full swing, so the high rail reaches only 0.82 of the peak at tt, and ``levels`` had to put the lowest 1 at 0.75 of vdd instead of the swing limit. The leakage states are states with PC high and the inputs held, in which the cell draws 80 uW at tt from PC through the logic stage, and signoff agreed with that figure.

signoff accepted it on both netlists, yet it does not describe the cascade, for three reasons.

* In a cascade the inputs are at the spacer while PC is high, where the latch's function gives Y = A = 0 while the gate holds the captured value.
* Its setup and hold are to the falling edge of PC, after which the cell is cleared, while the cascade captures on the rising edge. STA would take data that arrives after PC rises as borrowed time, which the gate does not deliver.
* Liberty states no output level while PC is low, so no change of its function starts from a low phase. signoff therefore never simulated its PC arcs, its PC capacitance or any of its constraints, and the delay that a cascade needs went unchecked.

It was dropped for these reasons.

ff with an own sequence
~~~~~~~~~~~~~~~~~~~~~~~~

This is the model above. On the schematic the first run (scratch_model_sch_ff) failed four arcs items (``slew/PC-Y/rise/between`` and ``slew/PC-Y/fall/between`` of each cell at tt, 5.1 to 5.5% off against 5% allowed, "the index needs more points") with four PC slews and three loads. With six slews and five loads every item passed. On the extracted cells every item passed at the first run. signoff notes that the constraints were not simulated, since the sequence is given. The results in the table are those of the last runs, with the setup and hold measured at the slews given under What the characteriser measures. With the committed Verilog models, which then had no specify block, the liberty check failed only its specify items ("(PC => Y) has no delay in Verilog", scratch_model_ext_ff_committed), while logic and arcs passed. With the specify blocks that char/specify.tcl now writes from lib/sbl_tt.lib, those items pass (scratch_char2). This model is kept for every SBL cell.

No 'tool:' row is needed, since nothing fails. The one thing signoff leaves out for this model is the setup and hold, which the characteriser measures by its own definition and the cascade bench covers in operation.

What the characteriser measures
-------------------------------

The figures below are needed for each SBL cell at tt and ss, on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice). The figures quoted for the extracted buffer come from the characteriser's run ``tclsh char/char.tcl`` (build/char, both corners), which gave every figure within 0.25% of the trial figures of ``python3 build/scratch_model/measure.py CELL build/extracted/CELL.spice CORNER c2_ext`` and ``python3 build/scratch_model/constraints_only.py``. signoff simulates that netlist again with the kit's models from libs.tech/combined (sections tt and ss), VPWR at vdd, VCC at 0.5 V and VGND at 0, and compares delays and slews within 5% or 2 ps, and capacitance and leakage within a factor of 1.35. Each figure must be measured as described here to agree.

Library header
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attribute
     - tt
     - ss
   * - delay_model
     - table_lookup
     - table_lookup
   * - time_unit, voltage_unit, current_unit
     - 1ns, 1V, 1uA
     - 1ns, 1V, 1uA
   * - pulling_resistance_unit, leakage_power_unit
     - 1kohm, 1pW
     - 1kohm, 1pW
   * - capacitive_load_unit
     - (1, pf)
     - (1, pf)
   * - input_threshold_pct_rise and _fall, output_threshold_pct_rise and _fall
     - 50
     - 50
   * - slew_lower_threshold_pct_rise and _fall
     - 20
     - 20
   * - slew_upper_threshold_pct_rise and _fall
     - 80
     - 80
   * - slew_derate_from_library
     - 1
     - 1
   * - nom_process, nom_voltage, nom_temperature
     - 1, 1.8, 27
     - 1, 1.62, -40
   * - operating_conditions, also default_operating_conditions
     - tt_1p8v_27c (process 1, voltage 1.8, temperature 27)
     - ss_1p62v_m40c (process 1, voltage 1.62, temperature -40)
   * - voltage_map
     - VPWR 1.8, VCC 0.5, VGND 0
     - VPWR 1.62, VCC 0.5, VGND 0
   * - default_cell_leakage_power, default_fanout_load, default_inout_pin_cap, default_input_pin_cap, default_output_pin_cap, default_leakage_power_density
     - 0, 1, 0, 0, 0, 0
     - 0, 1, 0, 0, 0, 0
   * - lu_table_template (phase_by_load)
     - variable_1 input_net_transition with index_1 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, and variable_2 total_output_net_capacitance with index_2 0.002, 0.005, 0.01, 0.02, 0.035
     - the same index_1, and index_2 0.002, 0.004, 0.006, 0.008, 0.01

Every cell states each of its own figures, so no default is ever used, and a cell that lacks a figure must fail the characteriser. signoff's liberty check requires nom_voltage and nom_temperature (and the default operating conditions) to equal the corner's vdd and temp, and VCC's voltage_map to equal the biased 0.5 V.

Cell and pin attributes
~~~~~~~~~~~~~~~~~~~~~~~

The cell carries its area from the LEF (12.512 um2 for sbl_buf_x2, within 1% for signoff), the pg_pins, the ff group and the pins of Model, cell_leakage_power and three leakage_power groups. Y and Y_N carry max_capacitance (see Maximum capacitance).

Stimulus common to every figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Every input is an ideal source between 0 V and vdd, moved by straight ramps. An edge of slew s (20 to 80%) lasts s / 0.6 and crosses 50% at its stated time.
* Each output has a grounded capacitor, and both outputs carry the same load.
* Options ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``, with abstol a thousandth of 2 fF times vdd over the step at 2 fF (1.8e-9 A at tt), and no initial conditions. The run starts from the DC operating point of vector 1.
* A step lasts max(2 ns, 4 cell delays + 5 transitions of the slowest arc at that load and the least slew), which at the largest loads is up to 3.8 ns at tt and 16 ns at ss on the extracted buffer. signoff holds each vector for a step, and ends each run one step after its last edge has ended.
* To reach an arc, the vectors before it are walked one step each with 50 ps edges, and the arc's vector is applied with every pin it changes moving together at the table's slew. In a cascade the input rail falls as PC rises, so the arcs are taken this way and not with the inputs held.

Delay and transition tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Table
     - Arc
     - Vectors (first occurrence)
     - Figure
   * - cell_rise, rise_transition of Y
     - PC rising_edge
     - 2 (PC rises, A falls)
     - one way
   * - cell_fall, fall_transition of Y
     - PC clear
     - 3 (PC falls and A_N rises, Y to 0) and 7 (PC falls and A rises, Y to VCC)
     - the slower way
   * - cell_rise, rise_transition of Y_N
     - PC rising_edge
     - 4 (PC rises, A_N falls)
     - one way
   * - cell_fall, fall_transition of Y_N
     - PC clear
     - 5 (PC falls and A rises, Y_N to 0) and 11 (PC falls and A_N rises, Y_N to VCC)
     - the slower way

The delay is taken from PC's 50% crossing to the output's crossing of 50% of VPWR, and the table holds the larger of the two ways. The transition is taken between 20% and 80% of the output's own swing, from its value before the edge to its value one step after, and the table holds the larger of the two ways.

signoff measures each delay both at 50% of VPWR and at 50% of the output's own swing, and each slew at 20 and 80% of VPWR (where the output crosses both) and of its own swing, by the first and last crossings. A delay passes when it lies between the least value of the slowest way and the greatest value of any way, widened by 5% or 2 ps, and a slew passes when it lies between the least and greatest values. The figures above lie inside both ranges by construction. A rising rail starts at VCC, above 20% of VPWR, so only its own-swing slew exists, and a rail falling to VCC never reaches 20% of VPWR.

signoff checks one grid point short of the longest slew and off the diagonal, and, where a table bends sharply, the three points about the sharpest bend. The grid above also holds within 5% at the midpoints between points on the schematic, where kind models checks them. With three loads and four slews it did not.

Capacitance
~~~~~~~~~~~

signoff applies each vector that moves the pin, taking the pin's first move to each level (vectors 2 and 5 for A, 4 and 3 for A_N, 2 and 3 for PC, 14 and 15 for PC_B), at 50 ps slew and with 2 fF (the first load index) on both outputs. The charge is the pin source's current less its final current, integrated from the start of the saved run to its end, and the capacitance is the charge over vdd. Each stated capacitance, rise_capacitance and fall_capacitance must lie within a factor of 1.35 of the range of all those values. The characteriser states rise_capacitance and fall_capacitance as measured at the rising and falling vector, and capacitance as their geometric mean.

On the extracted buffer at tt signoff measured 1.68 to 1.78 fF on the rails, 3.58 to 6.47 fF on PC (the larger as PC rises and charges a rail) and 0.79 fF on the pass-through PC_B. In the schematic PC_B has no device and takes 0.

Leakage
~~~~~~~

.. list-table::
   :header-rows: 1

   * - when
     - State reached by walking to
   * - ``!PC & A & !A_N``
     - vector 13
   * - ``!PC & !A & A_N``
     - vector 3
   * - ``PC & !A & !A_N``
     - vector 2 (the captured rail at the peak)

The state is reached by walking the sequence with the steps of a 2 fF load and 50 ps edges. The output voltages at the end of the walk are the node sets of a DC operating point, with the inputs held at the state's levels. The figure is the power of every source, supplies and inputs together (the sum of minus V times I), at gmin 1e-15 (``option gmin=1e-15``), as in every leakage deck of the project. signoff accepts it within a factor of 1.35 at its own gmin or at 1e-15. cell_leakage_power is the mean of the three and must lie within 1.35 of their range. On the extracted buffer the states give 3.61, 3.61 and 2.86 pW at tt and 0.010, 0.010 and 0.48 pW at ss.

Setup and hold
~~~~~~~~~~~~~~

signoff does not simulate these, so their definitions are the project's. Each is one value (a scalar table), measured with PC at 0.4 ns slew, each data rail at 0.2 ns slew and 2 fF on both outputs, with the step of the first load (2 ns at tt and 2.47 ns at ss).

* setup_rising. Start from the other value (vector 1 with the other rail set), raise PC one step later while that rail returns to the spacer, and lower PC a step after that with the inputs still at the spacer, so that the captured rail is left floating. The rail under test then rises t before PC's next 50% rising crossing and returns to the spacer at that crossing. The cell captures when, 0.9 step after the crossing, the rail that should be high is at least 0.9 of vdd and the other at most VCC + 0.1 V. The setup is the least t that captures, searched from 0 to 1 ns on a 0.1 ns grid and refined three times in eight steps.
* hold_falling. Capture the other value and leave the inputs at the spacer while PC is high. Lower PC, and raise the rail under test t after PC's 50% falling crossing. The cell holds when the rail that must stay low never exceeds VCC + 0.1 V. The hold is the least t that holds, searched from -0.5 to 0.5 ns in the same way. It is negative, because a value that arrives shortly before the phase starts to fall is too late to turn the boost pair over.

A first round that already passes at the start of its window, or still fails at its end, is followed by a first round in the next window of the same width that way, at most three times, and the probes of every round are kept. The buffer's searches stay in their windows. The holds of the two-input gates lie below -0.5 ns, where the next window (-1.5 to -0.5 ns) holds them. In a gate the other pairs hold a side state throughout (Side states of setup and hold), and each side state is searched on its own.

On the extracted buffer the setup is 185 to 186 ps at tt and 245 to 248 ps at ss, and the hold is -368 to -367 ps at tt and -488 to -487 ps at ss, over both rails of both cells (build/char/summary.txt of the runs in Characteriser). The greatest t that fails lies 0.3 ps below each. The setup depends strongly on the slews, so a two-by-two table would be the first refinement.

tests/char_check.test simulates each of them again on the committed libraries, at both corners, for every SBL cell, rail and side state. With ``CHAR_CHECK_LIB=DIR`` it reads DIR/sbl_CORNER.lib instead, to check a run before it is committed. It takes the output that each rail raises from the Liberty's next_state and functions, and the side states from char/cells.tcl. It reads the scalar from lib/sbl_CORNER.lib, moves it by 30% of its size to each side, and builds its own transients from the definitions above. A setup of 1.3 times the figure must capture and one of 0.7 times must not, and a hold 30% of its size later than the figure must hold and one 30% earlier must not. In a gate with several side states the safe case must pass under each of them, and the unsafe case must fail under at least one, the one that set the figure. For the buffer pair all 32 cases behaved so (``tclsh tests/all.tcl``). Every capture left the high rail at vdd and the other under 10 nV, and every miss the reverse. A hold that holds kept the quiet rail at 0.51 V or less, and one that fails lifted it to 0.81 to 1.29 V. The same test with the setups or holds of the libraries doubled or halved failed 8 of its 32 cases each time, one for every cell, corner and rail, so it tells a factor of 2. It also fails any constraint of a data pin that is not setup_rising or hold_falling.

Energy
~~~~~~

Y and Y_N carry an internal_power group related to the phase, over the grid of the delays, in pJ (the capacitive load unit times 1 V squared). Its rise_power comes from the rising_edge vector and its fall_power from the clear vectors, taking the greater of the two ways. Each entry is the energy that VPWR and VCC give over the watched run of that arc, less their power at the end of the run times its length, which is signoff's definition. The phase charges the load, so the load's CV² is not taken off. The energy drawn from PC is no part of it.

signoff compares rise_power plus fall_power at the first slew and load with its own run. In scratch_char2 it measured 2.32 fJ for Y and 2.061 fJ for Y_N of sbl_buf_x2 at tt, and 2.145 and 1.922 fJ at ss, and the library agrees within 0.1% for both cells. The rise_power is negative (-5.27 fJ for Y at tt, first slew and load), because VPWR takes back 5.45 fJ while the phase rises. The n-well of the p-channel pair is tied to VPWR, and the phase and the rising rail drive diffusions in it.

PC, A and A_N carry no internal_power. Under ``vectors`` signoff simulates the energy of no input, and the supply energy of a phase edge is already in the tables of Y and Y_N. A data rail draws the charge of its pin capacitance, which a power tool takes from the capacitance.

Maximum capacitance
~~~~~~~~~~~~~~~~~~~

The max_capacitance of Y and Y_N at a corner is the total capacitance on the rail at which the cell still holds the swing limit of 0.90 in the cascade bench at that corner (doc/benches.rst, Cascade). The characteriser runs bench/cascade.sp, the deck of the cascade bench itself, with the extra load on each rail of the cells under test set to each of the steps 0, 2, 5, 10, 15, 20, 25, 30, 35, 45 and 60 fF. The largest passing step is the largest up to which every step gives a swing of at least 0.90 and no wrong value. max_capacitance is that step plus the load that the bench itself puts on the rail, 2 fF of wire and two inputs of the twin (A for Y, A_N for Y_N) at the capacitance that the same run measures. It is therefore the rail's whole load, wire and pins, as STA adds it up. A cell that fails at the step of 0 fF stops the characteriser, and no Liberty is written.

.. list-table:: Swing against extra load (build/char/summary.txt, 2026-12-20)
   :header-rows: 1

   * - Extra load (fF)
     - 0
     - 2
     - 5
     - 10
     - 15
     - 20
     - 25
     - 30
     - 35
     - 45
     - 60
   * - sbl_buf_x2, tt
     - 0.9925
     - 0.9879
     - 0.9783
     - 0.9567
     - 0.9324
     - 0.9031
     - 0.8713
     - 0.8380
     - 0.8031
     - 0.7246
     - 0.5627
   * - sbl_buf_x2_pcb, tt
     - 0.9925
     - 0.9878
     - 0.9782
     - 0.9566
     - 0.9322
     - 0.9029
     - 0.8710
     - 0.8377
     - 0.8027
     - 0.7247
     - 0.5630
   * - sbl_buf_x2, ss
     - 0.9661
     - 0.9453
     - 0.9079
     - 0.8344
     - 0.7520
     - 0.6630
     - 0.5593
     - 0.4403
     - 0.3267
     - wrong
     - wrong
   * - sbl_buf_x2_pcb, ss
     - 0.9656
     - 0.9447
     - 0.9072
     - 0.8334
     - 0.7511
     - 0.6633
     - 0.5604
     - 0.4426
     - 0.3293
     - wrong
     - wrong

.. list-table:: max_capacitance
   :header-rows: 1

   * - Corner
     - Largest passing step
     - Bench load of Y and Y_N
     - max_capacitance of Y and Y_N, both cells
   * - tt
     - 20 fF
     - 5.46 to 5.49 fF
     - 25.46 to 25.49 fF
   * - ss
     - 5 fF
     - 5.29 to 5.32 fF
     - 10.29 to 10.32 fF

The largest passing steps equal those of the schematic buffer in the device study (20 fF at tt, 5 fF at ss). Above 5 fF the steps are 5 fF apart or more, so the figure can lie up to a step below the load at which the swing reaches 0.90, which the table puts at about 20.5 fF at tt and 5.5 fF at ss by linear interpolation. signoff checks no max_capacitance, and tests/char.test checks that every output of lib/sbl_tt.lib and lib/sbl_ss.lib carries its bench load plus one of the steps.

Trial file
~~~~~~~~~~

tests/cases/liberty_model_sbl_buf_x2_tt.lib is a trial library of sbl_buf_x2 alone at tt, in the model above, for the characteriser's tests to parse. Its figures come from the runs named in its first lines and it holds no max_capacitance. It is no part of the library. tests/char.test checks that lib/sbl_tt.lib has its pins, directions, functions, arcs and tables.

Characteriser
-------------

char/char.tcl measures every figure above on build/extracted/CELL.spice at tt and ss and writes build/lib/sbl_tt.lib and build/lib/sbl_ss.lib. The committed copies in lib/ and the specify blocks of the Verilog models are written by two targets of char/char.mk, which the top Makefile includes.

.. list-table:: Targets of char/char.mk
   :header-rows: 1

   * - Target
     - Runs
     - From
   * - build/extracted/CELL.spice
     - ``signoff extract signoff/sbl.toml CELL --out build/char/extract/CELL -j 1``
     - build/mag/CELL.mag, cdl/CELL.cdl
   * - liberty (build/lib/sbl_tt.lib and build/lib/sbl_ss.lib)
     - ``tclsh char/char.tcl -corners "tt ss" -cells "CELL ..."``
     - the extracted netlists, char/\*.tcl but specify.tcl and entry.tcl, bench/measure.tcl, bench/cascade.sp, bench/cascade_body.sp, bench/cascade_post.tcl, bench/cascade_cells.tcl, signoff/sbl.limits.toml and lef/CELL.lef
   * - update-lib
     - copies build/lib/sbl_tt.lib and build/lib/sbl_ss.lib to lib/
     - liberty
   * - update-specify
     - ``tclsh char/specify.tcl -lib lib/sbl_tt.lib CELL ...``
     - lib/sbl_tt.lib

CHAR_JOBS sets how many ngspice runs go at once. It defaults to one a core (nproc), and each run has one thread. The first line of each Liberty file names char/char.tcl and the deck folder, and the first line of each Verilog model names char/specify.tcl and lib/sbl_tt.lib. The specify block holds the posedge path of each output from the rising_edge cell_rise, the negedge path from the clear cell_fall, both the middle entries of their tables (0.2 ns and 0.01 pF), and the $setup and $hold of each data pin, the greater of its rise and fall constraints. The data source of each path is the ff's next_state written in Verilog (``(posedge PC => (Y +: A & B))``), bracketed where Verilog binds its operators otherwise than Liberty. Each line names its table entry in a comment.

The Verilog models of the gates (verilog/sbl_and2_x1.v, verilog/sbl_xor2_x1.v and their twins) follow the buffer's. Each pair keeps its last valid value while the phase is low (x for both rails high, the last value through a spacer), the function is evaluated on the rising edge of the phase, and both rails are 0 while the phase is low.

Decks
~~~~~

Each deck is one ngspice run of one cell at one corner, in build/char/CORNER/CELL/GROUP/deck.cir, and prints its figures as ``name = number`` into out.txt beside it. The kit's models are the tt or ss section of libs.tech/combined/sky130.lib.spice, written out as its .param and .include lines, because ngspice takes over ten seconds to find a section through ``.lib`` and well under one to read its files. Every transient uses signoff's time steps (at most a twentieth of the run after its watch, a tenth of that as print step) and options.

.. list-table::
   :header-rows: 1

   * - Group
     - Holds
     - Starts after
   * - step_lL_rN
     - every arc way at the first slew and load L, round N
     - the first round at once, at 2 ns. A round follows while the step that its figures give differs from the step it used by more than 0.5%, for at most 8 rounds. A round whose run ended before an output crossed its threshold, and that failed in no other way, is followed by one at four times its step. Load 0 settles first, since its step sets abstol.
   * - arcs_Y_lL, arcs_Y_N_lL
     - the arcs of one output at the other five slews and load L
     - the settled step of load L
   * - pins
     - the first move of each input each way, and the walks to the leakage states
     - the settled step of load 0
   * - leakage
     - the DC power of the three leakage states
     - pins, whose walks give the node sets
   * - setup_RAIL_sS_rN, hold_RAIL_sS_rN, and setup_RAIL_sS_wK_r0 for a moved window
     - the probes of one round of a search under side state S, 11 in the first (10 in a moved window) and 6 in each of three refinements
     - the settled step of load 0, then the round before
   * - cascade/lL, in build/char/CORNER/cascade/lL
     - the cascade deck of bench/cascade.sp with L fF of extra load, both cells under test at once (Maximum capacitance)
     - at once, costed at 156 (its 19.5 cycles times its 8 gates), so that these longest decks start first

The runner starts the waiting deck with the largest cost first, the cost being the number of steps it simulates, and adds the decks that follow from a finished deck to those waiting. A deck fails when ngspice ends with an error, stops before the deck's last line, prints an error or a failed measure, leaves out a figure or prints one that is no number or lies outside its range. A failed deck stops the run and no Liberty is written.

.. list-table:: Ranges of printed figures
   :header-rows: 1

   * - Kind
     - Range
   * - delay (of one way; a table entry must be positive)
     - above -1 and below 2 ns
   * - slew
     - above 0 and below 4 ns
   * - capacitance
     - above 0 and below 100 fF
   * - leakage
     - at least 0 and below 1 uW
   * - energy
     - finite
   * - swing (of an arc's output, as a share of vdd)
     - 0.25 to 1.05
   * - level (a node voltage that a probe or walk prints)
     - -0.5 to 2.5 V
   * - load (the extra load that a cascade deck ran with, which must also equal its step)
     - 0 to 100 fF

The steps settled at 2, 2, 2, 2.32 and 3.77 ns at tt and 2.47, 3.64, 5.66, 9.77 and 15.9 ns at ss for the five loads (build/char/summary.txt), in 7 step decks a cell at tt and 12 at ss. The largest delay at ss, 1.98 ns of the clear arc at 1 ns and 35 fF, lies inside the delay range.

A delay past one period of the power-clock (2 ns) or a slew past two is not a figure of that kind. The x1 gates reach that at the heavy end of the old grid at ss, whose 35 fF is several times their max_capacitance: the clear arc of Y of sbl_and2_x1 to VCC, through the two series devices of its pull-up, took 2.03 ns at 20 fF at ss in the schematic trial and 3.46 ns at 35 fF on the extracted cell. The load grid at ss therefore ends at 10 fF, above every cell's max_capacitance there, and is finer below it (Library header). A delay of one way may be negative down to -1 ns, since no edge of the grid starts more than 0.84 ns before its centre (Arcs of the gates).

Deck times
~~~~~~~~~~

Both runs below hold 150 decks for both cells at both corners, simulate 6613 steps and wrote the same bytes. build/char/times.txt lists each deck's cost and wall time for the last run, and build/char/times_8cores.txt and times_2cores.txt keep both.

.. list-table::
   :header-rows: 1

   * - Run (2026-12-20)
     - Longest deck
     - Sum of deck times
     - Wall time
   * - ``tclsh char/char.tcl -jobs 8``
     - 2.29 s (ss/sbl_buf_x2/arcs_Y_N_l4)
     - 169 s
     - 22.9 s
   * - ``taskset -c 0,1 tclsh char/char.tcl``
     - 2.35 s (ss/sbl_buf_x2_pcb/arcs_Y_N_l1)
     - 165 s
     - 84.2 s

Under two cores the decks kept both busy for 98% of the wall time. The machine was shared with other runs at a load average of about 2.6.

The 22 max_capacitance decks (11 steps at each corner) take 5 to 6 s each. With them the run holds 172 decks, and both runs below wrote the same bytes. build/char/times_cascade_3jobs.txt and times_cascade_2cores.txt keep their deck times. No run with eight at once was made, since these runs were limited to three ngspice runs at once on a machine shared with other benches (load average 2 to 4).

.. list-table::
   :header-rows: 1

   * - Run (2026-12-20)
     - Longest deck
     - Sum of deck times (max_capacitance decks)
     - Wall time
   * - ``make update-lib CHAR_JOBS=3``
     - 5.95 s (ss/cascade/l45)
     - 294 s (118 s)
     - 102 s
   * - ``taskset -c 0,1 tclsh char/char.tcl``
     - 5.91 s (tt/cascade/l5)
     - 244 s (107 s)
     - 127 s

The stage stays well within its budget of 8 minutes. With eight at once the 22 decks take about three rounds of 6 s beside the other decks, which by the sums above gives an estimated 35 to 45 s of wall time, against 22.9 s without them.

Sign-off of the written library
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

build/scratch_char2/sbl.toml (name scratch_char2) is signoff/sbl.toml with the corner lib entries, the legal, levels and vectors keys of both buffers and a [[rebuilt]] entry for lib/\*.lib against build/lib/\*.lib. ``signoff run build/scratch_char2/sbl.toml --only logic,liberty,arcs,rebuilt -v`` gave the following.

.. list-table::
   :header-rows: 1

   * - Check
     - Items of the cells
     - Other items
   * - logic
     - 17 of 17 passed
     - pending/sbl_buf_x2* failed: nothing fails under the pending row sbl:logic:sbl_buf_x2*
   * - liberty
     - 30 of 30 passed, specify items included
     - pending/\* failed: nothing fails under the pending row sbl:liberty
   * - arcs
     - 70 of 70 passed, energy items included
     - pending/\* failed: nothing fails under the pending row sbl:arcs
   * - rebuilt
     - 16 of 16 passed, lib/sbl_tt.lib and lib/sbl_ss.lib with 0 entries that differ
     -

The three failures are the pending rows that must leave signoff/pending when the configuration lines land.
