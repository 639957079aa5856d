Loop model
==========

The loop model is the linear phase-domain model of the charge-pump loop. Its parameters are fitted at
one corner to schematic runs of the ring, the pump, the filter and the PWCL's blocks, and the band and pump code for each N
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

Each block run of the model testbench is kept in ``build/cache/spice`` under the SHA-256 hash of what it
reads: the deck, the corner's header, each project file that the deck names, every subcircuit that the deck
reaches (comments left out), the netlist's lines outside subcircuits, the simulator's start file and its
version. A later run with the same hash takes the stored files in place of running ngspice, after each file
has been checked against the hash kept beside it; a missing or damaged entry is run again. A fresh clone
has no store, so the sign-off run simulates every block run once; a planted fault of the loop filter
changes only the runs that reach the filter (``fit_lf.sp`` and ``fit_cp_charge.sp``), and takes the others.
The bench's last line says how many runs it simulated and which it took.

For each N the band is the one the sequencer's search picks from counts of 64 reference cycles at
0.5 VDD, and the pump code is ``round(821 / (c_hi - c_lo))`` from the counts of 256 cycles at 0.35 and
0.65 VDD, saturated to 8 to 63 (the control chapter, section "Sequence"). A difference of counts outside 14
to 114 sets cal_fail and the N has no figures. The lock point is where the band's fitted curve reaches
N times 62.5 MHz inside 0.3 to 0.7 VDD, and Kvco is the curve's slope there divided by VDD.

PWCL
----

The PWCL's loop gain is

.. math::

   L(s) = \frac{K_p S G_m}{s C_1} \cdot \frac{1 + s \tau_z}{(1 + s \tau_p)(1 + s / \omega_{C2})}
   \, e^{-s T_d}, \qquad T_d = t_{stage} + t_{chain} + 2 / f_{out}

with Kp the pump gain, S the plant slope dD/dvc at the load and Gm the gain stage's transconductance. The
block figures are fitted at the corner of the run from these schematic testbenches:

============== ============================================== ==============================================
Testbench      Runs                                           Gives
============== ============================================== ==============================================
pwcl_offset.sp loop open, exact clocks at 1 GHz, fb at 50 and Kp, the fall of v1 per unit of duty
               52 %
pwcl_amp.sp    dc sweep and ac of the gain stage              Gm, the gain at 1 MHz over the 60 kohm of R2
pwcl_open.sp   loop open, vc in steps of 25 mV from vref      S, from the two steps either side of 50 % at
               toward the load's 50 % crossing, at most 250   the load
               mV either side, at 500 MHz and 1 GHz with 40
               and 60 % input
pwcl_delay.sp  loop open with vc at vref, 500 MHz and 1 GHz   t_stage, input to stage output at VDD/2, the
                                                              mean of both edges
chain.sp       1 GHz into 2 pF                                t_chain, chain input to load at VDD/2, the
                                                              mean of both edges
div_delay.sp   N = 8, 500 MHz input                           divider delay, for the real-number model
============== ============================================== ==============================================

Every PWCL testbench takes its bias currents from the bias cell with the reach code of its clock (0 at
500 MHz, 8 at 1 GHz), so the split's tail is 20 uA at 500 MHz and 40 uA at 1 GHz as in the product, and
t_stage is fitted at each frequency. The other constants come from the schematic's components: C1 = 5 pF,
tau_z = 60 kohm times 5 pF, tau_p = Kp / 40 uA times the 2.5 pF at v1, and the C2 pole at 13 MHz (PWCL
chapter). The
delay 2 / fout is one period of fout / 2, the reference of cp2. The open-loop sweep starts at vref and
walks in the direction that brings the load duty toward 50 %, because the duty falls as vc rises, and ends
at the first step past 50 %. It runs the same steps as a full sweep from -250 to 250 mV up to that point,
so the two steps either side of the crossing and S are the same (tt, ``signoff sim ... model``: 38.9567,
41.7852 and 44.7426 % at 0, -25 and -50 mV at 500 MHz and 40 % input, as in the full sweep), and it takes
6 steps at tt and 10 at slow, 1 GHz and 40 % input, against 21. It does not show the duty beyond the
crossing. A sweep that does not cross 50 % exactly once, a load duty that rises with vc, or a stage edge
not found within half a period ends the bench with an error.

