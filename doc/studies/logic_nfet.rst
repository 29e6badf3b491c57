Logic-stage NMOS study
======================

Every SBL cell builds its logic stage from one NMOS type. This study compares
sky130_fd_pr__nfet_01v8 (nfet below) and sky130_fd_pr__nfet_01v8_lvt (lvt) on
schematic netlists of sbl_buf_x2 and of stack5, a test gate whose logic
networks are five devices in series like the deepest stack of sbl_cmp4_x1
(Scalable Energy-Recovery Architectures, Section 3.2). The same runs size both
gates and settle the sleep header.

The logic stage uses nfet_01v8. The sleep header is an nfet_01v8 of
W = 0.42 um and L = 0.15 um with its gate at VPWR while awake and at VGND while
asleep. The pfet_01v8_hvt header first proposed cannot feed VCC while awake.

Every figure on this page comes from one run of ``tclsh bench/study.tcl``
that ended on 2026-12-20 at 15:16 UTC after 334 s on the 8-core machine, with
four ngspice runs at once. The one exception is named where it appears.
Each table names the decks under build/study/ that made it.

Circuits
--------

Both gates have the ports of sbl_buf_x2, in this order.

======  ===========  ==================================================
Port    Kind         Function
======  ===========  ==================================================
A       input        true input rail
A_N     input        false input rail
Y       output       true output rail
Y_N     output       false output rail
PC      power-clock  sources of the boost PMOS
PC_B    power-clock  pass-through, no device
VCC     supply       0.5 V supply of the logic stage
VGND    ground       sources of the boost NMOS, every NMOS body
VPWR    supply       n-well, bodies of the boost PMOS
======  ===========  ==================================================

The logic stage pulls Y up from VCC through a device on A and down to VGND
through a device on A_N, and Y_N the other way round. The boost stage is a
cross-coupled pair of pfet_01v8_hvt with sources on PC and of nfet_01v8 with
sources on VGND. Logic devices are named XL and boost devices XB, so the
logic type is set by the model name alone. In stack5 each of the four logic
networks is five devices in series with every gate on the same input rail, so
Y = A and both output values are driven through a five-device stack. stack5
is a bench gate and not a library cell.

==========  ============  ================  ======  ======  =======
Gate        Devices       Model             W (um)  L (um)  Fingers
==========  ============  ================  ======  ======  =======
sbl_buf_x2  XL1 to XL4    logic type        0.42    0.15    1
sbl_buf_x2  XB1, XB2      pfet_01v8_hvt     1.00    0.15    1
sbl_buf_x2  XB3, XB4      nfet_01v8         0.42    0.15    1
stack5      XL1 to XL20   logic type        0.84    0.15    1
stack5      XB1, XB2      pfet_01v8_hvt     4.50    0.15    3
stack5      XB3, XB4      nfet_01v8         0.64    0.15    1
header      one device    nfet_01v8         0.42    0.15    1
==========  ============  ================  ======  ======  =======

W is the total width. The stack5 boost PMOS has three fingers of 1.50 um.
The netlists are bench/study/sbl_buf_x2.spice and bench/study/stack5.spice.
Their drain and source areas and perimeters follow the kit's xschem symbols
(0.29 um of diffusion beside each finger). Without them the models draw no
junction current, and a CDL exported by xschem carries none, so the runner
adds them to every device that lacks them. L stays at 0.15 um because no run
showed a reason to lengthen it.

Benches
-------

============================  ====================  ====================
Quantity                      tt                    ss
============================  ====================  ====================
VPWR, PC and PC_B peak        1.80 V                1.62 V
VCC                           0.50 V                0.50 V
Cascade bench temperature     27 C                  -40 C
Leakage bench temperatures    -40, 27 and 125 C     -40, 27 and 125 C
============================  ====================  ====================

The power-clock is an ideal sinusoid from 0 V to the peak at 500 MHz, with
PC_B 180 degrees behind PC, and each source drives its gates through 50 ohm.
Models are the kit's combined library at the named corner.

