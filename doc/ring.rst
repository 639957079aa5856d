Ring oscillator
===============

The ring is three current-starved inverters at twice the minimum length (0.26 um). Each stage has its own
PMOS and NMOS starving device, and both are mirrored from one reference current, so rising and falling
edges are limited alike and the output stays near 50 % duty. A 5-bit binary bank of switched cap_cmim
capacitors on every ring node sets the band, and vctrl trims the reference current over the tuning window
of 0.3 to 0.7 VDD. An inverter pair buffers node x1 to the full-swing output ``out`` (ck_vco).

Ports
-----

=======  =========  ==============================================================================
Port     Direction  Function
=======  =========  ==============================================================================
vdd      inout      supply
vss      inout      ground
vctrl    in         fine tuning, frequency rises with vctrl; drives gates only
band4    in         band code, MSB first; code 0 is the slowest band, a high bit removes capacitance
band3    in
band2    in
band1    in
band0    in
ib       in         20 uA from the bias cell (``i_ring``), sunk by the diode MIB
out      out        buffered ring output, full-swing CMOS
=======  =========  ==============================================================================

Design
------

Reference current
~~~~~~~~~~~~~~~~~

The starving devices carry 28 times the reference current that flows in the PMOS diode MPD. The reference
is the sum of three parts at tt and 0.5 VDD:

========  ========================================  =======  ======================================
Part      Device                                    Current  Behaviour
========  ========================================  =======  ======================================
fixed     MFIX, three times ib                      62 uA    follows ib, which rises when hot
falling   MX, gate at vdd                           24 uA    falls when hot and at low supply
control   MCN adds, MCP removes, both degenerated   +7 uA    -10 to +24 uA over the window
total     MPD                                       93 uA
========  ========================================  =======  ======================================

A lightly starved ring slows by a third from -40 C at 1.26 V to 125 C at 1.14 V, far more than the fine
range. The ring is therefore starved harder when cold than when hot. The bias cell's ``i_ring`` rises from
15.7 uA to 27.9 uA between those two ends (tt, from the bias cell netlist), and MX falls over the same
span, so the mix sets how far the ring is released when hot. MFIX and MX are sized so that the band near
1 GHz holds its frequency at mid window to within 0.3 % between the two ends. Taken alone, the fixed part
saturates the ring when hot, where it then has almost no gain. With MX carrying most of the reference, the
ring ran 31 % slow when hot. The compensation relies on the temperature coefficient of ``i_ring``. If the
bias cell changes it, the ratio of MFIX to MX must be set again with the drift testbench.

MCN and MCP form a complementary pair on vctrl whose square laws cancel to first order, which keeps the
gain straight over the window. RCN (8 kohm) and RCP (15 kohm) degenerate the pair so that its
transconductance does not fall when hot. The NMOS half is degenerated less, so its remaining curvature
offsets the ring's own compression at the top of the window.

Stages
~~~~~~

The inverters are MP1 to MP3 (90 um in 12 fingers) and MN1 to MN3 (36 um in 10 fingers). Their size sets
the ring's capacitance and so its power, which the jitter budget needs (the architecture, Budgets). The
starving devices MPS and MNS have 28 fingers each of the diode's finger, which makes them 2.5 to 3 times
wider than the inverter devices, so a stage loses little speed when it is released at hot and at the slow
corner. Wide devices are drawn in fingers of 3 to 8 um. A single finger of 100 um simulates at half speed,
because its gate resistance and junctions grow with the finger width.

CVP and CVN (150 fF each) hold vp and vn against the kick of the starving devices' gate capacitance.

Bands
~~~~~

Each ring node has five cap_cmim capacitors of 1, 2, 4, 8 and 16 units (unit 4.3 um square, about 28 fF),
each in series with an NMOS switch to vss. The switch width is 1.5 um per unit, which puts Ron C near 30 ps
while keeping its junction small when it is open. The band bits are inverted by minimum inverters MBP and
MBN, so a high bit opens its switches. An open switch leaves its capacitor floating, with the switch
junction as the only load. The band step is about 5 % near 1 GHz.

Output buffer
~~~~~~~~~~~~~

MO1 is small so that it loads x1 lightly (1.4 um and 0.7 um at 0.13 um). MO2 (4 um and 2 um) drives the
PWCL control stage and the divider's first cell. At 1 GHz and tt the output edges are 45 ps rising and
40 ps falling (20 to 80 %), with 15 fF and a minimum inverter as the load.

