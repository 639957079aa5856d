Loop model
==========

The loop model is the linear phase-domain model of the charge-pump loop. Its parameters are fitted at
one corner to schematic runs of the ring, the pump and the filter, and the band and pump code for each N
are found by the sequencer's own rules from those runs. The model testbench (``tenvara/model_bench.py``,
bench ``model`` of the sign-off configuration, ``make model``) prints the bandwidth and peaking rows over
N = 8 to 16, the phase margin of the PWCL and the lock time of the real-number loop on the fitted values.

Charge-pump loop
----------------

The pump gives Icp / (2 pi) per radian of phase error, the filter turns it into vctrl, and the ring
integrates its frequency. With Kvco in Hz per volt, the open-loop gain and the closed-loop response are

.. math::

   Z(s) = \frac{R + 1/(s C_1)}{1 + s C_2 \left(R + 1/(s C_1)\right)}, \qquad
   G(s) = \frac{I_{cp} K_{vco} Z(s)}{N s}, \qquad
   H(s) = \frac{G(s)}{1 + G(s)}

where H is the output phase over N times the reference phase. The figures are taken from H and G on a
sweep of 400 points per decade from 1 kHz to 1 GHz, each refined by bisection or golden-section search:

=============== ==========================================================================
Figure          Definition
=============== ==========================================================================
bandwidth       lowest frequency at which abs(H) falls through -3 dB
peaking         largest value of 20 log abs(H), in dB
crossover       highest frequency at which abs(G) falls through 1
phase margin    180 deg plus the phase of G at crossover, unwrapped from low frequency
=============== ==========================================================================

A response that starts below -3 dB, never crosses it, or rises above it again after the first crossing
is an error, and so is a top at either end of the sweep.

Without C2 the loop is of second order, with natural frequency and damping

.. math::

   \omega_n = \sqrt{\frac{I_{cp} K_{vco}}{N C_1}}, \qquad
   \zeta = \frac{R}{2} \sqrt{\frac{I_{cp} K_{vco} C_1}{N}}

and its bandwidth is :math:`\omega_n \sqrt{1 + 2\zeta^2 + \sqrt{(1 + 2\zeta^2)^2 + 1}}`. The tests hold
the model to this form and to two loops worked by hand (a second-order loop with a damping of 0.707 and a
third-order loop with its crossover on the peak of its phase).

Parameters and calibration
--------------------------

Every parameter comes from a fitting testbench in ``benches/`` at the corner of the run:

=================== ================================================ =============================================
Testbench           Runs                                             Gives
=================== ================================================ =============================================
fit_ring.sp         32 bands at 0.3, 0.5 and 0.7 VDD, in four runs   frequency of each band at three points
fit_ring.sp, fine   each band that some N chooses, at 0.35, 0.4,     the points of the trim counts and the lock
                    0.6 and 0.65 VDD                                 window
fit_cp.sp           DC sweep of the code from 8 to 63, up and down   dc pump current per code
fit_cp_charge.sp    two runs at code 29, up or down 200 ps longer    incremental current over dc current
fit_lf.sp           AC, 1 kHz to 10 MHz, cp to vctrl                 R, C1, C2 and a shunt leak
=================== ================================================ =============================================

The ring runs load the ring with its PWCL stage and divider inputs and take the frequency over the last
four of at least six whole cycles. Each band is fitted by a least-squares cubic of frequency against vctrl
over VDD (a parabola where only three points exist). The pump current for a code is the mean of up and
down, interpolated over the code and scaled by the ratio of the incremental current to the dc current at
code 29, because the loop sees the charge of the extra pulse width and not the dc current. The filter is
fitted to the admittance seen at cp, less the 10 Mohm that holds cp for the operating point, by
Gauss-Newton on the relative error. The fit must meet every point within 1 %. The leak is printed and is
left out of the loop.

