Energy against the kit's cells
==============================

The phase-alignment buffer sbl_buf_x2 is compared with the kit's static CMOS
buffer sky130_fd_sc_hd__buf_2 at the same data rate, with the same load and
the same random data. Every SBL gate also holds its value for half a cycle,
so the kit buffer is measured a second time followed by the kit's latch
sky130_fd_sc_hd__dlxtp_1, clocked at the data rate. The figure of merit is
the energy per operation, which is all the energy that a cell's own supplies
deliver in one cycle, averaged over the measured cycles.

The testbench is bench/compare.sp, run by signoff as the bench ``compare``
on extracted netlists at tt and ss. signoff extracts the kit cells from the
kit's layout in the same way as the library's cells. Its figure
``energy_ratio`` feeds the stretch row energy_against_kit of the
specification.

Testbench
---------

Data is one bit a cycle at 500 MHz. After the start-up bits 1 and 0 come 32
random bits from seed 1, written into bench/compare_data.sp by
bench/compare_data.tcl. The 32 measured bits hold 16 toggles. Every cell
under test has supplies of its own, and the energy of a supply is the
integral of -v * i of its ideal source over the 32 measured cycles, divided
by 32.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Cells
     - Own supplies
     - Load
   * - SBL
     - the cascade of the energy bench (bench/energy_cascade.sp): an
       sbl_buf_x2_pcb driver, sbl_buf_x2 under test and two sbl_buf_x2_pcb
       fanouts
     - PC (ideal sine behind 50 ohm), VCC at 0.5 V, VPWR at vdd
     - two fanouts and 2 fF on each rail
   * - buf_2 alone
     - a buf_2 driver and buf_2 under test
     - VPWR of buf_2
     - two buf_2 and 2 fF
   * - buf_2 with dlxtp_1
     - a buf_2 driver, buf_2 under test driving D of dlxtp_1, and a
       clkbuf_1 driving GATE
     - VPWR of buf_2, of dlxtp_1 and of clkbuf_1
     - two buf_2 and 2 fF on Q, 2 fF on GATE

The SBL driver's inputs are the ideal PC waveform times the bit, and the kit
drivers' input is the bit at vdd with 20 ps edges at the cycle boundaries.
The kit cells run from the corner's vdd (1.80 V at tt, 1.62 V at ss). GATE
is high from 0.5 ns to 1.5 ns of each cycle, after D has settled and before
the next bit arrives.

The SBL energy per operation is the net energy of its PC source (supplied
minus returned, the 50 ohm loss included) plus that of VCC and VPWR. The
latch's clock is driven by a kit clock buffer rather than an ideal source,
because an ideal source takes back the charge of the GATE pin on every
falling edge, which no CMOS clock does. The clock buffer's energy is counted
with the latch and is also listed on its own. The driver of each circuit is
not counted, which leaves out the charging of the input pins of the cell
under test on both sides.

Results
-------

Energy per cycle in fJ, from ``signoff run`` with ``--only spec`` on
signoff/sbl.toml with the energy and compare benches added, ended
2026-12-20 18:33 UTC. Both ratios are printed as ``energy_ratio``, first
over buf_2 alone and then over buf_2 with dlxtp_1 and its clock.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
   * - sbl_buf_x2, PC supplied
     - 23.58
     - 16.00
   * - sbl_buf_x2, PC returned
     - 13.33
     - 7.904
   * - sbl_buf_x2, VCC
     - 0.0768
     - 0.726
   * - sbl_buf_x2, VPWR
     - -0.0006
     - -0.0029
   * - sbl_buf_x2, net energy per cycle
     - 10.32
     - 8.821
   * - buf_2 alone
     - 12.04
     - 9.437
   * - buf_2 driving dlxtp_1
     - 8.765
     - 6.883
   * - dlxtp_1
     - 45.61
     - 36.28
   * - clkbuf_1 on GATE
     - 31.39
     - 24.77
   * - buf_2 with dlxtp_1 and its clock
     - 85.77
     - 67.94
   * - energy_ratio over buf_2 alone
     - 0.857
     - 0.935
   * - energy_ratio over buf_2 with dlxtp_1
     - 0.120
     - 0.130

The VPWR figure of sbl_buf_x2 is the residue of the charge that the rails
move through the n-well junctions over a window whose data does not repeat,
and it is far below every other term. The PC figures of sbl_buf_x2 agree
with those of the energy bench on its fixed pattern to within 0.1%, since
a dual-rail gate charges one rail every cycle whatever the data.

sky130_fd_sc_hd__and2_1 and sky130_fd_sc_hd__xor2_1 join the table when
sbl_and2_x1 and sbl_xor2_x1 exist. Neither is drawn yet.

Check against the kit's Liberty
-------------------------------

After each run at tt, bench/compare_post.tcl checks the energy of buf_2
alone against the kit's tt Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib under
$PDK_ROOT). The kit's internal energy of a rise holds +C V^2 / 2 of the load
and that of a fall -C V^2 / 2, so a rise and a fall together draw

.. math::

   E = (C_\mathrm{load} + C_\mathrm{own}) V^2, \qquad
   C_\mathrm{own} = (E_\mathrm{rise} + E_\mathrm{fall}) / V^2

where the internal energies are read from the tables at the load and at the
input transition that the driving buf_2 gives, itself read from its own
transition tables at a 12 ps source transition (20% to 80% of the 20 ps
edges). Energy per toggle is half of E. The simulated figure is the
buf_2 energy over the measured cycles divided by the toggles of its output,
counted at vdd / 2 in the saved waveform.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
   * - Load, two A pins of 1.727 fF and 2 fF
     - 5.454 fF
   * - Own switched capacitance from the Liberty
     - 8.322 fF
   * - Energy per toggle from the Liberty
     - 22.32 fJ
   * - Output toggles in the measured cycles
     - 16
   * - Energy per toggle simulated
     - 24.08 fJ
   * - Difference
     - +7.9%

The tolerance is 20%, below the 40% of the figure that the load term makes
up, so a lost load, a factor of 2 or toggles counted twice fail the run.
The Liberty describes the kit's own netlists at 25 C with ramp inputs, while
the bench drives the extracted layout from a kit buffer at 27 C. At ss the
post says that the check is made at tt only.

Running the comparison
----------------------

==========================================================  ================================================
Command                                                     Run
==========================================================  ================================================
``signoff sim signoff/sbl.toml compare``                    both corners, about 30 s
``tclsh bench/compare_data.tcl``                            writes bench/compare_data.sp from seed 1
``tclsh tests/all.tcl -file compare.test``                  the procedures' tests, under 1 s
==========================================================  ================================================

tests/compare.test covers the Liberty reader and its bilinear lookup, the
toggle count, the check just inside and just past 20% in both directions,
a missing figure, raw file or Liberty file, a garbled window line or table,
and that bench/compare_data.sp is what the generator writes.
