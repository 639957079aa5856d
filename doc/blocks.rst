Blocks
======

Tenvara is built from the leaf cells below, each an xschem schematic in ``cells/``, netlisted by
``make netlist`` into ``build/netlist/``. The levels above them (divider chain, PWCL core, analog top) are
hand-written SPICE in ``spice/``. Buses are separate pins, MSB first. Every digital control input is a
full-swing CMOS level (0 or VDD).

Bias is distributed as currents. Each ``i_*`` output of ``bias`` sources current from a PMOS mirror into a
diode-connected NMOS inside the consumer, so every consumer input named ``ib*`` sinks its current to vss.

Ports
-----

=============  ==============================================================  ==========================================
Cell           Ports (in order)                                                Notes
=============  ==============================================================  ==========================================
bias           vdd vss en i_cp i_ring i_cs i_pcp i_amp                         i_cp = 5 Iu = 10 uA, V/R type (VDD / R_ref);
                                                                               the others from the beta multiplier:
                                                                               i_ring 20 uA, i_cs 20 uA, i_pcp 20 uA,
                                                                               i_amp 10 uA; en low turns every output off
pfd            vdd vss ref fb up dn                                            up, dn active high, reset delay 150-250 ps
cp             vdd vss up dn en icp5 icp4 icp3 icp2 icp1 icp0 ib out           Icp = code x Iu, Iu = ib / 5
lf             vdd vss cp vctrl vc_sel1 vc_sel0                                R 8 k, C1 90 p, C2 3 p; preset 01 = 0.5,
                                                                               10 = 0.35, 11 = 0.65 VDD, 00 = released
ring           vdd vss vctrl band4 band3 band2 band1 band0 ib out              out is the buffered full-swing ck_vco
div23_tspc     (designer's)                                                    first 2/3 cell, TSPC
div23          (designer's)                                                    static CMOS 2/3 cell
div (SPICE)    vdd vss in n4 n3 n2 n1 n0 out                                   N = 8 to 31, out is fdiv
div2           vdd vss in out                                                  TSPC divide-by-2, the 50 % reference
pwcl_stage,    (designer's)                                                    control stage, pumps, gain stage and split
pwcl_pump,
pwcl_amp
pwcl_core      vdd vss in out fb ref50 en pre ib_cs ib_cp ib_amp v1 v2         SPICE above the three cells above
(SPICE)
chain          vdd vss in out                                                  taper from the control stage to 2 pF
mon            vdd vss clk v1 v2 hi lo                                         clocked window comparator, 20 mV
=============  ==============================================================  ==========================================

The analog top ``tenvara_analog`` (SPICE) has the ports vdd vss ref_clk clk_out fdiv n4..n0 band4..band0
icp5..icp0 cp_en vc_sel1 vc_sel0 pwcl_en bias_en pwcl_hi pwcl_lo.
