Loop filter
===========

The loop filter is a second-order passive network. R (8 kohm of rppd) in series with C1 (90 pF of cap_cmim)
and C2 (3 pF of cap_cmim) both run from the pump node cp to vss. vctrl, the node that feeds the ring, is
joined to cp through a 500 ohm rppd so that the ring's kickback does not reach the pump. With the ring's
control input of a few tens of fF this pole lies above 5 GHz. A gated resistive ladder and pass gates
preset cp to 0.35, 0.5 or 0.65 VDD during start-up and calibration.

Ports
-----

=========  =========  ===============================================================
Port       Direction  Function
=========  =========  ===============================================================
vdd, vss   inout      supply and ground
cp         inout      pump node, to the pump's out
vctrl      out        ring control voltage
vc_sel1    in         preset select, MSB
vc_sel0    in         preset select, LSB
=========  =========  ===============================================================

=======  ===========================
vc_sel   cp and vctrl
=======  ===========================
00       released, ladder off
01       0.5 VDD
10       0.35 VDD
11       0.65 VDD
=======  ===========================

Filter
------

=========  ================================  =========================================================
Device     Size                              Value at tt, slow, fast
=========  ================================  =========================================================
R1         rppd 1 um by 30.86 um             7.998, 8.96, 7.14 kohm
C1 to C11  cap_cmim 73.8 um square, eleven   90.0, 99.0, 81.0 pF in all
C12        cap_cmim 44.7 um square           3.00, 3.31, 2.70 pF
R2         rppd 1 um by 1.66 um              497, 542, 455 ohm
=========  ================================  =========================================================

R1 has the width of R_ref in the bias cell, so Icp R1 is a ratio of two resistors of the same kind times VDD.
The values are measured by ``benches/lf_leak.sp`` on copies of the devices.

Preset
------

The ladder is four rppd resistors of 4 um width in the ratio 7 : 3 : 3 : 7 with 4 kohm in all, so each tap
sees about 1 kohm. The PMOS M27 (80 um in 40 fingers) gates it at the top. Its resistance of about 25 ohm is
taken off the top resistor. When released, the ladder draws no current and the taps rest at vss. The wide
resistors keep the rppd head resistance, which does not follow the sheet corner, to a small share, so the
taps stay within 0.15 % of VDD at slow.

The taps reach cp through pass devices chosen for leakage. Because the taps rest at vss when released, a
PMOS there has its source at cp and its gate at vdd, so its channel is reverse biased, while an NMOS sits at
a gate-source voltage of zero. The 0.65 VDD tap therefore uses a PMOS alone (24 um), the 0.5 VDD tap a PMOS
of 32 um with a small NMOS of 2 um, and the 0.35 VDD tap an NMOS alone (4 um), where a PMOS would not
conduct. A pass gate at mid-rail is weak in 1.2 V devices (about 11.5 kohm um for the NMOS and 18.6 kohm um
for the PMOS at 0.6 V), which sets the widths.

While any preset is selected, the pass gate M32 and M33 (8 um NMOS and 32 um PMOS) shorts R1, so C1 charges
through the ladder instead of through 8 kohm. In lock this gate sees only the ripple across R1, so its
channel does not leak.

Every device is drawn in fingers of 2 um or less. A PMOS of 32 um in one finger has a threshold of 0.73 V in
the kit's model, against 0.52 V in fingers, and made the 0.5 VDD tap settle through about 4 kohm.

The select logic is static CMOS of minimum devices. Two inverters give the complements, a NAND of the
complements gives pre (any preset) and an inverter preb, and one NAND for each tap gives its gate, with an
inverter where an NMOS needs the true level.

Results
-------

``benches/lf.sp`` starts cp, C1 and vctrl at 0 V or at VDD, with the real pump on cp held off and a gate
pair equal to the ring's control input on vctrl. It selects one tap at 10 ns through two inverters and runs
for 4 us with a maximum step of 5 ns. The settling time is the last time at which vctrl is more than 1 mV from
its final value, and the tap is that final value in percent of VDD. ``benches/lf_leak.sp`` holds cp through a
meter from 0.3 to 0.7 VDD while released and reports the largest current into cp, the released supply
current, the ladder current at 0.5 VDD, and the values of copies of the filter devices. They run through ``tools/sim`` with ``--cells bias,cp,lf`` and
``--cells lf``. Every figure is from the schematic.

=================  =========  ========  ========  ========  =========
Figure             Bench      tt        slow      fast      source
=================  =========  ========  ========  ========  =========
settle_0_50_us     lf         1.16      1.65      0.79      schematic
settle_0_35_us     lf         0.85      1.17      0.64      schematic
settle_0_65_us     lf         1.01      1.36      0.72      schematic
settle_1_50_us     lf         0.95      1.32      0.67      schematic
settle_1_35_us     lf         1.43      2.01      1.00      schematic
settle_1_65_us     lf         0.67      0.88      0.51      schematic
tap_50_pct         lf         50.00     49.94     50.07     schematic
tap_35_pct         lf         35.00     35.00     35.02     schematic
tap_65_pct         lf         64.99     64.88     65.11     schematic
leak_na            lf_leak    0.16      8.5       0.16      schematic
idd_off_na         lf_leak    3.9       50        2.3       schematic
idd_on_ua          lf_leak    300       255       354       schematic
filter_r_kohm      lf_leak    7.998     8.964     7.142     schematic
filter_riso_ohm    lf_leak    496.5     542.2     454.6     schematic
filter_c1_pf       lf_leak    90.00     99.02     80.99     schematic
filter_c2_pf       lf_leak    3.004     3.305     2.704     schematic
=================  =========  ========  ========  ========  =========

settle_0_* starts from 0 V and settle_1_* from VDD. The released leakage at slow is mostly the junction
leakage of the wide PMOS pass devices at 125 C. The start-up sequence of the architecture gives the preset
0.5 us and leaves about 0.3 us between the two trim counts, which is less than the 1 mV settling time. The
error left when a count begins decays with a time constant of about 0.15 us at tt.

Design failures
---------------

==========================================  ==========================================  ==========================================
Failure                                     Cause                                       Fix
==========================================  ==========================================  ==========================================
cp preset settled in about 5 us             C1 charged through R1 (8 kohm)              pass gate across R1 while presetting
released leakage 1.05 nA at tt              three 8 um NMOS in the tap gates at         NMOS only where it conducts, PMOS alone for
                                            zero gate-source voltage                    the 0.65 VDD tap, taps resting at vss
0.5 VDD tap settled in 2.5 us               single-finger PMOS of 32 um outside the     fingers of 2 um or less
                                            model's width range (threshold 0.73 V)
0.65 VDD tap at 64.76 % at slow             ladder gate resistance and rppd head        ladder gate doubled to 80 um, ladder
                                            resistance do not follow the sheet corner   resistors widened to 4 um
settling bench started near 0.4 V           ``uic`` let the unbiased pump charge cp     initial conditions by ``.ic`` with an
                                            before the preset                           operating point
==========================================  ==========================================  ==========================================
