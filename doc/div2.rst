Divide-by-2 reference
=====================

``div2`` divides clk_out by 2 and gives cp2 its 50 % reference (ref50). It is a positive-edge true
single-phase clock (TSPC) flip-flop whose inverted output feeds its own data input, followed by one
inverter that isolates the dynamic node ``q`` from the wire to cp2. Because ref50 changes only on rising
edges of clk_out, its duty is 50 % plus the difference of its fall and rise clock-to-output delays over
twice the clock period. At 1 GHz every 10 ps of skew is 0.5 % of duty, which the PWCL copies to the load.

Ports
-----

====== ========= ================================================
Port   Direction Function
====== ========= ================================================
vdd    supply
vss    supply
in     input     clk_out at the load
out    output    ref50, to the clk input of cp2 and the load_div2 buffer
====== ========= ================================================

Design
------

ref50 rises when ``q`` falls, one stage after the clock edge, and falls when ``q`` rises, which needs the
evaluate stage to discharge ``x2`` first. The two delays are balanced by sizing rather than by structure:
the ``q`` pull-down stack is kept narrow (0.55 um) and the evaluate stack and the ``q`` pull-up are wide
(1 um). The clock input is four gates of 0.5 to 1 um, about 4 fF on clk_out.

========== ========== ======= ==========================================================
Device     Size       Node    Reason
========== ========== ======= ==========================================================
M1, M2     1 um P     x1      stage one stack, charges x1 within half a period at slow
M3         0.5 um N   x1      stage one pull-down
M4         0.5 um P   x2      precharge
M5, M6     1 um N     x2      evaluate stack, sets the rise delay of q
M7         1 um P     q       q pull-up
M8, M9     0.55 um N  q       q pull-down, matched to the two-stage rise path
M10, M11   1/2 um     out     output inverter at P/N 2, rise and fall matched with the 10 fF wire
========== ========== ======= ==========================================================

Results
-------

``benches/div2.sp`` makes clk_out as the PWCL testbench does (ring-like source, the chain, 2 pF) at 1 GHz.
ref50 carries the loads that it has in the analog top: a copy of the cp2 sense inverter, the top's 10 fF
wire and the ``sg13g2_buf_2`` that drives load_div2. The buffer in turn drives the 50 fF route to the
controller and a kit inverter (``sg13g2_inv_1``) for the controller's clock pin. Delays are from the
clk_out rising crossing to the ref50 crossing, and the buffer delays from ref50 to load_div2, all at VDD/2.
The duty is taken over 16 output periods. Figures from
``python3 tools/benches --jobs 1 --corner tt,slow,fast,sf,fs benches/div2.sp`` (schematic):

======== ========= ========= ========= ======== ============ ============ =========== ===========
Corner   Rise (ps) Fall (ps) Skew (ps) Duty (%) Buffer rise  Buffer fall  load_div2   load_div2
                                                delay (ps)   delay (ps)   rise (ps)   fall (ps)
======== ========= ========= ========= ======== ============ ============ =========== ===========
tt       162.6     163.0     -0.4      50.02    150.8        139.3        171.9       129.7
slow     235.7     233.3     2.3       49.88    223.7        209.9        258.9       205.0
fast     116.2     115.7     0.5       49.97    101.1        95.3         109.7       89.1
sf       162.7     164.0     -1.3      50.06    143.6        143.1        153.8       140.5
fs       163.2     161.6     1.5       49.92    157.8        136.6        188.5       122.3
======== ========= ========= ========= ======== ============ ============ =========== ===========

The load_div2 edges are 10 to 90 %. The limit is 10 ps of skew at every corner, and every corner meets it
with the buffer on ref50. The buffer's input lengthens both div2 delays by 3 to 7 ps and moves the skew by
at most 1.2 ps. The model of the analog top delays load_div2 by 150 ps, the tt rise figure.

Start-up
--------

``benches/startup/div2.sp`` starts the load divider from a supply ramp. The supply rises from 0 to VDD in 1
us through 5 ohm, and the transient starts with every node at 0 V (``uic``), so no operating point is
solved. clk_out is made as in ``benches/div2.sp`` (ring-like source, the chain, 2 pF) on the ramped supply,
and ref50 drives the cp2 sense inverter. The 1 GHz source starts at 1.2 us, 0.2 us after the ramp.

``python3 -m tenvara.startup`` counts the ref50 changes in each of the first 16 clk_out cycles. Each cycle
must hold exactly one, so that ref50 runs at half the input from the first edge, and the first change must
follow the first clk_out rising edge within 500 ps.

========================================  ======  ======  ======  ======  ======
Figure                                    tt      slow    fast    sf      fs
========================================  ======  ======  ======  ======  ======
clk_out cycles without one ref50 change   0       0       0       0       0
first clk_out edge to first change (ps)   141.3   202.1   104.4   144.4   138.4
========================================  ======  ======  ======  ======  ======

The figures are from ``python3 -m tenvara.startup --corner tt,slow,fast,sf,fs div2`` after the output
inverter was widened to 1/2 um (schematic). This deck loads ref50 with the sense inverter alone, without the
top's wire, so its first delay is shorter than the settled delays in the table above. ref50 changes on every
clk_out edge from the first.

Failures
--------

The first sizing, 0.5 um throughout, had a skew of -53 ps at tt, which moved the PWCL's load duty to
53.2 % at 1 GHz. At slow it stopped dividing at 1 GHz, because the two 0.5 um PMOS in series could not
charge ``x1`` within half a period. Widening the stage one stack and the evaluate stack to 1 um fixed the
division, and the 1 um pull-up with the 0.55 um pull-down brought the skew within 3 ps at every corner.

The testbench first left out the top's 10 fF wire on ref50. With the wire, the 0.5/0.7 um output inverter
delayed the rise of ref50 more than its fall, by 11.2 ps at tt, 15.4 ps at slow and 20.5 ps at fs, and the
whole loop's load duty came to rest at 49.38 % (Duty in the whole loop in the pulse width control loop
chapter). The output inverter is now 1/2 um, sized with the wire in the testbench, and the duty testbench
carries the top's wires as well.
