Measurements
============

The clock figures of the benches are computed by ``tenvara.measure`` from waveforms that ngspice writes
with ``wrdata``. The file format is wrdata's default: one row per time point, and for every vector a pair
of columns holding time and value. The options ``wr_singlescale`` and ``wr_vecnames`` must not be set. A
file may hold several vectors, and a signal is then named ``FILE:K`` with K counted from 1.

Every measurement raises ``MeasureError`` rather than return a partial answer. A file that is missing,
empty, not text, of uneven width, not numeric, holding nan or inf, with differing time columns or with
time running backwards is refused, and so is a record with fewer cycles than the measurement needs.

Definitions
-----------

All edges are taken at VDD/2 by linear interpolation between the two time points that enclose the
crossing. A point at exactly VDD/2 counts as high.

=====================  ======================================================================================
Measurement            Definition
=====================  ======================================================================================
``crossings``          Rising or falling crossing times of a level.
``duty_series``        For every whole cycle, from one rising crossing to the next, the high time over the
                       period. The cycle's time is its first rising crossing.
``duty``               Mean of the cycle duties over the last 50 whole cycles (``cycles`` sets the count).
``period``             Mean period of the last 50 whole cycles from rising crossings.
``frequency``          Inverse of ``period``.
``edge_offsets``       For every fdiv rising edge, its time minus that of the nearest ref rising edge, so a
                       lagging fdiv gives a positive offset. An fdiv edge more than half a reference period
                       outside the ref record is dropped.
``offset_spread``      Mean and peak-to-peak of a set of offsets.
``settle_time``        Time of the first sample after which a series stays within a band of its final
                       value, or none if its last sample lies outside.
``cycle_counts``       Fast rising edges in each interval [t_k, t_k+1) of a set of boundaries.
``lock_verdict``       The locked figure below.
``step_response``      Settling time and overshoot of the duty after one input step, against a given final
                       duty (PWCL steps below).
``worst_step``         The largest settling time and the largest overshoot of several step responses, and
                       which step gave each. A step that has not settled is refused.
``step_figures``       Settling time and overshoot of a series of steps, each judged against the end of its
                       own hold.
``cycle_offsets``      The offset of fdiv to each of the first K ref edges, where every one of them must
                       have exactly one fdiv edge nearest to it.
``step_error``         The phase-step comparison below.
``drift_error``        A measured drift over a predicted one, less one. A predicted drift of zero is refused.
``clock_back``         The first rising crossing at or after a start time from which every cycle to the end of
                       the record is within 10 % of a given period, or none if the record ends more than 1.1
                       periods after its last rising crossing.
``duty_before``        Mean duty of the last 50 whole cycles that end at or before a given time.
=====================  ======================================================================================

Lock
~~~~

The loop is judged over the last 64 whole reference cycles whose closing ref edge lies at least half a
reference period before the end of the record. It is locked when all of these hold:

- every fdiv edge is within 20 ps of the mean offset to its ref edge,
- the mean offset is below 200 ps in magnitude,
- each reference cycle holds exactly N ring cycles,
- the duty at the load, over the load cycles that start in the window, is 48 to 52 %.

Every ref edge of the window must have exactly one fdiv edge nearest to it. Each missing or extra edge
counts as an unmatched edge and fails lock. The ring cycles are counted in windows of exactly one
reference period that are moved, all by the same amount, to the middle of the ring cycle around the first
ref edge. A ring edge that falls on a ref edge would otherwise be counted in either cycle by a picosecond
of difference, and a locked loop could read N - 1 and N + 1. Without a load signal the duty condition is
left out and the duty figure is absent.

Phase step
~~~~~~~~~~

A phase step is compared as two series of fdiv offsets, one per reference cycle, measured and predicted
from the same first offset. The step error is the largest difference of the two series in any cycle,
divided by the magnitude of the measured first offset. Series of unequal length, of fewer than two cycles,
holding nan or inf, or with a first offset of zero are refused.

PWCL steps
~~~~~~~~~~

``step_response`` judges one step of the input duty at a known time against a final duty that the caller
has measured at rest. Only the load cycles that start at or after the step count. The settling time runs
from the step to the end of the last cycle that lies more than 1 % (absolute) from the final duty, which is
the last entry into the band. It is absent when the last cycle of the record lies outside the band, and a
step that enters the band at once settles in 0.

The first cycle outside the 1 % band sets the side of the excursion. Overshoot is the largest excursion past
the final value, on the other side, after the duty first reaches the final value, as a share of the 10 %
step. The jump of the load duty that follows the input step before the loop acts comes before that crossing
and is not counted, so a first-order recovery gives 0 %.

