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
     - Done. The split is in pwcl_amp and pwcl_stage. The duty row at 40 and 60 % input at 500 and 1000 MHz runs at every corner in the sign-off configuration (bench pwcl). The run at the crossings of the ranges was made (doc/sweep): the duty at the load holds at slow_cold and fast_wcs, and misses at the two at 125 C and 1.14 V for 40 % input at 1000 MHz (pending: review_crossings_duty). The ring missed its range rows at two until its band bank was widened (ring chapter, Range at the crossings), and now meets them at all four.
   * - R2
     - Overshoot taken from the start of a step reads about 100 % for any loop, because the load duty
       jumps with the input before the loop acts.
     - settling rows as measured
     - Overshoot counts only the excursion past final after the duty first crosses final.
     - Done. tests/test_measure.py holds a first-order recovery whose overshoot is 0 % and an underdamped one with a known overshoot, both through tenvara.measure.step_figures.
   * - R3
     - cp1 runs at fout and cp2 at fout/2, so charge injected per edge does not cancel, and div2's own
       skew adds about 1 % per 20 ps.
     - half the duty margin
     - Current-steering pumps with a dump node that tracks the output, div2 skew within 10 ps.
     - Done for the design. benches/pwcl_offset.sp drives cp1 and cp2 with exact 50 % clocks at 1 GHz (fout and fout/2), and benches/div2.sp prints the skew (the PWCL and divide-by-2 chapters give the figures).
   * - R4
     - The bandwidth window after trim is x0.75 to x1.21 of the design point, not x0.75 to x1.3.
     - bandwidth row
     - Trim constant centred at x0.96, count and rounding errors budgeted, ring local gain held within
       10 % of the secant at 0.4 and 0.6 VDD.
     - Partly. The ring testbench prints the local gain at 0.4 and 0.6 VDD over the secant (1.03 and 0.95 at tt). The loop model's testbench gives 1.83 to 2.18 MHz over N = 8 to 16 at all five corners (the loop model chapter).
   * - R5
     - A binary search that keeps the highest band counting at most 64 can leave the lock point near
       the top of the window.
     - lock, bandwidth
     - Count band k + 1 after the search and keep the nearer of the two.
     - Done. The loop testbench finds its band by the same search and keeps the nearer of k and k + 1. The control testbench's case 10 (nearest band above the search's band) sets band 21 at 65.2 counts and band 20 at 60.4 and must lock on band 21 (``make logic``, control chapter).
   * - R6
     - A 3 % end-band rule rejects a ring that passes the range rows.
     - lock
     - Fail an end band only when the target lies outside its reach, taken from its trim counts
       extended to 0.3 and 0.7 VDD.
     - Done. The control testbench's cases 13 to 16 put band 0 at 488 and 512 MHz at 0.3 VDD (N = 8) and band 31 at 1024 and 976 MHz at 0.7 VDD (N = 16): the two inside their reach lock on the end band, the two outside set cal_fail with the band held (``make logic``, control chapter).
   * - R7
     - Trim counts of 8 to 13 ask for codes above 63, which wrap or saturate without a flag.
     - bandwidth
     - Saturate to 8 to 63 and fail calibration at 13 counts or less and 115 or more.
     - Done. The control testbench's cases 17 to 22 trim at 13, 14, 114, 115, 10 and 120 counts and check cal_fail, the saturated code and kcount (``make logic``, control chapter).
   * - R8
     - Sampling the fdiv count on ref_clk's rising edge reads 31 or 33 in lock, so a slow slip is not
       seen.
     - loss-of-lock function
     - Sample on the falling edge and drop lock on any window off by one.
     - Done. The control testbench's case 23 removes one fdiv edge after lock and checks lol within 112 cycles, and the sign-off fault ``tests/faults/ctrl_count_rising.patch`` moves the count's sampling to the rising edge, which the logic bench row must catch.
   * - R9
     - The PWCL loop gain spreads 6 to 9 times over frequency and input duty, so one design point
       either settles too slowly at 500 MHz or overshoots at 1 GHz.
     - settling rows at sf and fs
     - Crossover set at the low case, margin and ripple checked at the high case, steps of 50, 60, 50,
       40, 50 %.
     - Partly. The crossover analysis is in the PWCL chapter. benches/pwcl_step.sp steps 50, 60, 50, 40, 50 % but takes about 40 minutes a run, so the settling rows stand on the pending list until it runs in make sweep.
   * - R10
     - v2 has no feedback and starts from a rail, so the duty is still off when the lock window
       begins.
     - loop lock
     - A matched rppd from each pump output to a mid-supply tap, precharge of v1 and v2 during the
       bias step, decks started precharged.
     - Done. pwcl_ref holds a matched 30 kohm rppd from each pump output to the tap and precharges v1 and v2 there while ``pre`` is high. benches/pwcl_duty.sp starts from that precharge, and the duty term of the loop testbench's ``locked`` figure judges the settled duty.
   * - R11
     - A ring drawing 0.9 mW at slow cannot meet the jitter row.
     - jitter row
     - At least 1.5 mW in the ring at slow and 1 GHz, and a phase-noise target for it.
     - Open. The ring draws 2.12 mW at slow and 2.76 mW at tt (ring testbench, schematic, ring chapter). The phase noise from the impulse sensitivity function and .noise, and the jitter row, are not built yet (pending: budget, tenvara:spec:jitter).
   * - R12
     - The whole transistor loop at every corner overruns CI's time.
     - CI time
     - Speed measured first, decks started preset, the specification's two-run form where a whole
       run exceeds 30 minutes a corner.
     - Partly. The loop chapter records the timed slice (about 1.4 s of CPU time per simulated ns for the whole deck) and the whole run at tt, and the sign-off run uses the split form. The time of each bench in the sign-off run is not yet recorded (pending: ci_time).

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
     - The ring's starving current mixes a share that rises when hot (from the bias) with one that falls when hot and at low supply, so a band holds its frequency within about 2.5 % over the range.
     - Fixed. Row ring_band_drift of the sign-off configuration runs benches/ring_drift.sp at tt: both targets, calibrated at either end, stay inside the window (met at tt).
   * - S2
     - A single current split needs about 74 mV of v1 - v2 for a 9 to 1 split, which is 2 % of duty
       at 4 V per unit, so the loop gain is near 5 where 40 is needed.
     - duty row, pwcl_ok
     - A gain stage with a dc gain of about 29 at tt (22 at slow) drives the current split, and its integrator capacitor is the dominant pole, with the zero placed on the pump pole.
     - Fixed. The duty rows (bench pwcl) cover it, and the loop figures are in the PWCL chapter.
   * - S3
     - A write of ndiv after calibration changes the divider at once and leaves the ring in the old
       band with no new search.
     - lock after a frequency change
     - Every accepted ndiv write clears lock and cal_done and restarts the sequence from preset, and
       the divider takes the new N only at that restart.
     - Done. The control testbench's cases 24 and 25 write ndiv during the search and in lock and check that the divider pins move once, at the restart, and that the loop locks at the new N; case 31 does it with the PWCL's precharge checked through the new search.

