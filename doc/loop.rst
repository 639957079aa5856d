Loop testbench
==============

The loop testbench (``tenvara/loop.py``) closes the whole loop on transistors at one corner. It first
finds its presets the way the start-up sequencer will, from short runs of the ring and the bias cell at the
same corner, and then runs the analog top ``tenvara_analog`` with a reference that leads fdiv by 1 ns.

Presets
-------

The band is found by a five-step binary search on counts of 64 reference cycles at vctrl = 0.5 VDD,
followed by a count of band k + 1, keeping whichever of k and k + 1 lies nearer the target. The pump code
is taken from two counts of fdiv over 256 reference cycles at 0.35 VDD and 0.65 VDD as
``round(K / (c_hi - c_lo))``, saturated to 8 to 63, with K = 821. K puts the trimmed gain Icp Kvco / N at
0.96 of the design point (58 uA, 20 MHz/V). The start voltage of vctrl is where the chosen band runs at
N fref, from a parabola through the 0.35, 0.5 and 0.65 VDD points, refined by one more ring run. The
ring's local gain at that voltage is the slope of a cubic through the four points. The filter's
capacitor nodes start at that voltage, the ring is started from two opposite node voltages, and the PWCL
starts precharged (pwcl_en low, so pre is high) until the pump is enabled 40 ns into the run. The PFD
needs no start state, because cp_en holds it cleared until then (phase detector chapter, Clear).

The ring runs (``benches/loop_ring.sp``) load the ring as the top does and use the same 20 ps time step
as the loop runs. The step matters because the ring's frequency depends on it. In ring runs at tt, band 28
and 0.5905 V, the ring runs at 1000.575 MHz with a 2 ps step, 1000.506 MHz with 5 ps, 1000.286 MHz with 10 ps and
999.258 MHz with 20 ps, so a preset taken at a finer step than the loop's leaves the transistor ring of the
loop 0.13 % slow.

The reference is a pulse source with 50 ps edges through two standard-cell inverters on their own supply.
A short run with the pump held off gives the times of fdiv's rising edges and the driver's delay, and the
reference source is delayed so that ref_clk leads fdiv by the phase error when the pump starts.

Lock is judged by the architecture's definition over the last 64 reference cycles: every fdiv edge within
20 ps of the mean offset to its reference edge, a mean offset below 200 ps, exactly N ring cycles in each
reference cycle, and the duty at the load within 48 to 52 %. Power is the supply current of the analog
top averaged over the same cycles, times VDD. The reference driver and the loads have their own supply.

Decks
-----

Every loop run is ``benches/loop.sp``, with the codes, the reference delay, the pump and PWCL enables, the
time step and the stop time as parameters. It includes ``loop_top.spice``, which the testbench writes into
the run's folder: the analog top renamed ``tenvara_loop``, or the same top with some blocks replaced by
their behavioural stand-ins. The testbench adds a ``.save`` line for each node of the top that holds a MIM
capacitor and the ``.ic`` lines of the start, and reads the binary record ``loop.raw``. The deck loads
fdiv, pwcl_hi, pwcl_lo and load_div2 with a kit inverter each, standing for the controller's inputs.

Two forms
---------

``make loop`` runs the whole transistor loop for 3.2 us. A timed slice of that deck (140 ns at tt, CPU
time 199 s on a loaded machine) puts the whole run at about 75 minutes a corner, which is over
the 30 minutes at which the specification allows a split. The sign-off run therefore uses the split form
(``--form split``) at every corner:

1. The settling run, with the pump, the PFD, the filter and the bias on transistors and the oscillator and
   feedback divider as one behavioural block (``ringdiv_model``). The block is fitted at the same corner
   to the ring runs above: its frequency at the start voltage, its gain over 0.35 to 0.65 VDD, and the duty
   of the ring's output. It runs for 3.2 us from the 1 ns phase error and is judged on the fdiv edges
   over its last 64 reference cycles. The PWCL is left out of this run, because it does not act on the
   frequency loop and would double the run's time. With the PWCL out, nothing but the divider takes the
   ring's clock, so the block keeps it digital and drives fdiv alone, and ck_vco is tied low through
   1 Mohm. Its analog edges at fout had set the time step: a 0.4 us slice at tt took 17199 time points
   and 607 s with them and 6292 points and 245 s without (two runs side by side on a loaded machine). The
   block's divider divides by N by construction, so this run counts no ring cycles, and the ten-cycle runs
   count them on transistors.