For each N the band is the one the sequencer's search picks from counts of 64 reference cycles at
0.5 VDD, and the pump code is ``round(821 / (c_hi - c_lo))`` from the counts of 256 cycles at 0.35 and
0.65 VDD, saturated to 8 to 63 (the control chapter, section "Sequence"). A difference of counts outside 14
to 114 sets cal_fail and the N has no figures. The lock point is where the band's fitted curve reaches
N times 62.5 MHz inside 0.3 to 0.7 VDD, and Kvco is the curve's slope there divided by VDD.

PWCL
----

The PWCL's loop gain uses the figures of the pulse width control loop chapter, section "Loop gain and
crossover", measured at tt on the schematic:

.. math::

   L(s) = \frac{K_p S G_m}{s C_1} \cdot \frac{1 + s \tau_z}{(1 + s \tau_p)(1 + s / \omega_{C2})}
   \, e^{-2 s / f_{out}}

with Kp = 4.25 V, Gm = 5.7 uS, C1 = 5 pF, tau_z = tau_p = 0.30 us, the C2 pole at 13 MHz and the plant
slope S of each of the four cases (500 MHz and 1 GHz, 40 and 60 % input). The delay is one period of
fout / 2, the reference of cp2. These constants are not fitted per corner, so ``pwcl_pm_deg`` is printed
at tt alone, and the stretch row has no figure at the other corners.

Figures
-------

Run ``signoff sim signoff/tenvara.toml model --corner tt`` (model fitted to schematic block runs, tt,
1.2 V, 27 C):

==  ====  ====  ========  ===========  ============  ===============  ==================  ===============  ============
N   Band  Code  Icp (uA)  vctrl / VDD  Kvco (MHz/V)  Crossover (MHz)  Phase margin (deg)  Bandwidth (MHz)  Peaking (dB)
==  ====  ====  ========  ===========  ============  ===============  ==================  ===============  ============
8   8     17    32.98     0.4754       262.23        1.318            68.7                1.884            1.050
9   12    18    34.92     0.4988       287.76        1.359            68.6                1.949            1.026
10  16    18    34.92     0.4798       322.56        1.370            68.6                1.967            1.020
11  19    18    34.92     0.4826       350.30        1.354            68.7                1.941            1.029
12  21    19    36.86     0.5112       368.86        1.378            68.6                1.979            1.016
13  23    19    36.86     0.5223       390.38        1.348            68.7                1.931            1.033
14  25    19    36.86     0.5084       420.99        1.350            68.7                1.934            1.032
15  27    19    36.86     0.4782       455.97        1.363            68.6                1.956            1.024
16  28    20    38.80     0.5051       469.51        1.384            68.6                1.989            1.012
==  ====  ====  ========  ===========  ============  ===============  ==================  ===============  ============

The filter fit gave R = 7.999 kohm, C1 = 90.06 pF, C2 = 3.258 pF and 0.5 nS of leak, and the pump
56.26 uA at code 29 with an incremental current of 0.963 of the dc current.

The same bench at every corner (``signoff sim signoff/tenvara.toml model --corner C``, model fitted to
schematic block runs):

======  ===============  ==================  ========  =================  ==============  ================  =========
Corner  Least bandwidth  Greatest bandwidth  Peaking   PWCL phase margin  Kvco at N = 16  ngspice CPU time  Wall time
======  ===============  ==================  ========  =================  ==============  ================  =========
tt      1.884 MHz        1.989 MHz           1.050 dB  81.0 deg           470 MHz/V       114 s             60 s
slow    2.056 MHz        2.183 MHz           0.872 dB  not printed        277 MHz/V       119 s             62 s
fast    1.830 MHz        1.947 MHz           1.253 dB  not printed        598 MHz/V       133 s             68 s
sf      1.868 MHz        1.997 MHz           1.057 dB  not printed        496 MHz/V       125 s             64 s
fs      1.939 MHz        2.059 MHz           1.030 dB  not printed        472 MHz/V       111 s             58 s
======  ===============  ==================  ========  =================  ==============  ================  =========

