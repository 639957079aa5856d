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
filter's capacitor nodes start at that voltage, the ring is started from two opposite node voltages, the
PFD's dynamic set nodes start high (cleared, as after a reset), and the PWCL starts precharged (pwcl_en low,
so pre is high) until the pump is enabled 40 ns into the run.

The reference is a pulse source with 50 ps edges through two standard-cell inverters on their own supply.
A short run with the pump held off gives the times of fdiv's rising edges and the driver's delay, and the
reference source is delayed so that ref_clk leads fdiv by the phase error when the pump starts.

Lock is judged by the architecture's definition over the last 64 reference cycles: every fdiv edge within
20 ps of the mean offset to its reference edge, a mean offset below 200 ps, exactly N ring cycles in each
reference cycle, and the duty at the load within 48 to 52 %. Power is the supply current of the analog
top averaged over the same cycles, times VDD. The reference driver and the loads have their own supply.

Two forms
---------

``make loop`` runs the whole transistor loop for 3.2 us. A timed slice of that deck (140 ns at tt, CPU
time 199 s on a loaded machine) puts the whole run at about 75 minutes a corner, which is over
the 30 minutes at which the specification allows a split. The sign-off run therefore uses the split form
(``--form split``) at every corner:

1. The settling run, with the pump, the PFD, the filter and the bias on transistors and the oscillator and
   feedback divider as one behavioural block (``ringdiv_model``). The block is fitted at the same corner
   to the ring runs above: its frequency at the start voltage, its gain over 0.35 to 0.65 VDD, and the duty
   of the ring's output. It runs for 3.2 us from the 1 ns phase error and is judged on edges and counts
   over its last 64 reference cycles. The PWCL is left out of this run, because it does not act on the
   frequency loop and would double the run's time.
2. The PWCL preset run: the PWCL core, the chain with its 2 pF load, div2, the monitor and the bias, on
   transistors, driven for 2 us by a clock at N fref with the ring's measured duty through a copy of the
   ring's output buffer. Its capacitor nodes at the end are the PWCL's starting voltages.
3. Ten reference cycles on transistors alone, started in lock from every capacitor node's voltage at the
   end of the two runs above, with the reference 100 ps ahead of fdiv. It must show exactly N ring cycles
   in each of the ten reference cycles, a rise of vctrl (the pump corrects in the right sense), and a
   duty at the load of 48 to 52 % over the 160 load cycles. Power is taken from this run.

The printed figures name their run (``settle_*``, ``pwcl_preset_*`` and ``ten_*``). ``locked`` is 1 only
when every run passes.

The slow column is from ``signoff sim signoff/tenvara.toml loop --corner slow``, run before the PFD's start
state and the edge run were mended (see Failures). The tt, fs and sf columns are from
``python3 -m tenvara.loop --form split --corner CORNER`` after those changes. All are from the schematic.

=============================== ==================== ==================== ==================== ====================
Figure                          tt                   slow                 fs                   sf
=============================== ==================== ==================== ==================== ====================
band, pump code                 28, 20               31, 36               27, 21               28, 20
vctrl preset                    0.589 V              0.553 V              0.649 V              0.643 V
ring gain, secant               455 MHz/V            266 MHz/V            431 MHz/V            463 MHz/V
settling run: mean offset       -3.45 ps             13.8 ps              8.4 ps               -15.6 ps
settling run: worst deviation   4.3 ps               4.7 ps               3.9 ps               3.7 ps
PWCL preset run: load duty      50.25 %              49.81 %              49.85 %              50.52 %
ten cycles: wrong counts        0                    0                    0                    0
ten cycles: offset first, last  99.3 ps, 112.5 ps    93.1 ps, 118.8 ps    95.2 ps, 122.9 ps    99.6 ps, 93.0 ps
ten cycles: rise on C1          +516 uV              +677 uV              +518 uV              +538 uV
ten cycles: load duty           50.075 %             51.32 %              49.53 %              50.87 %
power                           7.81 mW              6.65 mW              7.92 mW              7.85 mW
locked                          yes                  yes                  yes                  yes
=============================== ==================== ==================== ==================== ====================