2. The PWCL preset, side by side with the settling run. The whole analog top runs on transistors with the
   pump held off and the filter at the preset vctrl, so the PWCL closes on the transistor ring at its lock
   frequency with every load of the top. The run is made in pieces of 0.25 us, each started from the
   PWCL's capacitor voltages at the end of the last. The first piece starts from the PWCL's state at rest
   on the ring at the same corner (``benches/loop_pwcl_preset.json``, made by ``make loop-preset``, which
   runs this same preset in plain pieces, each from the end of the last, until z moves by 0.1 mV or less in
   one piece), but only while the hash of the circuit that the preset
   simulates (the loop deck, the top, its included files and every subcircuit they reach), the band, the
   pump code and the preset vctrl (within 1 mV) are those the state was made at; the testbench prints which
   start it took and why. Otherwise the first piece starts from the duty testbench's settled states
   (``benches/pwcl_preset.json``) for 40 and 60 % input at the same corner and frequency, taken at the
   ring's duty. Where that file has no state either, the first piece starts from precharge and does not
   count. One slow pole sets the pace, so the ratio of the steps of z in two plain pieces in a row is
   kept, and every later piece starts at the limit of the geometric series that the last step gives. The
   first piece from a stored state stays out of the ratio, because z waits about 20 ns before it moves.
   The PWCL is settled when z moves by 0.2 mV or less within one piece. It must settle within 8 pieces
   (2 us).
3. The model's loop at the same corner: the pump current at the preset code and the filter's R, C1 and C2
   from the model's own fitting runs (``benches/fit_cp.sp``, ``fit_cp_charge.sp`` and ``fit_lf.sp``), and
   the ring's local gain at the preset vctrl.
4. Two runs of ten reference cycles on transistors alone, started in lock from every capacitor node's
   voltage at the end of the two runs above, one with the reference 100 ps ahead of fdiv and one with it
   100 ps behind. One edge run gives the reference delay of both.

``locked`` is 1 when the settling run is locked, the PWCL preset settled, and each ten-cycle run shows
exactly N ring cycles in each of its ten reference cycles, a change of C1 of the right sign (up with the
reference ahead, down with it behind), and a duty at the load of 48 to 52 % over its 160 load cycles. The
difference of the two runs' drifts must also lie within 30 % of the model's, as below. Power is taken
from the run with the reference ahead. The printed figures name their run (``settle_*``,
``pwcl_preset_*``, ``ten_ahead_*``, ``ten_behind_*``, and ``ten_*`` for the pair).

Phase step against the model
----------------------------

The drift of a ten-cycle run is the offset of fdiv at its tenth reference edge less that at its first. A
ring that starts slightly off lock, or a static pump mismatch, adds the same drift to both runs, so the
difference of the two drifts holds the loop's correction alone. The model's drift is found from the same
two first offsets by ``model.phase_step``, which follows the linear loop cycle by cycle. Each reference
cycle the pump drives Icp for the whole offset, from the earlier of the two edges, into R and C1 in
parallel with C2, and fdiv's edge moves by the integral of Kvco times the change of vctrl, over the ring's
frequency. Each offset is read at its own fdiv edge.

``ten_drift_error_pct`` is the measured difference over the model's, less one. ``step_err_pct`` (the
specification's agreement of model and transistors on the response to a phase step, at most 20 %) is the
step error of the half difference of the two runs against the half difference of the model's two
responses: the largest difference in any of the ten cycles as a share of the measured first offset.
``step_err_ahead_pct`` and ``step_err_behind_pct`` hold each run against the model alone, drift of the
testbench included, and are printed, not judged.

Figures by corner
-----------------

The tt column is from ``python3 -m tenvara.loop --form split --jobs 1 --corner tt``, run before the
settling run took its 100 ps step and before the PWCL pieces took their present schedule, in which the
first ratio is kept. The slow column is from ``signoff sim signoff/tenvara.toml loop --corner slow`` with
the 100 ps step, before the ratio was kept. The fast column is from ``signoff sim signoff/tenvara.toml
loop --corner fast`` with the present testbench. All are from the schematic, and the model's loop is
fitted to schematic block runs at the same corner. The sf and fs corners were not run with the two
ten-cycle runs.

