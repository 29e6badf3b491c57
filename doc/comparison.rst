Energy against the kit's cells
==============================

Three SBL cells are compared with the kit's static CMOS cells of the same function at the same data rate, with the same load and the same random data.

.. list-table::
   :header-rows: 1

   * - SBL cell
     - Kit cell
     - Function
   * - sbl_buf_x2
     - sky130_fd_sc_hd__buf_2
     - Y = A
   * - sbl_and2_x1
     - sky130_fd_sc_hd__and2_1
     - Y = A & B
   * - sbl_xor2_x1
     - sky130_fd_sc_hd__xor2_1
     - Y = A ^ B

Every SBL gate also holds its value for half a cycle, so each kit cell is measured a second time followed by the kit's latch sky130_fd_sc_hd__dlxtp_1, clocked at the data rate. The figure of merit is the energy per operation, which is all the energy that a cell's own supplies deliver in one cycle, averaged over the measured cycles.

The testbench is bench/compare.sp. signoff runs it as the bench ``compare`` on extracted netlists at tt and ss, and as the bench ``sweep`` at tt over the power-clock frequency. Its figure ``energy_ratio`` feeds the stretch row energy_against_kit of the specification.

Testbench
---------

Data is one bit a cycle, 500 MHz unless the sweep sets another frequency. Input A of every cell takes the start-up bits 1 and 0 and then 32 random bits from seed 1, and input B of the two-input cells the same start-up bits and 32 random bits from seed 2. bench/compare_data.tcl writes both streams into bench/compare_data.sp, with the times of the steps written in terms of the deck's parameters ``period`` and ``data_edge`` (10 ps). In the 32 measured cycles A changes 16 times and B 15 times, both change together in 7 cycles, and the outputs of the buffer, the AND and the XOR change 16, 10 and 17 times.

Every cell under test has supplies of its own, and the energy of a supply is the integral of -v * i of its ideal source over the 32 measured cycles, divided by 32.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Cells
     - Own supplies
     - Load
   * - SBL
     - the cascade of the energy bench, energy_cascade_sbl_buf_x2, energy_cascade_sbl_and2_x1 or energy_cascade_sbl_xor2_x1 of bench/energy_cascade.sp: an sbl_buf_x2_pcb driver for each input, the cell under test, and two fanouts of its twin
     - PC (ideal sine behind 50 ohm), VCC at 0.5 V, VPWR at vdd
     - two fanouts and 2 fF on each rail
   * - kit cell alone
     - a buf_2 driver for each input and the cell under test
     - VPWR of the cell
     - two cells of its own kind and 2 fF
   * - kit cell with dlxtp_1
     - a buf_2 driver for each input, the cell under test driving D of dlxtp_1, and a clkbuf_1 driving GATE
     - VPWR of the cell, of dlxtp_1 and of clkbuf_1
     - two cells of the kind under test and 2 fF on Q, 2 fF on GATE

A two-input fanout is loaded on A in the first fanout and on B in the second, with its other input held at 1. In the SBL cascade that input is the ideal phase waveform on the true rail, and in the kit circuits it is VPWR. Every fanout output carries 2 fF.

The SBL drivers' inputs are the ideal PC waveform times the bit, and the kit drivers' input is the bit at vdd with 20 ps edges at the cycle boundaries. The kit cells run from the corner's vdd (1.80 V at tt, 1.62 V at ss). GATE is high in the middle half of each cycle, after D has settled and before the next bit arrives.

The SBL energy per operation is the net energy of its PC source (supplied minus returned, the 50 ohm loss included) plus that of VCC and VPWR. The latch's clock is driven by a kit clock buffer rather than an ideal source, because an ideal source takes back the charge of the GATE pin on every falling edge, which no CMOS clock does. The clock buffer's energy is counted with the latch and is also listed on its own. The drivers of each circuit are not counted, which leaves out the charging of the input pins of the cell under test on both sides.

Two netlists of each kit cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff puts the netlist that it extracts from the kit's layout in place of every subcircuit that a deck names as a kit cell, and drops any definition of such a subcircuit that the deck brings along. A deck that instantiates sky130_fd_sc_hd__and2_1 therefore always simulates the extracted cell, which is the kit column of the results.

