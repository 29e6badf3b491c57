Benches
=======

The library's own benches are plain ngspice decks under bench/ that signoff runs as [[bench]] entries of signoff/sbl.toml, at tt and ss, on the netlists that ``signoff extract`` writes for the cells. signoff supplies the models, the temperature, ``vdd`` and ``vcc``, and a post script under bench/ reduces what a run wrote and prints the figures as ``name = number``. The rows of signoff/sbl.limits.toml and signoff/sbl.toml judge every value printed under a figure's name.

Cascade
-------

The cascade bench measures the output swing of an SBL cell in the circuit it is made for, a cascade on alternating phases (doc/operation.rst). The cell under test is driven by a gate of the other phase and drives two fanout gates of the other phase. Its figure is the swing, the lowest over a 16-cycle data pattern of the highest level that the rail which should be high reaches in each phase-high half cycle, as a share of the PC peak. The specification asks for at least 0.90 at tt and ss.

Three benches share one circuit, bench/cascade_body.sp.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - VCC pin of the cell under test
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
     - the largest load of the routed block (see Block load)
     - swing_block_load (cascade_load.swing, at least 0.90)

Each deck sets the extra load as the parameter ``extra``, connects the nodes buf_vcc and twin_vcc, and includes the body. The characteriser runs bench/cascade.sp itself with ``extra`` set to its load steps, so the benches and max_capacitance come from the same deck text (doc/liberty_model.rst, Maximum capacitance).

Circuit
~~~~~~~

The body holds two cascades, one for each cell under test, in one transient. Each cascade has its own 50 ohm resistor in each phase, fed from shared ideal sources, which is the same as a source of its own.

.. list-table::
   :header-rows: 1

   * - Cascade (node prefix)
     - Cell under test
     - Driver and both fanouts
     - Driver data
   * - buf
     - sbl_buf_x2, on PC
     - sbl_buf_x2_pcb, on PC_B
     - PC times the data bit (A) or its complement (A_N)
   * - twin
     - sbl_buf_x2_pcb, on PC_B
     - sbl_buf_x2, on PC
     - PC_B times the data bit or its complement, the pattern half a period later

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
     - 2 fF to ground, so a rail of the cell under test carries 2 fF and the inputs of two fanouts
   * - Step
     - at most 10 ps (``tran 10p 39n 0 10p``)

The driver's data sources are ideal and dual-rail. The opposite phase's ideal voltage times the bit makes them valid while the driver's own phase is low and brings them back to the spacer as it rises, so the driver sees the inputs that an SBL gate gives. Each bit changes within 20 ps around the instant at which its phase is at 0 V.

The data run for 18 cycles, the start-up bits 1 and 0 and then the pattern 0011101001101110. The pattern holds and toggles in both directions (0 to 0, 0 to 1, 1 to 1 and 1 to 0). The cell under test shows a bit one cycle after the driver takes it, so the half cycles of the two start-up bits are not measured.

Swing and wrong values
~~~~~~~~~~~~~~~~~~~~~~

The swing is defined as in design review R13 and computed by ``measure::swing`` of bench/measure.tcl. The measured half cycles of sbl_buf_x2 are the middle halves of PC's high half periods, from (k + 1.25) T to (k + 1.75) T for bit k of the 18 (counted from 0, T = 2 ns), where PC is above half its peak. Those of the twin lie half a period later. In each, the maximum of the rail that should be high is taken, and the swing is the lowest of the 16 maxima divided by vdd. A half cycle holds a wrong value when the rail that should be low rises above half the peak or reaches the maximum of the other rail.

bench/cascade_post.tcl reads cascade.dat, which the deck writes with ``wrdata`` into $SIGNOFF_DIR, and prints two lines for each cell under test, sbl_buf_x2 first.

::

    sbl_buf_x2 lowest in half cycle 7 of 16 (18.5 to 19.5 ns, value 1)
    swing = 0.9661

The run fails, with a message on standard error and exit status 1, when any of the following holds. signoff then records no swing for the run, and the row fails.

* A half cycle of either cell holds a wrong value. The message names the cell, the half cycle, its times and the value that was due.
* cascade.dat is missing, has a line that is not a row of numbers, or lacks a column.
* The ideal PC does not peak within 0.1% of SIGNOFF_VDD.
* A driver's data column is not the post script's pattern within 0.01 in the middle half of every cycle. The pattern is written once in the deck and once in the post script, and this check keeps them equal.
* For cascade_load, the load that the deck ran with is not the one that the load file gives at SIGNOFF_CORNER (see Block load).