Cascade bench
~~~~~~~~~~~~~

A driver, the cell under test and two fanout gates are chained, all of the
same gate and type. The cell under test is on PC, and the driver and fanouts
are on PC_B. The driver's inputs are ideal sources equal to the ideal PC
voltage times the data bit (A) or its complement (A_N), so they are valid
while the driver's own phase is low and every gate in the chain sees SBL
inputs. Every output rail of every gate carries 2 fF of wire. The extra load
of a run is a capacitor added to each output rail of the cell under test, and
the bench load is the two fanouts and the wire with no extra load. Note that
a stack5 fanout presents ten logic gates on each of its input rails, so the
bench load of stack5 is far heavier than that of sbl_buf_x2.

The data runs for 18 cycles, two start-up bits (1, 0) and then the pattern
0011101001101110, which holds and toggles in both directions. The first two
phase-high half cycles of the cell under test are start-up and are not
measured.

The swing is taken in each phase-high half cycle of the cell under test,
while PC is above half its peak. It is the maximum of the rail that should be
high, and the figure is the lowest of the 16 maxima divided by the PC peak. A
half cycle holds a wrong value when the rail that should be low rises above
half the PC peak or reaches the maximum of the other rail. A wrong value
anywhere in the pattern fails the run, and the tables show "wrong value" in
place of a swing. The swing limit is 0.90, and the gates are sized for at
least 0.95 at the bench load.

The transient step is capped at 10 ps. A one-off run of the stack5 bench at
ss with the cap at 5, 10 and 20 ps (2026-12-20, not part of the runner) gave
swings within 0.0003 of each other.

Sleep and standby benches
~~~~~~~~~~~~~~~~~~~~~~~~~

In the sleep bench PC, PC_B and every input are at 0 V, VPWR is on, and the
cell's VCC pin is fed from the 0.5 V supply through the header, which is off.
The nfet header has its gate at VGND. The pfet header has its gate and body
at VPWR, because its n-well is the row's. The sleep leakage of a cell is the
sum of the DC power delivered by VPWR, the header's supply, PC and PC_B. PC
and PC_B at 0 V deliver no power, although they sink the junction current of
the boost PMOS. The VPWR part is listed on its own. The standby bench is the
same with the 0.5 V supply on the VCC pin and no header.

Every leakage deck sets gmin to 1e-15 S, because ngspice's default of 1e-12 S
across every junction reads tens of picowatts that no device draws. Each cell
has its own supplies, and one operating point is solved for each temperature.

These are schematic figures. The n-well to substrate junction is not in a
schematic netlist, so extraction will add to the VPWR part.

Sizing
------

Decks sizing_CORNER_GATE_N. Swing at the bench load, with every logic device,
every boost PMOS and every boost NMOS of a gate set to the widths shown.

======  =======  =========  =========  =======  ======  =======  ======
Gate    Logic W  Boost P W  Boost N W  tt nfet  tt lvt  ss nfet  ss lvt
======  =======  =========  =========  =======  ======  =======  ======
buf     0.42     0.42       0.42       0.968    0.972   0.899    0.910
buf     0.42     0.84       0.42       0.994    0.994   0.973    0.971
buf     0.42     1.00       0.42       0.995    0.996   0.982    0.980
buf     0.42     1.50       0.42       0.998    0.998   0.993    0.991
buf     0.64     1.00       0.42       0.993    0.993   0.972    0.968
buf     0.42     1.00       0.64       0.995    0.995   0.979    0.978
stack5  0.64     3.00       0.84       0.989    0.990   0.938    0.972
stack5  0.84     3.00       0.64       0.985    0.985   0.949    0.959
stack5  0.42     4.50       0.64       0.996    0.997   wrong    0.979
stack5  0.64     4.50       0.64       0.994    0.994   0.946    0.984
stack5  0.84     4.50       0.64       0.991    0.991   0.971    0.977
stack5  0.84     4.50       0.84       0.992    0.991   0.971    0.977
stack5  1.00     4.50       0.64       0.989    0.989   0.965    0.972
stack5  1.26     4.50       0.84       0.984    0.984   0.953    0.961
stack5  0.84     6.00       0.84       0.994    0.994   0.980    0.985
======  =======  =========  =========  =======  ======  =======  ======

