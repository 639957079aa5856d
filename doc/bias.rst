Bias
====

The bias cell holds two references. A beta multiplier with a start-up circuit supplies the ring, the
control stage, the PWCL pumps and the PWCL amplifier. A V/R reference supplies the main pump, whose unit
current must follow VDD / R_ref so that Icp R_lf is a ratio of two rppd resistors (the architecture, Loop
parameters). Every output is the drain of a PMOS mirror and sources its current into a diode-connected
NMOS inside the consumer.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
vdd        inout      supply
vss        inout      ground
en         in         high enables every output, low powers the cell down
i_cp       out        10 uA = 5 Iu into the pump's ``ib``, VDD / (2 R_ref)
i_ring     out        20 uA into the ring
i_cs       out        2.5 uA x (8 + code) into the PWCL's split, 20 uA at code 0
i_pcp      out        20 uA into the PWCL pumps
i_amp      out        10 uA into the PWCL amplifier
reach3     in         reach code, MSB, N - 8 from the controller
reach2     in         reach code
reach1     in         reach code
reach0     in         reach code, LSB
=========  =========  ==========================================================

Beta multiplier
---------------

M5 is the diode of the multiplier and M6, four times wider, carries the same current with R1 in its source.
The PMOS pair M3 and M4 closes the loop. The branch current is 10 uA at tt with R1 of 37.6 um by 1 um in
rppd (about 9.7 kohm). Every PMOS in the mirror is a unit of 8 um by 2 um in two fingers, so that the
outputs are whole units: two for each 20 uA output and one for i_amp. The long channel keeps the supply
sensitivity low, and the overdrive of about 0.25 V leaves headroom at 1.14 V above the consumer's diode.

The start-up circuit senses nb. While nb is low, the weak pull-up M7 (0.15 um by 10 um) holds st high and
M9 pulls pb down, which turns the mirror on. Once the loop runs, M8 pulls st to about 10 mV and M9 is off.
M7 then draws about 0.3 uA. M9 is kept weak (0.3 um by 4 um) because a strong kick makes the outputs
overshoot while nb catches up. With M9 of 1 um by 0.5 um, i_ring reached four times its value for about
40 ns after en rose.

V/R reference
-------------

R2 and R3, two equal rppd units, divide VDD by two. The amplifier M18 to M22 forces the drain of M23 to the
same voltage across R4 (R_ref, 60 kohm, the same unit), so M23 carries VDD / (2 R_ref) and M25 copies it to
i_cp. The amplifier has an NMOS pair in weak inversion, which keeps its 2.5 uA tail in saturation at an input
of 0.57 V, and the 0.5 pF Miller capacitor C1 from og to x puts its unity-gain frequency near 8 MHz by estimate from
its transconductance. i_cp overshoots by about 7 % once, for 50 ns, when en rises. R_ref and the
filter's R are both rppd of 1 um width, so the pump current times the filter resistance depends on VDD and on
a resistor ratio only. i_cp therefore moves with the supply and with the rppd corner by design (-15 % at
slow, +18 % at fast), and the pump trim removes the remaining gain error of the ring.

Reach legs
----------

The PWCL's split must move the weak edge of the control stage by a share of the clock period, so its tail
current follows the clock frequency. Four binary legs add to the 20 uA of i_cs in steps of 2.5 uA, selected
by the reach code. The controller sets the code to N - 8 together with N, so i_cs is 20 uA at N = 8
(500 MHz) and 40 uA at N = 16 (1000 MHz), and the tail current times the period stays near 40 uA ns.

Each leg is a PMOS on pb, cut from the same 2 um long mirror as the other outputs. Its switch is a PMOS in
series on the drain side, driven by a static inverter of the code bit, so the mirror gates see no switching
and the switch takes its drop from the leg's headroom, not from its gate drive. Each switch is half the
width of its leg at 0.13 um, and drops about 15 mV. The code is static in lock, so the charge that an
off leg's drain holds near vdd is let into i_cs only when N changes.

=======  ============  ===========  ============================================
Code     i_cs (uA)     Error (%)    Bench
=======  ============  ===========  ============================================
0        19.95         0.00         bias_reach
1        22.54         +0.42        bias_reach
2        24.90         -0.17        bias_reach
3        27.49         +0.19        bias_reach
4        29.85         -0.29        bias_reach
5        32.44         +0.03        bias_reach
6        34.79         -0.37        bias_reach
7        37.38         -0.09        bias_reach
8        39.74         -0.43        bias_reach
=======  ============  ===========  ============================================

The error is i_cs against the code 0 value times (8 + code) / 8. The figures are from
``tools/sim benches/bias_reach.sp --corner tt --cells bias`` (schematic), an operating point at each code
with i_cs in a copy of the split's tail diode. The other corners were not run with this testbench. The 2.5 uA
leg is half a unit finger, so its ratio rests on the finger width as well as the count, and the odd codes
run up to 0.42 % high.

