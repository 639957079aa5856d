Sign-off run time
=================

CI runs the measurement tests and then ``signoff run signoff/tenvara.toml``, which runs every bench at each
corner it bears on, the mismatch samples of the duty row, and each planted fault in a copy of the project.
Every ngspice run uses one thread. The table gives each bench's runs in one sign-off run and their CPU time,
each taken from the run that is named. The benches run side by side, so the wall time of the whole is set
by the loop bench at one corner and by the number of cores.

============ ============================== ================== ============ ===========================================
Bench        Runs                           CPU time a run     CPU total    Run that gave the time
============ ============================== ================== ============ ===========================================
ring         5 corners                      about 3 min        15 min       ring chapter, sign-off run
ring_drift   5 corners                      113 to 138 s       11 min       ``signoff sim ... ring_drift`` at slow,
                                                                            fast, sf and fs
ring_hot     fast at 125 C                  16 s               16 s         ``signoff sim ... ring_hot --corner fast``
pwcl         20 cases and 16 samples        70 s at 500 MHz,   about 55 min ``python3 -m tenvara.duty preset``, timed
                                            100 s at 1 GHz                  from each start's files
                                            for each start
pwcl_step    5 corners at 500 and 1000      9 to 18 min, 24    about 190    PWCL chapter, ``signoff sim ... pwcl_step``
             MHz, both steps in each run    and 34 min at slow min          at each corner and frequency
loop         5 corners                      31.1 min (fast) to about 180    loop chapter: split form at tt, one run at
                                            43.1 min (slow),   min          a time, and ``signoff sim ... loop`` at
                                            21.8 to 35.5 min                slow and fast
                                            wall
model        5 corners                      992 s (slow) to    about 90 min ``signoff sim ... model`` at tt, slow,
                                            1171 s (fast), two              fast and sf with the PWCL fit, loop
                                            runs at once, 9.5               model chapter
                                            to 11 min wall
div_hot      tt at 125 C, fast at 125 C     221 to 238 s       12 min       ``signoff sim ... div_hot``, divider
             with 1.14 and 1.26 V                                           chapter
logic        1                              5 s                5 s          ``python3 tools/logic all --check``
reset        1                              under 1 s          1 s          as above
faults       ring_band_order: ring at 5     as the benches     about 105    the bench times above
             corners; lf_r_half: model at                      min
             5 corners; ctrl_count_rising:
             logic once
============ ============================== ================== ============ ===========================================

Before the stored states each of the 36 duty cases ran from precharge, 380 to 520 s a run, about 280
minutes of CPU time in all, and the last sign-off run of a fresh clone before that change took 7035 s on
the CI machine. The pwcl figure above counts one run a case, which a case started from its state at rest
takes. A case that is not at rest after three runs fails.

The fresh-clone run of the CI command with these benches took 2049 s on an 8-core machine: 1624 s for
the specification rows, 408 s for the three faults and the rest for the tests and netlists. The aim of
30 minutes is not yet met.