The boost PMOS sets the swing, and ss is the binding corner. Wider logic
devices lower the swing, because every fanout's logic gates load the rail.
For sbl_buf_x2 the smallest boost PMOS that clears 0.95 is 0.84 um (0.973 at
ss), and 1.00 um is used for a margin of 0.03. For stack5 a boost PMOS of
3.00 um stays below 0.95 at ss with nfet, and 4.50 um with 0.84 um logic
devices gives 0.971. The stack5 logic devices cannot drop to 0.64 um, where
the nfet gives 0.946 at ss, and at 0.42 um the nfet stack gives a wrong value
at ss ("wrong" in the table).

Swing at the final sizes
------------------------

Decks load_CORNER_GATE_TYPE. The largest load is the largest extra load of
the sweep up to which every run holds 0.90.

======  ====  ========  ===========  ===============  ========  ===========  ===============
Gate    Type  tt bench  tt +35 fF    tt largest (fF)  ss bench  ss +35 fF    ss largest (fF)
======  ====  ========  ===========  ===============  ========  ===========  ===============
buf     nfet  0.995     0.798        20               0.982     0.369        5
buf     lvt   0.996     0.807        20               0.980     0.528        5
stack5  nfet  0.991     wrong value  25               0.971     wrong value  5
stack5  lvt   0.991     0.922        35               0.977     wrong value  10
======  ====  ========  ===========  ===============  ========  ===========  ===============

======  ======  ====  =====  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Corner  Gate    Type  +0 fF  +5 fF  +10 fF       +15 fF       +20 fF       +25 fF       +30 fF       +35 fF       +45 fF       +60 fF       +80 fF
======  ======  ====  =====  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
tt      buf     nfet  0.995  0.984  0.962        0.936        0.904        0.871        0.835        0.798        0.713        0.539        0.355
tt      buf     lvt   0.996  0.985  0.964        0.937        0.906        0.874        0.841        0.807        0.736        0.616        0.456
tt      stack5  nfet  0.991  0.989  0.985        0.979        0.966        0.937        0.806        wrong value  wrong value  wrong value  wrong value
tt      stack5  lvt   0.991  0.990  0.988        0.984        0.978        0.968        0.952        0.922        0.566        wrong value  wrong value
ss      buf     nfet  0.982  0.932  0.863        0.784        0.695        0.597        0.485        0.369        0.249        wrong value  wrong value
ss      buf     lvt   0.980  0.937  0.876        0.807        0.736        0.664        0.595        0.528        0.406        0.309        0.250
ss      stack5  nfet  0.971  0.906  wrong value  wrong value  wrong value  wrong value  wrong value  wrong value  wrong value  wrong value  wrong value
ss      stack5  lvt   0.977  0.965  0.938        0.862        0.540        wrong value  wrong value  wrong value  wrong value  wrong value  wrong value
======  ======  ====  =====  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

The 35 fF load is design review R3's estimate for a select rail driving eight
sbl_mux2_x1 (15 to 35 fF), taken as the block's largest load until the routed
block gives a figure. Neither gate at its study size holds 0.90 there at ss.
A wrong value under load is a toggle that does not resolve. After a held
value the stack cannot move the heavily loaded rails far enough apart before
PC rises, and neither rail is boosted.

A buffer sized for a select rail was run as a probe (decks select_tt and
select_ss). It is sbl_buf_x2's circuit with logic devices of 0.84 um, a boost
PMOS of 4.50 um in three fingers and a boost NMOS of 1.00 um, and it is not a
library cell.