Wire loads
~~~~~~~~~~

cap_cpara loads are placed on every internal node: 15 fF on each ring node, which runs past its band
capacitors, 5 fF on each starving strap, 10 fF on vp and vn, 3 fF on each bit line and 1 to 2 fF on the
short straps. The range figures below include them.

Results
-------

All figures are from the schematic with the bias cell netlist feeding ``ib``. The ring testbench measures
every band at 0.3, 0.5 and 0.7 VDD and prints each as ``f_b<k>_<v>``. Power is the supply current of the
ring cell, its reference and output buffer included, at the band nearest 1 GHz and 0.5 VDD.

=====================  ======  ======  ======  ======  ======  ===========  =========
Figure                 tt      slow    fast    sf      fs      Testbench    Source
=====================  ======  ======  ======  ======  ======  ===========  =========
f_min_mhz              372     320     470     363     381     ring         schematic
f_max_mhz              1275    1056    1584    1246    1300    ring         schematic
overlap_min_pct        75.6    55.3    83.1    76.8    74.4    ring         schematic
band_1g                28      31      23      29      28      ring         schematic
kvco_per_v             0.454   0.267   0.570   0.468   0.437   ring         schematic
kvco_ratio_low         1.026   1.041   1.024   1.006   1.045   ring         schematic
kvco_ratio_high        0.945   0.931   0.952   0.964   0.925   ring         schematic
power_mw               2.76    2.12    3.84    2.71    2.80    ring         schematic
duty_pct               46.2    46.1    46.0    45.4    46.8    ring         schematic
=====================  ======  ======  ======  ======  ======  ===========  =========

kvco_per_v is the 0.35 to 0.65 VDD secant divided by the frequency at 0.5 VDD, in units of f per volt.
The kvco ratios are the local gain at 0.4 and 0.6 VDD, from central differences over 0.1 VDD, divided by
that secant. The least overlap is always between bands 30 and 31. At slow, band 31 runs at 1001 MHz at
0.5 VDD and 1056 MHz at 0.7 VDD.

The gain is higher than the 0.3 f per volt of the architecture (Blocks), because the wider fine range is
needed to hold a calibrated band over supply and temperature (see below). The pump trim absorbs it. At
N = 16 the trim counts c_hi - c_lo come to about 42 at tt, 23 at slow and 55 at fast, inside the accepted
14 to 114.

Drift of a calibrated band
--------------------------

The drift testbench runs at each process corner of the sign-off run, and sets temperature and supply
itself. It measures every band at 0.5 VDD at both ends (-40 C at 1.26 V and 125 C at 1.14 V), keeps the
band nearest the target at one end, and finds the vctrl that gives the target at each end by
interpolation over 0.3 to 0.7 VDD, checked by one more run at that vctrl. The table below is the tt
process.

================  ============  ====  =================  ================  =========
Target            Calibrated    Band  vctrl at -40 C     vctrl at 125 C    In window
================  ============  ====  =================  ================  =========
1000 MHz          -40 C 1.26 V  28    0.478 VDD          0.454 VDD         yes
1000 MHz          125 C 1.14 V  28    0.478 VDD          0.454 VDD         yes
500 MHz           -40 C 1.26 V  7     0.500 VDD          0.428 VDD         yes
500 MHz           125 C 1.14 V  6     0.529 VDD          0.494 VDD         yes
================  ============  ====  =================  ================  =========

The other process corners were run with ``signoff sim signoff/tenvara.toml ring_drift --corner C``
(schematic). vctrl is given as a fraction of VDD, calibrated end first.

