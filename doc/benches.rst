Benches
=======

The library's own benches are plain ngspice decks under bench/ that signoff runs as [[bench]] entries of signoff/sbl.toml, at tt and ss, on the netlists that ``signoff extract`` writes for the cells. signoff supplies the models, the temperature, ``vdd`` and ``vcc``, and a post script under bench/ reduces what a run wrote and prints the figures as ``name = number``. The rows of signoff/sbl.limits.toml and signoff/sbl.toml judge every value printed under a figure's name.

Cells and decks
---------------

Every bench holds every cell that it applies to, and the cells come from one list, bench/cascade_cells.tcl. An SBL cell is a line of that list, which names its input pairs in port order and gives its function of them. Its twin, with the suffix _pcb, follows it everywhere. The sleep bench also holds the physical cells of a second list.

.. list-table::
   :header-rows: 1

   * - Cell
     - Input pairs
     - Function
     - Benches
   * - sbl_buf_x2, sbl_buf_x2_pcb
     - A
     - Y = A
     - cascade benches, energy, sleep
   * - sbl_and2_x1, sbl_and2_x1_pcb
     - A, B
     - Y = A & B
     - cascade benches, energy, sleep
   * - sbl_xor2_x1, sbl_xor2_x1_pcb
     - A, B
     - Y = A ^ B
     - cascade benches, energy, sleep
   * - sbl_tap, sbl_fill_x1, sbl_fill_x2, sbl_fill_x4, sbl_fill_x8
     - none
     - none
     - sleep

The ports of an SBL cell are its pairs, each true rail before its false rail, then Y, Y_N, PC, PC_B, VCC, VGND and VPWR. Those of a physical cell are PC, PC_B, VCC, VGND and VPWR. char/cells.tcl describes the same cells for the characteriser, with its own vectors, and is not read by the benches.

The decks are written from the list by three Tcl generators, and both the generators and the decks are committed. Each deck says in its first two lines which script wrote it. After a change to the list or a generator, the decks are written again with the generator's command, and each test file holds a case that fails while a committed deck differs from what its generator writes.

.. list-table::
   :header-rows: 1

   * - Generator
     - Decks
     - Test
   * - ``tclsh bench/cascade_deck.tcl``
     - bench/cascade_body.sp, cascade.sp, cascade_header.sp, cascade_load.sp, cascade_source_only.sp
     - tests/cascade.test, deck-1.1
   * - ``tclsh bench/energy_deck.tcl``
     - bench/energy_cascade.sp, energy.sp, energy_cap.sp
     - tests/energy.test, deck-committed
   * - ``tclsh bench/sleep_deck.tcl``
     - bench/sleep.sp
     - tests/sleep.test, deck-committed

Each generator takes ``-check``, which writes nothing and exits with status 1 and the names of the decks that differ. The sleep deck takes the n-well of each cell from its layout, so it cannot be written for a cell that has none.

signoff includes the netlist of every cell that a deck places, so the configuration that runs these benches must list every cell of bench/cascade_cells.tcl. signoff/sbl.toml does not list sbl_and2_x1, sbl_xor2_x1 and their twins yet, and the runs of this page on those cells used a copy of it that does, build/scratch_bench/sbl_bench.toml.

Cascade
-------

The cascade bench measures the output swing of an SBL cell in the circuit it is made for, a cascade on alternating phases (doc/operation.rst). The cell under test is driven by gates of the other phase and drives two fanout gates of the other phase. Its figure is the swing, the lowest over a 16-cycle data pattern of the highest level that the rail which should be high reaches in each phase-high half cycle, as a share of the PC peak. The specification asks for at least 0.90 at tt and ss.

Four benches share one circuit, bench/cascade_body.sp, and each holds a cascade for every SBL cell and every twin.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - VCC pin of each cell under test
     - Extra load on each of its rails
     - Row
   * - cascade
     - bench/cascade.sp
     - the 0.5 V supply
     - none
     - swing (cascade.swing, at least 0.90)
   * - cascade_header
     - bench/cascade_header.sp
     - the 0.5 V supply through the sleep header
     - none
     - swing_through_header (cascade_header.swing, at least 0.90)
   * - cascade_load
     - bench/cascade_load.sp
     - the 0.5 V supply
     - the cell's own largest load in the routed block (see Block load)
     - swing_block_load (cascade_load.swing, at least 0.90)
   * - cascade_source_only
     - bench/cascade_source_only.sp
     - a supply that only sources, through the sleep header
     - none
     - stretch rows only (see Source-only supply)

Each deck includes the body, connects the VCC pin of each cell under test and places the cell's cascade with its extra load. In cascade.sp, cascade_header.sp and cascade_source_only.sp that load is the parameter ``extra``, 0, which the deck prints as ``extra_load_ff``. The characteriser runs bench/cascade.sp itself with ``extra`` set to its load steps, so the benches and max_capacitance come from the same deck text (see Maximum capacitance).

Circuit
~~~~~~~

The body defines a subcircuit cascade_CELL for each cell under test and holds the ideal sources of all of them. The cascades share the ideal PC and PC_B, and each has its own 50 ohm resistor in each phase, which is the same as a source of its own.

.. list-table::
   :header-rows: 1

   * - Gate of cascade_CELL
     - Cell
     - Phase
     - Inputs
     - Outputs, each with 2 fF
   * - xdriver_a, xdriver_b
     - sbl_buf_x2_pcb (sbl_buf_x2 for a twin under test), one for each input pair
     - the other phase
     - the pair's ideal data
     - d_a and d_a_n, d_b and d_b_n
   * - xcut
     - the cell under test
     - its own phase
     - d_a to d_b_n
     - y and y_n, with the extra load as well
   * - xfanout1
     - the cell's twin
     - the other phase
     - y and y_n on its first pair, its other pair valid at 1
     - f1 and f1_n
   * - xfanout2
     - the cell's twin
     - the other phase
     - y and y_n on its second pair (on A for a buffer), its other pair valid at 1
     - f2 and f2_n

A fanout's other pair is a valid 1 from an ideal source, its true rail on the ideal phase of the cell under test and its false rail on VGND, so it is valid while the fanout's own phase is low. The fanouts of a buffer both take y and y_n on A, so each rail of a cell under test carries 2 fF of wire and the input pins of two fanouts: A and A for a buffer, A and B for a two-input cell (A_N and B_N on y_n).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - PC
     - ideal sine from 0 V to vdd at 500 MHz, 0 V at time 0
   * - PC_B
     - the same, 180 degrees behind PC
   * - Series resistance of each phase of each cascade
     - 50 ohm
   * - VPWR
     - vdd
   * - VCC of every gate but the cell under test
     - 0.5 V, ideal
   * - Wire on each output rail of every gate
     - 2 fF to ground
   * - Step
     - at most 10 ps (``tran 10p 40n 0 10p``)

The driver's data sources are ideal and dual-rail. The ideal phase of the cell under test times the bit makes them valid while the driver's own phase is low and brings them back to the spacer as it rises, so the driver sees the inputs that an SBL gate gives. Each bit changes within 20 ps around the instant at which that phase is at 0 V. A twin's data are the same half a period later.

Data
~~~~

The data run for 18 cycles, two start-up values and then a pattern of 16, one value a cycle. The cell under test shows a value one cycle after its drivers take it, so the half cycles of the start-up values are not measured. The pattern holds and toggles every input both ways (0 to 0, 0 to 1, 1 to 1 and 1 to 0) and visits every input value.

.. list-table::
   :header-rows: 1

   * - Input pairs
     - Start-up values
     - Pattern
   * - 1 (A)
     - 1, 0
     - 0011101001101110
   * - 2 (A B)
     - 11, 00
     - 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00
   * - 3 or more
     - all 1, all 0
     - every value in Gray code order, then every value in counting order

With two pairs the last start-up value and the pattern form a de Bruijn sequence, in which every one of the 16 steps from one value to another, the same value included, occurs once. A cell with three or more pairs takes a pattern of twice as many cycles as it has values, 16 for three pairs, and the run grows with it.

Swing and wrong values
~~~~~~~~~~~~~~~~~~~~~~

The swing is defined as in design review R13 and computed by ``measure::swing`` of bench/measure.tcl. The measured half cycles of a cell on PC are the middle halves of PC's high half periods, from (k + 1.25) T to (k + 1.75) T for value k of the 18 (counted from 0, T = 2 ns), where PC is above half its peak. Those of a twin lie half a period later. In each, the maximum of the rail that should be high is taken, and the swing is the lowest of the 16 maxima divided by vdd, which is the worst over every input value.