====  ========  =========  ========  =========
Type  tt bench  tt +35 fF  ss bench  ss +35 fF
====  ========  =========  ========  =========
nfet  0.999     0.987      0.997     0.943
lvt   0.999     0.987      0.997     0.946
====  ========  =========  ========  =========

Sleep header
------------

The header first proposed is a pfet_01v8_hvt of W = 1 um and L = 0.15 um.
While awake its gate can go no lower than 0 V, which leaves a source-gate
voltage of 0.5 V against a threshold near 1 V. The cascade bench at tt was
run with the cell under test fed from 0.5 V through this header with its
gate at 0 V (decks header_pfet_buf and header_pfet_stack5). The VCC figures
are taken over the 16 measured cycles.

======  ====  ==========  ===========  ===========
Gate    Type  VCC mean V  VCC least V  Swing
======  ====  ==========  ===========  ===========
buf     nfet  0.480       -0.100       wrong value
buf     lvt   0.481       -0.113       wrong value
stack5  nfet  0.334       -0.136       wrong value
stack5  lvt   0.401       -0.089       0.977
======  ====  ==========  ===========  ===========

The header cannot hold the VCC pin at 0.5 V. The pin is left to the charge
that reaches it through the logic stage from the rails, it swings below 0 V,
and the gate gives wrong values in three of the four runs. The one clean run
has no supply behind it and is not a working state. The failing case is kept
in the runner as a reported bench case and is not a limit.

The replacement is an nfet_01v8 with its drain on the 0.5 V supply, its
source on the VCC pin, its body on VGND and its gate at VPWR while awake and
at VGND while asleep. The cascade bench was run through it at tt and ss
(decks header_CORNER_GATE_W).

========  ======  ====  =============  ========  =============  ========
Header W  Gate    Type  tt VCC mean V  tt swing  ss VCC mean V  ss swing
========  ======  ====  =============  ========  =============  ========
0.42      buf     nfet  0.500          0.995     0.495          0.981
0.42      buf     lvt   0.500          0.996     0.502          0.983
0.42      stack5  nfet  0.495          0.991     0.485          0.970
0.42      stack5  lvt   0.498          0.991     0.487          0.976
0.64      buf     nfet  0.500          0.995     0.497          0.982
0.64      buf     lvt   0.500          0.996     0.501          0.981
0.64      stack5  nfet  0.497          0.991     0.491          0.970
0.64      stack5  lvt   0.499          0.991     0.492          0.977
1.00      buf     nfet  0.500          0.995     0.499          0.982
1.00      buf     lvt   0.500          0.996     0.501          0.980
1.00      stack5  nfet  0.498          0.991     0.494          0.971
1.00      stack5  lvt   0.500          0.991     0.495          0.977
1.50      buf     nfet  0.500          0.995     0.499          0.982
1.50      buf     lvt   0.500          0.996     0.500          0.980
1.50      stack5  nfet  0.499          0.991     0.496          0.971
1.50      stack5  lvt   0.500          0.991     0.497          0.977
========  ======  ====  =============  ========  =============  ========

The smallest width, 0.42 um with L = 0.15 um, holds every swing within 0.003
of the directly fed figure and is used in the cell benches. It is sized for
one cell. A block has a single header outside its rows, because every row
cell carries the same VCC track, and that header is sized from the block's
own VCC current in both directions and the capacitance of its VCC net.

Leakage
-------

Decks leakage_tt and leakage_ss. The sleep bench uses the 0.42 um nfet
header, and the last column is the same bench through the pfet header for
comparison. Figures are in pW.