With the step bench in the sign-off run, the fresh-clone run of the CI command at commit 43eabb3 took
3667 s on an 8-core machine: 3213 s for the specification rows and 431 s for the three faults. The
aim of 30 minutes stays missed after the three cuts recorded here (stored duty states, the loop bench's
steps, and the step bench's settled start), and stands on the pending list.

The step bench was added after that run. Its run at slow and 1 GHz, about 34 minutes of CPU time in one
command with both steps, is longer than the loop bench's wall time at a corner, so it will set the wall
time of the whole unless the two steps run side by side.

With both steps judged against the stored state at 50 % input, the step bench at tt and 1 GHz ran five
pieces in each step, 549 and 534 s of wall time, 18.1 minutes for the case with one step after the other
(``python3 -m tenvara.step --corner tt --fclk 1000``). At fast and 500 MHz it ran four pieces in each step,
300 and 341 s, 10.7 minutes for the case. At slow and 500 MHz, with ``--jobs 2``, it ran six pieces in each
step, 362 and 359 s side by side, 6.0 minutes for the case and 12.0 minutes for its two steps together,
against 24 minutes of CPU time when each step was judged against its own end. At tt and 500 MHz, side by
side, the steps took five and six pieces, 389 and 485 s. Each step starts from a state
at rest, so its pieces cover only the recovery and the tail of z. The runs shared the machine with other
runs, so the times are upper bounds. The option ``--jobs 2`` runs the two steps side by side and roughly halves the wall time of a case, but the
sign-off command runs them one after the other, because the sign-off run counts one core a bench. The
other cases were not timed again.

The preset now settles 46 cases, ten of them at 50 % input. The case at tt, 1 GHz and 50 % input, which had
no stored state, took one run from precharge (8.4 minutes of wall time) and one from its own end state
(1.9 minutes), and the case at fast and 500 MHz took 8.1 and 1.7 minutes. The first preset with the 50 %
cases therefore makes ten runs from precharge, about 80 minutes of wall time on one core at these rates,
which later presets save by starting from the stored states.

The loop bench is still the largest part. Its settling run now takes a 100 ps step, because its ring and
divider are behavioural, which took it from 12.5 to 7.2 minutes at tt. Its ring runs take the loop's 20 ps
step, which took the presets from 2.5 minutes to half a minute. The two ten-cycle runs share one edge run
and run side by side. The PWCL preset now runs on the transistor ring with the top's loads in pieces of
0.25 us until z holds still, and starts from the duty testbench's states, which lie about 5 mV of z from
rest on the ring, so its pieces set the bench's time at every corner. A stored state of the PWCL on the ring at each corner, kept as the duty testbench
keeps its own, would cut the pieces to one or two and is not built. The new times were taken on a machine
shared with other runs (load near 11 on 8 cores), so they are upper bounds, and no fresh-clone run of
the CI command was made with them.

With the reach code, the step bench against the stored 50 % states and the model bench's block fits of the
PWCL at every corner, the fresh-clone run of the CI command at commit 6037c18 took 5319 s for the
specification rows alone on an 8-core machine, against 3213 s at 43eabb3. Its faults were stopped before
they ended, so the whole run was not timed. The model bench now runs 18 block decks at each corner, and
the loop bench runs at all five corners in the same part of the run, so the two together set its length.

After the divider's and the ring's hot rows (div_hot, ring_hot) and the PWCL's hot duty case (pwcl_hot)
joined the sign-off run, the CI machine stopped the CI command at its limit of 7200 s while the
specification rows still ran; the run before them had taken 7129 s. Three cuts followed, none of which
leaves out a row, a corner or a sample:

1. Stored loop states. The loop bench's PWCL preset on the transistor ring took 5 pieces at tt and 8 at
   slow, 3 to 4 minutes each on one core, beside a settling run of 7 to 13 minutes. ``make loop-preset``
   now keeps the preset's end state at each corner in ``benches/loop_pwcl_preset.json``, made in pieces
   until z moves by 0.1 mV or less in one piece, and the bench starts from it while the hash of its circuit,
   the band, the pump code and the preset vctrl are those it was made at (loop chapter). A state made
   outside the sign-off tool was taken at tt from the sign-off tool's header and cells (band 28, code 19,
   vctrl 0.5445 V, the same hash), so the first piece from it is the one that the bench judges.