Every gate of a cascade is checked for wrong values in its own half cycles. Those of the drivers come half a period before those of the cell under test, and those of the fanouts half a period after. A half cycle holds a wrong value when the rail that should be low rises above half the peak or reaches the maximum of the other rail. The value due is the pair's bit for a driver, the function of the input value for the cell under test, and the twin's function for a fanout.

The deck writes one table a cascade with ``wrdata`` into $SIGNOFF_DIR, cascade_CELL.dat, with the ideal phases, the driver data and the rails of every gate. bench/cascade_post.tcl reads them and prints three lines for each cell under test, in the order of the list, for example for the extracted sbl_and2_x1 at ss (see Results).

::

    sbl_and2_x1 lowest in half cycle 11 of 16 (26.5 to 27.5 ns, A 1 B 1, Y 1)
    sbl_and2_x1 least by input value: A 0 B 0: 0.9747, A 0 B 1: 0.9730, A 1 B 0: 0.9740, A 1 B 1: 0.9602
    swing = 0.9602

The run fails, with a message on standard error and exit status 1, when any of the following holds. signoff then records no swing for the run, and the row fails.

* A half cycle of any gate of any cascade holds a wrong value. The message names the cell under test, the gate, the half cycle, its times, the input value and the output that was due.
* A table is missing, has a line that is not a row of numbers, or lacks a column.
* The ideal PC does not peak within 0.1% of SIGNOFF_VDD.
* A driver's data column is not the pattern of bench/cascade_cells.tcl within 0.01 in the middle half of every cycle. This keeps the committed decks and the list equal, and tests/cascade.test holds its own copy of both patterns against the list.
* For cascade_load, the load that a cell ran with is not the one that the load file gives it at SIGNOFF_CORNER (see Block load).

Time step
~~~~~~~~~

The transient step is capped at 10 ps, which is 200 steps a power-clock period. The deck of bench/cascade.sp, when it held the buffer pair alone, was run with the cap at 5, 10 and 20 ps at both corners, with no extra load and with 20 fF, through the characteriser's deck builder (build/scratch_cascade/steps, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Corner, extra load
     - Cell
     - 5 ps
     - 10 ps
     - 20 ps
   * - tt, 0
     - sbl_buf_x2
     - 0.99250
     - 0.99250
     - 0.99251
   * - tt, 20 fF
     - sbl_buf_x2
     - 0.90317
     - 0.90315
     - 0.90301
   * - ss, 0
     - sbl_buf_x2_pcb
     - 0.96561
     - 0.96561
     - 0.96550
   * - ss, 20 fF
     - sbl_buf_x2
     - 0.66292
     - 0.66296
     - 0.66312

At 10 ps no swing of either cell moved by more than 0.00004 from its 5 ps figure, and at 20 ps by no more than 0.0002. The rail's maximum is read from the computed points, and a sine sampled 5 ps off its crest reads low by 1.2e-4 of its amplitude at most, so the step does not bias the figure either. The deck of every cell runs to 40 ns, so that the fanouts of the twin's last value are in the run, and the buffer pair reads the same as before to the fourth digit at both corners (see Results).

Sleep header
~~~~~~~~~~~~

In cascade_header.sp the VCC pin of each cell under test is fed from the 0.5 V supply through a sleep header of its own, that of doc/operation.rst, an nfet_01v8 of W = 0.42 um and L = 0.15 um with its drain on the supply, its source on the pin, its gate at VPWR and its body at VGND. Its drain and source have 0.29 um of diffusion beside the gate (0.1218 um2 and 1.42 um), as in the device study. The drivers and the fanouts keep the ideal VCC.

.. list-table:: VCC pin of each cell under test from 6 ns (7 ns for a twin) over 16 cycles, ``signoff sim build/scratch_bench/sbl_bench.toml cascade_header`` on 2026-12-20
   :header-rows: 1

   * - Cell
     - Mean, tt
     - Least, tt
     - Mean, ss
     - Least, ss
   * - sbl_buf_x2, sbl_buf_x2_pcb
     - 0.501 V
     - 0.385 V, 0.383 V
     - 0.493 V
     - 0.339 V, 0.338 V
   * - sbl_and2_x1, sbl_and2_x1_pcb
     - 0.504 V
     - 0.377 V, 0.375 V
     - 0.498 V, 0.497 V
     - 0.331 V, 0.330 V
   * - sbl_xor2_x1, sbl_xor2_x1_pcb
     - 0.498 V
     - 0.393 V, 0.391 V
     - 0.489 V
     - 0.340 V, 0.341 V

These are the extracted netlists, read from the column v(CELL_vcc) of each table.

Source-only supply
~~~~~~~~~~~~~~~~~~

cascade_source_only is the reported case of design review R16. The headers of cascade_header are fed from one node vcc_supply that a regulator holds at 0.5 V only from below. The regulator is a current source of max(vcc - v(vcc_supply), 0) A/V into the node, so it sources up to 1 S times the droop and never sinks. Charge that the cells under test return to VCC has no way out but the cells themselves, and the deck measures the mean, highest and least level of vcc_supply from 6 ns to 38 ns. The drivers and the fanouts keep the ideal VCC. Its rows in signoff/sbl.toml are stretch rows and gate nothing, since the library specifies a VCC supply that sources and sinks (doc/operation.rst).

.. list-table:: vcc_supply, ``signoff sim build/scratch_bench/sbl_bench.toml cascade_source_only`` (extracted) and with ``--schematic``, 2026-12-20
   :header-rows: 1

   * - Corner, netlists
     - Mean of vcc_supply
     - Highest
     - Least
     - Swing, every cell
   * - tt, extracted
     - 0.594 V
     - 0.904 V
     - 0.500 V
     - 0.9899 to 0.9931
   * - ss, extracted
     - 0.519 V
     - 0.659 V
     - 0.500 V
     - 0.9276 to 0.9642
   * - tt, schematic
     - 0.619 V
     - 0.903 V
     - 0.500 V
     - 0.9954 to 0.9973
   * - ss, schematic
     - 0.523 V
     - 0.644 V
     - 0.500 V
     - 0.9855 to 0.9897

With the buffer pair alone the node averaged 0.673 V at tt and 0.558 V at ss and peaked at 0.953 V and 0.678 V (``signoff sim signoff/sbl.toml cascade_source_only``, 2026-12-20, before this deck held every cell). With six cells on the node the mean is lower, but at both corners the cells still return more charge to VCC than they draw, and the node rises well above the highest 0 of the output levels (0.6 V). The swing itself still holds, because a high VCC raises the spacer rail rather than the high one. A static cell that reads a rail resting there sees an input near its trip point, which is the hazard that the sourcing and sinking supply avoids.

Block load
~~~~~~~~~~

cascade_load adds to each rail of each cell under test the largest load that the routed block gives a rail of that cell, less what the bench already has there. ``make cascade-load`` of bench/cascade.mk runs two steps.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Output in build/block/cap
   * - Extraction with capacitance
     - ``magic -dnull -noconsole -rcfile tech/magicrc bench/cascade_extract.tcl build/block/sbl_chain.gds build/block/cap``
     - sbl_chain.spice, extract.log
   * - Largest rail load of each cell
     - ``tclsh bench/cascade_block_load.tcl build/block/cap/sbl_chain.spice build/block/cap/cascade_load.param``
     - cascade_load.param, load.log

The extraction runs ``extract unique`` first, so that pieces of a net that carry the same label are not merged, and keeps area, perimeter and coupling capacitance and every capacitor (``ext2spice cthresh 0``), hierarchical, so that the cells' own parasitics stay in their netlists and the top cell holds those of the routing. The load of a rail is the capacitance of every capacitor of the top cell that touches its net, coupling counted as if to ground, plus the capacitance from lib/sbl_CORNER.lib of every input pin on the net. The bench already gives the rail 2 fF and the two fanout pins of the twin that the bench puts there at that corner (A and A of a buffer's twin on Y, A and B of a two-input cell's twin), so the extra load is the rest, and 0 where the rest is negative.

The file holds, for each cell of the list and each corner, the largest extra load in fF (``extra_load_CELL_CORNER``). A cell that the block does not hold gets 0, and the file says so in a comment line of its own. signoff names no corner in a deck, so the deck takes each cell's figure by its vdd (``extra_CELL``). Any other vdd gives -1 fF, which the post script refuses, and the script fails when two corners share a vdd. A block that holds no cell of the list fails the script. The deck prints the load of each cell as ``extra_load_CELL_ff``.