=================================== ======================== ======================== ========================
Figure                              tt                       slow                     fast
=================================== ======================== ======================== ========================
band, pump code                     28, 20                   31, 36                   23, 15
vctrl preset                        0.5920 V                 0.5581 V                 0.6084 V
ring gain, secant and local         453.1, 473.4 MHz/V       264.9, 272.1 MHz/V       574.8, 592.7 MHz/V
model: Icp, R, C1, C2               38.80 uA, 7.999 kohm,    62.26 uA, 8.923 kohm,    33.59 uA, 7.142 kohm,
                                    90.06 pF, 3.258 pF       99.10 pF, 3.700 pF       81.02 pF, 2.956 pF
settling run: mean offset           -3.44 ps                 13.54 ps                 -15.49 ps
settling run: worst deviation       4.06 ps                  4.77 ps                  1.81 ps
PWCL preset: load duty              49.379 %                 48.635 %                 49.803 %
PWCL preset: pieces, last z step    5, -0.024 mV             8, -0.049 mV             4, 0.005 mV
ahead: offset first, last           97.21, 0.56 ps           94.53, -9.15 ps          100.34, -6.29 ps
behind: offset first, last          -101.21, -26.69 ps       -99.04, -20.19 ps        -100.92, -32.99 ps
wrong counts, ahead and behind      0, 0                     0, 0                     0, 0
C1 change, ahead and behind         +275.9, -216.2 uV        +327.2, -364.7 uV        +280.0, -187.4 uV
drift difference, measured          -171.18 ps               -182.53 ps               -174.56 ps
drift difference, model             -162.02 ps               -157.15 ps               -164.53 ps
ten_drift_error_pct                 +5.66 %                  +16.15 %                 +6.10 %
step_err_pct                        4.62 %                   13.21 %                  5.02 %
step error, ahead and behind alone  17.78 %, 8.02 %          28.50 %, 1.58 %          24.52 %, 14.52 %
load duty, ahead and behind         49.452 %, 49.465 %       48.614 %, 48.614 %       49.948 %, 49.949 %
z drift, ahead and behind           +0.088, +0.064 mV        -0.006, 0.000 mV         +0.121, +0.121 mV
v1 drift, ahead and behind          -2.36, -2.43 mV          -1.74, -1.70 mV          -1.46, -1.46 mV
v2 drift, ahead and behind          -1.39, -1.47 mV          -2.19, -2.21 mV          0.56, 0.52 mV
power                               7.819 mW                 6.669 mW                 9.463 mW
locked                              yes                      yes                      yes
wall time                           39.4 min, one run at a   35.5 min, two runs at    21.8 min, two runs at
                                    time                     a time                   a time
=================================== ======================== ======================== ========================

At tt the transistor loop corrects 5.7 % more over the nine cycles than the model predicts, and the half
difference of the two runs follows the model within 4.6 % of the step in every cycle. The drift common to
both runs is -11.1 ps over the nine cycles (fdiv 1.2 ps earlier each cycle). Before the ring runs took the
loop's step it was about +20 ps each cycle, the 0.13 % that the 20 ps step takes off the ring's frequency
(see Presets). The common drift is what makes each run alone miss the model by 8 and 18 %.

The PWCL settles on the transistor ring at 49.38 % at the load at tt, the same as the whole transistor loop
below (49.381 %), and moves by 0.09 % in the ten cycles. z barely moves. v1 and v2 fall by 1.4 to 2.4 mV
together, which is the settling of the pump nodes after the restart from their capacitor voltages alone.
Their difference moves by about 1 mV, worth about 0.02 % of duty. The duty testbench reads about 50.07 %
at tt and 1 GHz, on a pulse source through a copy of the ring's buffer, so the 0.7 % of the review's A6 lies
between that source and the ring with the top's loads, not in the closing of the frequency loop.

