PWCL monitor
============

``mon`` is a clocked window comparator on the PWCL pump outputs. ``hi`` is set when v1 - v2 exceeds
+20 mV and ``lo`` when it is below -20 mV, and both are low inside the window. The decision is taken on
each rising edge of ``clk`` (ref_clk, 62.5 MHz) and held until the next one. The schematic is
``cells/mon.sch``.

Ports
-----

====  ======  ===================================================================
Port  Dir     Function
====  ======  ===================================================================
vdd   inout   supply
vss   inout   ground
clk   in      ref_clk
v1    in      PWCL pump output, high impedance (100 kohm rppd and about 2 pF)
v2    in      PWCL pump output, as v1
hi    out     v1 - v2 above the window, full-swing CMOS, held for a cycle
lo    out     v1 - v2 below the window, full-swing CMOS, held for a cycle
====  ======  ===================================================================

Operation
---------

Each output has its own comparator, which is a static preamplifier followed by a StrongARM latch and an
SR latch. In the preamplifier the input pair and a threshold pair, each with its own 5 uA tail, share two
80 kohm rppd loads. The threshold pair's gates sit on a resistor ladder whose taps are 20 mV apart at
1.2 V, so the preamplifier output crosses zero where the input difference equals the tap difference. The
threshold then depends on a resistor ratio and on the match of two identical pairs, not on device
overdrive. The ``lo`` comparator has v1 and v2 swapped.

The preamplifier is there to keep the latch's rail-to-rail swings away from v1, v2 and the ladder. Its
gain of about 2.5 also divides the latch offset. While ``clk`` is low the latch is reset. On the rising edge
it resolves, and the output that falls to vss sets or clears the SR latch through a skewed inverter. The
inverters give both latch outputs the same load whatever the held state, and they trip only near vss, so
the common dip of both outputs before the latch regenerates is ignored.

The ladder (59 k, 2 k, 59 k) and the bias resistor (75 k into a diode NMOS) draw about 10 uA each. The
four tails mirror the diode at half its width.

Sizes
-----

========================  =============  ==================================================================
Devices                   W / L (um)     Reason
========================  =============  ==================================================================
input, threshold pairs    2 / 1          long for matching, small enough that the gate kick stays below
                                         0.1 fC
tails                     1 / 1          5 uA, long for output resistance
R4, MN3                   0.5 / 146,     75 kohm into the diode sets 10 uA, the diode is twice a tail
                          2 / 1
R10, R11, R30, R31        0.5 / 155      80 kohm loads, output common mode about 0.86 V
R1 and R3, R2             0.5 / 114.5,   ladder, 20 mV across R2 at 1.2 V
                          0.5 / 3.62
latch devices             1 / 0.13       min length, 8 ns to decide
set and clear buffers     0.3 / 0.5 P,   trip near vss
                          1 / 0.13 N
========================  =============  ==================================================================

Estimated wire loads are 1 fF on each internal comparator node and 2 fF on the taps, the bias line and
the internal clock.

Results
-------

``benches/mon.sp`` drives v1 and v2 through 100 kohm rppd resistors with 2 pF cap_cmim to ground, and
``clk`` from a 62.5 MHz pulse through two kit inverters. Each output drives a kit inverter. The
difference v1 - v2 ramps from -40 to +40 mV in 16 us around a 0.6 V common mode. A threshold is the
difference at the comparator pins when the output changes, so the lag of the input network drops out. The
kick is the charge that flows into each input while the comparators evaluate, taken at both ends of the
ramp, and the larger one is printed.

==================================  =====  ======  ======  ======  ==========
Figure                              Bench  tt      slow    fast    Source
==================================  =====  ======  ======  ======  ==========
th_hi_mv                            mon    20.05   18.62   21.52   schematic
th_lo_mv                            mon    -19.95  -18.58  -21.44  schematic
kick into v1 per clock (fC)         mon    0.037   0.060   0.052   schematic
kick into v2 per clock (fC)         mon    0.021   0.062   0.050   schematic
supply power (uW)                   mon    53      43      68      schematic
==================================  =====  ======  ======  ======  ==========