In the sign-off run of a fresh clone after the changes (``.ci/run``, schematic) the loop locked at all
five corners. At slow the settling run ended 13.94 ps off with a 4.57 ps worst deviation and 51.05 % at
the load in the ten-cycle run, and at fast -15.55 ps, 2.03 ps, 50.24 % and 9.46 mW. The tt, fs and sf
figures were the same as in the table.

Over the ten cycles the offset grew by 13 ps at tt and 28 ps at fs although the pump charged the filter.
The edge runs of the ten-cycle run at fs and sf, with the pump held off, put fdiv's period at 16.021 ns and
16.019 ns, so the transistor ring starts 0.13 % and 0.12 % slower than the fitted block at the same vctrl,
and fdiv falls back by about 20 ps a cycle until the pump takes it up. The cause of that difference was not
traced. Ten cycles are too few for the loop to settle it, so the sign is read on C1 and the phase itself is
judged in the settling run.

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
whole 3.2 us run takes about 75 minutes a corner. The whole run that ``make loop`` made at tt took 42
minutes of simulation (plus two minutes of ring runs for the presets) on the same shared machine, still
over the 30 minutes at which the split form serves in CI.

In the sign-off run of a fresh clone (``.ci/run``, tt, split form, one thread a run) the presets took
2.5 minutes, the settling run 17 minutes, the PWCL preset run 18 minutes and the ten-cycle run with its edge
run 8.5 minutes. The settling run and the PWCL preset run share no node, so the testbench runs them side
by side, which takes about 17 minutes off each corner.

Whole run at tt
---------------

``make loop`` (``python3 -m tenvara.loop --form whole``) at tt, N = 16, from the schematic:

================================= ===============================================================
Figure                            Value
================================= ===============================================================
presets                           band 28, pump code 20 (trim counts 235 and 277), vctrl 0.5905 V
reference lead at pump start      1.26 ns (1 ns aimed at, from an edge run that enabled the pump)
locked                            yes
mean offset, last 64 cycles       -20.7 ps (fdiv early)
worst edge deviation              4.2 ps
ring cycles per reference cycle   16 in each of the 64
duty at the 2 pF load             49.38 %
power of the analog top           7.81 mW
================================= ===============================================================

The plot ``doc/plots/lock_transient.png`` (drawn by ``tools/plots`` from this run) shows the phase error,
vctrl and the cycle-by-cycle duty at the load. The phase error crosses zero at 0.28 us, undershoots to
-116 ps at 0.44 us, and stays within 20 ps of its final offset from 1.42 us on. The duty at the load dips
to 42 % as the PWCL leaves precharge and stays within 1 % of its final value from 0.29 us on.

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
The settling run at fs ended 65.65 ps off    The PFD's set nodes are dynamic, and the     Every loop deck starts both set nodes at
with a 62.7 ps edge spread.                  operating point left both at 0.59 V. One     VDD, the PFD's state after a reset.
                                             resolved to a pending dn, so the pump sank
                                             from its enable, the loop slipped a cycle
                                             and C1 fell by 41 mV. Its recovery through
                                             R C1 (about 0.7 us) outlasted the run.
The ten-cycle run started 233.7 ps off at    The edge run that sets the reference delay   The edge run holds cp_en low.
sf and -176.1 ps off at fs, where C1 fell.   enabled the pump at 40 ns against a
                                             reference at an arbitrary phase, and the
                                             pump moved the fdiv edges it timed.
The ten-cycle run at fs started 54.3 ps      The driver's delay was taken 25 ps short,    The delay counts from the source's start,
off against the 100 ps aimed.                and the run counted from a reference edge    and the count starts at the aimed edge.
                                             one cycle before the aimed one.
============================================ ============================================ ============================================

The figures of the last three failures are from split-form runs of the loop testbench at fs before each
change, except 233.7 ps at sf, which is from the sign-off run of a fresh clone.