======  ====  ======  ======  ======  ==========  =======  ============  ===========
Gate    Type  Corner  Temp C  Sleep   Sleep VPWR  Standby  Standby VPWR  Sleep, pfet
======  ====  ======  ======  ======  ==========  =======  ============  ===========
buf     nfet  tt      -40     0.0126  0.0123      0.0128   0.0123        0.0402
buf     nfet  tt      27      0.0211  0.0193      0.0233   0.0193        0.0613
buf     nfet  tt      125     96.8    92.2        100      92.2          133
buf     nfet  ss      -40     0.0101  0.0098      0.0103   0.0098        0.0142
buf     nfet  ss      27      0.0167  0.0161      0.0172   0.0161        0.0234
buf     nfet  ss      125     86.6    83          90.1     83            118
buf     lvt   tt      -40     0.0127  0.0124      0.0129   0.0124        0.0403
buf     lvt   tt      27      0.0233  0.0194      0.115    0.0193        0.35
buf     lvt   tt      125     96.8    92.2        115      92.2          134
buf     lvt   ss      -40     0.0101  0.0098      0.0103   0.0098        0.0143
buf     lvt   ss      27      0.0169  0.0163      0.025    0.0162        0.0452
buf     lvt   ss      125     86.6    83          92.6     83            118
stack5  nfet  tt      -40     0.0127  0.0125      0.0131   0.0125        0.0406
stack5  nfet  tt      27      0.0264  0.0237      0.031    0.0237        0.0763
stack5  nfet  tt      125     161     156         174      156           198
stack5  nfet  ss      -40     0.0103  0.0101      0.0106   0.0101        0.0145
stack5  nfet  ss      27      0.0209  0.0203      0.0241   0.0203        0.0355
stack5  nfet  ss      125     144     140         154      140           176
stack5  lvt   tt      -40     0.0128  0.0126      0.0133   0.0126        0.041
stack5  lvt   tt      27      0.0274  0.0237      0.0593   0.0237        0.176
stack5  lvt   tt      125     161     156         194      156           198
stack5  lvt   ss      -40     0.0103  0.0101      0.0107   0.0101        0.0147
stack5  lvt   ss      27      0.0209  0.0203      0.0318   0.0202        0.0591
stack5  lvt   ss      125     144     140         164      140           176
======  ====  ======  ======  ======  ==========  =======  ============  ===========

At 125 C the VPWR junctions set the floor, and the two types agree in gated
sleep. At -40 and 27 C the figures are 0.01 to 0.35 pW, and at -40 C most of
each figure is gmin (see below). Every figure is within the sleep limits of
100 pW at -40 and 27 C and 2 nW at 125 C.

gmin sweep
~~~~~~~~~~

Deck gmin_ss. sbl_buf_x2 at ss, figures in pW. The figure counts as flat at
1e-15 S when every figure at a smaller gmin lies within 2% of it.

======  =====================  ==========  =========  ============  ===========
Temp C  gmin (S)               sleep nfet  sleep lvt  standby nfet  standby lvt
======  =====================  ==========  =========  ============  ===========
-40     1e-12                  9.53        9.53       9.78          9.78
-40     1e-13                  0.965       0.965      0.99          0.99
-40     1e-14                  0.0978      0.0979     0.1           0.1
-40     1e-15                  0.0101      0.0101     0.0103        0.0103
-40     1e-16                  0.00108     0.00108    0.00111       0.00111
-40     1e-17                  1.38e+03    1.33e+03   1.4e+03       1.34e+03
-40     deviation below 1e-15  1.37e+07%   1.32e+07%  1.36e+07%     1.3e+07%
27      1e-12                  9.85        9.86       10.1          10.1
27      1e-13                  1.01        1.01       1.03          1.04
27      1e-14                  0.108       0.112      0.111         0.115
27      1e-15                  0.0167      0.0169     0.0172        0.025
27      1e-16                  0.00737     0.00737    0.00771       0.0161
27      1e-17                  0.00641     0.00641    0.00673       0.0152
27      deviation below 1e-15  61.6%       62%        60.9%         39.1%
125     1e-12                  97.2        97.2       101           103
125     1e-13                  87.6        87.6       91.2          93.6
125     1e-14                  86.7        86.7       90.2          92.7
125     1e-15                  86.6        86.6       90.1          92.6
125     1e-16                  86.6        86.6       90.1          92.6
125     1e-17                  86.6        86.6       90.1          92.6
125     deviation below 1e-15  0.0121%     0.0121%    0.0119%       0.0112%
======  =====================  ==========  =========  ============  ===========