Power-down
----------

en low turns M11 and M24 on, which pull pb and og to vdd, and M12, which pulls nb to vss. M17 opens the top
of the divider and M10 opens the start-up path, so nothing draws current. Every node then has a path to a
rail: the divider taps and x through their resistors, ns through R1, st through M7. The measured supply
current in power-down is 4.5 nA at tt and 95 nA at slow, which is leakage.

Devices
-------

=======================  =================  =================================================
Device                   Size (w / l, ng)   Reason
=======================  =================  =================================================
M3, M4, M16, M23, M25    8 / 2 um, 2        one 10 uA unit, overdrive near 0.25 V
M13, M14, M15            16 / 2 um, 4       two units, 20 uA
M5                       4 / 2 um           diode of the multiplier
M6                       16 / 2 um, 4       four times M5
R1                       1 / 37.6 um        sets 10 uA at tt
R2, R3, R4               1 / 232 um         60 kohm units, R4 is R_ref
M19, M20                 4 / 1 um           amplifier pair, weak inversion
M21, M22                 2 / 2 um           amplifier load
M18                      1 / 2 um           2.5 uA tail from nb
C1                       18 / 18 um         0.5 pF Miller capacitor
M17                      4 / 0.13 um        divider gate, 0.5 % of the divider
M7                       0.15 / 10 um       weak start-up pull-up
M9                       0.3 / 4 um         start-up kick, limits the overshoot
M26                      16 / 2 um, 4       reach leg of 20 uA, two units
M30                      8 / 2 um, 2        reach leg of 10 uA, one unit
M34                      4 / 2 um           reach leg of 5 uA, one unit finger
M38                      2 / 2 um           reach leg of 2.5 uA, half a unit finger
M27, M31, M35, M39       8, 4, 2, 1 / 0.13  leg switches, half their leg's width
=======================  =================  =================================================

The inverters of the code bits (M28 and M29, M32 and M33, M36 and M37, M40 and M41) are 0.5 um PMOS and
0.3 um NMOS at 0.13 um.

Every internal node carries a 2 fF wire load (cap_cpara), and i_cs carries 5 fF for its route along
the reach legs.

Results
-------

The testbench ``benches/bias.sp`` ramps the supply from 0 V to VDD in 1 us with en following it through two
inverters, loads each output with a diode-connected NMOS through a 0 V meter, takes en low from 4 us to
6 us, and runs to 9 us. The settled values are averages over 3.4 to 3.5 us. The start-up and restart times
are the last times at which i_cp or i_ring lies outside 5 % of its settled value, and peak_ring_pct is the
largest overshoot of i_ring after the restart. It runs through ``tools/sim`` with ``--cells bias``. Every
figure is from the schematic.

==================  ===============  ========  ========  ========  ========
Figure              Bench            tt        slow      fast      source
==================  ===============  ========  ========  ========  ========
startup_us          bias             0.95      0.95      0.95      schematic
restart_us          bias             0.42      0.44      0.36      schematic
peak_ring_pct       bias             1.1       0.1       7.8       schematic
i_cp_ua             bias             10.02     8.46      11.85     schematic
i_ring_ua           bias             19.96     23.93     18.48     schematic
i_cs_ua             bias             19.96     23.93     18.48     schematic
i_pcp_ua            bias             19.96     23.93     18.48     schematic
i_amp_ua            bias             9.98      11.97     9.24      schematic
idd_ua              bias             122.4     135.8     121.4     schematic
idd_off_na          bias             4.5       94.8      0.2       schematic
i_off_na            bias             2.6       9.2       1.7       schematic
==================  ===============  ========  ========  ========  ========

The start-up time is set by the ramp itself, because i_cp follows VDD. Across the three corners the
multiplier outputs spread from -7.6 % to +19.7 % of nominal, since their current rises with temperature,
and i_cp spreads from -15.4 % to +18.5 % as VDD / R_ref. The restart values after the power-down window equal
the first settled values to the printed precision.

Design failures
---------------

=====================================  ============================================  ============================================
Failure                                Cause                                         Fix
=====================================  ============================================  ============================================
multiplier current 49 uA, not 10 uA    R1 of 3.2 kohm from a square-law estimate,    R1 raised to 9.7 kohm from a sweep of its
                                       while M5 and M6 run near weak inversion       length
i_ring at four times nominal for       start-up device M9 of 1 um by 0.5 um pulled   M9 reduced to 0.3 um by 4 um
40 ns after en rises                   pb too hard while nb was low
restart time measure failed at fast    a ``when`` crossing fell before its window,   start-up and restart taken from the
                                       and a failed measure is an error              vectors as the last time outside a 5 %
                                                                                     band
=====================================  ============================================  ============================================
