Ring oscillator
===============

The ring is three current-starved inverters at twice the minimum length (0.26 um). Each stage has its own
PMOS and NMOS starving device, and both are mirrored from one reference current, so rising and falling
edges are limited alike and the output stays near 50 % duty. A 5-bit binary bank of switched cap_cmim
capacitors on every ring node sets the band, and vctrl trims the reference current over the tuning window
of 0.3 to 0.7 VDD. An inverter pair buffers node x1 to the full-swing output ``out`` (ck_vco).

Ports
-----

=======  =========  ==============================================================================
Port     Direction  Function
=======  =========  ==============================================================================
vdd      inout      supply
vss      inout      ground
vctrl    in         fine tuning, frequency rises with vctrl; drives gates only
band4    in         band code, MSB first; code 0 is the slowest band, a high bit removes capacitance
band3    in
band2    in
band1    in
band0    in
ib       in         20 uA from the bias cell (``i_ring``), sunk by the diode MIB
out      out        buffered ring output, full-swing CMOS
=======  =========  ==============================================================================

Design
------

Reference current
~~~~~~~~~~~~~~~~~

The starving devices carry 28 times the reference current that flows in the PMOS diode MPD. The reference
is the sum of three parts at tt and 0.5 VDD:

========  ========================================  =======  ======================================
Part      Device                                    Current  Behaviour
========  ========================================  =======  ======================================
fixed     MFIX, three times ib                      62 uA    follows ib, which rises when hot
falling   MX, gate at vdd                           24 uA    falls when hot and at low supply
control   MCN adds, MCP removes, both degenerated   +7 uA    -10 to +24 uA over the window
total     MPD                                       93 uA
========  ========================================  =======  ======================================

A lightly starved ring slows by a third from -40 C at 1.26 V to 125 C at 1.14 V, far more than the fine
range. The ring is therefore starved harder when cold than when hot. The bias cell's ``i_ring`` rises from
15.7 uA to 27.9 uA between those two ends (tt, from the bias cell netlist), and MX falls over the same
span, so the mix sets how far the ring is released when hot. MFIX and MX are sized so that the bands near
1 GHz hold their frequency at mid window to within 0.4 % between the two ends. Taken alone, the fixed part
saturates the ring when hot, where it then has almost no gain. With MX carrying most of the reference, the
ring ran 31 % slow when hot. The compensation relies on the temperature coefficient of ``i_ring``. If the
bias cell changes it, the ratio of MFIX to MX must be set again with the drift testbench.

MCN and MCP form a complementary pair on vctrl whose square laws cancel to first order, which keeps the
gain straight over the window. RCN (8 kohm) and RCP (15 kohm) degenerate the pair so that its
transconductance does not fall when hot. The NMOS half is degenerated less, so its remaining curvature
offsets the ring's own compression at the top of the window.

Stages
~~~~~~

The inverters are MP1 to MP3 (84 um in 12 fingers) and MN1 to MN3 (34 um in 10 fingers). Their size sets
the ring's capacitance and so its power, which the jitter budget needs (the architecture, Budgets). Their
gates are also the largest fixed load on a ring node, so they set the highest band at slow and cold (see
Range at the crossings). The starving devices MPS and MNS have 28 fingers each of the diode's finger, which
makes them 2.7 to 3.2 times wider than the inverter devices, so a stage loses little speed when it is
released at hot and at the slow corner. Wide devices are drawn in fingers of 3 to 8 um. A single finger of
100 um simulates at half speed, because its gate resistance and junctions grow with the finger width.

CVP and CVN (150 fF each) hold vp and vn against the kick of the starving devices' gate capacitance.

Bands
~~~~~

Each ring node has five cap_cmim capacitors of 1, 2, 4, 8 and 16 units (unit 4.9 um square, about 36 fF),
each in series with an NMOS switch to vss. The switch width is 1 um per unit, which puts Ron C near 50 ps.
The band bits are inverted by minimum inverters MBP and MBN, so a high bit opens its switches. An open
switch leaves its capacitor floating, with the switch junction as the only load. In the highest band every
switch is open, and these junctions in series with their capacitors stay on the node as fixed load, which
is why the switches are no wider. From the band nearest 1 GHz to the next band up, the step is 5.0 % at
fast, 6.3 % at tt and 6.6 % at slow (ring testbench at 0.5 VDD, schematic).