2. Stored block runs of the model bench. The planted fault lf_r_half runs the model bench at the five
   corners in a copy of the project, which holds the build folder of the run before it. The bench now takes
   each block run whose inputs are unchanged from ``build/cache/spice`` (loop model chapter). At tt, in a
   copy with the fault planted, ``signoff sim signoff/tenvara.toml model --corner tt`` simulated 2 runs
   (the filter and the pump's charge run), took the other 24 from the store, and ended in 39 s of wall time
   against 20.1 minutes (39.2 minutes of CPU time) for the same command without a store; peaking still
   read 2.73 dB, against 1.06 dB without the fault.
3. One run of the pump deck a corner. ``benches/pwcl_offset.sp`` ran at every corner both as its own
   bench and as the model bench's block run for the PWCL fit, 580 s of one core each time at tt. The pump
   rows now read the model bench's ``pump_gain_v`` and ``pump_offset_pct``, which it prints from its own
   run (4.3619 V and -0.0145 % at tt, as the separate bench gave).

A fresh-clone run of the CI command with these cuts (commit 8d16b64, 8 cores, no other work on the
machine) was started at 05:31:46 UTC and was still in the specification rows 76 minutes later, so it is not
timed here. What it showed by then: the netlists and the 483 tests took about 2 minutes; the 36 duty runs
took 188 to 328 s each with eight at once, all at rest in one run; the step bench's cases took 22 to 30
minutes at 500 MHz and 44 minutes at tt and 1000 MHz, and those at slow, fast and sf at 1000 MHz were
still running after 50 minutes; the model bench's first corner started after 52 minutes and the loop bench
had not started. On this machine the step bench alone holds about 400 minutes of one core, four tenths of
the whole, and its cases at 1000 MHz, with both steps one after the other in one run, set the time before
the loop bench can start. The times per run are about twice those in the table above, which were taken
one run at a time.
By 81 minutes the loop bench had started at all five corners, and at tt, slow, fast and sf its PWCL
preset had ended after one piece from the stored states; at fs it was still in its first piece.

The CI machine's run of commit 2476c21, which adds documentation and one node rule to it, stopped at its limit of 7200 s after the specification rows had been
printed, and the model bench at fast had not ended within its 30 minutes (the sign-off tool's default). Two
more cuts followed, again with no row, corner or sample left out:

1. The step bench ends a step once what is left of it cannot take the load duty more than half the band
   from the final while the PWCL's slow nodes close in on the stored state at rest (PWCL chapter,
   Settling). On the pieces of the run above it would have ended the 20 steps after 52 pieces against 105.
   ``python3 -m tenvara.step --corner tt --fclk 1000 --jobs 2`` ended the step up after 2 pieces and the
   step down after 3, against 5 and 5, with the same settling times (0.288 and 0.349 us) and an overshoot of
   4.72 % (the reach of the step up, against 2.85 % seen), in 474 and 669 s of wall time side by side.
2. The PWCL's open-loop sweeps of the model bench walk from vref toward the load's 50 % crossing and end
   at the first step past it (loop model chapter), 5 or 6 steps a sweep at tt against 21.
   ``signoff sim signoff/tenvara.toml model --corner tt`` simulated the four sweeps in 67 to 77 s each with
   the other 22 runs taken from the store, and gave the same phase margin (86.54 deg).

The model bench's time-out is now 60 minutes. Its pump run, two runs of 1.5 us, stays as it is, because
v1 - v2 still moves by 0.3 mV between the windows from 0.9 to 1.2 us and from 1.2 to 1.5 us at tt.

The fresh-clone run of commit 5e6bd85, with these two cuts, printed the specification rows after 6235 s on
the 8-core machine, while other runs shared it for about 20 minutes: every row met but those on the pending
list. The step cases took 2 to 4 pieces a step, and the longest, slow at 1000 MHz, 2163 s of wall time. The
loop bench started after 60 minutes and took 23 to 27 minutes a corner, 21 of them in its settling run.
Two more cuts followed:

3. The settling run of the loop bench keeps the behavioural ring's clock digital (loop chapter, Two forms).
   Its analog edges at fout had set the run's time step although nothing but the divider took them. At tt,
   ``signoff sim signoff/tenvara.toml loop --corner tt`` ran the settling run in 48648 time points and
   286 s of wall time, against 136101 points and 1262 s in the run above, and the corner in 914 s. It
   stayed locked with the same figures within a few percent (settling offset -3.64 ps, step error 5.78 %,
   drift error 7.19 %, against -3.95 ps, 5.97 % and 7.43 %).
4. The duty bench's run from a stored state is 0.2 us and 56 cycles, half as long as before, and a state
   is at rest once z moves less than 0.025 mV in a run, half the bound before (PWCL chapter,
   Settled start). Three cases gave the duty of the longer run within 0.001 %.