The bench also prints ``pump_gain_v`` and ``pump_offset_pct`` of its pwcl_offset run, the figures of the
specification rows for the PWCL pumps' gain and offset, which the sign-off run takes from here rather than
run the same deck a second time at each corner.

The bench prints the crossover and phase margin of the four cases and ``pwcl_pm_deg``, the least margin.
For each case it also steps the closed loop 1 / (1 + L) in time (0.1 ns steps, the delay as a whole number
of steps) and prints the time after a 10 % step of the input duty until the error at the load stays
within 1 % of duty.

Run ``signoff sim signoff/tenvara.toml model --corner C`` at tt, slow, fast and sf (model fitted to
schematic block runs):

======  =========  =========  ===============  ===============  ==========  ============
Corner  Kp (V)     Gm (uS)    t_stage 500 MHz  t_stage 1 GHz    t_chain     Divider
======  =========  =========  ===============  ===============  ==========  ============
tt      4.362      5.730      114.8 ps         73.9 ps          288.7 ps    444.5 ps
slow    3.614      5.332      116.5 ps         87.5 ps          401.4 ps    627.0 ps
fast    3.692      6.283      112.9 ps         69.3 ps          209.7 ps    320.2 ps
sf      4.471      5.730      114.8 ps         73.3 ps          283.2 ps    446.1 ps
======  =========  =========  ===============  ===============  ==========  ============

The divider column comes from ``make model CORNER=C`` after the change of the first divider cell, and
the other columns from the run named above.

======  =========  ===========  ===========  =============  ==================  =============
Corner  MHz        Input (%)    S (1/V)      Crossover      Phase margin (deg)  Settling (us)
======  =========  ===========  ===========  =============  ==================  =============
tt      500        40           1.139        0.971 MHz      86.6                0.379
tt      500        60           1.219        1.041 MHz      86.1                0.351
tt      1000       40           1.168        0.996 MHz      87.1                0.372
tt      1000       60           1.220        1.043 MHz      86.8                0.354
slow    500        40           0.652        0.441 MHz      95.0                0.961
slow    500        60           0.876        0.620 MHz      94.4                0.707
slow    1000       40           0.248        0.155 MHz      93.1                2.482
slow    1000       60           0.873        0.618 MHz      94.8                0.712
fast    500        40           1.164        1.043 MHz      90.3                0.412
fast    500        60           1.321        1.196 MHz      88.9                0.353
fast    1000       40           1.441        1.315 MHz      88.9                0.319
fast    1000       60           1.542        1.412 MHz      88.1                0.293
sf      500        40           1.176        1.010 MHz      85.7                0.356
sf      500        60           1.222        1.050 MHz      85.4                0.341
sf      1000       40           1.207        1.037 MHz      86.2                0.349
sf      1000       60           1.321        1.136 MHz      85.6                0.316
======  =========  ===========  ===========  =============  ==================  =============

``pwcl_pm_deg`` is 86.05 deg at tt, 93.06 deg at slow, 88.08 deg at fast and 85.39 deg at sf, against at
least 60 deg, and 87.17 deg at fs, whose block figures are not tabulated here. Its bandwidth rows (1.906
to 2.035 MHz, 1.042 dB) and lock time (22.552 us) with the PWCL fit are met as well. The margin rises at slow because every case crosses lower
while the delays grow by less than 40 %. The slow case at 1 GHz and 40 % input stands out. Its load duty
reaches 50 % only about 215 mV below vref, where the split is close to its floor and the duty moves by
0.25 % per 10 mV (50.6 % at 250 mV below vref, the end of the sweep), so its crossover is a quarter of the
others, below the 0.25 MHz of the PWCL chapter, and its settling 2.5 us.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

