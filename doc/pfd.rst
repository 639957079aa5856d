Phase-frequency detector
========================

``pfd`` is a tri-state detector built from two precharged flip-flops that share one reset. A rising edge
on ``ref`` asserts ``up`` and a rising edge on ``fb`` asserts ``dn``. When both are set, the reset clears
them together after about 190 ps, so that both pump switches turn fully on and the detector has no dead
zone. While ``en`` (cp_en) is low, the detector is held cleared, with both outputs low. The schematic is
``cells/pfd.sch``.

Ports
-----

====  ======  ==========================================================
Port  Dir     Function
====  ======  ==========================================================
vdd   inout   supply
vss   inout   ground
ref   in      reference clock, 62.5 MHz
fb    in      divider output fdiv, rising edge used
up    out     active high, to the pump's up switch
dn    out     active high, to the pump's down switch
en    in      cp_en, low holds the detector cleared
====  ======  ==========================================================

Operation
---------

Each half has an arm node and a set node. While its clock is low and no reset is active, the arm node is
precharged high. The clock's rising edge then pulls the set node low through a two-high NMOS stack (clock
and arm), and the output inverter drives ``up`` or ``dn`` high. The set node is held dynamically until the
next reset. It is refreshed on every clock edge, so a missing ``fb`` during acquisition only keeps ``up``
asserted, as a tri-state detector should. Between edges the cleared set node floats high. With both inputs
stopped for 20 us at the slow corner (125 C) it fell by only 18 mV, in a run outside the bench.

The reset is a NOR of the two set nodes in PMOS, placed under a 2.2 kohm rppd resistor (R1) that feeds
``rst``. When both set nodes are low, ``rst`` charges through R1, the disarm devices (MN11, MN21) pull both
arm nodes low, and the wide PMOS devices MP13 and MP23 pull the set nodes back high. A set node going high
turns on its release NMOS (MN51, MN52), which discharges ``rst`` through the foot device MN53, and the
arm nodes precharge again once their clocks are low.

The reset loop has only three gate stages, and the resistor supplies about a third of the delay. This is
what holds the pulse between 150 and 250 ps at both extreme corners. Gate delays alone vary by a factor of
2.1 between slow and fast, whereas rppd varies by 1.25.

Clear
-----

The clear acts through the reset. While ``en`` is low, MP55 holds ``rst`` at vdd and MN53, the common
foot of the two release devices, is off, so nothing pulls ``rst`` down. The disarm devices then hold both
arm nodes low, MP13 and MP23 hold both set nodes at vdd, and ``up`` and ``dn`` stay low. In this state the
set nodes are driven, not held dynamically, and a clock edge cannot set either half because its arm node
is low. The clear therefore holds through a supply ramp and for any time, and no start state is needed on
any node.

When ``en`` rises, MP55 turns off and MN53 lets the release devices discharge ``rst``, because both set
nodes are high. Each arm node precharges once its clock is low, so the first edge that counts is a rising
edge after that. An input that is high when ``en`` rises gives no pulse. The arm precharges through two
0.5 um PMOS devices, so an edge soon after the rise of ``en`` finds it short of its full level. At slow an
``fb`` edge 0.7 ns after the rise gave ``dn`` 7 ps late (see Design notes). In the loop this can happen
only once, at the enable.

Sizes
-----

=====================  ================  ==========================================================
Devices                W / L (um)        Reason
=====================  ================  ==========================================================
MP11, MP12 (and 2x)    0.5 / 0.13        precharge has half a reference cycle, min size
MN11, MN21             2 / 0.13          disarm, wide to keep the reset loop short
MP13, MP23             4 / 0.13          clears the set node, wide for the same reason
MN12, MN13 (and 2x)    1 / 0.13          edge to output about 130 ps at tt
MP14, MN14 (and 2x)    1.5, 0.75 / 0.13  output inverter, drives the pump switch and 10 fF
R1                     0.5 / 4.05        2.2 kohm, the corner-stable part of the reset delay, 1 %
                                         shorter than before the clear for its load on ``rst``
MP51 to MP54           3 / 0.13          two mirrored two-high stacks, low resistance next to R1
MN51, MN52             0.5 / 0.13        release of ``rst``, min size
MP55                   0.15 / 0.13       holds ``rst`` high while ``en`` is low, kit minimum width
                                         for the least load on ``rst``
MN53                   2 / 0.13          foot of the release, off while ``en`` is low, wide so that
                                         the reset grows by 0.4 ps
=====================  ================  ==========================================================

The two PMOS stacks are mirror images (MP51 over MP52, MP53 over MP54), so that each set node sees the
same gate load and coupling. The resistor sits between vdd and the stacks, rather than between the stacks
and ``rst``. Both choices keep the reset loop from delaying one output more than the other.

Estimated wire loads (cap_cpara) are 1 fF on the arm and set nodes and on ``en``, 0.5 fF on the stack
nodes and on the release foot ``rel``, and 2 fF on ``rst``. As on every other cell, the junction areas and
perimeters of the devices are the kit model's own, computed from w and ng.