At slow the transistor loop corrects 16 % more than the model. The run with the reference behind follows
the model within 1.6 % of the step in every cycle, while the run with it ahead corrects 27 ps more by its
tenth edge, so the difference comes with the up pulses. Up and down currents of the pump that differ at
slow would do that. It was not traced. The PWCL settles on the transistor ring at 48.64 % at the load at
slow, 0.64 % inside the limit, where the preset on a copy of the ring's buffer read 49.81 % and the
ten-cycle run after it 51.32 %. That is the review's A5 (the pump sources of the PWCL fall short at slow).

At fast the PWCL settled in 4 pieces with the kept ratio, and the corner took 21.8 minutes of wall time and
31.1 minutes of CPU time in ``signoff sim``.

The figures above are of the ring before its band bank was widened (ring chapter, Range at the crossings).
With the widened bank, ``signoff sim signoff/tenvara.toml loop --corner C`` locked at all five corners
(schematic, model fitted to schematic block runs at that corner):

======  ============  ===========  ===============  ===========  ===========  ==========
Corner  Settling (ps) Spread (ps)  Drift error (%)  Step (%)     Duty (%)     Power (mW)
======  ============  ===========  ===============  ===========  ===========  ==========
tt      -3.2          4.01         +8.83            6.98         50.45        7.876
slow    14.05         4.54         +14.54           12.11        50.07        6.679
fast    -15.52        1.83         +6.74            5.86         50.50        9.458
sf      -16.39        3.58         +13.77           12.04        50.61        7.751
fs      8.59          4.30         +26.75           19.61        50.37        7.843
======  ============  ===========  ===============  ===========  ===========  ==========

Settling is the mean offset at the end of the settling run and spread its worst edge deviation. Drift error
is the two ten-cycle runs' measured drift against the model's (30 % allowed), step the model's agreement with
the transistors (row model_match, 20 % allowed), and duty the load duty of the ten-cycle run with the
reference behind. The fs corner moved from 14.88 and 11.80 % to 26.75 and 19.61 % with the new bank and
now holds the least margin of both; its cause was not traced in these runs.

With the PFD's clear while cp_en is low (no .ic on its state nodes) and the load clock's buffer on ref50, the
same bench was run again at tt and fs (``signoff sim signoff/tenvara.toml loop --corner C``, schematic):

======  ============  ===========  ===============  ===========  ===========  ==========
Corner  Settling (ps) Spread (ps)  Drift error (%)  Step (%)     Duty (%)     Power (mW)
======  ============  ===========  ===============  ===========  ===========  ==========
tt      -3.29         3.49         +12.91           10.75        50.41        7.927
fs      8.52          4.04         +26.60           19.51        50.29        7.893
======  ============  ===========  ===============  ===========  ===========  ==========

Both lock. The step figure at tt moved from 6.98 to 10.75 %, and a run at tt with the PFD's clear alone gave
5.33 %, so the figure moves by a few per cent with small changes of the top. At fs it stays within 0.5 % of
its limit. slow, fast and sf were not run again here; the sign-off run judges them.

Block-by-block swap
-------------------

The loop was first closed on behavioural blocks (``benches/loop_behavioural.sp``, described in its own
chapter) and then one block at a time was swapped for its transistors (``--form stage --stage NAME``). A
stage named after a block runs that block and every block before it on transistors. The stand-ins are in
``spice/behavioural.spice``. All runs are at tt, N = 16, 3.5 us long, from a 1 ns phase error.

Stages before ``ring`` used the plan's loop parameters for the behavioural ring (1 GHz at 0.6 V, 320 MHz/V,
pump code 29). The ``ring`` stage took its presets from ring runs at tt (band 28, code 20, vctrl 0.5905 V,
457 MHz/V). Figures are from the schematic.

============ ================================ ====== ============ ============ ====== ======== =============
Stage        On transistors                   Locked Mean offset  Edge spread  Counts Length   Wall time
                                                     (ps)         (ps)         wrong  (us)     (min)
============ ================================ ====== ============ ============ ====== ======== =============
behavioural  none (benches/loop_behavioural)  yes    -0.19        0.21         0      5.0      0.2
pfd          pfd, bias                        yes    -2.71        1.83         0      3.5      4
cp           + cp                             yes    -16.63       2.50         0      3.5      10
lf           + lf                             yes    -15.15       2.16         0      3.5      13
div          + div                            yes    -23.80       7.03         0      3.5      about 75
ring         + ring: the PLL, PWCL left out   yes    -21.26       3.36         0      3.2      55
============ ================================ ====== ============ ============ ====== ======== =============