The kit's own SPICE netlist (the plain column) runs under other names. bench/compare_plain.tcl copies the subcircuits of buf_2, and2_1, xor2_1, dlxtp_1 and clkbuf_1 from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice into build/compare/compare_plain.sp (``make compare-plain``), renamed plain_buf_2 and so on, and the deck includes that file. The copy is made at build time, so that no kit file is kept in the repository. bench/compare_kit.sp holds the kit circuits of both columns. In the plain column the cell under test, the latch and the clock buffer come from the kit's netlist, and the drivers and the fanouts stay extracted, so that both columns carry the same load. The kit's netlist holds no diffusion areas and no wiring, which is why its figures are lower.

With ``--schematic`` signoff supplies the kit's own netlist for every kit cell, so both columns then hold the same netlists. A run at tt in that mode (``signoff sim build/scratch_compare/compare.toml compare --corner tt --schematic``, 2026-12-20, every cell from its schematic) printed the same figures in both columns to the last digit, which shows that the copy holds the kit's netlist unchanged.

Frequency and time step
~~~~~~~~~~~~~~~~~~~~~~~

The deck's parameter ``freq`` (500 MHz by default) sets the power-clock sources, the data, GATE, the windows and the stop time through ``period``. The SBL cells are measured from 3 to 35 periods and the kit cells from 2 to 34 periods, since an SBL cell shows each bit one cycle after the kit cells do.

The transient step is capped at 10 ps up to 500 MHz and at 200 steps a period above, 5 ps at 1 GHz. A first sweep (``signoff sim build/scratch_compare/compare.toml sweep --corner tt --at freq=1e8,2.5e8,5e8,1e9``, 2026-12-20, the new cells from their schematics) capped the step at 200 steps a period at every frequency, 50 ps at 100 MHz. There the post's own sum of the kit cells' cycles differed from ngspice's integral by up to 5.7% (xor2_1 at 100 MHz) and the runs failed. ngspice integrates runs of equal steps by Simpson's rules and the post by trapezoids, and the two differ only where the current spikes of the kit cells fall between too few samples.

Figures
~~~~~~~

The deck prints, for each pair (``buf``, ``and2``, ``xor2`` as PAIR), the following figures in fJ a cycle unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - PAIR_sbl_supplied_fj, PAIR_sbl_returned_fj
     - energy supplied and returned by the SBL cell's PC source
   * - PAIR_sbl_returned_share
     - returned over supplied
   * - PAIR_sbl_vcc_fj, PAIR_sbl_vpwr_fj
     - net energy of its VCC and VPWR sources
   * - PAIR_sbl_net_fj
     - the SBL energy per operation
   * - PAIR_kit_fj, PAIR_plain_fj
     - the kit cell alone, extracted and from the kit's netlist
   * - PAIR_kit_latched_cut_fj, PAIR_kit_latched_dlxtp1_fj, PAIR_kit_latched_clock_fj
     - the kit cell, dlxtp_1 and clkbuf_1 of the latched circuit, and PAIR_plain_latched_cut_fj and so on for the plain column
   * - PAIR_kit_latched_fj, PAIR_plain_latched_fj
     - the sum of those three
   * - PAIR_ratio, PAIR_latched_ratio
     - PAIR_sbl_net_fj over PAIR_kit_fj and over PAIR_kit_latched_fj
   * - PAIR_plain_ratio, PAIR_plain_latched_ratio
     - the same over the plain column
   * - energy_ratio
     - printed six times, the buffer, AND and XOR in turn, each over the kit cell alone and then over the latched circuit

bench/compare_post.tcl reads the run and prints the swing of each SBL cell under test (``PAIR_swing``), the lowest over its 32 measured half cycles of the rail that should be high, as a share of the PC peak and computed as in the cascade bench. At tt it also makes the check against the kit's Liberty described below. It exits with status 1 when a half cycle of an SBL cell holds a wrong value, when a kit cell alone, in either column, reads the wrong level in the middle of a measured cycle, or when the Liberty check misses. It exits with status 2 when run.log or compare.raw is missing or garbled, when the frequency or window lines do not match the measured cycles, when the data of the deck differ from what bench/compare_data.tcl gives, or when the ideal PC does not peak within 0.1% of SIGNOFF_VDD.

Results
-------