Every deck also prints ``extra_load_ff``, the extra load on each rail of the cells under test.

Time step
~~~~~~~~~

The transient step is capped at 10 ps, which is 200 steps a power-clock period. The cascade deck of bench/cascade.sp was run with the cap at 5, 10 and 20 ps at both corners, with no extra load and with 20 fF, through the characteriser's deck builder (build/scratch_cascade/steps, 2026-12-20).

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

At 10 ps no swing of either cell moved by more than 0.00004 from its 5 ps figure, and at 20 ps by no more than 0.0002. The rail's maximum is read from the computed points, and a sine sampled 5 ps off its crest reads low by 1.2e-4 of its amplitude at most, so the step does not bias the figure either.

Sleep header
~~~~~~~~~~~~

In cascade_header.sp the VCC pin of each cell under test is fed from the 0.5 V supply through the sleep header of doc/operation.rst, an nfet_01v8 of W = 0.42 um and L = 0.15 um with its drain on the supply, its source on the pin, its gate at VPWR and its body at VGND. Its drain and source have 0.29 um of diffusion beside the gate (0.1218 um2 and 1.42 um), as in the device study. The driver and the fanouts keep the ideal VCC. Over the measured cycles the pin averaged 0.501 V at tt and 0.495 V at ss and dipped to 0.385 V and 0.339 V (``signoff sim build/scratch_cascade/sbl_cascade.toml cascade_header``, 2026-12-20).

Source-only supply
~~~~~~~~~~~~~~~~~~

cascade_source_only is the reported case of design review R16. The two headers of cascade_header are fed from a node vcc_supply that a regulator holds at 0.5 V only from below. The regulator is a current source of max(vcc - v(vcc_supply), 0) A/V into the node, so it sources up to 1 S times the droop and never sinks. Charge that the cells under test return to VCC has no way out but the cells themselves, and the deck measures the mean, highest and least level of vcc_supply from 6 ns to 38 ns. The driver and the fanouts keep the ideal VCC. Its rows in signoff/sbl.toml are stretch rows and gate nothing, since the library specifies a VCC supply that sources and sinks (doc/operation.rst).

.. list-table:: ``signoff sim signoff/sbl.toml cascade_source_only``, 2026-12-20
   :header-rows: 1

   * - Corner
     - Mean of vcc_supply
     - Highest
     - Least
     - Swing, sbl_buf_x2 and sbl_buf_x2_pcb
   * - tt
     - 0.673 V
     - 0.953 V
     - 0.500 V
     - 0.9937 to 0.9938
   * - ss
     - 0.558 V
     - 0.678 V
     - 0.500 V
     - 0.9638 to 0.9642

At both corners the two buffers return more charge to VCC than they draw, and the node rises well above the highest 0 of the output levels (0.6 V). The swing itself still holds, because a high VCC raises the spacer rail rather than the high one. A static cell that reads a rail resting there sees an input near its trip point, which is the hazard that the sourcing and sinking supply avoids.

Block load
~~~~~~~~~~

cascade_load adds to each rail of the cells under test the largest load that the routed block gives a rail of sbl_buf_x2 or sbl_buf_x2_pcb, less what the bench already has there. The block is still the test chain of buffer twins (doc/block_flow.rst). ``make cascade-load`` of bench/cascade.mk runs two steps.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Output in build/block/cap
   * - Extraction with capacitance
     - ``magic -dnull -noconsole -rcfile tech/magicrc bench/cascade_extract.tcl build/block/sbl_chain.gds build/block/cap``
     - sbl_chain.spice, extract.log
   * - Largest rail load
     - ``tclsh bench/cascade_block_load.tcl build/block/cap/sbl_chain.spice build/block/cap/cascade_load.param``
     - cascade_load.param, load.log

The extraction runs ``extract unique`` first, so that pieces of a net that carry the same label are not merged, and keeps area, perimeter and coupling capacitance and every capacitor (``ext2spice cthresh 0``), hierarchical, so that the cells' own parasitics stay in their netlists and the top cell holds those of the routing. The load of a rail is the capacitance of every capacitor of the top cell that touches its net, coupling counted as if to ground, plus the capacitance from lib/sbl_CORNER.lib of every input pin on the net. The bench already gives the rail 2 fF and two inputs of the twin (A for Y, A_N for Y_N) at that corner, so the extra load is the rest, and 0 where the rest is negative. The file holds the largest extra load of each corner in fF. signoff names no corner in a deck, so the deck takes the corner's figure by its vdd. Any other vdd gives -1 fF, which the post script refuses, and the script fails when two corners share a vdd.