Results
-------

``benches/pfd.sp`` drives ``ref`` with a 62.5 MHz pulse with 100 ps edges through two kit inverters, and
``fb`` with the same edges from a piecewise-linear source. In 15 consecutive cycles ``fb`` lags ``ref`` by
-1 ns to +1 ns, 0 and +-10 ps included. Each output is loaded with 10 fF of cap_cpara and an inverter of
1 um and 0.5 um, which stands in for the pump's switch input. ``en`` comes from a step through two kit
inverters. It is low at the operating point, so the bench starts from the cleared state, and its source
rises 10 ps into the run, about 1 ns before the first ``fb`` edge. The reset pulse is the time both outputs
are high together in the zero-offset cycle, which follows a cycle at -10 ps as it would in lock. It must
lie between 150 and 250 ps at every corner.

The figures are from ``python3 tools/benches --corner tt,slow,fast,sf,fs benches/pfd.sp``, on the
schematic with the clear.

=====================================  ===========  ===========  ===========  ===========  ===========
Figure                                 tt           slow         fast         sf           fs
=====================================  ===========  ===========  ===========  ===========  ===========
reset pulse at zero offset (ps)        192.5        247.3        152.9        200.1        186.2
reset pulse, range over offsets (ps)   170.5-192.5  217.3-247.3  133.8-152.9  175.5-200.1  166.7-186.2
up minus dn width at +10 ps (ps)       10.1         10.6         9.9          10.0         10.3
up minus dn width at -10 ps (ps)       -10.1        -10.5        -9.8         -9.9         -10.2
gain between -10 and +10 ps            1.008        1.056        0.983        0.997        1.024
largest error against offset (ps)      6.2          5.6          5.4          6.9          5.3
=====================================  ===========  ===========  ===========  ===========  ===========

Before the clear the same bench gave a reset pulse of 192.2, 246.9 and 152.6 ps at tt, slow and fast.

At the four crossings of the ranges, ``python3 tools/benches --corner slow_cold,fast_hot_low,slow_bcs,fast_wcs
benches/pfd.sp`` gives a reset pulse of 259.3, 170.5, 229.6 and 167.0 ps, with a largest error of 8.4 ps
(slow_cold). At slow_cold the pulse misses the 150 to 250 ps window by 9.3 ps, as it did before the
clear (259.0 ps in the crossings sweep). The clear adds 0.3 ps there.

The width difference follows the offset with unit gain through zero, so there is no dead zone. For
offsets of 100 ps and more it is 4 to 6 ps smaller than the offset at tt. The output that leads switches
its side of the two reset stacks alone, and the charge drawn from the middle stack nodes delays its own
set node by about 4 ps. At small offsets both sides switch together and the delays match. The reset
pulse is also up to 21 ps shorter once one set node is already low. Both effects only matter during
acquisition.

Start-up
--------

``benches/startup/pfd.sp`` starts four detectors from a supply ramp. The supply rises from 0 to VDD in
1 us through 5 ohm, and the transient starts with every node at 0 V (``uic``), so no operating point is
solved and no node is preset. Each detector has the kit inverters of its own testbench on its inputs,
``en`` included, and the pump switch loads on its outputs, all on the ramped supply. ``en`` is low through
the ramp and rises at 1.2 us, as cp_en does in the top once the loop is enabled. In two detectors ``ref``
and ``fb`` stay low through the ramp. In the other two they come up high with the supply, are still high
when ``en`` rises, and fall half a period before the first edge. The first edges arrive at 1.5 us, with
``ref`` 1 ns ahead of ``fb`` in one detector of each pair and 1 ns behind in the other, and three cycles
are judged. The deck sets ``rshunt`` to 1 Tohm, as the monitor's start-up deck does (see Design notes).

``python3 -m tenvara.startup`` measures the waveforms and judges them. From the end of the ramp to the rise
of ``en``, ``up`` and ``dn`` must stay below 100 mV and both set nodes within 100 mV of vdd. From the rise
of ``en`` to the first edge, ``up`` and ``dn`` must stay below 100 mV. In each cycle each output must give
exactly one pulse, up minus dn width must be within 50 ps of the phase lead, and the first reset must last
100 to 400 ps. The peak of ``up`` and ``dn`` during the ramp is reported and not judged, because the pump is
disabled then.

The figures are from ``make startup``, which runs the PFD at tt, slow, fast, sf and fs and the other
start-up decks at tt, slow and fast (about 30 s for each PFD run), on the schematic with the clear. Where
a cell holds two values, the first is with the inputs low through the ramp and the second with them high.
The worst error is over the three cycles of all four detectors.