For one exponential, settling to a tenth of the step takes 2.30 time constants. The step testbench of the
PWCL chapter (section Settling) gives the transistor figures. At 500 MHz they are that chapter's runs, whose
tail is the 20 uA of reach code 0 as in the model's runs, but which predate the load clock's buffer on
ref50. At tt and 1 GHz, states settled afresh at 40 and 60 % input with reach code 8 and the buffer
(``python3 -m tenvara.duty preset --only tt-1000-40 tt-1000-60``, 50.134 and 50.395 % after 6 and 5 runs)
were stepped by ``tenvara.step`` at tt and 1000 MHz, its two steps run side by side. Both ended at rest
after five pieces, at 50.319 and 50.324 %, with 3.06 and 3.22 % overshoot and 540 and 555 s of CPU time.
The states were not kept, and the stored states of the step testbench at 1 GHz are those of the 20 uA tail.

======  =====  ====  ==========================  ==========================  ============
Corner  MHz    Step  Model, settling (tau)       Step bench, settling (tau)  Model / bench
======  =====  ====  ==========================  ==========================  ============
tt      500    up    0.379 us (0.165 us)         0.387 us (0.168 us)         0.98
tt      500    down  0.351 us (0.152 us)         0.389 us (0.169 us)         0.90
tt      1000   up    0.372 us (0.162 us)         0.285 us (0.124 us)         1.31
tt      1000   down  0.354 us (0.154 us)         0.332 us (0.144 us)         1.07
slow    500    up    0.961 us (0.417 us)         1.975 us (0.858 us)         0.49
slow    500    down  0.707 us (0.307 us)         1.541 us (0.669 us)         0.46
======  =====  ====  ==========================  ==========================  ============

The model's case at 40 % input is set against the step up, which starts from the state at 40 %, and the case
at 60 % against the step down. At tt the model is within 10 % of the transistors at 500 MHz, and at 1 GHz it
is 7 % slower on the step down and 31 % slower on the step up. At slow it settles twice as fast as they do.
The slow corner at 1 GHz was not stepped with the 40 uA tail. The linear model has no path for the common
mode of v1 and v2, which settles over microseconds at slow (finding A5 of the design review), and at slow
and 500 MHz the step testbench does not judge its own figures, because its two final duties lie 0.31 %
apart. The model is therefore used for the phase margin and not for the settling rows, which the step
testbench judges.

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

The table predates the band bank of the ring chapter (unit 4.9 um square, section Range at the crossings).
With it the same command gives 1.871 to 2.021 MHz and at most 1.056 dB at tt (the corner table below).

The filter fit gave R = 7.999 kohm, C1 = 90.06 pF, C2 = 3.258 pF and 0.5 nS of leak, and the pump
56.26 uA at code 29 with an incremental current of 0.963 of the dc current.

The same bench at every corner (``signoff sim signoff/tenvara.toml model --corner C``, model fitted to
schematic block runs):

======  ===============  ==================  ========  =================  ==============  ================  =========
Corner  Least bandwidth  Greatest bandwidth  Peaking   PWCL phase margin  Kvco at N = 16  ngspice CPU time  Wall time
======  ===============  ==================  ========  =================  ==============  ================  =========
tt      1.871 MHz        2.021 MHz           1.056 dB  86.5 deg           488 MHz/V       2041 s            17 min
slow    1.987 MHz        2.131 MHz           0.892 dB  93.1 deg           267 MHz/V       2124 s            18 min
fast    1.843 MHz        1.940 MHz           1.247 dB  88.8 deg           585 MHz/V       2049 s            19 min
sf      1.891 MHz        2.009 MHz           1.048 dB  85.6 deg           492 MHz/V       2379 s            20 min
fs      1.864 MHz        2.056 MHz           1.058 dB  87.8 deg           440 MHz/V       1925 s            16 min
======  ===============  ==================  ========  =================  ==============  ================  =========