In the test chain each buffer drives one input, and every rail stays below the bench's own load.

.. list-table:: Largest rail loads, ``make cascade-load`` on 2026-12-20
   :header-rows: 1

   * - Corner
     - Rail
     - Wire
     - Pins
     - Load
     - In the bench
     - Extra
   * - tt
     - stage4 Y (sbl_buf_x2), net to stage5 A
     - 2.761 fF
     - 1.735 fF
     - 4.496 fF
     - 5.470 fF
     - 0
   * - ss
     - the same
     - 2.761 fF
     - 1.650 fF
     - 4.411 fF
     - 5.300 fF
     - 0

The largest wire alone is 3.224 fF, on out_n (stage39 Y_N), which has no pin. So cascade_load runs with no extra load at either corner and reads the same as cascade. Its row stays in the specification for the min and second-min finder, whose select rails drive several inputs.

The wire figures were compared once with OpenROAD's own extraction of build/block/sbl_chain.odb (``extract_parasitics`` with the kit's rules.openrcx.sky130A.nom.calibre, build/scratch_cascade/rcx, 2026-12-20). On the two rails above it gives 2.099 fF against Magic's 2.761 fF (stage4 Y) and 2.959 fF against 3.224 fF (out_n). Magic reads 1.6 times OpenRCX on the median rail and up to 2.4 times on the shortest ones (0.2 fF in OpenRCX), whose load is mostly coupling to the cells, which OpenRCX sees only as LEF obstructions. With either figure every rail stays at least 0.88 fF below the bench's own load.

Results
~~~~~~~

``signoff run signoff/sbl.toml --only spec,lock -v`` (2026-12-20, signoff 1.6c) measured all three rows and passed them. The post logs under build/signoff/sbl/spec/ give the figure of each cell. The same figures were first read from a copy of the configuration with the three benches added (build/scratch_cascade/sbl_cascade.toml), before they joined signoff/sbl.toml.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - tt
     - ss
   * - cascade
     - sbl_buf_x2
     - 0.9925
     - 0.9661
   * - cascade
     - sbl_buf_x2_pcb
     - 0.9925
     - 0.9656
   * - cascade_header
     - sbl_buf_x2
     - 0.9925
     - 0.9642
   * - cascade_header
     - sbl_buf_x2_pcb
     - 0.9925
     - 0.9638
   * - cascade_load
     - sbl_buf_x2
     - 0.9925
     - 0.9661
   * - cascade_load
     - sbl_buf_x2_pcb
     - 0.9925
     - 0.9656

The lowest half cycle is the fifth at tt and the seventh at ss for every bench. The fifth is the third 1 of a run of ones, and the seventh a 1 between two 0s. The schematic buffer of the device study read 0.995 at tt and 0.982 at ss in the same bench, so extraction costs 0.003 at tt and 0.016 at ss. A signoff run of each deck at one corner takes about 11 s, of which ngspice takes 5 to 6 s.

A wrong value fails the run as intended. A scratch deck with 60 fF of extra load at ss (build/scratch_cascade/wrong.sp) gave wrong values in five half cycles, the post script exited with 1, and signoff recorded the row as not measured.

Tests
~~~~~

tests/cascade.test holds the bench's own tests.

* The reduction on ideal waveforms written by the test: the lowest half cycle first and last, each cell in its own half cycles, a twin on the wrong phase (0.475), exchanged rails (wrong in all 16), a low rail just past and just below half the peak, data that differ from the pattern, a PC peak just inside and just past 0.1%, a missing column.
* The post script as signoff runs it: its lines, a wrong value, a missing and a garbled waveform, a missing SIGNOFF_DIR, and the load check of cascade_load for the right corner, the other corner, -1 fF, a corner that the file lacks and a run that printed no load.
* The block load on a three-buffer netlist (tests/cases/cascade_block.spice and two Liberty files): every rail's load with the largest rail last and first in the netlist, a rail 0.01 fF past and 0.01 fF short of the bench's own load, a netlist without capacitors, a rail without capacitance, a cell that the Liberty lacks, a garbled capacitor, and ngspice taking each corner's figure by its vdd (and -1 fF at 1.7 V).
* A second reading of the swing. The test builds the real deck of bench/cascade.sp at tt with the characteriser's builder, adds a ``meas tran ... max`` of the rail that should be high in each of the 16 half cycles of sbl_buf_x2, with the windows and rails written out in the test from the definition above, and requires the post script's swing to equal the least of them over vdd within 0.0005. On 2026-12-20 both read 0.9925, in half cycle 5. A swing of the wrong rail, a window half a period off or a factor of 2 each miss by more than 0.4.

