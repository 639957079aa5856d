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