Energy per cycle in fJ at 500 MHz, from the bench ``compare`` of ``signoff run signoff/sbl.toml`` on 2026-12-20 (runs in build/signoff/sbl/spec/compare/). Every cell is extracted, and every figure below equals that of an earlier scratch run of the same deck to the digits shown.

.. list-table::
   :header-rows: 1

   * - Quantity
     - buf, tt
     - buf, ss
     - and2, tt
     - and2, ss
     - xor2, tt
     - xor2, ss
   * - SBL, PC supplied
     - 23.58
     - 16.00
     - 23.32
     - 15.52
     - 32.39
     - 21.75
   * - SBL, PC returned
     - 13.33
     - 7.904
     - 13.69
     - 8.345
     - 18.02
     - 10.37
   * - SBL, VCC
     - 0.0768
     - 0.726
     - -0.732
     - -0.0508
     - 0.766
     - 1.645
   * - SBL, VPWR
     - -0.0006
     - -0.0029
     - -0.0024
     - -0.0018
     - 0.0180
     - 0.0118
   * - SBL, net energy per cycle
     - 10.32
     - 8.821
     - 8.898
     - 7.127
     - 15.16
     - 13.04
   * - SBL, swing
     - 0.9925
     - 0.9660
     - 0.9921
     - 0.9606
     - 0.9894
     - 0.9344
   * - kit cell alone
     - 12.04
     - 9.437
     - 6.507
     - 5.729
     - 17.01
     - 13.68
   * - kit cell driving dlxtp_1
     - 8.765
     - 6.884
     - 4.814
     - 4.403
     - 9.209
     - 7.679
   * - dlxtp_1
     - 45.61
     - 36.28
     - 38.54
     - 30.80
     - 51.11
     - 40.44
   * - clkbuf_1 on GATE
     - 31.39
     - 24.77
     - 31.39
     - 24.77
     - 31.39
     - 24.77
   * - kit cell with dlxtp_1 and its clock
     - 85.76
     - 67.94
     - 74.75
     - 59.98
     - 91.71
     - 72.89
   * - plain cell alone
     - 10.09
     - 7.816
     - 5.279
     - 5.367
     - 14.29
     - 11.58
   * - plain cell with dlxtp_1 and its clock
     - 53.47
     - 41.07
     - 45.33
     - 36.57
     - 58.49
     - 45.49
   * - energy_ratio over the kit cell alone
     - 0.857
     - 0.935
     - 1.367
     - 1.244
     - 0.891
     - 0.953
   * - energy_ratio over the kit cell with dlxtp_1
     - 0.120
     - 0.130
     - 0.119
     - 0.119
     - 0.165
     - 0.179
   * - over the plain cell alone
     - 1.024
     - 1.129
     - 1.686
     - 1.328
     - 1.061
     - 1.127
   * - over the plain cell with dlxtp_1
     - 0.193
     - 0.215
     - 0.196
     - 0.195
     - 0.259
     - 0.287

A dual-rail gate charges one rail in every cycle whatever the data, while a static gate spends energy only when its output or its inner nodes move. sbl_and2_x1 therefore spends more than and2_1 alone, whose output changes in 10 of the 32 cycles, while sbl_xor2_x1 spends less than xor2_1, whose output changes in 17 and drives two xor2_1 inputs of 4.4 fF each. Once the kit cell must hold its value as an SBL gate does, every SBL cell spends between 0.12 and 0.18 of the kit circuit at both corners. The PC figures of sbl_buf_x2 agree within 0.01% with those of the energy bench on its fixed pattern (doc/benches.rst), since the buffer charges one rail every cycle whatever the data.

The VCC figure of sbl_and2_x1 is negative at both corners, since with held data the rail that a falling phase leaves high discharges into VCC through the pull-up network (doc/operation.rst). The VPWR figures are the residue of the charge that the rails move through the n-well junctions and lie far below every other term. The swings are reported here and judged by the cascade bench, whose rows hold them to 0.90 at both corners.

Check against the kit's Liberty
-------------------------------

After each run at tt, bench/compare_post.tcl checks the energy of each extracted kit cell alone against the kit's tt Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib under $PDK_ROOT). The kit's internal energy of an output rise holds +C V^2 / 2 of the load and that of a fall -C V^2 / 2, so over a set of cycles the cell draws