Output buffer
~~~~~~~~~~~~~

MO1 is small so that it loads x1 lightly (1.4 um and 0.7 um at 0.13 um). MO2 (4 um and 2 um) drives the
PWCL control stage and the divider's first cell. At 1 GHz and tt the output edges are 45 ps rising and
40 ps falling (20 to 80 %), with 15 fF and a minimum inverter as the load.

Wire loads
~~~~~~~~~~

cap_cpara loads are placed on every internal node: 15 fF on each ring node, which runs past its band
capacitors, 5 fF on each starving strap, 10 fF on vp and vn, 3 fF on each bit line and 1 to 2 fF on the
short straps. The range figures below include them.

Results
-------

All figures are from the schematic with the bias cell netlist feeding ``ib``, from the runs
``signoff sim signoff/tenvara.toml ring --corner C`` at each of the five corners. The ring testbench
measures every band at 0.3, 0.5 and 0.7 VDD and prints each as ``f_b<k>_<v>``. Power is the supply current
of the ring cell, its reference and output buffer included, at the band nearest 1 GHz and 0.5 VDD.

=====================  ======  ======  ======  ======  ======  ===========  =========
Figure                 tt      slow    fast    sf      fs      Testbench    Source
=====================  ======  ======  ======  ======  ======  ===========  =========
f_min_mhz              317.6   270.5   405.8   310.1   324.6   ring         schematic
f_max_mhz              1354    1115    1688    1325    1380    ring         schematic
overlap_min_pct        68.2    45.0    77.4    69.9    66.8    ring         schematic
band_1g                28      30      23      28      27      ring         schematic
kvco_per_v             0.456   0.265   0.581   0.477   0.445   ring         schematic
kvco_ratio_low         1.027   1.044   1.023   1.008   1.047   ring         schematic
kvco_ratio_high        0.943   0.928   0.953   0.962   0.923   ring         schematic
power_mw               2.75    2.10    3.84    2.70    2.79    ring         schematic
duty_pct               46.2    46.3    46.0    45.5    46.9    ring         schematic
=====================  ======  ======  ======  ======  ======  ===========  =========

kvco_per_v is the 0.35 to 0.65 VDD secant divided by the frequency at 0.5 VDD, in units of f per volt.
The kvco ratios are the local gain at 0.4 and 0.6 VDD, from central differences over 0.1 VDD, divided by
that secant. The least overlap lies between bands 30 and 31 at tt, fast, sf and fs, and between bands 29
and 30 at slow. At slow, band 31 runs at 1058.5 MHz at 0.5 VDD and 1114.6 MHz at 0.7 VDD.

The gain is higher than the 0.3 f per volt of the architecture (Blocks), because the wider fine range is
needed to hold a calibrated band over supply and temperature (see below). The pump trim absorbs it. At
N = 16 the trim counts c_hi - c_lo come to 43 at tt, 23 at slow, 56 at fast, 44 at sf and 41 at fs, and
over N = 8 to 16 they stay within 23 to 60, inside the accepted 14 to 114 (``signoff sim
signoff/tenvara.toml model --corner C``, model fitted to schematic block runs). The loop bandwidth spans
1.871 to 2.021 MHz at tt, 1.987 to 2.131 MHz at slow and 1.843 to 1.940 MHz at fast, with at most
1.247 dB of peaking (fast), and the cold start locks at 22.552 us at N = 8 and 16 at every corner. The
loop testbench at tt (``signoff sim signoff/tenvara.toml loop --corner tt``, split form, schematic) locks
at N = 16 on band 28 with code 19, 3.95 ps from the reference and 3.55 ps of edge spread, its ten-cycle
drift 6.1 % from the model's, its step response 4.91 % from the model's, and 7.888 mW.

Drift of a calibrated band
--------------------------