The static offset (fdiv early) appears when the pump goes onto transistors, from -2.7 to -16.6 ps. The
edge spread of 7 ps in the ``div`` stage, with the behavioural ring driving the transistor divider, falls to
3.4 ps once the ring is on transistors too. Its cause was not looked into. Wall times were taken on a
machine shared with other runs, so they are upper bounds.

Speed
-----

A 100 ns transient of the ring alone at 1 GHz takes 9 to 12 s of CPU time with the bias cell. A 140 ns slice
of the whole transistor deck at tt took 199 s of CPU time, about 1.4 s for each simulated ns, so a
whole 3.2 us run takes about 75 minutes a corner. The whole run of ``make loop`` at tt below took 55
minutes of wall time on a machine shared with other runs, still over the 30 minutes at which the split
form serves in CI.

The split form at tt, one run at a time on a loaded machine, took 39.4 minutes of wall time and 31.6
minutes of CPU time in ngspice and Python: 0.5 minute of ring runs for the presets, 0.5 minute for the edge
run of the settling run, 12.5 minutes for the settling run at a 20 ps step, 18.4 minutes for the five PWCL
pieces (3 to 4 minutes each), 0.3 minute for the model's fitting runs, 1 minute for the edge run of the
ten-cycle pair, and about 4 minutes for each ten-cycle run. The same settling run at a 100 ps step took 7.2
minutes. In the sign-off run the settling run and the PWCL pieces run side by side, then the two
ten-cycle runs, so the PWCL pieces set the time of a corner. At slow, in ``signoff sim``, the corner took 35.5
minutes of wall time and 43.1 minutes of CPU time: 0.7 minute of presets, then the settling run (done
within 13 minutes) beside the eight PWCL pieces (31 minutes, about 3.9 minutes each), then 1 minute for
the edge run and 5 minutes for the two ten-cycle runs side by side. The PWCL pieces at slow went to 8
because a ratio read from two small steps near rest (0.87) overshot. The testbench now keeps the first
ratio (0.66 at slow), which on the one-pole stand-in of its tests settles in 4 pieces.

Whole run at tt
---------------

``make loop`` (``python3 -m tenvara.loop --form whole``) at tt, N = 16, from the schematic, run from the
testbench as it stood before the ring runs took the loop's step:

================================= ===============================================================
Figure                            Value
================================= ===============================================================
presets                           band 28, pump code 20 (trim counts 235 and 277), vctrl 0.5894 V
reference lead at pump start      999.66 ps
locked                            yes
mean offset, last 64 cycles       -18.43 ps (fdiv early)
worst edge deviation              3.11 ps
ring cycles per reference cycle   16 in each of the 64
duty at the 2 pF load             49.381 %
power of the analog top           7.813 mW
================================= ===============================================================

The model from the same first offset, with the pump and filter of the tt column above and the ring's
local gain from this run's own ring runs (472.3 MHz/V at 0.5894 V), gives a step error of 9.32 % over the
197 reference cycles of the run. The worst cycle is the seventh, 416.3 ps on transistors against 323.1 ps in
the model. The transistor loop is the more damped one after this 1 ns step. It undershoots to -46.6 ps at
the 28th cycle, the model to -115.2 ps at the 26th, and it ends at its static offset of -15.7 ps, where
the model ends at -1.4 ps. After the 100 ps steps of the ten-cycle runs the transistor loop corrects a
little more than the model instead. The cause of that difference was not traced. The comparison was made
once, by a script outside the project on this run's record, and the whole form now prints the same figure
as ``step_err_pct``.

The plot ``doc/plots/lock_transient.png`` (drawn by ``tools/plots``) is from an earlier whole run at tt,
made before the PFD's start state and the edge run were mended (see Failures), which started 1.26 ns off.
It shows the phase error, vctrl and the cycle-by-cycle duty at the load. The phase error crosses zero at
0.28 us, undershoots to -116 ps at 0.44 us, and stays within 20 ps of its final offset from 1.42 us on. The
duty at the load dips to 42 % as the PWCL leaves precharge and stays within 1 % of its final value from
0.29 us on.

