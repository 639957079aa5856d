Blocks
======

Tenvara is built from the leaf cells below, each an xschem schematic in ``cells/``, netlisted by
``make netlist`` into ``build/netlist/``. The levels above them (divider chain, PWCL core, analog top) are
hand-written SPICE in ``spice/``. Buses are separate pins, MSB first, and every digital control input is a
full-swing CMOS level.

Bias is distributed as currents. Each ``i_*`` output of ``bias`` sources current from a PMOS mirror into a
diode-connected NMOS inside the consumer, so every consumer input named ``ib*`` sinks its current to vss.

Junction areas and perimeters are left at 0 on every transistor, so the kit's model computes them from the
width and the finger count. Every internal node carries an estimated wire load (cap_cpara).

Ports
-----

==================== ========================================================================
Cell                 Ports, in order
==================== ========================================================================
bias                 vdd vss en i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0
pfd                  vdd vss ref fb up dn en
cp                   vdd vss up dn en icp5 icp4 icp3 icp2 icp1 icp0 ib out
lf                   vdd vss cp vctrl vc_sel1 vc_sel0
ring                 vdd vss vctrl band4 band3 band2 band1 band0 ib out
div23_tspc           vdd vss in p mod_inb out
div23                vdd vss in p mod_in out mod_out mod_outb
div (SPICE)          vdd vss in n4 n3 n2 n1 n0 out
pwcl_stage           vdd vss in vgp vgn out
pwcl_amp             vdd vss inp inn en enb pre preb ib_amp ib_cs vgp vgn
pwcl_pump            vdd vss clk tap vbp vbn out
pwcl_ref             vdd vss en pre ib_cp tap v1 v2 vbp enb preb
pwcl_core (SPICE)    vdd vss in out fb ref50 en pre ib_cs ib_cp ib_amp v1 v2
chain                vdd vss in out
div2                 vdd vss in out
mon                  vdd vss clk v1 v2 hi lo
==================== ========================================================================

Nominal bias currents at tt are 10 uA for i_cp (5 Iu, proportional to VDD / R_ref), 20 uA for i_ring
and i_pcp, and 10 uA for i_amp. i_cs is 2.5 uA times 8 plus the reach code on reach3 to reach0, which the
controller sets to N - 8, so 20 uA at 500 MHz and 40 uA at 1000 MHz. en low turns every output off.

Analog top
----------

``tenvara_analog`` (``spice/tenvara_analog.spice``) contains the blocks above and their wires. Its
real-number model (``model/tenvara_analog.sv``) has the same pins in the same order. The SPICE top carries
the pin directions in ``*.PININFO`` lines under its ``.subckt`` line. Every pin but vdd, vss and clk_out
joins a port of ``tenvara_ctrl`` of the same name and the opposite direction, and ref_clk is an input of
both. The product top ``tenvara_top`` (``model/tenvara_top.sv``) wires the two by these pins alone.

============  =========  ===========================================================================
Pin           Direction  Function
============  =========  ===========================================================================
vdd, vss      supply
ref_clk       input      reference clock, to the PFD and the monitor
clk_out       output     clock at the load, the chain output (the 2 pF load belongs to the testbench)
fdiv          output     divider output, to the PFD and the controller's fdiv counter
load_div2     output     ref50 through its own buffer, the load clock that the controller counts
n4..n0        input      divider ratio N
band4..band0  input      ring band code
icp5..icp0    input      pump current code
cp_en         input      pump enable
vc_sel1..0    input      filter preset select
pwcl_en       input      PWCL released from its precharge
bias_en       input      bias enable, also the PWCL enable
pwcl_hi       output     monitor output, v1 - v2 above its window
pwcl_lo       output     monitor output, v1 - v2 below its window
============  =========  ===========================================================================

The PWCL core is powered with bias_en and precharged while pwcl_en is low. Its precharge input ``pre`` is
pwcl_en inverted by a kit inverter inside the top (``xpre``), so the bias step of the start-up sequence is
also the PWCL's precharge, and the controller drives no separate precharge pin.

load_div2 is taken off ref50 by an ``sg13g2_buf_2``, so that the route to the controller does not load
div2. Its input is one small inverter (0.64 um N, 1 um P), and its output stage drives the route, estimated
at 50 fF until layout, with rising edges of 172 ps at tt and 259 ps at slow (10 to 90 %). The
divide-by-2 chapter gives these figures and div2's delays with the buffer in place.

``tenvara/pins.py`` reads the controller's port list, the model's port list, and the SPICE top's
``.subckt`` line with its ``*.PININFO`` lines, with every bus split into bit pins (band[4] is band4).
``tests/test_pins.py`` fails on a pin that one of them lacks, on a direction that differs, on ``.subckt``
pins that differ from the ``*.PININFO`` names, and on a missing or unreadable file. The external pins of
the product are listed once, in the reader (controller: rst_n addr wdata we rdata lock; analog top: vdd
vss clk_out). ``tests/test_loop.py`` checks that every top that the loop testbench assembles keeps these
pins and that the testbenches connect every one of them.