The drift testbench runs at each process corner of the sign-off run, and sets temperature and supply
itself. It measures every band at 0.5 VDD at both ends (-40 C at 1.26 V and 125 C at 1.14 V), keeps the
band nearest the target at one end, and finds the vctrl that gives the target at each end by
interpolation over 0.3 to 0.7 VDD, checked by one more run at that vctrl. All drift figures are from the
schematic, from the runs ``signoff sim signoff/tenvara.toml ring_drift --corner C`` at each of the five
corners. The table below is the tt process.

================  ============  ====  =================  ================  =========
Target            Calibrated    Band  vctrl at -40 C     vctrl at 125 C    In window
================  ============  ====  =================  ================  =========
1000 MHz          -40 C 1.26 V  27    0.535 VDD          0.578 VDD         yes
1000 MHz          125 C 1.14 V  27    0.535 VDD          0.578 VDD         yes
500 MHz           -40 C 1.26 V  12    0.481 VDD          0.380 VDD         yes
500 MHz           125 C 1.14 V  11    0.521 VDD          0.478 VDD         yes
================  ============  ====  =================  ================  =========

At the other process corners vctrl is given as a fraction of VDD, calibrated end first.

=======  ========  ============  ====  ================  ================  =========
Process  Target    Calibrated    Band  vctrl, cal. end   vctrl, other end  In window
=======  ========  ============  ====  ================  ================  =========
ss       1000 MHz  -40 C 1.26 V  30    0.521             0.524             yes
ss       1000 MHz  125 C 1.14 V  30    0.524             0.521             yes
ss       500 MHz   -40 C 1.26 V  18    0.520             0.423             yes
ss       500 MHz   125 C 1.14 V  17    0.540             0.571             yes
ff       1000 MHz  -40 C 1.26 V  23    0.528             0.599             yes
ff       1000 MHz  125 C 1.14 V  24    0.428             0.462             yes
ff       500 MHz   -40 C 1.26 V  2     0.496             0.460             yes
ff       500 MHz   125 C 1.14 V  1     0.539             0.527             yes
sf       1000 MHz  -40 C 1.26 V  28    0.501             0.414             yes
sf       1000 MHz  125 C 1.14 V  28    0.414             0.501             yes
sf       500 MHz   -40 C 1.26 V  13    0.488             0.315             yes
sf       500 MHz   125 C 1.14 V  11    0.500             0.565             yes
fs       1000 MHz  -40 C 1.26 V  27    0.485             0.541             yes
fs       1000 MHz  125 C 1.14 V  27    0.541             0.485             yes
fs       500 MHz   -40 C 1.26 V  10    0.518             0.551             yes
fs       500 MHz   125 C 1.14 V  10    0.551             0.518             yes
=======  ========  ============  ====  ================  ================  =========

At ff process band 0 runs at 483.8 MHz at 125 C, 1.14 V and 0.5 VDD, below the target, so both 500 MHz
cases take a higher band. The least margin is at sf and 500 MHz calibrated cold, where band 13 is chosen at
0.488 VDD and needs 0.315 VDD when hot, 0.015 VDD inside the window, because the low bands run faster when
hot (below).

Band 27 runs at 974.6 MHz at -40 C and 978.0 MHz at 125 C (tt, 0.5 VDD). The low bands drift up by about
2.5 % (band 12: 508.0 and 520.6 MHz), because the fixed delay of a stage weighs less where the band
capacitance is large. The drift figures depend on the bias cell, as noted above. On the sheet before the
range change, with an ideal 20 uA source in place of the bias cell, band 28 ran 18.5 % slower at 125 C than
at -40 C (1106 and 901 MHz at 0.5 VDD), and every case of the table left the window.

Range at the crossings
----------------------

The range is set at three points of the specification's ranges. The highest band is set at slow and cold
(ss, wcs passives, 1.14 V, -40 C, the crossing slow_cold), and the lowest band at fast and hot with bcs
passives. There 1.26 V binds, because band 0 runs about 7 % faster than at 1.14 V (the crossing
fast_hot_low). The row range_low_hot holds that point. Its testbench ring_hot runs at the fast corner with
the row's 125 C, feeds vctrl through 500 ohm and the top's 10 fF, loads ``out`` with the PWCL control
stage, the divider's first cell and the top's 30 fF, and measures band 0 over ten periods at 0.3, 0.5 and
0.7 VDD.