=========================================  ===============  ===============  ===============  ===============  ===============
Figure                                     tt               slow             fast             sf               fs
=========================================  ===============  ===============  ===============  ===============  ===============
up, dn peak during the ramp (mV)           71.6 / 69.3      55.2 / 54.5      86.0 / 82.5      81.0 / 79.4      61.8 / 59.8
up, dn peak while en is low (mV)           0.05 / 0.05      0.05 / 0.05      0.06 / 0.06      0.05 / 0.05      0.05 / 0.05
set nodes, largest fall below vdd (mV)     0.09 / 0.09      0.09 / 0.09      0.08 / 0.08      0.09 / 0.08      0.09 / 0.09
up, dn peak, en to the first edge (mV)     0.6 / 1.0        0.5 / 0.7        0.6 / 1.0        0.5 / 0.9        0.6 / 1.1
up minus dn, first cycle, ref ahead (ps)   996.2 / 996.1    995.9 / 995.5    995.1 / 995.1    994.6 / 994.6    996.9 / 996.9
up minus dn, first cycle, fb ahead (ps)    -996.2 / -996.1  -995.9 / -995.5  -995.1 / -995.1  -994.6 / -994.6  -996.9 / -996.9
worst error against the phase lead (ps)    6.2              6.2              7.0              5.6              5.4
first reset (ps)                           180.4 / 180.2    236.4 / 240.0    144.3 / 144.3    183.4 / 183.1    179.4 / 179.3
cycles without one pulse per output        0                0                0                0                0
=========================================  ===============  ===============  ===============  ===============  ===============

The detector is cleared while ``en`` is low at every corner, with the inputs low or high, and no pulse
follows the rise of ``en``. In up minus dn the first cycle differs from the next two by at most 2.4 ps, and
its reset by at most 3.9 ps (slow, inputs high). Before the clear, when the detector came up from the ramp
by itself, the first reset was up to 17 ps shorter than the next ones (fast, 130.8 against 147.6 ps). The
deck's largest time step is 100 ps, so its resets carry up to about 8 ps of numerical spread. The slow
case with the inputs low read 228.4 ps in a run whose netlist differed only in the order of its cells.
The block bench above, at 5 ps, gives the reset pulse.

Loop
----

``signoff sim signoff/tenvara.toml loop --corner tt`` (schematic, model fitted to schematic block runs at
tt) was run with the clear and without any start state on the PFD. cp_en is low until 40 ns, so the PFD
is held cleared until the pump starts. Every figure is met and lies close to the tt row of the loop
chapter (Figures by corner), which was run with the set nodes started at vdd.

=====================================  ===============  ==================
Figure                                 with the clear   loop chapter, tt
=====================================  ===============  ==================
settling run, mean offset (ps)         -3.26            -3.2
settling run, worst deviation (ps)     3.74             4.01
drift error (%), at most 30            +6.74            +8.83
step error (%), at most 20             5.33             6.98
load duty, reference behind (%)        50.47            50.45
power (mW)                             7.876            7.876
locked                                 yes              yes
=====================================  ===============  ==================

The run chose band 27, pump code 20 and a vctrl preset of 0.6471 V. The ten-cycle runs started at
99.60 and -100.19 ps, with no wrong count, and C1 changed by +310.9 and -193.2 uV.

Design notes
------------

These failures were met during the design.

============================================  ===============================================  ==========================================
Failure                                       Cause                                            Fix
============================================  ===============================================  ==========================================
reset 320 ps at tt with a NAND of the         the loop ran through the heavily loaded outputs  detect on the set nodes and cut the loop
outputs and three delay inverters; with no    and five gates, and gate delays alone spread     to three stages, with most of the added
delay stage still 347 ps slow, 169 ps fast    by 2.1 from slow to fast                         delay in an rppd resistor
NOR on the set nodes with R1 after the NOR:   the NOR output rose fast and coupled back into   put R1 above the PMOS stack and mirror
error 11 ps at -1 ns, gain 1.26 near zero     the later set node through the wide PMOS gates,  the stack, error 0 at zero offset
                                              which delayed whichever output came second
tuned reset 8 ps longer than in lock          the first cycle after the operating point        tune and report on a cycle that follows
                                              starts with different charge on the floating     another, as in lock
                                              stack nodes
reset 250.9 ps at slow (limit 250 ps) and     the drain of MP55 loads rst, and the foot slows  MP55 at the kit's 0.15 um and MN53 at 2 um
195.5 ps at tt with the first clear: MP55     the release, which together lengthened the       (248.4 ps), and R1 shortened from 4.1 to
0.5 um, MN53 1 um                             reset by 4 ps at slow                            4.05 um: 247.3 ps slow, 152.9 ps fast
largest error 14.2 ps at slow in the block    en rose about 0.7 ns before the first fb edge,   en rises 10 ps into the bench, 1 ns before
bench, from the -1 ns cycle (-985.8 ps)       and arm_dn, precharging through MP21 and MP22    the first edge: 5.6 ps
                                              after rst fell, was 37 mV short of its later
                                              level, so dn rose late
start-up deck at slow stopped with a time     the solver's step collapsed at node vdd as the   rshunt of 1 Tohm as in the monitor's
step too small at 1.501 us, the first edge    four detectors switched; not traced further      start-up deck; a 20 ps largest step also
                                                                                               ran, in 114 s instead of 23 s
============================================  ===============================================  ==========================================