.. math::

   E = \sum_\mathrm{output\ edges} \left( \frac{C_\mathrm{load} V^2}{2} + E_\mathrm{arc} \right)
     + \sum_\mathrm{input\ edges\ that\ leave\ the\ output} E_\mathrm{pin}

where each arc's internal energy is read from the table of the input that moved, at the load and at the transition that the driving buf_2 gives at that input. The transition is read from buf_2's own tables at a 12 ps source transition (20% to 80% of the 20 ps edges) and at the input's capacitance. The load is the capacitance of the two fanout pins (A of each buf_2, or A and B of the two-input cells) and 2 fF. Only and2_1 among the three has an internal energy on its input pins.

The Liberty describes one input moving at a time and holds no arc for both inputs at once, so the check covers only the cycles in which at most one input changes. The post integrates -v * i of the cell's own supply from compare.raw cycle by cycle, by trapezoids, and first requires the sum of all 32 cycles to lie within 2% of the figure that ngspice printed. The energy of the other cycles is printed beside the check. The tolerance is 20%, below the share of 40% to 63% that the load term makes up in each cell, so a lost load or a factor of 2 fails the run. The Liberty holds figures at 25 C with ramp inputs, while the bench drives the extracted layouts from a kit buffer at 27 C. On the kit's own netlists, which hold no diffusion areas and no wiring, the check reads 17% to 27% low (the ``--schematic`` run above, where it failed for and2_1), so it is meant for runs on extracted netlists. At ss the post says that the check is made at tt only.

.. list-table:: Kit cells against the tt Liberty, the tt run of the results above, energy in fJ over the cycles checked
   :header-rows: 1

   * - Quantity
     - buf_2
     - and2_1
     - xor2_1
   * - Cycles checked, output edges in them
     - 32, 16
     - 25, 8
     - 25, 17
   * - Load
     - 5.454 fF
     - 4.958 fF
     - 10.72 fF
   * - Share of the load term in the Liberty's figure
     - 39.6%
     - 44.9%
     - 63.3%
   * - From the Liberty
     - 357.1
     - 143.1
     - 466.3
   * - Simulated
     - 385.6
     - 149.4
     - 501.1
   * - Difference
     - +8.0%
     - +4.4%
     - +7.5%
   * - The 7 cycles in which both inputs change, Liberty and simulated
     -
     - 37.6 and 59.4
     - 0 and 41.5

In the cycles that the check leaves out, xor2_1 ideally keeps its output, and and2_1 keeps it in five of the seven, yet both draw energy, because the two inputs do not arrive at the same instant and the inner nodes and the output move in between.

Frequency sweep
---------------

The bench ``sweep`` of signoff/sweep.toml runs the same deck and post at tt with ``freq`` at 100, 250 and 500 MHz and 1 GHz. signoff/sweep.toml includes signoff/sbl.toml and adds only that bench, so that the sweep, which takes about 5 minutes on eight cores, stays out of the sign-off and of CI, and it gates nothing. bench/sweep_table.tcl reads the figures of every run folder of the bench (run.log and post.log) and writes the tables below. Where the SBL energy crosses that of the kit cell between two frequencies, the crossing is placed by straight-line interpolation of the difference against the logarithm of the frequency. Areas come from the LEF, the kit's sky130_fd_sc_hd.lef for its cells and the library's LEF for the SBL cells. The tables below were written by ``tclsh bench/sweep_table.tcl build/signoff/sweep.sim.sweep/spec/sweep CAPTION`` from the run named in the caption.