Review of the first loop
------------------------

The first transistor loop was reviewed by reading its netlists, testbenches and chapters and by a sign-off run
of a fresh clone. The findings below are its cases A0 to A9. A row that is open names the pending key that
holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - A0
     - The integrator state of pwcl_amp (z, behind R2) is out of reach of the precharge. After a long
       disable z drifts towards a rail, the split is fully steered at release, the clock at the load stops,
       and pwcl_ok can still be set because v1 - v2 is near zero with both clocks stopped.
     - output, start-up
     - Reset z itself during ``pre`` through a stiff leg at vref, and make pwcl_ok need a clock at the load.
     - Fixed. A reset leg of twenty copies of the vref replica (M28 to M32 of pwcl_amp) ties z to vref
       during ``pre``. ``make pwcl-start`` (schematic, with the top's wires and the load_div2 buffer)
       starts z at vss on a supply ramped from 0 V at tt, slow and fast, and at vdd after a long disable
       at tt. None misses a cycle at the load, and all settle (50.26, 50.09 and 50.00 % cold at tt, slow
       and fast, 50.18 % re-enabled, 0.11 to 0.21 us after release, PWCL chapter, Start-up with z at a
       rail). pwcl_ok needs the load clock (tenvara_ctrl, input load_div2, cases 28 and 34 of the control
       testbench), and a load clock that stops in lock is recovered by the precharge pulse (B1).
   * - A1
     - The band holds over temperature and supply, but the ring's gain falls to about 0.77 of its cold
       value when hot, so a loop calibrated cold runs near 1.35 MHz hot, and about 2.75 MHz the other way.
     - bandwidth after trim
     - Make the pump current track the ring's relative gain over temperature and supply.
     - Open after three attempts (pending: review_A1). ``make model-drift`` at tt (the loop model
       chapter) misses both ways with the product's ring: 0.836 to 0.883 MHz calibrated cold and run hot, 4.83 to 5.10 MHz calibrated hot and run cold (schematic block runs). The
       fitted ring gain hot is 0.45 of its cold value, lower than the 0.77 estimated here. A pump that
       follows the ring's gain cannot hold both directions, because the trim counts the gain at the end
       where it runs. A thick-oxide control pair in the ring met the row in two attempts, but cut the
       highest band at slow and cold below 1000 MHz and uses devices outside the architecture's list, so
       it is not adopted (finding B8).
   * - A2
     - The PWCL preset of the split loop runs on a copy of the ring's buffer without the top's loads, so
       the duty term of ``locked`` reads the testbench's mismatch.
     - duty evidence of the loop
     - Preset the PWCL on the transistor ring at the preset vctrl with the top's loads and print the drift of
       z, v1 and v2 in the ten-cycle run.
     - Fixed in the loop testbench. The PWCL preset runs on the transistor ring inside the analog top with
       the pump off and the filter at the preset vctrl, in pieces of 0.25 us from the duty testbench's
       states, until z moves 0.2 mV or less in a piece. The ten-cycle runs print the drift of z, v1 and
       v2 (z at most 0.12 mV) and a load duty equal to the preset's within 0.15 % (tt, slow and fast,
       loop chapter, before the changes of A5 and A6). The sign-off run judges every corner.
   * - A3
     - The right sign in the ten-cycle run reads the pump, not the loop.
     - lock evidence
     - Two ten-cycle runs, reference 100 ps ahead and behind, compared with the drift that the loop gain
       predicts.
     - Fixed. Two ten-cycle runs, reference 100 ps ahead and behind, and the difference of their drifts
       must lie within 30 % of the fitted model's, as part of loop.locked: +5.66 % at tt, +16.15 % at
       slow, +6.10 % at fast (loop chapter). The 0.11 % was the ring runs' 5 ps time step against the
       loop decks' 20 ps, which ran the transistor ring 0.13 % slow. The ring runs now take the loop's
       step. The sign-off run judges every corner.
   * - A4
     - A vc driven far enough the wrong way stops the clock at the load at 1 GHz, with no recovery short of
       ``pre``.
     - output
     - Limit the reach of the split so that no vc from rail to rail stops the clock at any corner.
     - Fixed with B2 below. The bench pwcl_reach drives the gain stage to either rail at 500 and
       1000 MHz with 40 and 60 % input, and no case misses a cycle at any of the five corners. Before
       the reach followed the period, the clock at the load stopped at 1 GHz at every corner for 40 %
       input with vc up and 60 % input with vc down, and fixed floors of 3.75 and 5 uA, and of 4.5 and
       6.5 uA, did not bring it back.
   * - A5
     - At slow the pump sources carry 16.4 uA against 18.6 uA in the sinks, and the pump gain falls from
       4.25 to 1.46 V per unit of duty.
     - duty margin
     - A cascode or wider reference devices, so that the pump gain at slow is within 25 % of tt.
     - Fixed (rows pwcl_pump_gain and pwcl_pump_offset). The PMOS reference and the pump sources are
       32/4 um in 16 fingers, the sink mirror 6/4 um in 3 fingers and the feed M7 of pwcl_ref 5.8/4 um.
       The pump gain is 3.61 V at slow against 4.36 V at tt (83 %) and 3.69 to 4.47 V at fast, sf and
       fs, with the offset within 0.19 % (pwcl_offset, schematic, bias cell). The time constant at slow
       and 500 MHz is about 0.56 us. With this change and div2's new output inverter, the spread of the
       mismatch samples at tt and 1 GHz widened, and one sample at 40 % input came to rest at 52.32 %,
       over the limit. Its carrier and the states made again are under B7.
   * - A6
     - The whole loop settles at 49.38 % at the load and the duty testbench at 50.07 % with the same
       frequency and input.
     - a third of the duty margin
     - Trace the difference and mend it, or list it.
     - Fixed. The top's 10 fF wire on ref50, which no testbench of div2 or the PWCL carried, delayed the
       rise of ref50 by 10.4 ps more than its fall, and the load came to rest at 49.38 % against 50.15 %
       without the wire (``make duty-trace``, PWCL chapter, Duty in the whole loop, tt, 1000 MHz,
       schematic). div2's output inverter is now 1/2 um, sized with the wire in its testbench (skew -1.3
       to 1.6 ps over the five corners), and the duty and step testbenches carry the top's wires. The
       trace's top run then came to rest at 50.29 %, with ref50 at 50.10 % (before the changes of A0 and
       A5).
   * - A7
     - The step testbench feeds the core from ideal current sources, judges settling in control-language
       code and runs 40 minutes, so the settling rows stand outside the sign-off run.
     - settling rows unjudged
     - The bias cell, the tested step measurement, a settled start and a run just long enough to judge.
     - Fixed. The step testbench is the duty testbench's circuit with the bias cell, source, wires, loads
       and monitor, continued from the stored states at 40 and 60 % input and stepped to 50 %.
       ``python3 -m tenvara.step`` runs 0.4 us pieces until the step has ended, at rest or with the rest of
       it within half the band of the final, and measures both steps with the tested step_response and
       worst_step against the stored final at 50 % input (B6). It is the bench pwcl_step at every corner
       at 500 and 1000 MHz, and both rows are met at all ten cases (PWCL chapter, Settling).
   * - A8
     - The leaf schematics are written by generator scripts as grids of unconnected devices with net
       labels, so they cannot be read as circuits.
     - design review
     - Redraw each sheet by hand as a circuit with the sizing reasons beside the devices, compare the
       netlists device by device, and retire the generators.
     - Fixed. Every leaf sheet is drawn by hand as a circuit with the reason for each size beside its
       device, and the generators are gone. The netlist of each redrawn sheet matched the generated one
       device for device before any change to the circuit (``tools/netlist_compare``, 14 cells, schematics
       chapter). The ring and filter fault patches now patch ``cells/ring.sch`` and ``cells/lf.sch``.
   * - A9
     - loop_lock misses at sf and fs, and rows R10 to R12 of this table carried R1's text.
     - lock at every corner
     - Trace both misses to their causes, and restore the three rows.
     - Fixed. R10 to R12 are restored above. The fs miss and the sf start offset came from the loop
       testbench. The PFD's dynamic set nodes started near mid-supply and at fs resolved to a pending
       dn, and the edge run that sets the reference delay had the pump enabled. With both mended, the
       split form locks at all five corners in the sign-off run of a fresh clone (loop chapter,
       Failures). The PFD now clears both of its state nodes while cp_en is low (MP55 and MN53 of the
       PFD sheet), so the loop testbench starts it from that clear with no .ic on it, and the split form
       at tt still meets every loop figure (``signoff sim signoff/tenvara.toml loop --corner tt``,
       schematic, loop chapter). ``make startup`` runs the PFD from a supply ramp with cp_en low and then
       high at tt, slow, fast, sf and fs: up and dn at most 0.06 mV and the set nodes within 0.09 mV of
       vdd while cp_en is low, and one up and one dn pulse in each of the first three cycles (PFD
       chapter). The reset pulse stays within 150 to 250 ps at the five corners (192.5 ps at tt, 247.3 ps
       at slow). No whole-loop run starts from a supply ramp.