``step_figures`` serves a record of several steps, each given by its time and hold, for example 50, 60, 50,
40 and 50 %. A step's window holds the whole load cycles that start at or after the step and end by the end
of its hold, so a cycle that straddles a step time belongs to neither window. The final value is the mean
duty of the cycles in the last quarter of the hold, and a step settles only if every cycle of that quarter
lies within 1 %. A step that does not settle reports its whole hold as its settling time, which is larger
than any settled figure of that hold. Because a slow drift within 1 % of its own mean reads as settled, the
hold must be long enough that the last quarter no longer drifts.

Command line
------------

``python3 -m tenvara.measure COMMAND SIGNAL... --vdd V`` prints ``name = number`` lines and exits with 1,
after a line starting with ``error:`` on stderr, when a measurement cannot be made or a figure is not a
number. ``--vdd`` is required because every edge is taken at VDD/2 of the corner's supply.

===========  ===================================  ===========================================================
Command      Signals and options                  Figures
===========  ===================================  ===========================================================
duty         SIGNAL, ``--cycles`` 50              ``duty_pct``
period       SIGNAL, ``--cycles`` 50              ``period_ps``, ``freq_mhz``
offsets      REF FDIV, ``--cycles`` 64,           ``offset_mean_ps`` and ``offset_spread_ps`` over the last
             ``--band`` 20 ps, ``--series FILE``  cycles, ``offset_settle_us`` (offset within the band of
                                                  that mean from then on), ``offset_first_ps``
count        FAST SLOW, ``--cycles`` 64           ``count_min``, ``count_max``
lock         REF FDIV CLOCK, ``--n``,             ``locked`` (1 or 0), ``worst_deviation_ps``,
             ``--load SIGNAL`` or                 ``mean_offset_ps``, ``count_errors``, ``unmatched_edges``,
             ``--without-duty``                   ``duty_pct`` (with a load only)
step         SIGNAL, ``--steps`` t1,t2,...,       ``settle_us``, ``overshoot_pct``, ``unsettled_steps``,
             ``--hold``, ``--size`` 0.10          ``stepK_settle_us`` and ``stepK_overshoot_pct`` per step
===========  ===================================  ===========================================================

The ``lock`` command needs either a load or ``--without-duty``, so that a loop bench cannot leave the duty
condition out by omission. ``--series`` writes the time and offset of every fdiv edge, which is the loop's
response to its starting phase error.

Tests
-----

``tests/test_measure.py`` runs in a few seconds with ``python3 -m pytest -q tests``. Its signals have known
answers. Most are built in the test as trapezoid clocks with 40 ps edges sampled every 5 or 10 ps. The
others are read from a file that ngspice writes during the test from ``tests/cases/pulses.sp``: two 1 GHz
pulse trains with 50 ps edges, duties of 35 and 50 % and a 123 ps offset between them.

===================================  ======================================================================
Case                                 What it catches
===================================  ======================================================================
ngspice file                         format, vector index, duty 35 and 50 %, period, offset 123 ps
garbled files                        empty, binary, missing, not numeric, nan (in the second vector too),
                                     uneven, backwards and mismatched time, each refused with its reason,
                                     and a non-zero exit of the command line
ramps                                interpolation, rising against falling edge
duty 30 and 62 %                     swapped edges (70 %), factor 2, cycle start times
duty change after 60 cycles          only the last 50 cycles are averaged
period 2 ns                          period and frequency
offsets of +150 and -80 ps           sign, mean, spread, nearest edge, edges outside the record
counts 16, 17, 16                    interval counting
ring record shorter than ref          count refused rather than read short
ring edges on jittered ref edges     exact counts through the moved windows
late fdiv edge first or last         worst deviation in both orders
mean offset of +-190 and +-210 ps    limit in magnitude with both signs
ring at 17 per reference period      count errors
load duty 47.5 to 52.5 %             duty window
missing fdiv edge                    unmatched edge
short record                         refused
first-order recoveries               settling of tau ln 10, overshoot 0 %, new final values
slowest step first or last           worst settling in both orders
underdamped recoveries               overshoot against its closed form, in both orders and both signs
half-size excursion                  overshoot as a share of the step (a factor of 2)
ripple of +-0.9 %                    final value taken as the tail mean
sustained oscillation                step never settles and reports its hold
disturbance in the last quarter      unsettled step
short record, overlapping holds      refused
steps from a clock waveform          duty series and step figures together, and the command line
one step up and down                 settling of tau ln 10 and overshoot against its closed form with both
                                     signs, half the overshoot for twice the step
final 0.5 % high                     settling judged against the given final, none with the final 2 % off
cycles before the step               left out
jump inside the band                 settles at once
slow step up or down                 worst settling and overshoot from different steps, in both orders
unsettled or no step                 refused by ``worst_step``
bad step input                       final nan or absent, negative step, no cycle after the step, nan in
                                     the series, time running backwards
===================================  ======================================================================