The highest band is set by the fixed load of a ring node, which at slow and cold is mostly the next
stage's gates. A charge probe of one node's loads at that crossing, with the devices of the earlier sheet
instanced alone, gave 333 fF for the next stage's gates, 33 fF for the bank with every switch open and
953 fF with every switch closed. The bank of that sheet added 66 ps of period per unit at 0.7 VDD there, so
band 31 at 978.7 MHz stood for about 15.5 units of fixed load, and 1000 MHz needed about 10 fF less. The
fixed load was cut with switches of 1 um a unit (about 9 fF less for the open bank) and inverters of 84
and 34 um (about 20 fF less gate).

The lowest band is set by the bank. An open switch's junction, not the capacitor, sets the load that the
bank leaves in the highest band, so a wider unit lowers band 0 and leaves band 31 where it was. It does
widen the step between the highest bands, where the overlap is least. The unit is 4.9 um square. With the
top's loads at fast, 1.26 V and 125 C, band 0 runs at 484.5 MHz at 0.3 VDD, 524.5 MHz at 0.5 VDD and
559.2 MHz at 0.7 VDD, and reaches 500 MHz at 0.377 VDD.

=======  ===============================  =========  =========  ==========  ========  =========
Attempt  Change                           f_min      f_min      f_max       Least     Drift
                                          1.14 V     1.26 V                 overlap
=======  ===============================  =========  =========  ==========  ========  =========
before   earlier sheet                    523.0 MHz  not run    978.7 MHz   50.5 %    missed
1        unit 4.7 um square, switches     477.4 MHz  511.0 MHz  1043.3 MHz  40.0 %    met
         1 um a unit, inverters 84 and
         34 um
2        unit 4.9 um square               452.6 MHz  484.5 MHz  1043.8 MHz  36.4 %    met
=======  ===============================  =========  =========  ==========  ========  =========

f_min at 1.14 V is band 0 at 0.3 VDD at fast_hot_low and f_max band 31 at 0.7 VDD at slow_cold, from
``python3 tools/benches --jobs 2 --corner slow_cold,fast_hot_low,slow_bcs,fast_wcs benches/ring.sp``
(``--jobs 3`` for the earlier runs). f_min at 1.26 V is the row range_low_hot
(``signoff sim signoff/tenvara.toml ring_hot --corner fast``). The least overlap is over the five corners
(``signoff sim signoff/tenvara.toml ring --corner C``) and the four crossings, and lies at slow_bcs every
time. The drift is the row ring_band_drift (``signoff sim signoff/tenvara.toml ring_drift --corner C``), at
the fast corner before and after the first attempt and at all five corners after the second. The earlier
sheet's figures are from ``make crossings`` and the earlier drift run. All figures are from the schematic.
The first attempt was sized against fast and hot at 1.14 V only, and missed at 1.26 V. The second meets
every row of the ring at every corner and crossing and at that point.

The loop model was fitted at the same point from the model testbench's block runs, with the point's models
(ff, bcs passives, 125 C) and supply given through ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST`` and
``SIGNOFF_VDD``. There the PWCL's open-loop sweep crosses 50 % at the load nowhere over +-250 mV (47.9 % at
most at 1 GHz and 40 % input), so the testbench stops before its parameter file. The file was written from
the same fits of the ring, pump, filter and divider, with the PWCL keys of the fast corner's fit, which the
frequency loop does not use. Band 0 fits at 484.3 MHz at 0.3 VDD. N = 8 takes band 0 with trim counts 253
and 282 and locks at 0.380 VDD, and N = 8 to 16 span 1.959 to 2.061 MHz with at most 1.218 dB of peaking.
The real-number cold start (``python3 -m tenvara.lock --params`` on that file) locks at 23.704 us at N = 8,
where band 0 is counted first, and at 22.552 us at N = 16 (model fitted to schematic block runs). On
copies of that file with the divider delay set from 0 to 15.5 ns in steps of 0.5 ns, which close the loop
at 32 phases over the reference cycle (the loop model chapter, Closing phase), N = 16 locks at every phase
and N = 8 at 30 of them. At 14.0 and 14.5 ns the close at N = 8 takes vctrl to 0.376 and 0.377 V, under the
window's 0.378 V, and the filter model's assertion ends the run. Band 0 locks 0.10 V above the window's
lower edge there, less than at any sign-off corner, and this point is not covered by a sign-off row.