The test block is still the chain of buffer twins (doc/block_flow.rst), which holds neither the and2 nor the xor2 pair. ``tclsh bench/cascade_block_load.tcl build/block/cap/sbl_chain.spice build/block/cap/cascade_load.param`` on 2026-12-20, on the extraction of that chain and the committed Liberty, gave every cell an extra load of 0 at both corners, and the file names the four new cells as absent at each corner. Each buffer drives one input in the chain, and its rails stay below the bench's own load.

.. list-table:: Largest rail loads, ``tclsh bench/cascade_block_load.tcl`` on 2026-12-20
   :header-rows: 1

   * - Corner
     - Cell
     - Rail
     - Wire
     - Pins
     - Load
     - In the bench
     - Extra
   * - tt
     - sbl_buf_x2
     - stage4 Y, net to stage5 A
     - 2.761 fF
     - 1.735 fF
     - 4.496 fF
     - 5.470 fF
     - 0
   * - tt
     - sbl_buf_x2_pcb
     - stage11 Y, net to stage12 A
     - 2.667 fF
     - 1.729 fF
     - 4.396 fF
     - 5.457 fF
     - 0
   * - ss
     - sbl_buf_x2
     - stage4 Y
     - 2.761 fF
     - 1.650 fF
     - 4.411 fF
     - 5.300 fF
     - 0
   * - ss
     - sbl_buf_x2_pcb
     - stage11 Y
     - 2.667 fF
     - 1.644 fF
     - 4.311 fF
     - 5.287 fF
     - 0
   * - tt and ss
     - sbl_and2_x1, sbl_and2_x1_pcb, sbl_xor2_x1, sbl_xor2_x1_pcb
     - not in the block
     - 
     - 
     - 
     - 
     - 0

So cascade_load reads the same as cascade for now. Once the block holds the new cells and ``make cascade-load`` runs again, each gets its own largest rail.

The wire figures were compared once with OpenROAD's own extraction of build/block/sbl_chain.odb when the block was the chain of buffer twins (``extract_parasitics`` with the kit's rules.openrcx.sky130A.nom.calibre, build/scratch_cascade/rcx, 2026-12-20). On stage4 Y it gave 2.099 fF against Magic's 2.761 fF, and on out_n (stage39 Y_N) 2.959 fF against 3.224 fF. Magic reads 1.6 times OpenRCX on the median rail and up to 2.4 times on the shortest ones (0.2 fF in OpenRCX), whose load is mostly coupling to the cells, which OpenRCX sees only as LEF obstructions.

Maximum capacitance
~~~~~~~~~~~~~~~~~~~

char/cascade.tcl sets the max_capacitance of each output in the Liberty from bench/cascade.sp, run at each corner with ``extra`` at 0, 2, 5, 10, 15, 20, 25, 30, 35, 45 and 60 fF. The largest step up to which every step keeps the swing at 0.90 or more with no wrong value, plus the bench's own load on the rail (2 fF and the input capacitance of the two fanout pins on it, from the same characterisation of the twin), is the output's max_capacitance (doc/liberty_model.rst).

A run characterises the cells of the bench that its cell list names. Each needs its twin, which loads it, and the drivers of its inputs (sbl_buf_x2 and sbl_buf_x2_pcb) in the same run, and fails without them. The deck text keeps the lines of those cells and drops the others. In the deck each cell's lines are a group that starts at a comment line naming the cell and ends at the next empty line, and a run of every cell keeps the whole deck.

The steps were run on every cell through the characteriser's deck builder, at each corner on the schematics and on the extracted netlists (build/scratch_bench/steps and steps_extracted, 2026-12-20). The table gives the largest passing step and the swing there, and the swing at the next step, which fails. The twins read within 0.004 of their base cells at the steps of the table, and pass and fail at the same steps.

.. list-table:: Largest step of extra load that keeps the swing at 0.90 or more, 2026-12-20
   :header-rows: 1

   * - Cell
     - tt, schematic
     - tt, extracted
     - ss, schematic
     - ss, extracted
   * - sbl_buf_x2
     - 20 fF (0.9218; 0.8913 at 25)
     - 20 fF (0.9031; 0.8713 at 25)
     - 5 fF (0.9494; 0.8885 at 10)
     - 5 fF (0.9079; 0.8344 at 10)
   * - sbl_and2_x1
     - 20 fF (0.9158; 0.8748 at 25)
     - 15 fF (0.9290; 0.8916 at 20)
     - 5 fF (0.9435; 0.8696 at 10)
     - 2 fF (0.9371; 0.8943 at 5)
   * - sbl_xor2_x1
     - 25 fF (0.9083; 0.8621 at 30)
     - 15 fF (0.9348; 0.8975 at 20)
     - 5 fF (0.9538; 0.8960 at 10)
     - 2 fF (0.9075; 0.8470 at 5)

On the extracted netlists at ss the and2 and xor2 pairs keep the limit only to 2 fF beyond the bench's own load, against 5 fF for the buffer. No wrong value appeared up to 35 fF at tt and up to 5 fF at ss in any cascade, and every deck with a wrong value also missed the swing.

Results
~~~~~~~

The benches were run on the new cells as their helpers left them on 2026-12-20 (schematics from ``make build/cdl/CELL.cdl`` at 20:51 for sbl_and2_x1 and 20:39 for sbl_xor2_x1, layouts cells/CELL/CELL.mag of 20:52 and 20:39), with a copy of signoff/sbl.toml that lists the four new cells with those schematics and layouts, build/scratch_bench/sbl_bench.toml. The schematic runs were ``signoff sim build/scratch_bench/sbl_bench.toml BENCH --schematic``. The extracted runs followed ``signoff extract build/scratch_bench/sbl_bench.toml sbl_and2_x1 sbl_and2_x1_pcb sbl_xor2_x1 sbl_xor2_x1_pcb`` and were ``signoff sim build/scratch_bench/sbl_bench.toml BENCH``. Every cell met swing, swing_through_header and swing_block_load at both corners on both netlists, with no wrong value in any gate. A signoff run of a deck takes about 24 s on the extracted netlists and 16 s on the schematics, with the two corners side by side.

.. list-table:: Swing of the cascade bench, lowest half cycle's input value in brackets, 2026-12-20
   :header-rows: 1

   * - Cell
     - tt, schematic
     - tt, extracted
     - ss, schematic
     - ss, extracted
   * - sbl_buf_x2
     - 0.9973 (A 0)
     - 0.9925 (A 1)
     - 0.9899 (A 1)
     - 0.9661 (A 1)
   * - sbl_buf_x2_pcb
     - 0.9973 (A 1)
     - 0.9925 (A 1)
     - 0.9899 (A 1)
     - 0.9656 (A 1)
   * - sbl_and2_x1
     - 0.9965 (A 1 B 1)
     - 0.9921 (A 1 B 1)
     - 0.9876 (A 1 B 1)
     - 0.9602 (A 1 B 1)
   * - sbl_and2_x1_pcb
     - 0.9965 (A 1 B 1)
     - 0.9920 (A 1 B 1)
     - 0.9876 (A 1 B 1)
     - 0.9594 (A 1 B 1)
   * - sbl_xor2_x1
     - 0.9954 (A 0 B 0)
     - 0.9894 (A 1 B 1)
     - 0.9860 (A 1 B 0)
     - 0.9335 (A 0 B 0)
   * - sbl_xor2_x1_pcb
     - 0.9954 (A 0 B 0)
     - 0.9894 (A 1 B 1)
     - 0.9860 (A 1 B 0)
     - 0.9314 (A 0 B 0)


On the extracted netlists the buffer pair reads exactly as it did when the deck held it alone (0.9925 at tt, 0.9661 and 0.9656 at ss, in the same half cycles), and a run of the new deck with the buffer pair alone through the characteriser's builder gave the same. The least value of each cell is printed for each input value. In the extracted and2 at ss the value 11 is the lowest, 0.9602, against 0.9730 to 0.9747 for the others, and in the xor2 the value 00, 0.9335, against 0.9374 to 0.9470.

.. list-table:: Swing of the other cascade benches, extracted, 2026-12-20
   :header-rows: 1

   * - Cell
     - cascade_header, tt
     - cascade_header, ss
     - cascade_load, tt
     - cascade_load, ss
     - cascade_source_only, tt
     - cascade_source_only, ss
   * - sbl_buf_x2
     - 0.9925
     - 0.9642
     - 0.9925
     - 0.9661
     - 0.9925
     - 0.9642
   * - sbl_buf_x2_pcb
     - 0.9925
     - 0.9638
     - 0.9925
     - 0.9656
     - 0.9925
     - 0.9638
   * - sbl_and2_x1
     - 0.9921
     - 0.9580
     - 0.9921
     - 0.9602
     - 0.9931
     - 0.9580
   * - sbl_and2_x1_pcb
     - 0.9921
     - 0.9572
     - 0.9920
     - 0.9594
     - 0.9931
     - 0.9571
   * - sbl_xor2_x1
     - 0.9896
     - 0.9300
     - 0.9894
     - 0.9335
     - 0.9899
     - 0.9300
   * - sbl_xor2_x1_pcb
     - 0.9896
     - 0.9278
     - 0.9894
     - 0.9314
     - 0.9899
     - 0.9276