Energy
------

The energy bench measures the energy that the power-clock source of an SBL cell supplies and takes back in each cycle, in the cascade of the cascade bench. Each cell under test taps a source of its own, so everything that this source delivers goes to the cell and to the source's own resistor. The bench is bench/energy.sp, and its post script bench/energy_post.tcl integrates the same power a second time from the run's waveforms.

Circuit
~~~~~~~

bench/energy.sp instantiates two cascades from bench/energy_cascade.sp, one for each twin, and takes its sources from bench/energy_sources.sp and its measurements from bench/energy_measure.sp. Each cascade is that of the cascade bench, a driver and two fanouts of the other phase around the cell under test, with its own 50 ohm resistor in each shared phase. The cell under test is connected as in the cascade bench but for one pin. The pin of the phase that it taps is fed from an ideal source of its own through a 50 ohm resistor of its own, so that source carries the boost stage of that cell and nothing else.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Cell under test
     - Its tapped pin
     - Driver and both fanouts
   * - energy_cascade_pc
     - sbl_buf_x2
     - PC on own_pc, from vown_pc through 50 ohm
     - sbl_buf_x2_pcb, on PC_B
   * - energy_cascade_pcb
     - sbl_buf_x2_pcb
     - PC_B on own_pcb, from vown_pcb through 50 ohm
     - sbl_buf_x2, on PC

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - PC and PC_B
     - ideal sines from 0 V to vdd at 500 MHz, PC at 0 V at time 0 and PC_B 180 degrees behind, each through 50 ohm into each cascade
   * - vown_pc and vown_pcb
     - the same waveforms as PC and PC_B
   * - VCC of every gate, the cell under test included
     - 0.5 V, ideal
   * - VPWR
     - vdd
   * - Wire on each output rail of every gate
     - 2 fF to ground
   * - Step
     - at most 10 ps (``tran 10p 40n 0 10p``)

The cell's other power-clock pin, which passes through, is on the shared phase of its cascade. The subcircuits bring the cell's VCC and VPWR out on ports of their own, which the energy deck ties to the shared supplies, so only the tapped phase is measured here. The compare bench feeds them from supplies of their own (doc/comparison.rst).

