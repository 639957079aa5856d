Buffer chain
============

``chain`` carries the clock from the PWCL control stage to the 2 pF load. It is five static inverters
with a taper of 4, so the output ``clk_out`` has the polarity of the control stage input (ck_vco). The
first inverter is small because the control stage drives it through starved devices, and every node of
the chain that the starved stage sees adds to the current the stage needs. The load capacitor belongs to
the testbench, not to the cell.

Ports
-----

====== ========= ====================================================
Port   Direction Function
====== ========= ====================================================
vdd    supply
vss    supply
in     input     control stage output (``out`` of pwcl_core)
out    output    clk_out at the 2 pF load
====== ========= ====================================================

Sizes
-----

All devices are at 0.13 um. P/N is 1.4, which puts the switching threshold at VDD/2 at tt. Wide devices
are split into 2 to 2.8 um fingers, because a wide single-finger device in the kit's model does not switch
a large load at 1 GHz (see Failures).

======= ========= ========= ======= ============================================
Stage   Wn (um)   Wp (um)   ng      Reason
======= ========= ========= ======= ============================================
1       0.5       0.7       1       light load on the starved control stage node
2       2         2.8       2       taper 4
3       8         11.2      4       taper 4
4       32        44.8      16      taper 4
5       128       179.2     64      taper 4, then about 4 into 2 pF
======= ========= ========= ======= ============================================

Estimated wire loads of 1, 2, 5 and 10 fF sit on the four internal nodes.

Results
-------

``benches/chain.sp`` drives the chain from a copy of the ring's output buffer at 1 GHz and 50 % duty and
loads ``clk_out`` with 2 pF, div2 and the cp1 sense inverter. The chain has its own supply, so its power
includes the load.

=========================== ======= ======== =========== ==========
Figure                      Value   Corner   Bench       Source
=========================== ======= ======== =========== ==========
power, chain and 2 pF load  4.41 mW tt       chain       schematic
clk_out rise, 20 to 80 %    62 ps   tt       chain       schematic
clk_out fall, 80 to 20 %    49 ps   tt       chain       schematic
=========================== ======= ======== =========== ==========

The budget for the chain and its load is 5.5 mW at 1 GHz (the architecture, Budgets).

Failures
--------

A bench driver built as single-finger inverters of 64 and 86 um reached only 0.69 V at tt and 0.3 V at
slow into 2 pF at 1 GHz. The cause is the single wide finger in the kit's device model. Every wide device
is now split into fingers of 2 to 2.8 um, and the chain swings rail to rail at every corner.
