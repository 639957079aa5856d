Behavioural loop
================

The testbench ``benches/loop_behavioural.sp`` closes the loop at N = 16 with a behavioural reference,
phase detector, pump, oscillator and divider around the real loop filter in the kit's passives. Its
response to the starting phase error is the reference against which the transistor loop is compared, and
it is the form of the settling run that the specification allows in place of a transistor run that would
take too long. The figures below come from this deck, neither from the model nor from a schematic.

Blocks
------

================  ======================================================  =================================
Block             Model                                                   Values at tt
================  ======================================================  =================================
reference         XSPICE ``d_osc`` at a fixed control                     62.5 MHz
phase detector    two ``d_dff`` with D high, reset together through a     reset delay 200 ps (gate 190 ps,
                  ``d_and``                                               flop 10 ps)
pump              ``dac_bridge`` of up and dn with 20 ps edges, and a     Icp = 58 uA
                  current source Icp (up - dn) / VDD into vctrl
filter            R in rppd (w 1 um, l 30.86 um), C1 in twelve cap_cmim   7.998 kohm, 89.98 pF, 3.000 pF
                  (70.65 um square), C2 in one cap_cmim (44.67 um
                  square)
oscillator        ``d_osc``, a phase integrator with a linear gain        1 GHz at vctrl = 0.6 V,
                                                                          Kvco = 320 MHz/V
divider           ``d_fdiv``, eight cycles high                           N = 16
observation       ``dac_bridge`` of ref, fdiv and the oscillator (clk)    40 ps edges
================  ======================================================  =================================

Every XSPICE delay is set, because the default of 1 ns would stand in the loop. The oscillator and the
divider are digital models because they schedule each edge at its computed time. Nothing in the loop goes
through an ``adc_bridge``, which would move each edge to the next time point. The deck prints the values
of its filter devices (``filter_r_kohm``, ``filter_c1_pf``, ``filter_c2_pf``) from copies of them outside
the loop, one resistor at 0.1 V and one unit of each capacitor on a 0.1 V/us ramp.

The deck runs through ``tools/sim`` with ``--cells none``, since it needs no cell netlist. It uses the
kit's models for the passives, so the filter follows the corner while the behavioural blocks do not.

Loop parameters
---------------

These are the values of the architecture (Loop parameters) that the deck reproduces at tt.

=============================  ===============
Quantity                       Value
=============================  ===============
Kvco / N                       20 MHz/V
Icp                            58 uA
R, C1, C2                      8 kohm, 90 pF, 3 pF
crossover, phase margin        1.4 MHz, 69 deg
closed-loop bandwidth          2.0 MHz
peaking                        1.0 dB
=============================  ===============

Start and judgement
-------------------

vctrl and the node between R and C1 start at the lock voltage of 0.6 V by ``.ic``. The divider starts at
count 12, so that fdiv rises on the fifth oscillator edge at 4.5 ns, and the reference is set 1 ns (``lag``)
ahead of it. The run lasts 5 us with a maximum step of 20 ps, which is 50 steps per oscillator cycle.

ref, fdiv and clk are written with ``wrdata`` and judged by ``python3 -m tenvara.measure`` in the deck
itself (see the measurements reference). ``lock`` gives the locked figure over the last 64 reference
cycles. The duty condition is left out with ``--without-duty``, because the deck has no PWCL and no load.
``offsets`` gives the mean and spread of the offset over the same cycles, its settling time, and the
whole response in ``offset.txt``. The offset is the fdiv edge minus its ref edge, so it starts at about
+1 ns.

Results
-------

The run at tt is
``python3 tools/sim benches/loop_behavioural.sp --corner tt --out build/run/meas/loop_tt --cells none``.
The same deck was also run at slow and fast, where only the passives, the supply and the temperature
change. The settling time is that of the first fdiv edge after which every offset stays within 20 ps of
the final mean, counted from the start of the run (the phase error acts from the first ref edge at
3.52 ns). The CPU time is ngspice's total analysis time for about 288,000 time points. It ranged from 3.3
to 6.7 s at tt with the load of other runs on the machine, and the whole run, measurement included, takes
under 15 s.

========  ======  ================  ===========  ============  ===============  ========  ========
Corner    Locked  Worst deviation   Mean offset  Count errors  Unmatched edges  Settling  CPU time
========  ======  ================  ===========  ============  ===============  ========  ========
tt        yes     0.21 ps           -0.19 ps     0             0                1.52 us   3.3 s
slow      yes     0.41 ps           -0.59 ps     0             0                1.57 us   5.8 s
fast      yes     0.03 ps           -0.02 ps     0             0                1.43 us   5.2 s
========  ======  ================  ===========  ============  ===============  ========  ========

========  ===========  ========  ========
Corner    R            C1        C2
========  ===========  ========  ========
tt        7.998 kohm   89.98 pF  3.000 pF
slow      8.964 kohm   99.00 pF  3.301 pF
fast      7.142 kohm   80.98 pF  2.700 pF
========  ===========  ========  ========

The oscillator period over the last 1024 cycles is 1000.0 ps at every corner. A copy of the deck at tt that
wrote up, dn and vctrl from 3.5 to 4 us showed vctrl within 2 uV of 0.6 V, and up and dn each 201 ps wide
(the reset delay and the flop's 1 ps).

Step response
-------------

The phase error against time at tt, as the offset of the fdiv edge nearest each time. The largest
undershoot is -111.5 ps at 0.435 us.

==============  ==========
fdiv edge (us)  Offset (ps)
==============  ==========
0.005           997.3
0.052           705.5
0.100           395.2
0.148           179.2
0.196           45.2
0.260           -51.5
0.307           -86.9
0.403           -110.9
0.499           -107.9
0.611           -94.7
0.755           -75.9
1.012           -49.3
1.252           -32.5
1.508           -20.6
2.004           -8.6
2.500           -3.7
3.012           -1.7
4.004           -0.4
==============  ==========

Design notes
------------

The first version of the deck integrated the oscillator's phase on a capacitor with a B-source, derived
fdiv from that phase and fed it to the flip-flops through an ``adc_bridge``. Its response stalled on
plateaus up to 100 ns long (at -68 ps near 0.9 us) and ended on a static offset of -5 ps. The bridge moved
every fdiv edge to the next time point, and because the time points after each reference edge fall on the
same grid, the phase detector saw the same difference (-51.6 ps) cycle after cycle. Neither a resistor and
capacitor in front of the bridge nor a sharper fdiv edge shortened the time step enough. The oscillator
and divider were replaced by ``d_osc`` and ``d_fdiv``, whose edges are scheduled at computed times, and the
reference by a ``d_osc``. The response then follows a smooth curve, and the static offset fell to 0.2 ps.