.. list-table:: Swing of the other cascade benches, schematic, 2026-12-20
   :header-rows: 1

   * - Cell
     - cascade_header, tt
     - cascade_header, ss
     - cascade_load, tt
     - cascade_load, ss
     - cascade_source_only, tt
     - cascade_source_only, ss
   * - sbl_buf_x2
     - 0.9973
     - 0.9897
     - 0.9973
     - 0.9899
     - 0.9973
     - 0.9897
   * - sbl_buf_x2_pcb
     - 0.9973
     - 0.9897
     - 0.9973
     - 0.9899
     - 0.9973
     - 0.9897
   * - sbl_and2_x1
     - 0.9965
     - 0.9872
     - 0.9965
     - 0.9876
     - 0.9967
     - 0.9872
   * - sbl_and2_x1_pcb
     - 0.9965
     - 0.9872
     - 0.9965
     - 0.9876
     - 0.9967
     - 0.9872
   * - sbl_xor2_x1
     - 0.9954
     - 0.9855
     - 0.9954
     - 0.9860
     - 0.9956
     - 0.9855
   * - sbl_xor2_x1_pcb
     - 0.9954
     - 0.9855
     - 0.9954
     - 0.9860
     - 0.9956
     - 0.9855

A wrong value fails the run as intended. Through the characteriser's builder the extracted deck at ss gave wrong values in 7 half cycles of each xor2 cascade with 10 fF of extra load, and in 6 of each and2 cascade with 15 fF, and those cells were refused at those steps (build/scratch_bench/steps_extracted).

Tests
~~~~~

tests/cascade.test holds the bench's own tests.

* The list: every cell with its twin, the ports, the function of each cell over every input value, a value of the wrong width or with a bit that is no bit, a cell that the list lacks, and the patterns against the test's own copies.
* The patterns: for one, two and three pairs the number of cycles, the values visited, the steps from value to value (all 16 for two pairs) and the moves of each input, a pattern of no pair, and the end of the run.
* The fanouts: the pairs they take and what they hold for an and2 and an xor2.
* The reduction on ideal waveforms written by the test with the deck's columns: the lowest half cycle first and last, a twin in its own half cycles, a twin on the wrong phase (0.475), exchanged rails (wrong in all 16), a low rail just past and just below half the peak, data that differ from the pattern, twin data without their delay, a PC peak just inside and just past 0.1%, a missing fanout column, and the half cycles of the drivers and the fanouts.
* The worst input value: the least of each input value with the lowest at 00 and at 11, a cell that gives A | B in place of A & B (wrong in the 8 half cycles where the inputs differ), a driver with a low rail past half the peak, and a fanout with exchanged rails.
* The post script as signoff runs it: its lines, a wrong value in a fanout, a missing and a garbled table, a missing SIGNOFF_DIR, a run without one cell's table, and the load check of cascade_load for the right corner, the other corner, -1 fF, a corner that the file lacks, a run that printed no load of one cell and a load file that lacks a cell.
* The generator: every committed deck against the generator, the first lines, a deck that differs, the data of a two-input cell and its twin, and the fanouts of a two-input cell.
* The characteriser's deck: a run of the buffer pair and a run of every cell, a cell without its twin or its drivers, and max_capacitance of a two-input cell (2 fF plus the A and B pins of its twin on Y) and a twin without its B pin.
* The block load on a three-buffer netlist (tests/cases/cascade_block.spice) and on a buffer and an and2 pair (cascade_block_and2.spice), each with two Liberty files: every rail's load with the largest rail last and first in the netlist, a rail 0.01 fF past and 0.01 fF short of the bench's own load, a netlist without capacitors, a rail without capacitance, a cell that the Liberty lacks, a garbled capacitor, the A and B pins of a two-input cell's twin in its bench load, the largest rail of each cell in both orders with none for a cell that the block lacks, a block without a cell of the list, the load file of each netlist, and ngspice taking each corner's figure by its vdd (and -1 fF at 1.7 V).
* A second reading of the swing. The test builds the real deck of bench/cascade.sp at tt with the characteriser's builder for the buffer and and2 pairs, adds a ``meas tran ... max`` of the rail that should be high in each of the 16 half cycles of sbl_buf_x2 and of sbl_and2_x1, with the windows, patterns and rails written out in the test, and requires the post script's swing to equal the least of them over vdd within 0.0005 for both cells. It takes the extracted netlist of a cell where one exists and its schematic otherwise. On 2026-12-20, on the extracted netlists of both pairs, both readings gave 0.9925 for sbl_buf_x2, in half cycle 5, and 0.99205 for sbl_and2_x1, in half cycle 15. For sbl_buf_x2 a swing of the wrong rail, a window half a period off or a factor of 2 each miss by more than 0.4, as found when the test was written.

Energy
------

The energy bench measures the energy that the power-clock source of an SBL cell supplies and takes back in each cycle, in the cascade of the cascade bench. Each cell under test taps a source of its own, so everything that this source delivers goes to the cell and to the source's own resistor. The bench is bench/energy.sp, and its post script bench/energy_post.tcl integrates the same power a second time from the run's waveforms.

Circuit
~~~~~~~

bench/energy_cascade.sp holds the cascade_CELL subcircuits of the cascade bench, written by the same procedure, and around each an energy_cascade_CELL that adds a 50 ohm resistor in each shared phase. The cell under test is connected as in the cascade bench but for one pin. The pin of the phase that it taps is the port own, which bench/energy.sp feeds from an ideal source of its own through a 50 ohm resistor of its own, so that source carries the boost stage of that cell and nothing else.

.. list-table::
   :header-rows: 1

   * - Port of energy_cascade_CELL
     - Connection in bench/energy.sp
   * - a, a_n (and b, b_n for two pairs)
     - the ideal driver data of each pair, valid while the drivers' phase is low
   * - own
     - own_CELL, from vown_CELL through 50 ohm, in phase with the cell's own phase
   * - pc, pc_b
     - the shared ideal phases pcs and pcbs
   * - vcc, vpwr
     - the shared supplies of the drivers and the fanouts
   * - cut_vcc, cut_vpwr
     - VCC and VPWR of the cell under test, tied to the shared supplies

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - PC and PC_B
     - ideal sines from 0 V to vdd at 500 MHz, PC at 0 V at time 0 and PC_B 180 degrees behind, each through 50 ohm into each cascade
   * - vown_CELL
     - the same waveform as PC, or as PC_B for a twin
   * - VCC of every gate, the cell under test included
     - 0.5 V, ideal
   * - VPWR
     - vdd
   * - Wire on each output rail of every gate
     - 2 fF to ground
   * - Step
     - at most 10 ps (``tran 10p 40n 0 10p``)

The cell's other power-clock pin, which passes through, is on the shared phase of its cascade. The subcircuits bring the cell's VCC and VPWR out on ports of their own, which the energy deck ties to the shared supplies, so only the tapped phase is measured here. The compare bench places the same subcircuits and feeds those ports from supplies of their own (doc/comparison.rst).