The figure is flat at 1e-15 S only at 125 C. At 1e-15 S gmin adds about
0.010 pW to every figure. At -40 C the figure falls in proportion to gmin
down to 1e-16 S, so the devices themselves draw less than 0.001 pW. At 1e-17 S
and -40 C the operating point is not physical (1.3 to 1.4 nW for a cell that
draws under 0.001 pW), and those points are shown but carry no meaning. The
runner reports the sweep at -40 and 27 C as a miss. The error that gmin
leaves at 1e-15 S is about 0.01 pW, four orders below the 100 pW limit, but
it hides any difference between the types at -40 C.

Decision
--------

The rule is applied over twelve conditions, both gates at both corners and
three temperatures.

1. Gated sleep decides only when one type is lower by more than 10% in every
   condition. The largest difference is 10.4% (sbl_buf_x2, tt, 27 C,
   0.0211 against 0.0233 pW, within the 0.01 pW that gmin adds), and every
   other condition is within 10%, so gated sleep does not decide. Where it
   passes 10%, nfet is the lower.
2. Standby leakage is lower with nfet in eleven conditions and equal in one
   (sbl_buf_x2, ss, -40 C, 0.0103 pW for both). lvt draws 1.3 to 4.9 times
   the nfet figure at 27 C and 3% to 15% more at 125 C. nfet is the candidate.
3. At ss, -40 C and +35 fF, nfet misses the swing limit at the study sizes
   (sbl_buf_x2 0.369, stack5 wrong value), and so does lvt (0.528 and wrong
   value), so these gates cannot separate the types. The buffer sized for a
   select rail holds the limit with nfet (0.943) as with lvt (0.946), so nfet
   does not miss once the select driver is sized for its load.
4. nfet_01v8 is chosen for the logic stage of every SBL cell.

lvt would double the largest load of a five-device stack at ss (10 fF
against 5 fF). With nfet, sbl_cmp4_x1's max_capacitance at ss is likely to be
small, and its load in the block must be checked against it.

Running the study
-----------------

========================================================  ===================================
Command                                                   Run
========================================================  ===================================
``tclsh bench/study.tcl``                                 every part, 313 to 375 s on 8 cores
``tclsh bench/study.tcl -parts "header leakage gmin"``    those parts only, about 95 s
``tclsh bench/study.tcl -cdl``                            sbl_buf_x2 from cdl/sbl_buf_x2.cdl
``tclsh tests/all.tcl -file "measure.test study.test"``   the procedures' tests, about 1 s
========================================================  ===================================

The parts are sizing, load (with the select buffer probe), header, leakage
and gmin, and the decision is written when load and leakage both run. The
runner writes one deck a case into build/study/DECK/, runs at most four
ngspice processes at once with one thread each, longest first, and loops over
loads, temperatures and gmin values inside one .control block so that the
models load once a deck. It refuses any value that is missing or unparsable,
names the deck, and writes every table to build/study/tables.rst. It exits
with status 1 when a figure misses its limit, which at present is the gmin
sweep at -40 and 27 C. The -cdl option needs the port order and the XL and XB
device names of the study netlist.

The study was also run on the exported netlist with ``tclsh bench/study.tcl
-cdl -parts "load header leakage gmin"`` (ended 2026-12-20 14:59 UTC, 235 s).
cdl/sbl_buf_x2.cdl holds the sizes of the study netlist and no diffusion
geometry, which the runner added, and every table of the parts it ran came
out identical to the tables above.

The measurement procedures are in bench/measure.tcl and the netlist handling
in bench/study_netlist.tcl. The tests check the swing reducer on a simulated
sine of known amplitude and the leakage sum on a deck of known resistors,
besides limit, ordering and bad-input cases.