Every row is met at the five corners, against 1.5 to 2.5 MHz and at most 1.5 dB. Kvco at N = 16 spans
277 to 598 MHz/V over the corners, and the trim holds the bandwidth within 1.83 to 2.18 MHz because each
corner is calibrated on its own ring. The slow corner's filter fit shows 56 nS of leak at 125 C, which
is left out of the loop.

The bench runs seven decks and one more for each band that some N chooses (nine at fs), two at once.
The CPU time is that of the ngspice runs, as the bench prints it, and the wall time that of
``signoff sim`` on a shared machine.

Lock time
---------

After the fit the testbench writes the corner's parameter file of the real-number models
(``model_params.txt`` in its run folder) and runs the cold start of the real-number model chapter at N = 8
and 16. It prints one lock time for each N and ``lock_us``, the worse of the two. A cal_fail, a run that
does not lock or a failed model assertion ends the testbench with exit status 1 and the reason, and then
no figure of the corner is taken.

The file holds every key of the typical file (``tenvara/model_params.py``, written out by
``tools/model_params``). These keys are replaced by the fit:

=============================  ===============================================================
Key                            Fitted value
=============================  ===============================================================
vdd                            supply of the corner
f_b<k>_30, _50, _70            band k at 0.3, 0.5 and 0.7 VDD, from the search runs of fit_ring.sp
cp_up_unit_ua, cp_dn_unit_ua   dc up and down current at code 29 over 29, scaled by the ratio of
                               the incremental current to the dc current
lf_r_ohm, lf_c1_pf, lf_c2_pf   R, C1 and C2 of the filter fit
=============================  ===============================================================

The real-number pump is linear in the code, so its unit current is taken at code 29, as in the typical
file. The bias, PFD, filter tap and preset, divider, PWCL, buffer chain, div2 and monitor keys and the
ring's duty keep their typical values.

Run ``python3 -m tenvara.lock --params FILE`` on the parameter file that ``signoff sim signoff/tenvara.toml
model --corner C`` fitted at each corner in the fresh-clone sign-off run of commit 0bebf10 (real-number loop
on parameters fitted to schematic block runs), with the soft close of the control logic:

======  ===================  ==========================  ========  ========
Corner  N = 8                N = 16                      lock_us   Limit
======  ===================  ==========================  ========  ========
tt      22.552 us            22.552 us                   22.552    30 us
slow    22.552 us            21.400 us                   22.552    30 us
fast    23.704 us            22.552 us                   23.704    30 us
sf      22.552 us            22.552 us                   22.552    30 us
fs      22.552 us            22.552 us                   22.552    30 us
======  ===================  ==========================  ========  ========

Every lock time is set by the fixed steps of the sequence. At fast, N = 8 ends its search at band 0, which
is then counted first and adds 72 reference cycles (1.152 us). The sign-off run makes its own fit at each
corner and prints its own figures.