The driver data are those of the cascade bench, the same start-up values and pattern of bench/cascade_cells.tcl, made valid by the phase of the cell under test in the same way. The deck sets vdd to 1.8 V and vcc to 0.5 V for a plain ngspice run. signoff sets both again after the deck's line, so the corner's values hold (the ss run's sources peak at 1.62 V in energy.raw).

Windows
~~~~~~~

Each own source is measured over the 16 whole cycles of its cell's pattern, from one instant at which its phase is at 0 V to another. These cycles hold the 16 phase-high half cycles in which the cell under test shows the pattern, one cycle after the drivers take each value, as in the cascade bench. The start-up values and the partial cycle at the end of the run are left out.

.. list-table::
   :header-rows: 1

   * - Source
     - Cell under test
     - Window
     - Peaks of its phase inside
   * - vown_CELL
     - a cell on PC
     - 6 ns to 38 ns
     - 7 ns to 37 ns
   * - vown_CELL_pcb
     - a twin on PC_B
     - 7 ns to 39 ns
     - 8 ns to 38 ns

Supplied and returned energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power that an own source delivers is -v * i, taken at the ideal source ahead of its resistor. ngspice splits it by sign. The integral of the positive part over the window is the supplied energy, and that of the negative part, counted positive, is the returned energy. The loss in the 50 ohm resistor is the integral of i * i * 50. Each is divided by the 16 cycles and printed in fJ a cycle. Because the power is taken at the ideal source, the supplied energy includes the resistor's loss, and the net energy of the source (supplied less returned) is what the cell and the resistor take from it.

The deck prints a window line ahead of the four figures of each source, naming the source, its node, the resistance, the window and the cycle count. It also writes the node voltage and the branch current of every own source to energy.raw in the run folder. The post script reads the window lines from run.log and integrates -v * i again from energy.raw, by trapezoids over the same window. A trapezoid whose ends differ in sign is split at its zero crossing, so supplied less returned is exactly the net energy. ngspice integrates the clipped samples instead, and the two differ only in the intervals that hold a sign change. Their difference is the larger of the supplied and the returned differences, each relative to the Tcl figure, in percent, and the row energy_integrations_agree of signoff/sbl.toml allows at most 2%.

.. list-table::
   :header-rows: 1

   * - Figure, for each cell
     - Printed by
     - Meaning
     - Row
   * - supplied_fj
     - the deck
     - energy supplied a cycle, in fJ
     - none
   * - returned_fj
     - the deck
     - energy returned a cycle, in fJ
     - none
   * - returned_share
     - the deck
     - returned over supplied
     - energy_returned_share (0 to 1), energy_recovered_goal (at least 0.50 at tt, stretch)
   * - resistor_fj
     - the deck
     - loss in the source's 50 ohm resistor a cycle, in fJ
     - none
   * - supplied_tcl_fj, returned_tcl_fj
     - the post script
     - the same two energies integrated from energy.raw
     - none
   * - difference_pct
     - the post script
     - difference between the two integrations
     - energy_integrations_agree

ngspice's own measure lines (own_sbl_and2_x1_supplied and the rest, in J over the whole window) also reach signoff, and no row reads them. The post script prints three figures for each cell, for example for the extracted sbl_and2_x1 at tt (see Results):

::

    energy of own_sbl_and2_x1, integrated again from energy.raw
    supplied_tcl_fj = 23.3786
    returned_tcl_fj = 13.6894
    difference_pct = 0.009663

The post script names the cell's source and the cause on standard error and exits with status 1 when any of the following holds.

* The returned energy of either integration is below 0, or above its supplied energy.
* A Tcl figure is exactly 0, so no relative difference can be formed.
* The two integrations differ by more than the 2% of the row.

It exits with status 2 when run.log or energy.raw is missing or garbled, when no window line was printed, when a window's figure is missing, printed twice or not a number, or when a window lies outside the run.

Calibration
~~~~~~~~~~~

Both integrations share the sign rule and the window, so their agreement cannot show a swapped sense or a factor of 2 (design review R10). bench/energy_cap.sp therefore takes the own sources, windows and measurements of the energy deck from the same procedures and puts a linear capacitor in place of the cells, 1 pF on own_pc, a source in phase with PC measured over the window of a cell on PC, and 0.5 pF on own_pcb, in phase with PC_B over the window of a twin. These are far larger than a cell's load, so the supplied energy exceeds the returned one by 28% and 13%, which a swapped sense cannot hide.

In steady state a capacitor C behind R on a source V0 + A sin(wt) carries a sinusoidal current. While the source stays at or above 0 V its power changes sign with the current alone, and ``energy::closed_form`` of bench/energy.tcl gives the energies of one cycle as

.. math::

   \omega = 2 \pi f, \qquad
   |H| = \frac{1}{\sqrt{1 + (\omega R C)^2}}, \qquad
   \sin\theta = \omega R C \, |H|

   E_\mathrm{supplied} = C A |H| \left( 2 V_0 + \frac{\pi}{2} A \sin\theta \right)

   E_\mathrm{returned} = C A |H| \left( 2 V_0 - \frac{\pi}{2} A \sin\theta \right)

   E_R = \pi C^2 A^2 |H|^2 \omega R = E_\mathrm{supplied} - E_\mathrm{returned}

with V0 = A = 0.9 V, f = 500 MHz and R = 50 ohm. The procedure refuses a source that goes below 0 V.

The calibration runs in tests/energy.test, not under signoff. The test runs bench/energy_cap.sp once with ``ngspice -b`` in build/tests/energy/calibration, with no kit models. Its cases cap-ngspice and cap-tcl require the figures that ngspice prints and those of the Tcl integration of its energy.raw to match the closed form within 2% for both capacitors, and cap-post runs the post script on the same folder. The closed form itself is held to a direct sum of the steady-state waveform over 200000 steps within 0.01%.

.. list-table:: Calibration, ``tclsh tests/all.tcl -file energy.test`` on 2026-12-20 (49 tests passed), energies in fJ a cycle
   :header-rows: 1

   * - Capacitor
     - Energy
     - Closed form
     - ngspice
     - Tcl
   * - 1 pF on own_pc
     - supplied
     - 1795.42
     - 1795.62
     - 1795.45
   * - 
     - returned
     - 1405.33
     - 1405.47
     - 1405.30
   * - 
     - resistor
     - 390.09
     - 390.16
     - 390.16
   * - 0.5 pF on own_pcb
     - supplied
     - 857.17
     - 857.24
     - 857.18
   * - 
     - returned
     - 757.85
     - 757.91
     - 757.85
   * - 
     - resistor
     - 99.32
     - 99.33
     - 99.33

The Tcl column is ``energy::integrate`` on build/tests/energy/calibration/energy.raw, which is what cap-tcl compares. Every figure lies within 0.02% of the closed form. The same run fails the 2% as intended when the current is negated, when two cycles are counted as one, when the printed figures are doubled or halved, and when the two windows are exchanged. The deck no longer holds the cascades' sources beside the capacitors, which moved the printed figures by at most 0.05 fJ from those of the earlier deck.

Results
~~~~~~~

``signoff sim build/scratch_bench/sbl_bench.toml energy`` on the extracted netlists and with ``--schematic`` (2026-12-20, about 24 s for both corners on the extracted netlists, the same cells as in the cascade results) printed the following, and met the rows energy_returned_share, energy_recovered_goal and energy_integrations_agree on both.

.. list-table:: Energy a cycle of each cell's own source in fJ, extracted, 2026-12-20
   :header-rows: 1

   * - Cell, corner
     - supplied_fj
     - returned_fj
     - returned_share
     - resistor_fj
     - supplied_tcl_fj
     - returned_tcl_fj
     - difference_pct
   * - sbl_buf_x2, tt
     - 23.58
     - 13.33
     - 0.5653
     - 0.0395
     - 23.58
     - 13.33
     - 0.006846
   * - sbl_buf_x2_pcb, tt
     - 23.34
     - 13.16
     - 0.5637
     - 0.0387
     - 23.34
     - 13.15
     - 0.008358
   * - sbl_and2_x1, tt
     - 23.38
     - 13.69
     - 0.5856
     - 0.0396
     - 23.38
     - 13.69
     - 0.009663
   * - sbl_and2_x1_pcb, tt
     - 23.1
     - 13.48
     - 0.5838
     - 0.0386
     - 23.1
     - 13.48
     - 0.009573
   * - sbl_xor2_x1, tt
     - 32.4
     - 18.02
     - 0.5564
     - 0.0716
     - 32.39
     - 18.02
     - 0.01926
   * - sbl_xor2_x1_pcb, tt
     - 31.97
     - 17.74
     - 0.5550
     - 0.0696
     - 31.97
     - 17.74
     - 0.01946
   * - sbl_buf_x2, ss
     - 16
     - 7.909
     - 0.4943
     - 0.0186
     - 16
     - 7.907
     - 0.01968
   * - sbl_buf_x2_pcb, ss
     - 15.8
     - 7.784
     - 0.4928
     - 0.0181
     - 15.8
     - 7.783
     - 0.01992
   * - sbl_and2_x1, ss
     - 15.85
     - 8.324
     - 0.5253
     - 0.0188
     - 15.84
     - 8.322
     - 0.02631
   * - sbl_and2_x1_pcb, ss
     - 15.6
     - 8.175
     - 0.5239
     - 0.0183
     - 15.6
     - 8.172
     - 0.02732
   * - sbl_xor2_x1, ss
     - 21.44
     - 10.41
     - 0.4855
     - 0.0323
     - 21.44
     - 10.4
     - 0.02553
   * - sbl_xor2_x1_pcb, ss
     - 21.06
     - 10.2
     - 0.4842
     - 0.0311
     - 21.06
     - 10.19
     - 0.02646

.. list-table:: Energy a cycle of each cell's own source in fJ, schematic, 2026-12-20
   :header-rows: 1

   * - Cell, corner
     - supplied_fj
     - returned_fj
     - returned_share
     - resistor_fj
     - supplied_tcl_fj
     - returned_tcl_fj
     - difference_pct
   * - sbl_buf_x2, tt
     - 14.47
     - 8.296
     - 0.5732
     - 0.017
     - 14.47
     - 8.294
     - 0.0304
   * - sbl_buf_x2_pcb, tt
     - 14.47
     - 8.296
     - 0.5732
     - 0.017
     - 14.47
     - 8.294
     - 0.02856
   * - sbl_and2_x1, tt
     - 14.93
     - 8.406
     - 0.5632
     - 0.0178
     - 14.92
     - 8.404
     - 0.02551
   * - sbl_and2_x1_pcb, tt
     - 14.93
     - 8.406
     - 0.5632
     - 0.0178
     - 14.92
     - 8.404
     - 0.02458
   * - sbl_xor2_x1, tt
     - 18.61
     - 10.3
     - 0.5534
     - 0.0271
     - 18.6
     - 10.29
     - 0.01971
   * - sbl_xor2_x1_pcb, tt
     - 18.61
     - 10.3
     - 0.5534
     - 0.0271
     - 18.6
     - 10.29
     - 0.01967
   * - sbl_buf_x2, ss
     - 10.62
     - 4.805
     - 0.4525
     - 0.00934
     - 10.62
     - 4.803
     - 0.03902
   * - sbl_buf_x2_pcb, ss
     - 10.62
     - 4.805
     - 0.4525
     - 0.00934
     - 10.62
     - 4.803
     - 0.03928
   * - sbl_and2_x1, ss
     - 10.84
     - 4.818
     - 0.4446
     - 0.00962
     - 10.83
     - 4.817
     - 0.03265
   * - sbl_and2_x1_pcb, ss
     - 10.84
     - 4.818
     - 0.4446
     - 0.00962
     - 10.83
     - 4.817
     - 0.03112
   * - sbl_xor2_x1, ss
     - 12.35
     - 5.968
     - 0.4832
     - 0.0131
     - 12.35
     - 5.967
     - 0.005138
   * - sbl_xor2_x1_pcb, ss
     - 12.35
     - 5.967
     - 0.4832
     - 0.0131
     - 12.35
     - 5.967
     - 0.007211

On the extracted netlists the two integrations agree within 0.04% and the resistor takes under 0.6% of the net energy. The buffer pair reads as it did when the deck held it alone (23.5792 and 13.3303 fJ at tt then, 23.5791 and 13.3303 fJ now). The returned share at tt is 0.564 to 0.565 for the buffer pair, 0.584 to 0.586 for the and2 pair and 0.555 to 0.556 for the xor2 pair, all above the goal of 0.50. At ss it is 0.484 to 0.525, and the buffer and xor2 pairs lie below the goal, which applies at tt only.

Tests
~~~~~

tests/energy.test holds the bench's own tests, besides the calibration.

* The raw file reader: vectors by name, a missing file, a garbled value, a file cut short, a missing current vector and a window past the end of the run.
* The integration: the split by sign, a zero crossing inside an interval with a window that cuts it, and the division by the cycle count.
* The log reader: a window and its figures, a missing file, a garbled figure or window line, a figure not printed and output without a window.
* The comparison: a difference just inside and just past 2% in both directions, the larger of the two differences taken, returned energy just below and just above 0, exactly 0, and just above and just below the supplied energy.
* The post script as signoff runs it: its lines, a difference past 2%, returned energy above supplied or below 0, a missing and a garbled raw file.
* The generator: every committed deck against the generator, the first lines, the window and cycle count of every cell's source, the pin that a cell and a twin tap, and the ports of the energy cascades.

Running the bench
~~~~~~~~~~~~~~~~~

==================================================================  ==============================================
Command                                                             Run
==================================================================  ==============================================
``signoff sim signoff/sbl.toml energy``                             both corners, about 24 s
``tclsh tests/all.tcl -file energy.test``                           the tests and the calibration, about 2 s
``tclsh bench/energy_deck.tcl``                                     writes the three decks again
==================================================================  ==============================================

Sleep
-----

The sleep bench measures the DC leakage of every cell of the library with the power-clock parked. In sleep, VCC is gated by the sleep header, and in standby the VCC pin stays on the 0.5 V supply. bench/sleep.sp holds every cell of bench/cascade_cells.tcl, the SBL cells with their twins and the physical cells, each once for sleep and once for standby with supplies of its own, and solves one operating point. signoff runs it at tt and ss, each at -40, 27 and 125 C, so one deck covers a corner and a temperature (design review R6). bench/sleep_post.tcl reduces the currents to figures for each cell.

Circuit
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Sleep
     - Standby
   * - VPWR
     - vdd
     - vdd
   * - VCC
     - 0.5 V through the sleep header, which is off
     - 0.5 V
   * - PC and PC_B
     - 0 V
     - 0 V
   * - Every input rail (A, A_N, B, B_N)
     - VGND
     - VGND
   * - Y and Y_N
     - open, on nodes of their own
     - open, on nodes of their own
   * - n-well
     - diode to VGND
     - diode to VGND

Every supply of a cell is an ideal source of its own, PC and PC_B included. The sleep header is that of Gate operation (doc/operation.rst, Operating point), an nfet_01v8 of W = 0.42 um and L = 0.15 um with its drain on the 0.5 V supply, its source on the VCC pin and its body at VGND. Its gate is at VGND, which is its state while asleep. Its diffusion is that of the cascade_header bench (0.1218 um2 and 1.42 um on each side). VPWR stays on in sleep, because it biases the n-wells.

N-well junction
~~~~~~~~~~~~~~~

The n-well of every cell is on VPWR, so its junction to the substrate is reverse biased by the full VPWR in both benches. The extraction draws no n-well to substrate junction, and the kit's models in libs.tech/combined hold none. The deck therefore adds one diode to each cell, from VGND (anode) to VPWR (cathode). Its model sbl_nwell_psub carries the DC parameters of the kit's sky130_fd_pr__model__parasitic__diode_ps2nw from libs.tech/ngspice and leaves out the capacitances, which an operating point does not use. Its area and perimeter are those of the cell's n-well, one rectangle in each layout, which bench/sleep_deck.tcl reads with ``sleep_check::nwell_outline`` from cells/CELL/CELL.mag, or from build/mag/CELL.mag for a cell written by tech/. Without the diode the bench would leave out a quarter of the 125 C figure of sbl_buf_x2 and most of that of the tap and fill cells (design review R9).

.. list-table::
   :header-rows: 1

   * - Cell
     - N-well area
     - N-well perimeter
   * - sbl_buf_x2, sbl_buf_x2_pcb
     - 7.7988 um2
     - 11.18 um
   * - sbl_and2_x1, sbl_and2_x1_pcb
     - 10.476 um2
     - 13.02 um
   * - sbl_xor2_x1, sbl_xor2_x1_pcb
     - 14.4918 um2
     - 15.78 um
   * - sbl_tap, sbl_fill_x1
     - 2.4444 um2
     - 7.50 um
   * - sbl_fill_x2
     - 3.783 um2
     - 8.42 um
   * - sbl_fill_x4
     - 6.4602 um2
     - 10.26 um
   * - sbl_fill_x8
     - 11.8146 um2
     - 13.94 um

gmin
~~~~

The deck sets gmin to 1e-15 S before the operating point. In the gmin sweep of the device study (doc/studies/logic_nfet.rst) ngspice's default of 1e-12 S read about 10 pW for the schematic sbl_buf_x2 at ss, -40 and 27 C, far above what its devices draw. At 1e-15 S each junction on VPWR still draws 1e-15 S times the voltage across it through gmin, at most 3.24 fW at tt and 2.62 fW at ss. At -40 C the VPWR part of every cell is almost all gmin, so the figures there show little of the devices beyond lying four orders of magnitude below the limit.

Figures
~~~~~~~

The deck prints, for every cell and supply, the voltage and the branch current of its source (``sleep_sbl_tap_vhdr_v``, ``sleep_sbl_tap_vhdr_i`` and so on) and the current of the n-well diode in sleep, and for every SBL cell the level of Y and Y_N in sleep (``sleep_sbl_and2_x1_y_v``, ``sleep_sbl_and2_x1_y_n_v``), which the hand check reads. A failed operating point leaves these empty. The post script turns each current into the DC power -v * i that the source delivers and prints four figures for each cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - leakage_pw
     - sleep power delivered by VPWR, the header's 0.5 V supply, PC and PC_B
   * - standby_pw
     - standby power delivered by VPWR, VCC, PC and PC_B
   * - vpwr_pw
     - sleep power delivered by VPWR alone
   * - nwell_pw
     - sleep power drawn by the n-well diode, part of vpwr_pw

PC and PC_B at 0 V deliver no power, although they sink the junction current of the boost PMOS. Each figure keeps six digits, so a value just past a limit never prints as the limit. A summary line with four digits comes ahead of the figures of each cell, and the cell with the greatest leakage closes the output, as here at tt and 125 C on the extracted netlists (see Results).

::

    sbl_buf_x2: leakage 81.58 pW, standby 84.12 pW, VPWR 77.01 pW, n-well 22.35 pW
    leakage_pw = 81.5779
    ...
    greatest leakage: sbl_xor2_x1, 98.6107 pW

The post script exits with status 1 when a voltage or current of any cell of the list is missing or not a number, which includes the empty figures of a failed operating point, when the n-well current is missing, and when VPWR delivers no power in sleep, which only a sign error can give because every n-well is on VPWR.

Each value of leakage_pw is judged, one for each cell. standby_pw, vpwr_pw and nwell_pw are reported, and no row reads them.

.. list-table::
   :header-rows: 1

   * - Row (signoff/sbl.limits.toml)
     - Temperatures, at tt and ss
     - Limit on leakage_pw
   * - sleep_leakage
     - -40 and 27 C
     - at most 100 pW a cell
   * - sleep_leakage_hot
     - 125 C
     - at most 2000 pW a cell

Results
~~~~~~~

``signoff sim build/scratch_bench/sbl_bench.toml sleep`` on the extracted netlists (2026-12-20, about 10 s for the six runs, the same cells as in the cascade results) met both rows. The greatest leakage is 0.0221 pW at tt and 27 C (sbl_xor2_x1), against 100 pW, and 98.61 pW at tt and 125 C (sbl_xor2_x1), against 2000 pW. The buffer pair, the tap and the fill cells read as they did before the deck held the new cells, but for 0.01275 pW in place of 0.01273 pW for sbl_buf_x2 at ss and -40 C. Twins read within 0.3% of their base cells.

.. list-table:: Sleep leakage in pW a cell, extracted, 2026-12-20
   :header-rows: 1

   * - Cell
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_buf_x2
     - 0.01584
     - 0.0218
     - 81.58
     - 0.01275
     - 0.01697
     - 72.89
   * - sbl_buf_x2_pcb
     - 0.01584
     - 0.0218
     - 81.58
     - 0.01273
     - 0.01697
     - 72.89
   * - sbl_and2_x1
     - 0.01585
     - 0.02156
     - 84.26
     - 0.01286
     - 0.01678
     - 75.32
   * - sbl_and2_x1_pcb
     - 0.01584
     - 0.02156
     - 84.26
     - 0.01287
     - 0.01678
     - 75.32
   * - sbl_xor2_x1
     - 0.01593
     - 0.02212
     - 98.61
     - 0.01285
     - 0.01749
     - 88.22
   * - sbl_xor2_x1_pcb
     - 0.01595
     - 0.02212
     - 98.61
     - 0.01285
     - 0.01749
     - 88.22
   * - sbl_tap
     - 0.003493
     - 0.004173
     - 17.86
     - 0.002874
     - 0.003291
     - 15.67
   * - sbl_fill_x1
     - 0.003493
     - 0.004173
     - 17.86
     - 0.002874
     - 0.003291
     - 15.67
   * - sbl_fill_x2
     - 0.003493
     - 0.004184
     - 20.09
     - 0.002874
     - 0.003301
     - 17.68
   * - sbl_fill_x4
     - 0.003493
     - 0.004207
     - 24.55
     - 0.002874
     - 0.003322
     - 21.69
   * - sbl_fill_x8
     - 0.003493
     - 0.004253
     - 33.48
     - 0.002874
     - 0.003363
     - 29.73

.. list-table:: Standby power in pW a cell, extracted, 2026-12-20
   :header-rows: 1

   * - Cell
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_buf_x2
     - 0.01598
     - 0.02391
     - 84.12
     - 0.01298
     - 0.01739
     - 75.95
   * - sbl_buf_x2_pcb
     - 0.01598
     - 0.02391
     - 84.12
     - 0.01298
     - 0.01739
     - 75.95
   * - sbl_and2_x1
     - 0.01638
     - 0.02312
     - 86.92
     - 0.01337
     - 0.01753
     - 78.12
   * - sbl_and2_x1_pcb
     - 0.01635
     - 0.02312
     - 86.92
     - 0.01332
     - 0.01753
     - 78.12
   * - sbl_xor2_x1
     - 0.01621
     - 0.02313
     - 98.37
     - 0.0131
     - 0.01757
     - 87.23
   * - sbl_xor2_x1_pcb
     - 0.01621
     - 0.02313
     - 98.37
     - 0.0131
     - 0.0176
     - 87.23

.. list-table:: VPWR part in sleep in pW a cell, extracted, 2026-12-20
   :header-rows: 1

   * - Cell
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_buf_x2
     - 0.01559
     - 0.02008
     - 77.01
     - 0.0125
     - 0.01634
     - 69.31
   * - sbl_buf_x2_pcb
     - 0.01559
     - 0.02008
     - 77.01
     - 0.01248
     - 0.01634
     - 69.31
   * - sbl_and2_x1
     - 0.0156
     - 0.01986
     - 79.71
     - 0.01261
     - 0.01615
     - 71.73
   * - sbl_and2_x1_pcb
     - 0.01559
     - 0.01986
     - 79.71
     - 0.01262
     - 0.01615
     - 71.73
   * - sbl_xor2_x1
     - 0.01567
     - 0.02053
     - 94.03
     - 0.0126
     - 0.01686
     - 84.63
   * - sbl_xor2_x1_pcb
     - 0.0157
     - 0.02053
     - 94.03
     - 0.0126
     - 0.01686
     - 84.63

.. list-table:: N-well part in sleep in pW a cell, extracted, 2026-12-20
   :header-rows: 1

   * - Cell
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_buf_x2
     - 0.00324
     - 0.003338
     - 22.35
     - 0.002624
     - 0.002712
     - 20.11
   * - sbl_buf_x2_pcb
     - 0.00324
     - 0.003338
     - 22.35
     - 0.002624
     - 0.002712
     - 20.11
   * - sbl_and2_x1
     - 0.00324
     - 0.00336
     - 26.81
     - 0.002624
     - 0.002733
     - 24.13
   * - sbl_and2_x1_pcb
     - 0.00324
     - 0.00336
     - 26.81
     - 0.002624
     - 0.002733
     - 24.13
   * - sbl_xor2_x1
     - 0.00324
     - 0.003394
     - 33.51
     - 0.002624
     - 0.002763
     - 30.16
   * - sbl_xor2_x1_pcb
     - 0.00324
     - 0.003394
     - 33.51
     - 0.002624
     - 0.002763
     - 30.16

.. list-table:: Sleep leakage in pW a cell, schematic, 2026-12-20
   :header-rows: 1

   * - Cell
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_buf_x2
     - 0.08841
     - 0.09133
     - 26.93
     - 0.07817
     - 0.07862
     - 23.78
   * - sbl_buf_x2_pcb
     - 0.08841
     - 0.09133
     - 26.93
     - 0.07815
     - 0.07862
     - 23.78
   * - sbl_and2_x1
     - 0.08841
     - 0.09166
     - 31.39
     - 0.07824
     - 0.07862
     - 27.8
   * - sbl_and2_x1_pcb
     - 0.08841
     - 0.09166
     - 31.39
     - 0.07824
     - 0.07862
     - 27.8
   * - sbl_xor2_x1
     - 0.08843
     - 0.09158
     - 38.07
     - 0.07824
     - 0.07876
     - 33.82
   * - sbl_xor2_x1_pcb
     - 0.08843
     - 0.09158
     - 38.07
     - 0.07824
     - 0.07876
     - 33.82
   * - sbl_tap
     - 0.003493
     - 0.004173
     - 17.86
     - 0.002874
     - 0.003291
     - 15.67
   * - sbl_fill_x1
     - 0.003493
     - 0.004173
     - 17.86
     - 0.002874
     - 0.003291
     - 15.67
   * - sbl_fill_x2
     - 0.003493
     - 0.004184
     - 20.09
     - 0.002874
     - 0.003301
     - 17.68
   * - sbl_fill_x4
     - 0.003493
     - 0.004207
     - 24.55
     - 0.002874
     - 0.003322
     - 21.69
   * - sbl_fill_x8
     - 0.003493
     - 0.004253
     - 33.48
     - 0.002874
     - 0.003363
     - 29.73

At 125 C the junctions on VPWR set the floor. The n-well grows with the cell's width (26.81 pW for the and2 and 33.51 pW for the xor2 at tt), and the boost PMOS junctions add 52.9 pW and 60.5 pW. The schematic run (``signoff sim build/scratch_bench/sbl_bench.toml sleep --schematic``, same date) met both rows too. Its devices carry no diffusion geometry, and at 125 C its SBL cells draw little beyond the n-well (26.93 pW for sbl_buf_x2 at tt, 22.35 pW of it from the n-well), while at -40 and 27 C every SBL cell reads 0.078 to 0.092 pW, four to six times the extracted figure. The cause of the cold figure on the schematics was not looked into, since the extracted runs are the ones that the rows judge.

The rails of a boost pair have two stable levels in sleep, one rail near 0 V and the other some tenths of a volt up, and the operating point settles in one of them. At ss and -40 C the extracted sbl_and2_x1 reads 1.6% more in one state than in the other, which is far below any limit but more than the 1% by which the hand check compares two decks, so the hand check starts its own deck from the state of the run (see Hand check).

Hand check
~~~~~~~~~~

bench/sleep_check.tcl compares a run of the sleep bench with figures formed without it. It is not part of signoff and is run by hand on a run folder that signoff left.

::

    tclsh bench/sleep_check.tcl -run RUN_FOLDER ?-out FOLDER? ?-cells LIST?

It reads the corner, temperature, vdd and vcc from the folder's run.sp and the figures and rail levels from its run.log, and writes its own decks under FOLDER (build/sleep_check by default). It checks the SBL cells that -cells names, by default every cell of the list without its twin, and needs PDK_ROOT and build/extracted/CELL.spice of each. It makes the following comparisons.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Reference
     - Tolerance
   * - The diode parameters copied into the deck (js, jsw, n, rs, ik, bv, ibv, eg, xti, tref)
     - the kit's ps2nw card
     - equal
   * - Area and perimeter of every n-well diode of the deck (22)
     - the n-well rectangle of each cell's layout
     - 0.001 um2 and 0.001 um
   * - sbl_tap VPWR part
     - the reverse current of the n-well diode by hand, from the kit's card with its temperature scaling, plus gmin times VPWR
     - 3%
   * - Leakage and VPWR part of each checked cell
     - a deck of the cell alone at the run's corner and temperature, with the header, the kit's own ps2nw model in place of the copy, and the sum formed by ngspice from the sources' power
     - 1%
   * - VPWR part of each checked cell
     - the n-well diode and the drain and source junctions of each pfet_01v8_hvt of the extracted netlist by hand (BSIM4 junctions with diomod 1 and tempmod 0, the gate edge out of the perimeter), each with gmin across it
     - 3%

In the last comparison each pfet junction is reverse biased by VPWR less the level of its node, and carries gmin times that voltage as well. The body of every pfet must be on VPWR. A node on VPWR, VGND, PC, PC_B or an input takes the level that the bench drives, and the drains on Y and Y_N take the levels that the run printed. A junction on any other node fails the check. The boost PMOS drains are the rails, and in sleep these are not at 0 V: at -40 C the run gave both rails of sbl_buf_x2 at 0.162 V at tt, and Y at 0.405 V and Y_N at 0.0003 V at ss. The earlier hand figure put the full VPWR across these junctions. At -40 C, where the VPWR part is almost all gmin, that read high by the gmin current of the rail levels, 3.8% at tt and 4.9% at ss, and missed the 3%. At 27 and 125 C the junction currents outweigh gmin and the difference was under 1.8%.

It prints a mismatch of a copied parameter or of an n-well only when one occurs. It prints a line for each comparison of figures with the measured and the expected figure and the deviation, then for each checked cell the hand parts and the rail levels it used, and the parameters. It ends with "sleep check passed" and status 0, or with "sleep check FAILED" and the comparisons that missed, and status 1.

It was run on each of the six run folders of the extracted sleep run above, as ``tclsh bench/sleep_check.tcl -run RUN -out build/sleep_check/RUN`` on 2026-12-20, for sbl_buf_x2, sbl_and2_x1 and sbl_xor2_x1. The copied parameters and all 22 n-wells matched in all six, and every comparison passed.

.. list-table:: Deviations in %, ``tclsh bench/sleep_check.tcl`` on the extracted runs of ``signoff sim build/scratch_bench/sbl_bench.toml sleep``, 2026-12-20
   :header-rows: 1

   * - Comparison
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_tap VPWR part, against the n-well by hand
     - 0.000
     - 0.000
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - sbl_buf_x2 leakage, against the cell alone
     - 0.000
     - 0.000
     - 0.000
     - 0.177
     - 0.001
     - 0.000
   * - sbl_buf_x2 VPWR part, against the n-well and pfet junctions by hand
     - 0.190
     - 0.228
     - 0.017
     - 0.273
     - 0.182
     - 0.018
   * - sbl_and2_x1 leakage, against the cell alone
     - 0.079
     - 0.000
     - 0.000
     - 0.088
     - 0.000
     - 0.000
   * - sbl_and2_x1 VPWR part, against the n-well and pfet junctions by hand
     - 0.191
     - 0.394
     - 0.016
     - 0.220
     - 0.153
     - 0.016
   * - sbl_xor2_x1 leakage, against the cell alone
     - 0.156
     - 0.000
     - 0.000
     - 0.000
     - 0.322
     - 0.000
   * - sbl_xor2_x1 VPWR part, against the n-well and pfet junctions by hand
     - 0.053
     - 0.131
     - 0.016
     - 1.001
     - 0.446
     - 0.016
   * - Status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The VPWR part against the cell alone deviates as the leakage does, within 0.003 points. With the rails at the levels of the run, the hand figure of sbl_buf_x2 now lies within 0.3% of the bench at every corner and temperature, where it missed by 3.781% at tt and 4.912% at ss and -40 C when it put the full VPWR across every drain (the same six runs before this change, ``signoff sim signoff/sbl.toml sleep``, 2026-12-20). Before the cell-alone deck was started from the run's rail levels, it found sbl_and2_x1 at ss and -40 C in the other sleep state and missed by 1.598%.

Tests
~~~~~

tests/sleep.test holds the tests of both scripts and of the generator (53 tests, all passed with ``tclsh tests/all.tcl -file sleep.test`` on 2026-12-20).

* The post script: the four figures of one cell from a log of known currents, four figures for every cell of the list, run.log taken from SIGNOFF_DIR, 100.01 pW and 2000.5 pW printing past their limits, a missing, garbled or empty current, a missing output, a missing n-well current, VPWR with a swapped sign, and the greatest leakage in the first and in the last cell.
* The model card reader: comments between continuations, a quotient, a garbled or missing parameter, a missing card, pfet bins that agree and that differ, and a card with a setting that the hand calculation does not cover.
* The hand calculations: the diode and a pfet junction at their nominal temperatures, the diode at 125 C against ngspice-45 on the kit's card (7.4576e-12 A for the n-well of sbl_tap at 1.8 V, gmin included), a perimeter shorter than the gate edge, the junctions of a netlist with their nodes, a pfet whose body is not on VPWR, and a netlist without the pfet.
* The rail levels: the pins of a two-input cell at their levels, a rail whose level the run did not print or printed garbled, the drains of a netlist at -40 C with their rails at 0.162 V against 0 V (2 times 0.162 V times gmin apart), one junction against the hand formula, and a junction on a node with no level.
* The comparison just inside and just past its tolerance, above and below, and a zero reference.
* The n-well outline of a layout with one, two and no rectangles and of a missing layout, and the 22 diodes of bench/sleep.sp against every layout.
* The generator: the committed deck against it, its first lines, the inputs of a two-input cell on VGND, and a cell without a layout.
* The run conditions of a run folder, with and without .temp and the kit's corner.

Running the bench
~~~~~~~~~~~~~~~~~

=================================================================  ==============================================
Command                                                            Run
=================================================================  ==============================================
``signoff sim signoff/sbl.toml sleep``                             both corners at three temperatures, about 10 s
``tclsh bench/sleep_check.tcl -run RUN_FOLDER``                    the hand check of one run, about 14 s for three cells
``tclsh tests/all.tcl -file sleep.test``                           the scripts' tests, under 1 s
``tclsh bench/sleep_deck.tcl``                                     writes bench/sleep.sp again
=================================================================  ==============================================