Every row is from a run with the PWCL fit and the ring's 4.9 um band unit, and is met at the five corners,
against 1.5 to 2.5 MHz and at most 1.5 dB. Kvco at N = 16 spans 267 to 585 MHz/V over the corners, and the
trim holds the bandwidth within 1.84 to 2.14 MHz
because each corner is calibrated on its own ring. The slow corner's filter fit shows 56 nS of leak at 125 C, which
is left out of the loop.

The bench runs eighteen decks and one more for each band that some N chooses (nine at every corner),
two at once. The PWCL's pump run (two runs of 1.5 us at 1 GHz, about 860 s of one core at tt on a loaded
machine) and its four open-loop sweeps take most of the added time.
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
div_delay_ps                   divider delay of div_delay.sp
pwcl_delay_ps                  t_stage at 1 GHz
pwcl_gain_v, pwcl_gm_us        Kp and Gm
pwcl_slope_<MHz>_<input %>     S of each PWCL case, such as pwcl_slope_1000_40
chain_delay_ps                 t_chain
=============================  ===============================================================

The real-number pump is linear in the code, so its unit current is taken at code 29, as in the typical
file. The real-number control stage has one delay, so it takes t_stage at 1 GHz. The bias, PFD, filter
tap and preset, divider range, div2 and monitor keys and the ring's duty keep their typical values.

Run ``python3 -m tenvara.lock --params FILE`` on the parameter file that the model bench
(``signoff sim ... model --corner C``) fitted at each corner with the 4.9 um band unit, with the divider
delay taken from the model bench's div_delay.sp fit of the divider's present first cell (real-number loop
on parameters fitted to schematic block runs, model), with cp_en rising on the falling edge of ref_clk and
the soft close of the control logic:

======  ============  ==========  ==========  ========  ========
Corner  div_delay_ps  N = 8       N = 16      lock_us   Limit
======  ============  ==========  ==========  ========  ========
tt      444.5         22.552 us   22.552 us   22.552    30 us
slow    627.0         22.552 us   22.552 us   22.552    30 us
fast    320.2         22.552 us   22.552 us   22.552    30 us
sf      446.1         22.552 us   22.552 us   22.552    30 us
fs      442.8         22.552 us   22.552 us   22.552    30 us
======  ============  ==========  ==========  ========  ========

Every lock time is set by the fixed steps of the sequence. The sign-off run makes its own fit at each
corner and prints its own figures.

Closing phase
~~~~~~~~~~~~~

