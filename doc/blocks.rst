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
bias                 vdd vss en i_cp i_ring i_cs i_pcp i_amp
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

Nominal bias currents at tt are 10 uA for i_cp (5 Iu, proportional to VDD / R_ref), 20 uA for i_ring,
i_cs and i_pcp, and 10 uA for i_amp. en low turns every output off.

Analog top
----------

``tenvara_analog`` (``spice/tenvara_analog.spice``) has the ports vdd vss ref_clk clk_out fdiv n4..n0
band4..band0 icp5..icp0 cp_en vc_sel1 vc_sel0 pwcl_en bias_en pwcl_hi pwcl_lo. The PWCL core is powered
with bias_en and precharged while pwcl_en is low, so the bias step of the start-up sequence is also the
PWCL's precharge. The 2 pF load on clk_out belongs to the testbench.