Review of the logic, models and corners
---------------------------------------

The findings of this review that the work has taken up so far are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - B0
     - tenvara_ctrl reads load_div2 and drives pwcl_pre, but neither analog top has such a pin, and the
       lock testbench takes the load clock from inside the hierarchy.
     - pwcl_ok, precharge
     - One pin list for the controller and both tops, the load clock leaving the top through its own
       buffer off ref50, and one precharge signal.
     - Fixed. Both tops have the pin load_div2, ref50 through an sg13g2_buf_2 with a 50 fF wire. The
       controller's pwcl_pre is gone, and the top makes pre as pwcl_en inverted (control chapter, Ports).
       ``tests/test_pins.py`` (``make test``) reads the controller, the real-number top and the SPICE top
       with its pin directions, and fails on a pin one has and another lacks, on a direction that differs
       and on a missing or garbled file. The lock testbench runs the product top ``tenvara_top``, which
       wires the controller to the real-number top through those pins alone (``make lock``, 22.552 us at
       N = 8 and 16, model). div2's testbench carries the buffer and its wire: rise minus fall
       clock-to-output -0.4, 2.3, 0.5, -1.3 and 1.5 ps at tt, slow, fast, sf and fs (divide-by-2 chapter,
       schematic). The PWCL's duty, step, reach and duty-trace testbenches load ref50 with the same
       buffer and wire, and the stored PWCL states were made again with it (``make pwcl-preset``, PWCL
       chapter, Settled start).
   * - B1
     - Nothing precharges the PWCL after reset, so the search's frequency steps reach a live PWCL, and a
       load clock that stops stays stopped while the frequency loop reports lock.
     - output, recovery
     - Precharge from the preset step to ACQUIRE on every restart, and in lock pulse the precharge when
       the load count stops.
     - Fixed. pwcl_en, whose inverse is ``pre``, is low from reset and from every restart (ndiv write,
       restart bit, and a loss of lock that has not relocked within 16 windows) until the sequencer
       enters ACQUIRE, and stays low in FAIL. In lock, a load count that stands still for 4 reference
       cycles clears pwcl_ok, drives pwcl_en low for 64 cycles and sets the sticky status bit lcs. The
       control testbench's cases 30 to 34 check the precharge through the cold start, both restarts and
       the restart after a loss of lock, and the stopped load clock with its pulse, the clock back and
       pwcl_ok set again, and a clock that stays stopped with a second pulse (``make logic``, 0 failures
       in 36 cases). ``make pwcl-recover`` (schematic, 1 GHz) starts the gain stage at the rail that stops
       the load clock; the stop holds itself with the loop live for 32 reference cycles at tt and slow,
       and with the controller's pulse the clock is back within 1 reference cycle at tt and 2 at slow,
       with 50.26 and 50.37 % at tt and 49.96 and 50.11 % at slow 3 us after the stop (PWCL chapter,
       Recovery from a stopped load clock). Since the split's reach follows the period (B2), no rail of the
       gain stage stops the load clock any more, so this run has no stop to recover from. It was not run
       again, and no other way to stop the load clock has been built into it.
   * - B2
     - The split's reach is fixed in time, so the delay that 500 MHz needs swallows the pulse at 1 GHz.
     - output
     - Make the reach a share of the period, with the split's tail scaled by a code from N.
     - Fixed. The bias cell's i_cs is 2.5 uA times (8 + code), with the code N - 8 on four new pins, so
       the tail and both floors of the split double from 500 to 1000 MHz (bias chapter, Reach legs). The
       pull-down floor is 0.2 of the tail, because 0.175 let the pulse vanish at sf and 1 GHz with vc up.
       pwcl_reach misses no cycle at any corner at 500 and 1000 MHz. The narrowest margin towards 50 %
       is 0.89 % at slow, 1000 MHz and 40 % input, where the duty testbench from precharge comes to rest
       at 49.69 % with v1 - v2 at 15.6 mV on average, about 3 mV inside the monitor's threshold (PWCL
       chapter, Reach of the split, and Limitations). The stored states made again with the reach code come
       to rest at 49.69 to 50.66 % over the five corners at 500 and 1000 MHz with 40 and 60 % input
       (``make pwcl-preset``, schematic); slow at 1000 MHz and 40 % input needed nine runs.
   * - B3
     - The monitor's outputs reach the pwcl_ok counter on the rising edge of ref_clk, the edge on which
       the monitor moves them.
     - pwcl_ok
     - Sample pwcl_hi and pwcl_lo on the falling edge of ref_clk.
     - Fixed. tenvara_ctrl samples both on the falling edge. The control testbench's case 35 leaves
       pwcl_hi unknown from each monitor edge until 1 to 2 ns later and checks that pwcl_ok follows only
       the resolved decisions, and the sign-off fault ``tests/faults/ctrl_monitor_rising.patch`` moves the
       sampling back to the rising edge, which the logic bench row must catch (control chapter, Fault).
       The monitor's clock-to-output delay goes into the flow's constraints with the flow (pending: flow).
   * - B4
     - ndiv accepts 17 to 31, and the loop reports lock above 1 GHz, where nothing is verified.
     - range
     - ndiv takes 8 to 16, and other values are refused and flagged.
     - Fixed. The control testbench's case 36 writes 7, 17 and 31 and case 26 writes 7, 17, 31, 32, 255
       and 0; each sets err and leaves N and the divider pins at 16 (control chapter, Registers).
   * - B5
     - The PWCL's linear model ran at typical values at every corner, with the control stage, chain and
       divider delays assumed and the phase margin row judged from tt figures.
     - phase margin
     - Fit every key of the PWCL model from block runs at the corner of the run.
     - Fixed. The loop model testbench fits the pump gain, Gm, the plant slope of each case, the control
       stage's delay at 500 MHz and 1 GHz, the chain's delay and the divider's delay at each corner, from
       block testbenches fed by the bias cell with the reach code of their clock, and writes them into the
       corner's parameter file. ``pwcl_pm_deg`` is 86.05 deg at tt, 93.06 deg at slow, 88.08 deg at
       fast, 85.39 deg at sf and 87.17 deg at fs (loop model chapter, section PWCL). With the fitted delays the
       real-number cold start at slow first failed to lock at N = 16, because cp_en rose on the reference
       edge that fdiv had just followed, and the first pump pulse ran almost a whole cycle the wrong way.
       cp_en now rises on the falling edge of ref_clk, so the first pair the PFD sees is the nearest. The
       cold start locks at 22.552 us at tt, slow, sf and fs and 23.704 us at fast, and at 32 closing
       phases at each corner (``python3 -m tenvara.lock --params`` on each corner's fitted file and on
       copies with the divider delay stepped through the reference cycle, model; loop model chapter,
       Closing phase). The control testbench's cases 38 to 41 close the loop with fdiv 0.5 to 15.5 ns
       after the reference edge (``make logic``).
   * - B6
     - The step testbench judged each step against its own end, so at slow and 500 MHz two steps that
       stopped short from either side failed a case that settles, and at fast and 500 MHz a second rest
       point was possible.
     - settling
     - Judge both steps against a state at rest at 50 % input, and settle the fast case once in one
       continuous run from precharge.
     - Fixed for the settling rows, open for the second rest point. ``make pwcl-preset`` stores a state
       at rest at 50 % input for each corner and frequency by the duty testbench's own rule, and
       ``python3 -m tenvara.step`` judges both steps against it and prints the gap between their ends
       (step_gap_pct); a step fails if that state is missing or not at rest. From the remade states,
       every corner at 500 and 1000 MHz settles in 0.25 to 0.864 us with at most 5.43 % overshoot,
       with the ends at most 0.015 % apart (``python3 -m tenvara.step --corner C --fclk F --jobs 2``
       at slow, fast and fs, ``signoff sim ... pwcl_step`` at tt and sf, schematic; PWCL chapter,
       Settling). One
       continuous run of 3.5 us at fast, 500 MHz and 50 % input rests at 50.500 % with div2 as it starts
       and at 50.559 % with div2 flipped (``make pwcl-continuous``, schematic), so a second rest point
       set by div2's phase against the monitor's clock remains, 0.06 % from the first. The duty rows
       still start from one state a case (pending: review_B6_rest_points).
   * - B7
     - One mismatch sample came to rest at 52.3 %, and the listed carrier moves both pumps alike.
     - duty over mismatch
     - Find the carrier block by block and give it the area for a sigma of 0.5 % or less.
     - Carrier found, sigma aim missed. ``python3 -m tenvara.mismatch`` (``make pwcl-mismatch``) runs
       the duty or pump offset testbench with the mismatch of one block or one pump instance, and
       reproduces the whole sample to ten digits with every block on. The pumps carry the offset, about
       half of it in their steering switches, while pwcl_ref, div2, the chain and the gain stage each
       give less than 0.1 % (PWCL chapter, Mismatch). Four times the switches' area brings the sigma of
       both pumps from 0.86 to 0.58 %, but each of three sizes tried takes the pump gain below its row
       at tt or slow, so the switches stay as they were (pending: review_B7_sigma). duty_mismatch is met
       over the eight samples of the remade states, 48.52 to 51.09 % (``make pwcl-preset``, tt,
       1000 MHz, schematic).
   * - B8
     - The ring's range misses at slow and cold (978.7 MHz at the top) and at fast, hot and 1.14 V
       (523.0 MHz at the bottom), ring_band_drift misses at fast, and the bandwidth drifts about 2.4
       times each way after trim.
     - range, band hold, bandwidth after trim
     - Widen the band step against the 55 % overlap, and hold the ring's gain over temperature and
       supply.
     - Range and band hold fixed. The band unit is 4.9 um square (C2 below) with lighter switches and
       stage inverters: 452.6 MHz at the bottom at fast, hot and 1.14 V, 1043.8 MHz at the top at slow
       and cold, least overlap 36.4 % (crossings, schematic), and ring_band_drift met at all five corners
       (ring chapter). The bandwidth drift stays open (A1 above, pending: review_A1).

Faults at the extremes of temperature and supply
------------------------------------------------

These faults appeared at combinations of process, supply and temperature that neither the sign-off corners
nor the crossings held. Each now has its own row in the sign-off run at the point where it was found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - C1
     - Hot, the divider lost one input cycle a period below 1.3 GHz, as charge sharing lifted the first
       cell's floating q_x.
     - frequency plan
     - Clock PMOS next to q_x and m_x, weak q_x keeper.
     - Fixed. Both div_count_hot rows met (divider chapter).
   * - C2
     - Band 0 runs at 511.0 MHz at fast, 125 C and 1.26 V, a point no run covered.
     - range
     - Band unit from 4.7 to 4.9 um square.
     - Fixed. Row range_low_hot gives 484.5 MHz there (ring chapter, schematic).
   * - C3
     - At fast, 125 C and 1.26 V the load rests at 52.385 %, as the split's off side conducts.
     - duty
     - Three attempts at the split, each reverted.
     - Open. Row duty_hot missed (PWCL chapter, pending: tenvara:spec:duty_hot).