The loop closes at whatever phase fdiv has against ref_clk at the end of the acquire preset. The divider
delay shifts that phase and nothing else, because the search, the trim and the ring's phase do not depend
on it. Copies of each corner's file with div_delay_ps set from 0 to 15.5 ns in steps of 0.5 ns therefore
close the loop at 32 phases spread over the whole reference cycle. ``python3 -m tenvara.lock --params`` on
these copies locks in all 160 runs (five corners, 32 phases, N = 8 and 16 in each run) at the times of the
table (files fitted with the ring's 4.9 um band unit), and so do copies of the slow file with 150 to 700 ps
in steps of 50 ps and with 431.9 and 614.1 ps.

A copy of the testbench that samples vctrl every 0.25 ns while the loop is closed, over its first 300
cycles, gives the extremes over the 32 phases (model, fitted files with the divider delay swept, from the
files of the earlier 4.7 um band unit and not run again):

======  ==  =============  ==============  ================
Corner  N   Lowest vctrl   Highest vctrl   Tuning window
======  ==  =============  ==============  ================
tt      8   0.538 V        0.682 V         0.360 to 0.840 V
tt      16  0.536 V        0.721 V         0.360 to 0.840 V
slow    8   0.465 V        0.695 V         0.342 to 0.798 V
slow    16  0.451 V        0.713 V         0.342 to 0.798 V
fast    8   0.563 V        0.698 V         0.378 to 0.882 V
fast    16  0.580 V        0.665 V         0.378 to 0.882 V
sf      8   0.535 V        0.673 V         0.360 to 0.840 V
sf      16  0.529 V        0.674 V         0.360 to 0.840 V
fs      8   0.528 V        0.696 V         0.360 to 0.840 V
fs      16  0.526 V        0.688 V         0.360 to 0.840 V
======  ==  =============  ==============  ================

Each lowest vctrl comes with a first phase error of 0.35 to 0.5 reference cycle with fdiv ahead, near the
largest first error that the close allows. No run makes a model assertion.

Two changes of the control logic keep vctrl inside the window while the loop closes at slow, where the trim
sets the largest pump current of any corner (Icp R about 0.55 V). The first was the soft close. Before it,
on the typical file's divider delay of 150 ps, slow at N = 16 ended with four assertions of the filter
model (vctrl 0.312 to 0.336 V against the window's lower edge of 0.342 V at 1.14 V), and with it N = 16
locked at 21.400 us. With the fitted divider delays the soft close was not enough. Slow at N = 16 ended
with five assertions (vctrl 0.319 to 0.337 V) and no ``lock_us``, so the lock_time row failed at slow, and
on copies of the slow file N = 16 locked with 150 and 200 ps and failed with every delay from 250 to
700 ps. A copy of the testbench that prints vctrl and the phase error in each cycle after the close shows
the cause. The loop closed with fdiv 0.3 ns after a reference edge, on band 30 and code 39. cp_en rose on
that reference edge, which the phase detector therefore missed, so the detector paired the fdiv edge with
the next reference edge and ran the pump down for 15.7 ns instead of up for 0.3 ns. The icp pins took the
half code only one cycle after the close, so that first pulse ran at the whole code. vctrl fell from
0.576 V to 0.349 V in that cycle and to 0.319 V in the next, and fdiv slipped a cycle. On the same 32
phases that control logic fails only at slow and N = 16, with 0.5 and 1.0 ns of divider delay. With the
250 to 700 ps of the finer sweep, this puts the failing closes at fdiv between the reference edge and about
1 ns after it. At tt, fast, sf and fs it locks at every phase of the sweep.

The second change raises cp_en on the falling edge of ref_clk, which makes the detector's first pair the
nearest pair, and gives the icp pins the half code on the edge that closes the loop (control logic chapter,
Rules). The first pump pulse then lasts at most half a reference cycle and has the sign of the phase error.

Bandwidth drift
---------------

``make model-drift`` (``tenvara/model_drift.py``, outside the sign-off run) fits the blocks at typical
process at both ends of the temperature and supply range, -40 C at 1.26 V and 125 C at 1.14 V. The band
and pump code of each N are found from the runs at one end and kept, and the loop is then solved on the
runs at the other end. The bandwidth must stay inside 2 MHz +-25 % in both directions.

Run of ``tenvara/model_drift.py`` as ``make model-drift`` makes it, with one ngspice run at a time (model
fitted to schematic block runs at both ends, with the band bank of the ring chapter, 221 s of ngspice CPU time):

Calibrated at -40 C and 1.26 V, run at 125 C and 1.14 V (tt, schematic block runs)

==  ====  ====  ========  ============  ==================  ===============  ============
N   Band  Code  Icp (uA)  Kvco (MHz/V)  Phase margin (deg)  Bandwidth (MHz)  Peaking (dB)
==  ====  ====  ========  ============  ==================  ===============  ============
8   10    13    24.71     150.76        64.4                0.862            1.881
9   14    13    24.71     169.96        64.4                0.863            1.878
10  17    13    24.71     187.13        64.3                0.856            1.890
11  19    14    26.60     196.77        64.6                0.878            1.852
12  21    14    26.60     209.24        64.4                0.859            1.885
13  23    14    26.60     227.71        64.4                0.862            1.879
14  25    14    26.60     251.96        64.7                0.883            1.845
15  26    14    26.60     255.90        64.1                0.843            1.914
16  27    15    28.50     252.39        64.0                0.836            1.926
==  ====  ====  ========  ============  ==================  ===============  ============

Calibrated at 125 C and 1.14 V, run at -40 C and 1.26 V (tt, schematic block runs)

==  ====  ====  ========  ============  ==================  ===============  ============
N   Band  Code  Icp (uA)  Kvco (MHz/V)  Phase margin (deg)  Bandwidth (MHz)  Peaking (dB)
==  ====  ====  ========  ============  ==================  ===============  ============
8   9     34    68.66     318.18        60.5                4.847            0.607
9   13    34    68.66     358.46        60.5                4.854            0.607
10  16    34    68.66     395.82        60.6                4.826            0.607
11  19    34    68.66     441.95        60.3                4.893            0.608
12  21    36    72.70     475.69        59.7                5.091            0.616
13  23    36    72.70     515.99        59.6                5.097            0.617
14  25    34    68.66     562.93        60.3                4.896            0.608
15  26    36    72.70     586.36        59.9                5.027            0.612
16  27    37    74.72     607.29        59.9                5.018            0.612
==  ====  ====  ========  ============  ==================  ===============  ============

Both directions miss: 0.836 to 0.883 MHz when calibrated cold and run hot, and 4.83 to 5.10 MHz when
calibrated hot and run cold, against 1.5 to 2.5 MHz. With the earlier band bank they were 0.815 to 0.905 and
4.71 to 4.96 MHz. The cause is the ring's gain, which at band 28 fell from 616 MHz/V cold to 278 MHz/V hot
(0.45 of its cold value), while the pump current per code moves by
about 6 %. The trim sets Icp Kvco once, so the loop gain follows the ring's gain.

Three designs were tried, each judged by ``python3 -m tenvara.model_drift`` (model fitted to schematic block
runs at both ends). None is in the product, so the case stays open with the figures above.

=======  =============================================  ==============  ==============  ==========================
Attempt  Change                                         Cold, run hot   Hot, run cold   Outcome
=======  =============================================  ==============  ==============  ==========================
1        pump unit current scaled as the beta           1.08 to 1.21    3.43 to 3.63    missed both ways
         multiplier's i_ring (0.73 of its V/R value
         at -40 C, 1.37 at 125 C), solved on the
         same block runs
2        ring control pair MCN and MCP as thick-oxide   2.305 to 2.458  1.601 to 1.834  met, not adopted
         devices (92 and 86 um by 0.45 um) over rhigh
         (10.4 and 8.0 kohm)
3        the same pair at 24 um each over rhigh of      2.037 to 2.256  1.631 to 1.795  met, not adopted
         6.2 and 4.8 kohm
=======  =============================================  ==============  ==============  ==========================

The first attempt shows why the pump cannot carry the fix alone. The trim counts the ring's gain times VDD at
the end where it runs, so a pump current that follows the ring's gain moves the calibrated bandwidth at each
end (2.74 to 2.99 MHz calibrated and run at 125 C in that attempt) without holding the ratio of the gains
between the ends, which sets the drift. The ring's gain per fraction of VDD must hold instead.

The second and third attempts hold it. The thick-oxide pair's transconductance falls less when hot than the
thin-oxide pair's, and the two halves hand over near mid window. Both were run on the earlier band bank. With
the band bank of the ring chapter (section Range at the crossings), the third attempt's ring reaches only
939.7 MHz at 0.7 VDD at slow, -40 C and 1.14 V, against 1043.3 MHz with the thin-oxide pair, because the
thick-oxide pair has little overdrive when cold at low supply (local gain at 0.6 VDD 1.69 times the secant,
``python3 tools/benches --corner slow_cold benches/ring.sp``, schematic). It also uses thick-oxide devices and
rhigh, which the architecture's list of devices (core devices, rppd and cap_cmim) does not hold, and the
thick-oxide devices' noise is not yet in the jitter budget. The product keeps the thin-oxide pair, and the
row stays on the pending list with these attempts.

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
