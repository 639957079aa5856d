Design review
=============

The plan was reviewed before any circuit was drawn, and the findings below were fixed in the architecture
before design began. A second review of the plan added the cases S1 to S3. Each row names the test or run
that covers the finding and its state. A state of "open" names the part of the work that will bring it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - A control stage that starves one edge only moves the high time by half the edge change, so 40 %
       input at 500 MHz leaves the load at 45 to 47.5 %.
     - duty row
     - The amplifier splits a fixed current between the pull-up and the mirrored pull-down starving
       devices, so both edges move in opposite senses.
     - STATE_R1
   * - R2
     - Overshoot taken from the start of a step reads about 100 % for any loop, because the load duty
       jumps with the input before the loop acts.
     - settling rows as measured
     - Overshoot counts only the excursion past final after the duty first crosses final.
     - STATE_R2
   * - R3
     - cp1 runs at fout and cp2 at fout/2, so charge injected per edge does not cancel, and div2's own
       skew adds about 1 % per 20 ps.
     - half the duty margin
     - Current-steering pumps with a dump node that tracks the output, div2 skew within 10 ps.
     - STATE_R3
   * - R4
     - The bandwidth window after trim is x0.75 to x1.21 of the design point, not x0.75 to x1.3.
     - bandwidth row
     - Trim constant centred at x0.96, count and rounding errors budgeted, ring local gain held within
       10 % of the secant at 0.4 and 0.6 VDD.
     - STATE_R4
   * - R5
     - A binary search that keeps the highest band counting at most 64 can leave the lock point near
       the top of the window.
     - lock, bandwidth
     - Count band k + 1 after the search and keep the nearer of the two.
     - STATE_R5
   * - R6
     - A 3 % end-band rule rejects a ring that passes the range rows.
     - lock
     - Fail an end band only when the target lies outside its reach, taken from its trim counts
       extended to 0.3 and 0.7 VDD.
     - STATE_R6
   * - R7
     - Trim counts of 8 to 13 ask for codes above 63, which wrap or saturate without a flag.
     - bandwidth
     - Saturate to 8 to 63 and fail calibration at 13 counts or less and 115 or more.
     - STATE_R7
   * - R8
     - Sampling the fdiv count on ref_clk's rising edge reads 31 or 33 in lock, so a slow slip is not
       seen.
     - loss-of-lock function
     - Sample on the falling edge and drop lock on any window off by one.
     - STATE_R8
   * - R9
     - The PWCL loop gain spreads 6 to 9 times over frequency and input duty, so one design point
       either settles too slowly at 500 MHz or overshoots at 1 GHz.
     - settling rows at sf and fs
     - Crossover set at the low case, margin and ripple checked at the high case, steps of 50, 60, 50,
       40, 50 %.
     - STATE_R9
   * - R10
     - v2 has no feedback and starts from a rail, so the duty is still off when the lock window
       begins.
     - loop lock
     - A matched rppd from each pump output to a mid-supply tap, precharge of v1 and v2 during the
       bias step, decks started precharged.
     - STATE_R10
   * - R11
     - A ring drawing 0.9 mW at slow cannot meet the jitter row.
     - jitter row
     - At least 1.5 mW in the ring at slow and 1 GHz, and a phase-noise target for it.
     - STATE_R11
   * - R12
     - The whole transistor loop at every corner overruns CI's time.
     - CI time
     - Speed measured first, decks started preset, the specification's two-run form where a whole
       run exceeds 30 minutes a corner.
     - STATE_R12

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - S1
     - A band chosen at one end of the temperature and supply range may not reach the same frequency
       inside the tuning window at the other end, and nothing recalibrates.
     - lock over temperature
     - STATE_S1_FIX
     - STATE_S1
   * - S2
     - A single current split needs about 74 mV of v1 - v2 for a 9 to 1 split, which is 2 % of duty
       at 4 V per unit, so the loop gain is near 5 where 40 is needed.
     - duty row, pwcl_ok
     - STATE_S2_FIX
     - STATE_S2
   * - S3
     - A write of ndiv after calibration changes the divider at once and leaves the ring in the old
       band with no new search.
     - lock after a frequency change
     - Every accepted ndiv write clears lock and cal_done and restarts the sequence from preset, and
       the divider takes the new N only at that restart.
     - STATE_S3