Before the soft close, slow at N = 16 ended with four assertions of the filter model (vctrl 0.312 to 0.336 V
against the window's lower edge of 0.342 V at 1.14 V). A copy of the testbench that prints each fdiv edge
after the loop closes shows the cause. The loop closed at 16.91 us with fdiv 6.9 ns after the reference,
close to half a cycle, and with band 31 and code 36, the largest pump current of any corner (Icp R about
0.55 V). The first pump pulses pulled vctrl from 0.576 V to 0.31 V, fdiv slipped one cycle, and the loop came
back inside the window by 17.03 us. The proportional step of a phase error is Icp R times its share of the
cycle, so any start with more than about 0.4 cycle of error at this code leaves the window. The control
logic now runs the pump at half its code for the first 64 cycles of the loop (control logic chapter,
Rules). With it the same start keeps vctrl inside the window, and N = 16 locks at 21.400 us, since the
phase error settles without the slip.

Bandwidth drift
---------------

``make model-drift`` (``tenvara/model_drift.py``, outside the sign-off run) fits the blocks at typical
process at both ends of the temperature and supply range, -40 C at 1.26 V and 125 C at 1.14 V. The band
and pump code of each N are found from the runs at one end and kept, and the loop is then solved on the
runs at the other end. The bandwidth must stay inside 2 MHz +-25 % in both directions.

Run of ``tenvara/model_drift.py`` as ``make model-drift`` makes it, with one ngspice run at a time (model
fitted to schematic block runs at both ends, 253 s of ngspice CPU time):

Calibrated at -40 C and 1.26 V, run at 125 C and 1.14 V (tt, schematic block runs)

==  ====  ====  ========  ============  ==================  ===============  ============
N   Band  Code  Icp (uA)  Kvco (MHz/V)  Phase margin (deg)  Bandwidth (MHz)  Peaking (dB)
==  ====  ====  ========  ============  ==================  ===============  ============
8   7     13    24.71     153.76        64.6                0.876            1.855
9   11    14    26.60     166.44        65.0                0.904            1.810
10  15    14    26.60     185.27        65.0                0.905            1.808
11  18    14    26.60     201.04        64.9                0.895            1.825
12  21    14    26.60     221.49        65.0                0.902            1.813
13  23    14    26.60     233.54        64.7                0.881            1.847
14  25    14    26.60     252.26        64.7                0.884            1.843
15  26    14    26.60     245.81        63.7                0.815            1.967
16  28    14    26.60     277.67        64.3                0.855            1.891
==  ====  ====  ========  ============  ==================  ===============  ============

Calibrated at 125 C and 1.14 V, run at -40 C and 1.26 V (tt, schematic block runs)

==  ====  ====  ========  ============  ==================  ===============  ============
N   Band  Code  Icp (uA)  Kvco (MHz/V)  Phase margin (deg)  Bandwidth (MHz)  Peaking (dB)
==  ====  ====  ========  ============  ==================  ===============  ============
8   6     33    66.64     318.59        60.9                4.721            0.608
9   11    33    66.64     360.69        60.8                4.749            0.608
10  15    33    66.64     402.18        60.8                4.764            0.608
11  18    33    66.64     439.10        60.9                4.731            0.608
12  20    34    68.66     462.55        61.0                4.709            0.608
13  23    34    68.66     515.09        60.5                4.830            0.607
14  25    34    68.66     552.92        60.6                4.816            0.607
15  26    36    72.70     569.32        60.3                4.894            0.608
16  28    36    72.70     615.80        60.1                4.956            0.609
==  ====  ====  ========  ============  ==================  ===============  ============

Both directions miss: 0.815 to 0.905 MHz when calibrated cold and run hot, and 4.71 to 4.96 MHz when
calibrated hot and run cold, against 1.5 to 2.5 MHz. The cause is the ring's gain, which at band 28 falls
from 616 MHz/V cold to 278 MHz/V hot (0.45 of its cold value), while the pump current per code moves by
about 6 %. The trim sets Icp Kvco once, so the loop gain follows the ring's gain. The fix is to
make the pump current track the ring's relative gain over temperature and supply, for example by biasing
the pump from a copy of the ring's starving current. It is not built, so the case stays open.

Tests
-----

``tests/test_model.py`` holds the model to closed forms and worked cases, the calibration to counts
worked from known band tables, and the fit to ngspice runs of networks and waveforms of known value
(``tests/cases/model_*.sp``). A missing or garbled fit input must fail.

The fault ``tests/faults/lf_r_half.patch`` draws the filter resistor at half its length, and the
peaking row must catch it. On a patched copy, ``signoff sim signoff/tenvara.toml model`` fits R at
4.04 kohm at tt and reads a peaking of 2.71 dB at tt, 2.28 dB at slow and 3.17 dB at fast, with the least
bandwidth at 1.11 to 1.16 MHz, so loop_bw_low fails as well. The sign-off tool's own fault check was
not run to its end, because its clean pass runs every bench of the specification.