Simulation
----------

A symmetric ring can rest at its metastable point in ngspice. Every deck must start it with
``.ic v(X.x1)=0 v(X.x2)={vdd}`` on the ring instance X. The testbenches measure frequency over four
periods after two, at ``out``, with a maximum step of 1/50 of the shortest period expected for the band.
A run lasts 1.5 ns and seven periods of an estimate of the band's lowest frequency, 0.85 of a line from
250 MHz at band 0 to 940 MHz at band 31. Band 0 at slow and cold runs at 205.9 MHz at 0.3 VDD, which a
line from 320 MHz did not cover. The ring_hot testbench measures ten periods after two with a 20 ps step
in runs of 30 ns. On the sheet before the range change, band 28 measured over cycles 10 to 90
read 1003.6 MHz against 997.5 MHz, so the short window reads about 0.6 % low.

On that sheet, a 100 ns transient of the ring at band 28 and 1 GHz with a 20 ps step (ring_speed testbench) took 9.1 to
11.7 s of analysis time, bias cell included, and 6.7 s for the ring fed from an ideal 20 uA source. Both
runs had 5008 time points. On a machine shared with other runs, the ring testbench took 272 to 419 s of
CPU time a corner, the drift testbench 221 to 282 s and the ring_hot testbench 16 s (``signoff sim`` of
each, schematic).

Design failures
---------------

==============================  ============================================  ========================================
Failure                         Cause                                         Fix
==============================  ============================================  ========================================
Ring did not oscillate          symmetric ring solved at its metastable       ``.ic`` on two ring nodes
                                operating point
Wide inverters at half speed    single finger of 40 to 100 um, whose gate     fingers of 3 to 8 um
                                resistance and junctions grow with width
Supply-fed ring too slow        its decoupled supply fell to 0.94 V, and the  starving devices per stage, no supply
                                ring halves its speed from 1.2 V to 0.94 V    decoupling
Light starving drifted 34 %     inverter strength falls when hot and at low   ring starved when cold and released when
                                supply                                        hot, by the mix of MFIX and MX
Gain 0.09 f per volt when hot   the bias cell's current alone saturated the   MX share that falls when hot
                                ring when hot (0.62 f per volt when cold)
Gain fell threefold when hot    square-law control pair loses                 RCN and RCP degeneration
                                transconductance when hot
Gain at 0.6 VDD 12 % low        both halves of the pair degenerated alike     RCN of 8 kohm against 15 kohm in RCP
Band 0 at 536 MHz at fast       band capacitance too small for the corner     unit capacitor from 4.1 to 4.3 um square
                                spread (0.3 VDD)
PMOS drain and source swapped   the kit's PMOS symbol has its source at the   labels moved, netlist read back
                                top, unlike the NMOS
Testbench lost its results      vectors made after a transient belong to      every result vector made before the
                                that plot and vanish with the next one        first analysis
Range short at two crossings    the next stage's gates and the open switches  unit from 4.3 to 4.7 um square, switches
                                held band 31 at 978.7 MHz slow and cold, and  from 1.5 to 1 um a unit, inverters from
                                the bank left band 0 at 523.0 MHz fast and    90 and 36 um to 84 and 34 um
                                hot, too fast for 500 MHz in the drift case
Band 0 at 511.0 MHz at fast,    the bank was sized against fast and hot at    unit from 4.7 to 4.9 um square, which
125 C and 1.26 V                1.14 V only, and band 0 runs about 7 %        gives 484.5 MHz there (row
                                faster at 1.26 V                              range_low_hot)
==============================  ============================================  ========================================

Not covered
-----------

Mismatch samples and the phase noise from the impulse sensitivity function were not run for this cell.
