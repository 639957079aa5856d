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
filter's capacitor nodes start at that voltage, the ring is started from two opposite node voltages, and
the PWCL starts precharged (pwcl_en low, so pre is high) until the pump is enabled 40 ns into the run.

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
time SLICE_CPU s on a loaded machine) puts the whole run at about SLICE_EST minutes a corner, which is over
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

The printed figures name their run (``settle_*`` and ``ten_*``). ``locked`` is 1 only when both runs pass.

Block-by-block swap
-------------------

The loop was first closed on behavioural blocks (``benches/loop_behavioural.sp``, described in its own
chapter) and then one block at a time was swapped for its transistors (``--form stage --stage NAME``). A
stage named after a block runs that block and every block before it on transistors. The stand-ins are in
``spice/behavioural.spice``. All runs are at tt, N = 16, 3.5 us long, from a 1 ns phase error.

SWAP_TABLE