.. list-table:: Sweep at tt, energy per cycle, ``signoff sim signoff/sweep.toml sweep --corner tt --at freq=1e8,2.5e8,5e8,1e9`` on 2026-12-20
   :header-rows: 1

   * - Pair
     - Frequency (MHz)
     - SBL net (fJ)
     - Recovered share
     - Swing
     - Kit alone (fJ)
     - Kit with dlxtp_1 (fJ)
     - Plain alone (fJ)
     - Plain with dlxtp_1 (fJ)
   * - sbl_buf_x2 against buf_2
     - 100
     - 6.59
     - 0.7052
     - 0.9998
     - 12.04
     - 85.8
     - 10.09
     - 53.48
   * - sbl_buf_x2 against buf_2
     - 250
     - 8.349
     - 0.6373
     - 0.9987
     - 12.04
     - 85.78
     - 10.09
     - 53.48
   * - sbl_buf_x2 against buf_2
     - 500
     - 10.32
     - 0.5654
     - 0.9925
     - 12.04
     - 85.76
     - 10.09
     - 53.47
   * - sbl_buf_x2 against buf_2
     - 1000
     - 12.51
     - 0.461
     - 0.9523
     - 12.05
     - 85.75
     - 10.12
     - 53.48
   * - sbl_and2_x1 against and2_1
     - 100
     - 5.44
     - 0.7223
     - 0.9997
     - 6.515
     - 74.77
     - 5.286
     - 45.33
   * - sbl_and2_x1 against and2_1
     - 250
     - 7.069
     - 0.6562
     - 0.9986
     - 6.51
     - 74.76
     - 5.281
     - 45.32
   * - sbl_and2_x1 against and2_1
     - 500
     - 8.898
     - 0.587
     - 0.9921
     - 6.507
     - 74.75
     - 5.279
     - 45.33
   * - sbl_and2_x1 against and2_1
     - 1000
     - 10.93
     - 0.4889
     - 0.9554
     - 6.532
     - 74.73
     - 5.339
     - 45.29
   * - sbl_xor2_x1 against xor2_1
     - 100
     - 10.06
     - 0.6965
     - 0.9997
     - 17.09
     - 91.83
     - 14.35
     - 58.55
   * - sbl_xor2_x1 against xor2_1
     - 250
     - 12.59
     - 0.6262
     - 0.9981
     - 17.05
     - 91.77
     - 14.32
     - 58.51
   * - sbl_xor2_x1 against xor2_1
     - 500
     - 15.16
     - 0.5562
     - 0.9894
     - 17.01
     - 91.71
     - 14.29
     - 58.49
   * - sbl_xor2_x1 against xor2_1
     - 1000
     - 17.24
     - 0.4658
     - 0.9284
     - 16.93
     - 91.55
     - 14.25
     - 58.32

.. list-table:: Crossings of the same runs, and cell areas from the LEF
   :header-rows: 1

   * - Pair
     - Areas (um2)
     - Against the kit cell alone
     - Against the kit cell with dlxtp_1
   * - sbl_buf_x2, buf_2
     - 12.51, 5.005
     - crosses at 862.2 MHz, SBL below the kit cell at 100 MHz
     - SBL below the kit cell at every point from 100 to 1000 MHz
   * - sbl_and2_x1, and2_1
     - 17.52, 6.256
     - crosses at 182.7 MHz, SBL below the kit cell at 100 MHz
     - SBL below the kit cell at every point from 100 to 1000 MHz
   * - sbl_xor2_x1, xor2_1
     - 25.02, 8.758
     - crosses at 905.9 MHz, SBL below the kit cell at 100 MHz
     - SBL below the kit cell at every point from 100 to 1000 MHz

The latch dlxtp_1 adds 15.01 um2 and its clock buffer clkbuf_1 3.754 um2.

The latch dlxtp_1 adds 15.01 um2 and its clock buffer clkbuf_1 3.754 um2.

The kit cells spend the same at every frequency to within 1%. The SBL cells spend more as the frequency rises, because the rails follow a faster power-clock through the same channel resistance, which turns a larger share of the charge into heat. The recovered share falls from about 0.70 at 100 MHz to between 0.46 and 0.49 at 1 GHz, and the swing stays above 0.92. Against the kit cell alone, sbl_buf_x2 and sbl_xor2_x1 spend less below 860 and 910 MHz, and sbl_and2_x1 only below 180 MHz, since the output of and2_1 moves in only 10 of the 32 cycles. Against the kit cell followed by dlxtp_1 and its clock buffer every SBL cell spends less at every frequency, from 0.073 (sbl_and2_x1 at 100 MHz) to 0.19 (sbl_xor2_x1 at 1 GHz) of the kit circuit. Each SBL cell takes 2.5 to 2.9 times the area of its kit cell, and 0.53 to 0.91 of the area of the kit cell with dlxtp_1 and clkbuf_1.

