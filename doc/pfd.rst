Phase-frequency detector
========================

``pfd`` is a tri-state detector built from two precharged flip-flops that share one reset. A rising edge
on ``ref`` asserts ``up`` and a rising edge on ``fb`` asserts ``dn``. When both are set, the reset clears
them together after about 190 ps, so that both pump switches turn fully on and the detector has no dead
zone. The schematic is ``cells/pfd.sch``.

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
turns on its release NMOS, which discharges ``rst``, and the arm nodes precharge again once their clocks
are low.

The reset loop has only three gate stages, and the resistor supplies about a third of the delay. This is
what holds the pulse between 150 and 250 ps at both extreme corners. Gate delays alone vary by a factor of
2.1 between slow and fast, whereas rppd varies by 1.25.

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
R1                     0.5 / 4.1         2.2 kohm, the corner-stable part of the reset delay
MP51 to MP54           3 / 0.13          two mirrored two-high stacks, low resistance next to R1
MN51, MN52             0.5 / 0.13        release of ``rst``, min size
=====================  ================  ==========================================================

The two PMOS stacks are mirror images (MP51 over MP52, MP53 over MP54), so that each set node sees the
same gate load and coupling. The resistor sits between vdd and the stacks, rather than between the stacks
and ``rst``. Both choices keep the reset loop from delaying one output more than the other.

Estimated wire loads (cap_cpara) are 1 fF on the arm and set nodes, 0.5 fF on the stack nodes and 2 fF on
``rst``.

Results
-------

``benches/pfd.sp`` drives ``ref`` with a 62.5 MHz pulse with 100 ps edges through two kit inverters, and
``fb`` with the same edges from a piecewise-linear source. In 15 consecutive cycles ``fb`` lags ``ref`` by
-1 ns to +1 ns, 0 and +-10 ps included. Each output is loaded with 10 fF of cap_cpara and an inverter of
1 um and 0.5 um, which stands in for the pump's switch input. The reset pulse is the time both outputs
are high together in the zero-offset cycle, which follows a cycle at -10 ps as it would in lock.

=====================================  =========  =======  =======  =======  ===========
Figure                                 Bench      tt       slow     fast     Source
=====================================  =========  =======  =======  =======  ===========
reset pulse at zero offset (ps)        pfd        192.2    246.9    152.6    schematic
reset pulse, range over offsets (ps)   pfd        171-192  218-247  130-153  schematic
up minus dn width at +10 ps (ps)       pfd        10.1     10.6     9.8      schematic
up minus dn width at -10 ps (ps)       pfd        -10.0    -10.5    -9.7     schematic
gain between -10 and +10 ps            pfd        1.007    1.056    0.976    schematic
largest error against offset (ps)      pfd        6.0      5.6      5.4      schematic
=====================================  =========  =======  =======  =======  ===========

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
solved and no node is preset. Each detector has the kit inverters of its own testbench on its inputs and
the pump switch loads on its outputs, all on the ramped supply. In two detectors ``ref`` and ``fb`` stay
low through the ramp. In the other two they come up high with the supply and fall half a period before
the first edge. The first edges arrive at 1.5 us, 0.5 us after the ramp, with ``ref`` 1 ns ahead of
``fb`` in one detector of each pair and 1 ns behind in the other, and three cycles are judged.

``python3 -m tenvara.startup`` measures the waveforms and judges them. Between the ramp and the first
edge, ``up`` and ``dn`` must both stay below 100 mV. In each cycle each output must give exactly one
pulse, up minus dn width must be within 50 ps of the phase lead, and the first reset must last 100 to 400 ps.
The tt, slow and fast figures come from ``make startup``, and the sf and fs figures from
``make startup STARTUP_CORNERS=sf,fs``. Both runs are on the schematic. Where a cell holds two values, the
first is with the inputs low through the ramp and the second with them high. The worst error is over
the three cycles of all four detectors.

========================================  ===============  ===============  ===============  ===============  ===============
Figure                                    tt               slow             fast             sf               fs
========================================  ===============  ===============  ===============  ===============  ===============
up, dn peak before the first edge (mV)    4.3 / 2.6        0.8 / 1.8        14.4 / 3.1       4.2 / 2.4        3.5 / 2.8
up minus dn, first cycle, ref ahead (ps)  994.4 / 997.5    994.6 / 995.8    998.6 / 995.5    998.2 / 995.7    996.7 / 996.8
up minus dn, first cycle, fb ahead (ps)   -994.4 / -997.5  -994.6 / -995.8  -998.6 / -995.5  -998.2 / -995.7  -996.7 / -996.8
worst error against the phase lead (ps)   6.2              6.1              7.0              4.6              5.4
first reset (ps)                          169.1 / 179.3    237.2 / 239.4    130.8 / 145.1    173.0 / 180.7    164.8 / 179.4
cycles without one pulse per output       0                0                0                0                0
========================================  ===============  ===============  ===============  ===============  ===============

The detector comes up with both outputs low and its set nodes clear at every corner, fs included, with
the inputs low or high through the ramp. In up minus dn the first cycle differs from the next two by at
most 5.6 ps (fast). Its reset is up to 17 ps shorter than theirs with the inputs low through the ramp
(fast, 130.8 against 147.6 ps), and within 5 ps of theirs with the inputs high. The design notes record
the same kind of shorter first reset after an operating point.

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
============================================  ===============================================  ==========================================