With the common mode at 0.5 V (``--param vcm=0.5``) the thresholds at tt are +20.77 and -20.67 mV, and at
0.7 V they are +19.57 and -19.47 mV. A sweep in the other direction, run outside the bench at tt, moved
them by less than 0.4 mV, so any hysteresis is below that. A kick of 0.06 fC per cycle
would move a 2 pF node by 0.03 mV, and it returns at the reset edge.

The thresholds scale with the supply because the ladder does (19 mV at 1.14 V, 21 mV at 1.26 V).

Start-up
--------

``benches/startup/mon.sp`` starts three monitors from a supply ramp. The supply rises from 0 to VDD in 1 us
through 5 ohm, and the transient starts with every node at 0 V (``uic``), so no operating point is solved.
The sources behind the 100 kohm rppd and 2 pF inputs rise with the supply to 0.6 V plus and minus half of v1
- v2, which is 0, +40 mV or -40 mV. Each monitor has its own clock driver and logic loads as in
``benches/mon.sp``, and the 62.5 MHz clock starts at 2 us, when the inputs have settled.

``python3 -m tenvara.startup`` reads ``hi`` and ``lo`` 12 ns after each of the first three clock edges. At 0
both must be low, at +40 mV only ``hi`` may be high and at -40 mV only ``lo``, and v1 - v2 at the first
clock must be within 5 mV of its target. The tt, slow and fast figures come from ``make startup``, and the
sf and fs figures from ``make startup STARTUP_CORNERS=sf,fs``. Both runs are on the schematic.

======================================  ======  ======  ======  ======  ======
Figure                                  tt      slow    fast    sf      fs
======================================  ======  ======  ======  ======  ======
v1 - v2 at the first clock (mV)         39.95   39.85   39.99   39.95   39.95
wrong reads, three clocks, three cases  0       0       0       0       0
hi and lo before the first clock        high    high    high    high    high
======================================  ======  ======  ======  ======  ======

The v1 - v2 row is for the +40 mV case, and the -40 mV case is its mirror image. The flags read right from
the first clock at every corner. Before it, both ``hi`` and ``lo`` are high in all three cases at every
corner. Each SR latch comes up set, and nothing clears it while the StrongARM latch is held in reset.
tenvara_ctrl counts a cycle as clean only with ``pwcl_en`` set and both flags low, so this state cannot pass
for a settled PWCL.

Design notes
------------

=============================================  ==============================================  ============================================
Failure                                        Cause                                           Fix
=============================================  ==============================================  ============================================
a StrongARM latch with the input and           the latch's drain and tail swings kicked the    a static preamplifier in front of the latch,
threshold pairs on v1, v2 and the ladder gave  inputs and the ladder taps, which have 30 kohm  kick now below 0.1 fC
+11.6 and 0 mV, with 8 fC kicked per clock     and almost no capacitance
with a NAND SR latch on the latch outputs the  the NAND inputs loaded the two latch outputs    equal inverters on both latch outputs and a
thresholds moved 2.9 mV with sweep direction   differently, depending on the held state        NOR SR latch
with balanced inverters, at fast the outputs   the common dip of both latch outputs tripped    skewed inverters that trip only near vss
toggled within 2 mV of the thresholds          set and clear in the same cycle
at fast the bench read th_lo as -40 mV         the SR latches start at mid-supply in the       the search starts at 0.5 us, where the
                                               operating point and fall in the first cycle     bench checks that hi is low and lo high
at fast the bench stopped on a time step too   a convergence failure at the clock driver,      1 Tohm shunts on every node
small at the clock driver                      after a separate supply was added for the cell
=============================================  ==============================================  ============================================