=======  ========  ============  ====  ================  ================  =========
Process  Target    Calibrated    Band  vctrl, cal. end   vctrl, other end  In window
=======  ========  ============  ====  ================  ================  =========
ss       1000 MHz  -40 C 1.26 V  31    0.506             0.499             yes
ss       1000 MHz  125 C 1.14 V  31    0.499             0.506             yes
ss       500 MHz   -40 C 1.26 V  16    0.493             0.370             yes
ss       500 MHz   125 C 1.14 V  15    0.465             0.535             yes
ff       1000 MHz  -40 C 1.26 V  23    0.494             0.514             yes
ff       1000 MHz  125 C 1.14 V  23    0.514             0.494             yes
ff       500 MHz   -40 C 1.26 V  0     0.374             below 0.3         no
ff       500 MHz   125 C 1.14 V  0     below 0.3         0.374             no
sf       1000 MHz  -40 C 1.26 V  29    0.470             0.361             yes
sf       1000 MHz  125 C 1.14 V  28    0.500             0.533             yes
sf       500 MHz   -40 C 1.26 V  8     0.514             0.383             yes
sf       500 MHz   125 C 1.14 V  6     0.521             0.574             yes
fs       1000 MHz  -40 C 1.26 V  27    0.497             0.575             yes
fs       1000 MHz  125 C 1.14 V  27    0.575             0.497             yes
fs       500 MHz   -40 C 1.26 V  6     0.487             0.469             yes
fs       500 MHz   125 C 1.14 V  6     0.469             0.487             yes
=======  ========  ============  ====  ================  ================  =========

At ff process the lowest band is too fast for 500 MHz when hot at 1.14 V: band 0 would need vctrl at
0.156 VDD, below the window. This is the same shortfall of the ring's range that the crossing run at
fast, 125 C and 1.14 V shows, and the row ring_band_drift stays on the pending list at the fast corner
until the lowest band is slowed. At ss process 1000 MHz needs band 31, the last band, at 0.5 VDD.

Band 28 runs at 1016.6 MHz at -40 C and 1014.2 MHz at 125 C (0.5 VDD). The low bands drift up by about
2.5 % (band 7: 500.0 and 512.5 MHz), because the fixed delay of a stage weighs less where the band
capacitance is large. The drift figures depend on the bias cell, as noted above. With an ideal 20 uA
source in place of the bias cell, band 28 runs 18.5 % slower at 125 C than at -40 C (1106 and 901 MHz at
0.5 VDD), and every case of the table leaves the window.

Simulation
----------

A symmetric ring can rest at its metastable point in ngspice. Every deck must start it with
``.ic v(X.x1)=0 v(X.x2)={vdd}`` on the ring instance X. The testbenches measure frequency over four
periods after two, at ``out``, with a maximum step of 1/50 of the shortest period expected for the band.
Measured over cycles 10 to 90 instead, band 28 reads 1003.6 MHz against 997.5 MHz, so the short window
reads about 0.6 % low.

A 100 ns transient of the ring at band 28 and 1 GHz with a 20 ps step (ring_speed testbench) took 9.1 to
11.7 s of analysis time, bias cell included, and 6.7 s for the ring fed from an ideal 20 uA source. Both
runs had 5008 time points. The ring testbench takes about 3 minutes a corner and the drift testbench
about 3 minutes.

Design failures
---------------

==============================  ============================================  ========================================
Failure                         Cause                                         Fix
==============================  ============================================  ========================================
Ring did not oscillate          symmetric ring solved at its metastable       ``.ic`` on two ring nodes
                                operating point
Wide inverters at half speed    single finger of 40 to 100 um, whose gate     fingers of 3 to 8 um
                                resistance and junctions grow with width
Supply-fed ring too slow        its decoupled supply fell to 0.94 V, and the  starving devices per stage, no supply
                                ring halves its speed from 1.2 V to 0.94 V    decoupling
Light starving drifted 34 %     inverter strength falls when hot and at low   ring starved when cold and released when
                                supply                                        hot, by the mix of MFIX and MX
Gain 0.09 f per volt when hot   the bias cell's current alone saturated the   MX share that falls when hot
                                ring when hot (0.62 f per volt when cold)
Gain fell threefold when hot    square-law control pair loses                 RCN and RCP degeneration
                                transconductance when hot
Gain at 0.6 VDD 12 % low        both halves of the pair degenerated alike     RCN of 8 kohm against 15 kohm in RCP
Band 0 at 536 MHz at fast       band capacitance too small for the corner     unit capacitor from 4.1 to 4.3 um square
                                spread (0.3 VDD)
PMOS drain and source swapped   the kit's PMOS symbol has its source at the   labels moved, netlist read back
                                top, unlike the NMOS
Testbench lost its results      vectors made after a transient belong to      every result vector made before the
                                that plot and vanish with the next one        first analysis
==============================  ============================================  ========================================

Not covered
-----------

Mismatch samples, the crossings of the corner table (slow and cold, fast and hot at 1.14 V) and the phase
noise from the impulse sensitivity function were not run for this cell.