The driver data are those of the cascade bench, the start-up bits 1 and 0 and then the pattern 0011101001101110, made valid by the opposite phase in the same way. bench/energy_sources.sp holds its own copy of the pattern. The deck sets vdd to 1.8 V and vcc to 0.5 V for a plain ngspice run. signoff sets both again after the deck's line, so the corner's values hold (the ss run's sources peak at 1.62 V in energy.raw).

Windows
~~~~~~~

Each own source is measured over 16 whole cycles, from one instant at which its phase is at 0 V to another. These cycles hold the 16 phase-high half cycles in which the cell under test shows the pattern, one cycle after the driver takes each bit, as in the cascade bench. The start-up bits and the partial cycle at the end of the run are left out.

.. list-table::
   :header-rows: 1

   * - Source
     - Cell under test
     - Window
     - Peaks of its phase inside
   * - vown_pc
     - sbl_buf_x2
     - 6 ns to 38 ns
     - 7 ns to 37 ns
   * - vown_pcb
     - sbl_buf_x2_pcb
     - 7 ns to 39 ns
     - 8 ns to 38 ns

Supplied and returned energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power that an own source delivers is -v * i, taken at the ideal source ahead of its resistor. ngspice splits it by sign. The integral of the positive part over the window is the supplied energy, and that of the negative part, counted positive, is the returned energy. The loss in the 50 ohm resistor is the integral of i * i * 50. Each is divided by the 16 cycles and printed in fJ a cycle. Because the power is taken at the ideal source, the supplied energy includes the resistor's loss, and the net energy of the source (supplied less returned) is what the cell and the resistor take from it.

The deck prints a window line ahead of the four figures of each source, naming the source, its node, the resistance, the window and the cycle count. It also writes the node voltage and the branch current of both own sources to energy.raw in the run folder. The post script reads the window lines from run.log and integrates -v * i again from energy.raw, by trapezoids over the same window. A trapezoid whose ends differ in sign is split at its zero crossing, so supplied less returned is exactly the net energy. ngspice integrates the clipped samples instead, and the two differ only in the intervals that hold a sign change. Their difference is the larger of the supplied and the returned differences, each relative to the Tcl figure, in percent, and the row energy_integrations_agree of signoff/sbl.toml allows at most 2%.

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

ngspice's own measure lines (pc_supplied, pcb_returned and the rest, in J over the whole window) also reach signoff, and no row reads them. The post script prints three figures for each cell, for example at tt:

::

    energy of the cell on own_pc, integrated again from energy.raw
    supplied_tcl_fj = 23.5778
    returned_tcl_fj = 13.3294
    difference_pct = 0.006911

The post script names the cell and the cause on standard error and exits with status 1 when any of the following holds.

* The returned energy of either integration is below 0, or above its supplied energy.
* A Tcl figure is exactly 0, so no relative difference can be formed.
* The two integrations differ by more than the 2% of the row.

It exits with status 2 when run.log or energy.raw is missing or garbled, when no window line was printed, when a window's figure is missing, printed twice or not a number, or when a window lies outside the run.

Calibration
~~~~~~~~~~~

Both integrations share the sign rule and the window, so their agreement cannot show a swapped sense or a factor of 2 (design review R10). bench/energy_cap.sp therefore keeps the sources, windows and measurements of the energy deck and puts a linear capacitor in place of each cell, 1 pF on own_pc and 0.5 pF on own_pcb. These are far larger than a cell's load, so the supplied energy exceeds the returned one by 28% and 13%, which a swapped sense cannot hide.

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

.. list-table:: Calibration, ``tclsh tests/all.tcl -file energy.test`` on 2026-12-20 (44 tests passed), energies in fJ a cycle
   :header-rows: 1

   * - Capacitor
     - Energy
     - Closed form
     - ngspice
     - Tcl
   * - 1 pF on own_pc
     - supplied
     - 1795.42
     - 1795.67
     - 1795.46
   * - 
     - returned
     - 1405.33
     - 1405.51
     - 1405.29
   * - 
     - resistor
     - 390.09
     - 390.16
     - 390.15
   * - 0.5 pF on own_pcb
     - supplied
     - 857.17
     - 857.24
     - 857.18
   * - 
     - returned
     - 757.85
     - 757.91
     - 757.84
   * - 
     - resistor
     - 99.32
     - 99.33
     - 99.33

The Tcl column is ``energy::integrate`` on build/tests/energy/calibration/energy.raw, which is what cap-tcl compares. Every figure lies within 0.02% of the closed form. The same run fails the 2% as intended when the current is negated, when two cycles are counted as one, when the printed figures are doubled or halved, and when the two windows are exchanged.

Results
~~~~~~~

``signoff sim signoff/sbl.toml energy`` (2026-12-20, about 7 s for both corners, runs in build/signoff/sbl.sim.energy/spec/energy/) printed the following, and met the rows energy_returned_share, energy_recovered_goal and energy_integrations_agree.

.. list-table:: Energy a cycle of each cell's own source, ``signoff sim signoff/sbl.toml energy`` on 2026-12-20
   :header-rows: 1

   * - Figure
     - sbl_buf_x2, tt
     - sbl_buf_x2_pcb, tt
     - sbl_buf_x2, ss
     - sbl_buf_x2_pcb, ss
   * - supplied_fj
     - 23.5792
     - 23.3398
     - 16.0009
     - 15.7972
   * - returned_fj
     - 13.3303
     - 13.1556
     - 7.90856
     - 7.78397
   * - returned_share
     - 0.565343
     - 0.563656
     - 0.494258
     - 0.492744
   * - resistor_fj
     - 0.0394999
     - 0.0386574
     - 0.0186217
     - 0.0181457
   * - supplied_tcl_fj
     - 23.5778
     - 23.3385
     - 15.9997
     - 15.796
   * - returned_tcl_fj
     - 13.3294
     - 13.1549
     - 7.907
     - 7.78262
   * - difference_pct
     - 0.006911
     - 0.005506
     - 0.01975
     - 0.01731

The two integrations agree within 0.02%. The resistor takes under 0.4% of the net energy. At ss the returned share is 0.49, below the goal of 0.50, which applies at tt only.

Tests
~~~~~

tests/energy.test holds the bench's own tests, besides the calibration.

* The raw file reader: vectors by name, a missing file, a garbled value, a file cut short, a missing current vector and a window past the end of the run.
* The integration: the split by sign, a zero crossing inside an interval with a window that cuts it, and the division by the cycle count.
* The log reader: a window and its figures, a missing file, a garbled figure or window line, a figure not printed and output without a window.
* The comparison: a difference just inside and just past 2% in both directions, the larger of the two differences taken, returned energy just below and just above 0, exactly 0, and just above and just below the supplied energy.
* The post script as signoff runs it: its lines, a difference past 2%, returned energy above supplied or below 0, a missing and a garbled raw file.

Running the bench
~~~~~~~~~~~~~~~~~

==========================================  ==============================================
Command                                     Run
==========================================  ==============================================
``signoff sim signoff/sbl.toml energy``     both corners, about 7 s
``tclsh tests/all.tcl -file energy.test``   the tests and the calibration, about 2 s
==========================================  ==============================================

Sleep
-----

The sleep bench measures the DC leakage of every cell of the library with the power-clock parked. In sleep, VCC is gated by the sleep header, and in standby the VCC pin stays on the 0.5 V supply. bench/sleep.sp holds all seven cells, each once for sleep and once for standby with supplies of its own, and solves one operating point. signoff runs it at tt and ss, each at -40, 27 and 125 C, so one deck covers a corner and a temperature (design review R6). bench/sleep_post.tcl reduces the currents to figures for each cell.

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
   * - A and A_N (sbl_buf_x2 and its twin)
     - VGND
     - VGND
   * - Y and Y_N
     - open
     - open
   * - n-well
     - diode to VGND
     - diode to VGND

Every supply of a cell is an ideal source of its own, PC and PC_B included. The sleep header is that of Gate operation (doc/operation.rst, Operating point), an nfet_01v8 of W = 0.42 um and L = 0.15 um with its drain on the 0.5 V supply, its source on the VCC pin and its body at VGND. Its gate is at VGND, which is its state while asleep. Its diffusion is that of the cascade_header bench (0.1218 um2 and 1.42 um on each side). VPWR stays on in sleep, because it biases the n-wells.

N-well junction
~~~~~~~~~~~~~~~

The n-well of every cell is on VPWR, so its junction to the substrate is reverse biased by the full VPWR in both benches. The extraction draws no n-well to substrate junction, and the kit's models in libs.tech/combined hold none. The deck therefore adds one diode to each cell, from VGND (anode) to VPWR (cathode). Its model sbl_nwell_psub carries the DC parameters of the kit's sky130_fd_pr__model__parasitic__diode_ps2nw from libs.tech/ngspice and leaves out the capacitances, which an operating point does not use. Its area and perimeter are those of the cell's n-well, one rectangle in each layout. Without the diode the bench would leave out a quarter of the 125 C figure of sbl_buf_x2 and most of that of the tap and fill cells (design review R9).

.. list-table::
   :header-rows: 1

   * - Cell
     - N-well area
     - N-well perimeter
   * - sbl_buf_x2, sbl_buf_x2_pcb
     - 7.7988 um2
     - 11.18 um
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

The deck sets gmin to 1e-15 S before the operating point. In the gmin sweep of the device study (doc/studies/logic_nfet.rst) ngspice's default of 1e-12 S read about 10 pW for the schematic sbl_buf_x2 at ss, -40 and 27 C, far above what its devices draw. At 1e-15 S each junction on VPWR still draws 1e-15 S times VPWR squared through gmin, 3.24 fW at tt and 2.62 fW at ss. At -40 C the VPWR part of every cell is almost all gmin, so the figures there show little of the devices beyond lying four orders of magnitude below the limit.

Figures
~~~~~~~

The deck prints, for every cell and supply, the voltage and the branch current of its source (``sleep_sbl_tap_vhdr_v``, ``sleep_sbl_tap_vhdr_i`` and so on) and the current of the n-well diode in sleep. A failed operating point leaves these empty. The post script turns each into the DC power -v * i that the source delivers and prints four figures for each cell.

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

PC and PC_B at 0 V deliver no power, although they sink the junction current of the boost PMOS. Each figure keeps six digits, so a value just past a limit never prints as the limit. A summary line with four digits comes ahead of the figures of each cell, and the cell with the greatest leakage closes the output.

::

    sbl_buf_x2: leakage 81.58 pW, standby 84.12 pW, VPWR 77.01 pW, n-well 22.35 pW
    leakage_pw = 81.5779
    ...
    greatest leakage: sbl_buf_x2, 81.5779 pW

The post script exits with status 1 when a voltage or current is missing or not a number, which includes the empty figures of a failed operating point, when the n-well current is missing, and when VPWR delivers no power in sleep, which only a sign error can give because every n-well is on VPWR.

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

``signoff sim signoff/sbl.toml sleep`` (2026-12-20, about 9 s for the six runs, runs in build/signoff/sbl.sim.sleep/spec/sleep/) met both rows. The greatest leakage is 0.0218 pW at tt and 27 C, against 100 pW, and 81.58 pW at tt and 125 C, against 2000 pW. The twins read the same in every run.

.. list-table:: Sleep leakage in pW a cell, ``signoff sim signoff/sbl.toml sleep`` on 2026-12-20
   :header-rows: 1

   * - Cell
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_buf_x2, sbl_buf_x2_pcb
     - 0.01584
     - 0.0218
     - 81.58
     - 0.01273
     - 0.01697
     - 72.89
   * - sbl_tap, sbl_fill_x1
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

.. list-table:: Figures of sbl_buf_x2 and sbl_tap in pW, the same run
   :header-rows: 1

   * - Cell, figure
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_buf_x2, leakage
     - 0.01584
     - 0.0218
     - 81.58
     - 0.01273
     - 0.01697
     - 72.89
   * - sbl_buf_x2, standby
     - 0.01598
     - 0.02391
     - 84.12
     - 0.01298
     - 0.01739
     - 75.95
   * - sbl_buf_x2, VPWR
     - 0.01559
     - 0.02008
     - 77.01
     - 0.01248
     - 0.01634
     - 69.31
   * - sbl_buf_x2, n-well
     - 0.00324
     - 0.003338
     - 22.35
     - 0.002624
     - 0.002712
     - 20.11
   * - sbl_tap, leakage
     - 0.003493
     - 0.004173
     - 17.86
     - 0.002874
     - 0.003291
     - 15.67
   * - sbl_tap, standby, VPWR and n-well
     - 0.00324
     - 0.003292
     - 13.42
     - 0.002624
     - 0.002671
     - 12.08

At 125 C the junctions on VPWR set the floor. In sbl_buf_x2 at tt they give 77.01 pW of the 81.58 pW, 22.35 pW from the n-well and the rest from the drain and source junctions of the boost PMOS. The tap and the fill cells draw nothing from VPWR but the n-well current, and nothing from VCC. They read more in sleep than in standby, by the leakage of the header itself from its 0.5 V supply (4.43 pW at tt and 125 C). In sbl_buf_x2 the header gives the opposite, as its supply delivers 4.57 pW at tt and 125 C where VCC delivers 7.11 pW in standby.

Hand check
~~~~~~~~~~

bench/sleep_check.tcl compares a run of the sleep bench with figures formed without it. It is not part of signoff and is run by hand on a run folder that signoff left.

::

    tclsh bench/sleep_check.tcl -run RUN_FOLDER ?-out FOLDER?

It reads the corner, temperature, vdd and vcc from the folder's run.sp and the figures from its run.log, and writes its own deck under FOLDER (build/sleep_check by default). It needs PDK_ROOT and build/extracted/sbl_buf_x2.spice. It makes the following comparisons.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Reference
     - Tolerance
   * - The diode parameters copied into the deck (js, jsw, n, rs, ik, bv, ibv, eg, xti, tref)
     - the kit's ps2nw card
     - equal
   * - Area and perimeter of all 14 n-well diodes of the deck
     - the n-well rectangle of each cell's layout
     - 0.001 um2 and 0.001 um
   * - sbl_buf_x2 leakage and VPWR part
     - a deck of sbl_buf_x2 alone at the run's corner and temperature, with the header, the kit's own ps2nw model in place of the copy, and the sum formed by ngspice from the sources' power
     - 1%
   * - sbl_tap VPWR part
     - the reverse current of the n-well diode by hand, from the kit's card with its temperature scaling, plus gmin times VPWR
     - 3%
   * - sbl_buf_x2 VPWR part
     - the n-well diode and the drain and source junctions of each pfet_01v8_hvt of the extracted netlist by hand (BSIM4 junctions with diomod 1 and tempmod 0, the gate edge out of the perimeter), each with gmin times VPWR across it
     - 3%

It prints a mismatch of a copied parameter or of an n-well only when one occurs. It prints a line for each of the four comparisons of figures with the measured and the expected figure and the deviation, then the hand parts of sbl_buf_x2 and the parameters it used. It ends with "sleep check passed" and status 0, or with "sleep check FAILED" and the comparisons that missed, and status 1.

It was run on each of the six run folders of the sleep run above, as ``tclsh bench/sleep_check.tcl -run build/signoff/sbl.sim.sleep/spec/sleep/RUN -out build/sleep_check/RUN`` on 2026-12-20. The copied parameters and every n-well matched in all six. The deviations were as follows.

.. list-table:: Deviations in %, ``tclsh bench/sleep_check.tcl`` on the runs of ``signoff sim signoff/sbl.toml sleep``, 2026-12-20
   :header-rows: 1

   * - Comparison
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - sbl_buf_x2 leakage, against the cell alone
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.001
     - 0.000
   * - sbl_buf_x2 VPWR part, against the cell alone
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.001
     - 0.000
   * - sbl_tap VPWR part, against the n-well by hand
     - 0.000
     - 0.000
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - sbl_buf_x2 VPWR part, against the n-well and pfet junctions by hand
     - 3.781, missed
     - 0.056
     - 0.017
     - 4.912, missed
     - 1.703
     - 0.017
   * - Status
     - 1
     - 0
     - 0
     - 1
     - 0
     - 0

At tt and 125 C the hand figure of sbl_buf_x2 is 76.99 pW against 77.01 pW in the bench, 22.35 pW from the n-well and 54.64 pW from the pfet junctions.

At -40 C the last comparison misses at both corners. There the VPWR part is almost all gmin, whose current follows the voltage across each junction, and the hand figure puts the full VPWR across the drain junctions of the boost PMOS, whose drains are Y and Y_N. These rails are not at 0 V in sleep. A copy of the cell-alone deck of each -40 C run with ``print v(y) v(yn)`` added gave both rails at 0.162 V at tt, and Y at 0.405 V and Y_N at 0.0003 V at ss. gmin across the smaller voltages gives 0.58 fW at tt and 0.66 fW at ss, against the 0.61 fW and 0.64 fW by which the hand figure is high. At 27 and 125 C the junction currents outweigh gmin and the comparison passes. The bench's own sums agree with the cell-alone deck in every run.

Tests
~~~~~

tests/sleep.test holds the tests of both scripts (41 tests, all passed with ``tclsh tests/all.tcl -file sleep.test`` on 2026-12-20).

* The post script: the four figures of one cell from a log of known currents, four figures for every cell, run.log taken from SIGNOFF_DIR, 100.01 pW and 2000.5 pW printing past their limits, a missing, garbled or empty current, a missing output, a missing n-well current, VPWR with a swapped sign, and the greatest leakage in the first and in the last cell.
* The model card reader: comments between continuations, a quotient, a garbled or missing parameter, a missing card, pfet bins that agree and that differ, and a card with a setting that the hand calculation does not cover.
* The hand calculations: the diode and a pfet junction at their nominal temperatures, the diode at 125 C against ngspice-45 on the kit's card (7.4576e-12 A for the n-well of sbl_tap at 1.8 V, gmin included), a perimeter shorter than the gate edge, and the junctions of a netlist.
* The comparison just inside and just past its tolerance, above and below, and a zero reference.
* The n-well outline of a layout with one, two and no rectangles and of a missing layout, and the 14 diodes of bench/sleep.sp against every layout.
* The run conditions of a run folder, with and without .temp and the kit's corner.

Running the bench
~~~~~~~~~~~~~~~~~

===============================================  ==============================================
Command                                          Run
===============================================  ==============================================
``signoff sim signoff/sbl.toml sleep``           both corners at three temperatures, about 9 s
``tclsh bench/sleep_check.tcl -run RUN_FOLDER``  the hand check of one run, about 7 s
``tclsh tests/all.tcl -file sleep.test``         the scripts' tests, under 1 s
===============================================  ==============================================