Failures
--------

============================================ ============================================ ============================================
Failure                                      Cause                                        Fix
============================================ ============================================ ============================================
The first pfd stage found no operating point The wire loads of the left-out PWCL stayed   The wire loads go with their blocks
(singular matrix at v2 and ctrl_out).        on nodes that nothing else drove.
The pfd stage stopped with "timestep too     The supply of the analog top ramped while    Every supply is at VDD from the start, and
small" at the end of the supply ramp.        the reference driver's supply did not.       the operating point sets the bias.
The behavioural pump stopped the run at      It divided by v(vdd), which started at 0 V.  It scales by the supply parameter.
t = 0.
A ring run read 470 MHz for band 28.         After a 1 ns supply ramp the bias cell takes The ring runs start at VDD, so the
                                             about 0.5 us to restart, and the ring ran    operating point holds the bias.
                                             slow for the whole 40 ns.
The PWCL in the loop drove the load duty to  pwcl_core's enable was pwcl_en, so the tap    pwcl_core is enabled with bias_en, and
13 %.                                        divider was off while the core precharged,   precharged until pwcl_en rises, as the
                                             and v1 and v2 started far from the tap.      start-up sequence has it.
The ten-cycle run read the pump's sign       vctrl carries the pump current times R       The sign is read on C1, which integrates
wrong although the phase error shrank.       during every pulse, and was sampled at the   the pump's net charge.
                                             reference edges.
The settling run at fs ended 65.65 ps off    The PFD's set nodes are dynamic, and the     Every loop deck started both set nodes at
with a 62.7 ps edge spread.                  operating point left both at 0.59 V. One     VDD, the PFD's state after a reset. The
                                             resolved to a pending dn, so the pump sank   PFD now clears itself while cp_en is low
                                             from its enable, the loop slipped a cycle    (phase detector chapter, Clear).
                                             and C1 fell by 41 mV. Its recovery through
                                             R C1 (about 0.7 us) outlasted the run.
The ten-cycle run started 233.7 ps off at    The edge run that sets the reference delay   The edge run holds cp_en low.
sf and -176.1 ps off at fs, where C1 fell.   enabled the pump at 40 ns against a
                                             reference at an arbitrary phase, and the
                                             pump moved the fdiv edges it timed.
The ten-cycle run at fs started 54.3 ps      The driver's delay was taken 25 ps short,    The delay counts from the source's start,
off against the 100 ps aimed.                and the run counted from a reference edge    and the count starts at the aimed edge.
                                             one cycle before the aimed one.
The PWCL preset run ended at 49.81 % at      It ran on a copy of the ring's output buffer The preset runs on the analog top itself,
the load at slow, and the ten-cycle run read driven by a pulse source, without the top's  with the pump held off and the filter at
51.32 %, so the ten cycles judged the        loads on ck_vco, ctrl_out, ref50, v1 and v2, the preset vctrl, until z holds still.
testbench's mismatch.                        and the ten cycles are too short for the
                                             PWCL to act.
Over the ten cycles the offset grew by 13 ps The ring runs of the preset used a 5 ps      The ring runs use the loop runs' 20 ps
at tt and 28 ps at fs with the reference     step and the loop runs a 20 ps step. At 50   step.
ahead, so the transistor ring ran about      steps a cycle the ring reads 0.13 % slow.
0.12 % slower than the fitted block.
A rise of C1 passed any pump of the right    C1 integrates the pump's charge whatever the Two runs with the reference ahead and
polarity, whatever the ring's gain.          ring does.                                   behind, whose difference of drifts must
                                                                                          match the model's within 30 %.
With the load_div2 buffer in the top, a 2 ns The dynamic nodes of div2 hold no firm DC    The deck starts load_div2 at 0 V with an
run from precharge at tt found no operating  level (q at 0.93 V in the solved point), so  ``.ic`` line.
point (gmin and source stepping failed).     the operating point of the whole top is
                                             loosely defined.
============================================ ============================================ ============================================

The figures of the last three failures are from split-form runs of the loop testbench at fs before each
change, except 233.7 ps at sf, which is from the sign-off run of a fresh clone.