The Liberty check passed in every run of the sweep, within 7.0% to 8.0% for buf_2 and xor2_1 and within 4.5% for and2_1.

Running the comparison
----------------------

The times below are those of the runs above, on a machine shared with other runs. The run at 100 MHz sets the time of the sweep, since it takes five times as many steps as the run at 500 MHz.

================================================================================  ==============================================================
Command                                                                           Run
================================================================================  ==============================================================
``signoff sim signoff/sbl.toml compare``                                          both corners at 500 MHz, about 2 min
``signoff sim signoff/sweep.toml sweep --corner tt --at freq=1e8,2.5e8,5e8,1e9``  the sweep, about 5 min
``tclsh bench/sweep_table.tcl RUNS_FOLDER CAPTION ?LEF_FOLDER?``                  the sweep's tables from its run folders, areas from lef/ by default
``tclsh bench/compare_data.tcl``                                                  writes bench/compare_data.sp from seeds 1 and 2
``make compare-plain``                                                            writes build/compare/compare_plain.sp from the kit's netlist
``tclsh tests/all.tcl -file compare.test``                                        the procedures' tests
================================================================================  ==============================================================

Tests
-----

tests/compare.test holds the tests of the scripts (111 tests, all passed with ``tclsh tests/all.tcl -file compare.test`` on 2026-12-20). The hand calculation of the Liberty check is kept there for each kit cell at the bench point, for one rise and one fall through A.

.. list-table::
   :header-rows: 1

   * - Cell
     - Load
     - buf_2 edges at A, rise and fall
     - Arc energies, rise and fall
     - C V^2
     - Rise and fall together
   * - buf_2
     - 2 x 1.727 + 2 = 5.454 fF
     - 22.91 and 21.39 ps
     - 19.99 and 6.97 fJ
     - 17.67 fJ
     - 44.63 fJ
   * - and2_1, B at 1
     - 1.462 + 1.496 + 2 = 4.958 fF
     - 21.74 and 20.71 ps
     - 16.81 and 2.18 fJ
     - 16.06 fJ
     - 35.06 fJ
   * - xor2_1, B at 0
     - 4.377 + 4.339 + 2 = 10.72 fF
     - 34.67 and 28.08 ps
     - 35.82 and -18.68 fJ
     - 34.72 fJ
     - 51.86 fJ

The other cases are these.

* The Liberty reader: the driving buffer's tables, a two-input cell with its pin energies and both arcs, one-index tables, a missing cell, pin, arc or file, a garbled value, a table of the wrong length, an arc of an input that is not under test, two arcs of one input and an arc with a when condition.
* The lookups on and between grid points and past each edge, and the events of the data for each function, with streams of unequal length and cycles past the data.
* The hand calculation on a small library with round numbers: a rise and a fall, both inputs at once, an input edge that leaves the output, the driver's transitions and an output edge with no input edge.
* The energy of each interval of a waveform, with a bound between samples and bounds outside the run or out of order, and the value between samples.
* The post's checks on a synthetic run of 36 cycles: data 0.009 and 0.011 off their bits and data that differ from bench/compare_data.tcl, PC peaking 0.09% and 0.11% off vdd, a window a cycle off, a missing or garbled frequency or window line, the swing with the lower rail first and last, a low rail at 0.49 and 0.51 of the peak, a missing rail, a kit output at 0.51 and 0.49 of vdd and one that misses its function, the Liberty check at 19.9% and 20.1% above and below, twice the Liberty, the cycles of both inputs left out, a printed figure 1.9% and 2.1% off the raw file's cycles, and a missing figure.
* The post as signoff runs it: at tt and at ss, with a wrong SBL value, with a missing and a garbled raw file, and without SIGNOFF_DIR.
* bench/compare_data.sp against what its script writes, the copy of each kit cell against the kit's own body, the toggles and events of the data, and a subcircuit that the kit's netlist lacks, defines twice or leaves open.
* The sweep table: runs in order of frequency, a single run, two runs at one frequency, a missing figure and a garbled swing, a crossing on the rising and on the falling side, none, one at a point of equal energy, garbled and short lists of points, the area of a macro and of one whose name begins another's, a missing, garbled or open macro, a missing LEF file, the tables themselves, a missing area, and the script without the library's LEF.
