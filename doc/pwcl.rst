Pulse width control loop
========================

The PWCL holds the duty cycle of clk_out at the 2 pF load at 50 % for an input duty of 40 to 60 %, with
no trim. It follows the loop of "High speed multistage CMOS clock buffers with pulse width control loop"
(section II, and the two-pump form of section III.B): a control stage at the head of the buffer chain,
two identical charge pumps that turn the duty of the load and of a 50 % reference into voltages, and an
amplifier that closes the loop on the control stage.

The core is the hand-written ``spice/pwcl_core.spice`` above four leaf cells. ``chain`` and ``div2`` are
described in their own chapters.

Operation
---------

The control stage is the first inverter of the clock path. Its pull-up and its pull-down each have a
series starving device. cp1 senses clk_out at the load and cp2 senses ref50, the divide-by-2 of clk_out,
which is 50 % to within the skew of div2. Each pump sources 20 uA into its output while its clock is low
and sinks 20 uA while it is high, and a resistor R to a mid-supply tap turns the mean current into a
voltage. A duty D at the pump input therefore gives

    v = v_tap + (Ip (1 - D) - In D) R_eff

where R_eff is R in parallel with the output resistance of the sources. v1 falls by about 4.25 V per
unit of duty at the load, and v2 sits where a 50 % clock puts it.

The gain stage amplifies v2 - v1 onto the control node ``vc``. The split, a differential pair with a
fixed 20 uA tail, compares vc with ``vref`` and divides the tail between two branches. One branch sets
the pull-up starving device through a PMOS mirror. The other branch is turned around and sets the
pull-down starving device through an NMOS mirror. A rise of vc therefore strengthens the pull-up and
weakens the pull-down at the same time, so both edges of the stage output move in opposite senses and the
high time moves by their sum. A small floor current in each branch keeps the weak edge alive when the
split is driven to one side.

The loop sign is negative. The stage inverts and the chain has five inverters, so clk_out has the
polarity of the input. A stronger pull-up lengthens the high time of the stage output and so shortens
the high time at the load. The chain of signs is: load duty up, v1 down, vc up, pull-up stronger and
pull-down weaker, load duty down. ``benches/pwcl_open.sp`` shows the third link (the load duty falls as
vc rises), ``benches/pwcl_offset.sp`` the first (``gain_v`` is positive when v1 falls with the duty of
fb), and every run of ``benches/pwcl.sp`` starts at a 1:1 split and moves the load duty towards 50 %.

Ports
-----

``pwcl_core`` (SPICE):

========= ========= =============================================================
Port      Direction Function
========= ========= =============================================================
vdd       supply
vss       supply
in        input     ck_vco, the ring's buffered clock
out       output    control stage output, to the chain input
fb        input     clk_out at the load, sensed by cp1
ref50     input     div2 output, sensed by cp2
en        input     high enables the PWCL
pre       input     high precharges v1 and v2 to the tap and resets vc to vref
ib_cs     input     20 uA bias for the split, sunk to vss
ib_cp     input     20 uA bias for the pumps, sunk to vss
ib_amp    input     10 uA bias for the gain stage, sunk to vss
v1        output    cp1 output, for the monitor
v2        output    cp2 output, for the monitor
========= ========= =============================================================

Leaf cells:

============ ==================================================================
Cell         Ports (in order)
============ ==================================================================
pwcl_stage   vdd vss in vgp vgn out
pwcl_amp     vdd vss inp inn en enb pre preb ib_amp ib_cs vgp vgn
pwcl_pump    vdd vss clk tap vbp vbn out
pwcl_ref     vdd vss en pre ib_cp tap v1 v2 vbp enb preb
============ ==================================================================

In the core, v2 drives ``inp`` and v1 drives ``inn`` of the gain stage, and both pumps share the tap and
the bias voltages of pwcl_ref.

Cells and sizes
---------------

Every device carries the reason for its size as a text in its schematic. The ones that set the
behaviour are these.

Control stage (pwcl_stage)
~~~~~~~~~~~~~~~~~~~~~~~~~~

=========== =================== ==================================================================
Device      Size                Reason
=========== =================== ==================================================================
M1, M4      8 and 2 um at 0.13  rail switches, ten times the matching switches of the references
M2          10 um, 20 fingers   pull-up starver, ten times the two-finger reference in pwcl_amp
M3          3 um, 10 fingers    pull-down starver, ten times the one-finger reference
=========== =================== ==================================================================

The starving devices sit next to the output and the input switches next to the rails. With the order
reversed, the node between the starver and the switch is held at the rail while the switch is off and
dumps its charge onto the output when the switch closes, which moves the output to mid-swing at once and
takes the weak edge out of control. Each reference diode has the same finger width as its starver, so the
mirror ratio is set by the finger count, and carries a series switch like the stage's rail switch.

Gain stage and split (pwcl_amp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============= ===================== =============================================================
Device        Size                  Reason
============= ===================== =============================================================
M6, M7        8/4 um                long pair, because the NMOS output resistance sets the dc gain
R1            250 kohm rppd         degeneration, Gm about 5.7 uS
M3, M4        1/4 um, 1 uA          tails
M8, M9        2/4 um                mirror load
M10           2/4 um                replica of M8, puts vref at the balance point of the mirror
R2, C1        60 kohm, 5 pF         integrator with its zero on the pump pole
C2            0.2 pF                ripple filter, pole at 13 MHz
M16, M17      20/0.13 um, 4 fingers split pair near weak inversion
M15           20 uA                 split tail, 1:1 from ib_cs
M18, M19      3 and 3.5 uA          floors of the pull-up and pull-down branches
M21           1 um, 2 fingers       pull-up reference, wide enough to keep M16 out of triode
M25           0.3 um, 1 finger      pull-down reference
============= ===================== =============================================================

Pumps (pwcl_pump)
~~~~~~~~~~~~~~~~~

============= ===================== =============================================================
Device        Size                  Reason
============= ===================== =============================================================
M1 to M4      0.5 and 0.7 um        two sense inverters, threshold at VDD/2
M5            8/4 um, 20 uA         source
M8            4/4 um, 20 uA         sink
M6, M7        1 um                  steer the source to out or to the dump node
M9, M10       0.5 um                steer the sink to out or to the dump node
M11 to M15    5 uA                  unity-gain follower that holds the dump node at out
R1            170 kohm rppd         with the 390 kohm of the sources, 4.25 V per unit of duty
C1            2.5 pF                R C about 0.3 us
C2            1 pF                  holds the dump node between follower updates
============= ===================== =============================================================

The sources never turn off. Each one is steered either to the output or to a dump node that the follower
holds at the output voltage, so the node between a source and its switches does not move when it is
steered, and no charge is moved from one side to the other. With the dump node at the tap instead, that
node was charged to the tap and to the output in turn on every edge. That acts as a resistor from the
output to the tap whose value falls with the clock frequency, so cp1 at fout and cp2 at fout/2 had
different gains, and the pump gain at 1 GHz was 2.6 V per unit of duty.

Reference (pwcl_ref)
~~~~~~~~~~~~~~~~~~~~

pwcl_ref holds the enable and precharge inverters, the ib_cp diode and the PMOS reference of the pump
sources, the tap divider (two 30 kohm rppd, 20 uA, decoupled by 1.35 pF) and the transmission gates that
precharge v1 and v2 to the tap.

Loop gain and crossover
-----------------------

The loop is broken at the control node vc. The figures below are measured at tt on the schematic.

=================================== ================= ======================================
Quantity                            Value             Where from
=================================== ================= ======================================
pump gain, dv1 / dD                 4.25 V            pwcl_offset, ``gain_v``
pump pole, R_eff C                  0.30 us           R_eff = 170 k in parallel with 390 k
gain stage dc gain                  28.6              pwcl_amp
gain stage Gm                       5.7 uS            pwcl_amp
dominant pole                       6 kHz             Rout 5 Mohm with 5 pF
zero                                0.53 MHz          60 kohm with 5 pF
plant slope dD/dvc, 500 MHz         1.1 to 1.2 per V  pwcl_open, 40 and 60 % input
plant slope dD/dvc, 1 GHz           2.3 per V         pwcl_open, 40 and 60 % input
=================================== ================= ======================================

Above the dominant pole and with the zero on the pump pole, the loop gain is an integrator,

    L(s) = Kp S Gm / (s C1)

with Kp the pump gain and S the plant slope. Its crossover is Kp S Gm / (2 pi C1).

======================== =========== =========== ============ ==============================
Case                     S (1/V)     dc gain     crossover    Phase margin (estimate)
======================== =========== =========== ============ ==============================
500 MHz, 40 % (low)      1.14        139         0.88 MHz     85 deg
500 MHz, 60 %            1.22        148         0.94 MHz     85 deg
1 GHz, 40 %              2.30        280         1.77 MHz     81 deg
1 GHz, 60 % (high)       2.26        275         1.74 MHz     81 deg
======================== =========== =========== ============ ==============================

The low case crosses well above the 0.25 MHz the design needs, and the high case is only twice as fast,
because the duty of the stage is close to linear in vc over the whole range once the split reaches its
floors. The settling testbench agrees: a single pole at these crossovers settles 10 % to within 1 % in
0.41 us at 500 MHz and 0.21 us at 1 GHz, against 0.42 and 0.24 us measured. The phase margin is
that of an integrator less the C2 pole at 13 MHz and about one clock period of sampling delay, so the
pump current does not need to scale with N. The zero and the pump pole are both at 0.30 us, so no slow
doublet is left.

Start-up, precharge and disable
-------------------------------

While ``pre`` is high, v1 and v2 are tied to the tap and vc to vref, so the split starts at 1:1 and the
load duty starts at the input duty plus the chain's own skew. The testbenches hold ``pre`` high for the
first 20 ns with ``en`` high. Precharge needs ``en`` high, because with ``en`` low the tap divider and the
ib_amp legs that set vref are off, so v1 and v2 would be precharged towards vss and vc to an undefined
level.

While ``en`` is low, every bias diode is shorted, the pump sources and the tap divider are off, and the
starving devices are driven fully on, so the control stage passes the clock as a plain inverter and the
load sees the uncorrected duty. With ``enable=0`` the pwcl testbench shows 36.8 % at the load for 40 %
input at 1 GHz (tt, schematic).

Results
-------

Every figure below is from the schematic with estimated wire loads. The duty and step testbenches
(``pwcl_duty.sp`` and ``pwcl_step.sp``) feed the core from the bias cell and load v1 and v2 with the
monitor. The others use ideal bias currents of 20, 20 and 10 uA in place of the bias cell. The monitor was
added to the pwcl testbench after the corner runs, so the corner table is without it, and the monitor table
shows the cases rerun with it.

Duty at the load
~~~~~~~~~~~~~~~~

``benches/pwcl.sp`` starts from precharge, runs 2.5 us at 500 MHz and 2 us at 1 GHz, and measures the
last 50 cycles. Input is the duty measured at the control stage input. Ripple is the fout/2 ripple of vc,
the spread of its one-period means over the same 50 cycles. The limit on the load duty is 48 to 52 %.

======== ====== ========= ======== ========== ========= ==========
Corner   MHz    Input (%) Load (%) Ripple mV  Bench     Source
======== ====== ========= ======== ========== ========= ==========
tt       500    39.97     49.94    0.07       pwcl      schematic
tt       500    59.97     50.05    0.13       pwcl      schematic
tt       1000   39.99     50.07    0.04       pwcl      schematic
tt       1000   59.91     50.25    0.03       pwcl      schematic
slow     500    39.77     50.13    0.34       pwcl      schematic
slow     500    59.69     50.87    0.30       pwcl      schematic
slow     1000   39.57     49.75    0.04       pwcl      schematic
slow     1000   59.54     50.21    0.05       pwcl      schematic
fast     500    39.92     50.41    0.06       pwcl      schematic
fast     500    59.92     50.21    0.10       pwcl      schematic
fast     1000   39.86     50.11    0.06       pwcl      schematic
fast     1000   59.93     50.21    0.06       pwcl      schematic
sf       500    39.76     50.32    0.07       pwcl      schematic
sf       500    59.76     50.34    0.09       pwcl      schematic
sf       1000   39.57     50.29    0.04       pwcl      schematic
sf       1000   59.48     50.51    0.03       pwcl      schematic
fs       500    40.15     50.06    0.10       pwcl      schematic
fs       500    60.13     49.80    0.10       pwcl      schematic
fs       1000   40.28     49.77    0.04       pwcl      schematic
fs       1000   60.22     49.97    0.05       pwcl      schematic
======== ====== ========= ======== ========== ========= ==========

At 1 GHz and 60 % input (tt) the kick on vc that repeats every edge is 5.9 mV peak to peak, and the
fout/2 ripple is 0.03 mV against the 2 mV allowed.

Settled start
~~~~~~~~~~~~~

The sign-off run does not repeat the 2 to 2.5 us of settling from precharge for each of its 36 duty cases.
Every source of ``benches/pwcl_duty.sp`` repeats after 16 ns, so the node voltages at a multiple of 16 ns
are a state from which a new run at t = 0 continues the old one in the same phase of the clock, the
reference and the monitor's clock. ``python3 -m tenvara.duty preset`` (``make pwcl-preset``) runs each case
on from its stored state, up to eight runs of 0.456 us, and writes every circuit node at the last such time
to ``benches/pwcl_preset.json``, a generated file. The kit's internal model nodes are left to the operating
point.

The sign-off bench ``pwcl`` (``python3 -m tenvara.duty``) starts the deck from the case's state through
``.ic`` lines with ``pre`` low, runs 0.4 us, and measures the last 50 cycles. It runs on from its own end
state, up to three runs, until z moves less than 0.05 mV in one run, and prints ``settled`` with the duty,
the change of z in the last run and the drift of z, v1 and v2 over the judged cycles. A case that has not
come to rest after three runs fails, so its duty is not judged. A mismatch sample
starts from its own state when the table holds one, and otherwise from the nominal state of the same
case. A run takes 70 s of CPU time at 500 MHz and 100 s at 1 GHz, against 380 to 520 s from precharge.

The table gives the duty at the load of the last run of each case in the run that wrote the states
(``python3 -m tenvara.duty preset``, schematic, bias cell and monitor in). Runs counts the runs made from
the stored state, and z step is the change of z in the last of them.

======== ====== ========= ======== ===== =========== ======= ==========
Corner   MHz    Input (%) Load (%) Runs  z step (mV) Settled Source
======== ====== ========= ======== ===== =========== ======= ==========
tt       500    39.97     49.94    5     +0.026      yes     schematic
tt       500    59.97     50.13    4     +0.029      yes     schematic
tt       1000   39.99     50.08    1     +0.008      yes     schematic
tt       1000   59.92     50.24    1     -0.013      yes     schematic
slow     500    39.77     50.08    10    +0.035      yes     schematic
slow     500    59.69     50.67    11    +0.039      yes     schematic
slow     1000   39.56     49.90    4     -0.036      yes     schematic
slow     1000   59.56     50.25    5     +0.050      yes     schematic
fast     500    39.92     50.21    3     -0.008      yes     schematic
fast     500    59.92     50.48    3     -0.045      yes     schematic
fast     1000   39.91     50.15    4     +0.019      yes     schematic
fast     1000   59.96     50.17    4     +0.022      yes     schematic
sf       500    39.76     50.33    5     +0.001      yes     schematic
sf       500    59.76     50.31    4     +0.039      yes     schematic
sf       1000   39.66     50.33    2     +0.016      yes     schematic
sf       1000   59.47     50.49    2     -0.006      yes     schematic
fs       500    40.13     49.95    3     -0.019      yes     schematic
fs       500    60.13     49.84    1     +0.036      yes     schematic
fs       1000   40.28     49.83    3     +0.022      yes     schematic
fs       1000   60.22     50.00    3     +0.039      yes     schematic
======== ====== ========= ======== ===== =========== ======= ==========

The eight mismatch samples at tt and 1000 MHz, run on in the same way from the nominal states in one to
three runs, give 49.52 to 50.91 % at 40 % input and 49.74 to 50.99 % at 60 % input.

At slow and 500 MHz the PWCL comes to rest slowly. Each run of 0.456 us removes about 40 % of what is
left of the motion of z, a time constant near 0.95 us, against about 0.26 us at tt. The run from
precharge at 60 % input still moved z by 0.59 mV over its last 50 cycles after 2.6 us and read 51.12 %
at the load, the figure of the earlier sign-off runs. Run on for eleven runs, about 5 us, it comes to rest
at 50.67 %. The common mode of v1 and v2 carries most of that motion, and only the weak pump sources hold
it at slow (finding A5 of the design review). The runs from precharge at tt also ended short of rest at
500 MHz: 49.99 % against 50.13 % at rest with 60 % input.

Monitor load
~~~~~~~~~~~~

The same testbench with the monitor on v1 and v2, clocked at 62.5 MHz:

======== ====== ========= ======== ========== ========= ==========
Corner   MHz    Input (%) Load (%) Ripple mV  Bench     Source
======== ====== ========= ======== ========== ========= ==========
tt       500    39.97     49.94    0.08       pwcl      schematic
tt       500    59.97     50.05    0.12       pwcl      schematic
tt       1000   39.99     50.06    0.04       pwcl      schematic
tt       1000   59.91     50.24    0.03       pwcl      schematic
slow     500    59.69     50.91    0.29       pwcl      schematic
sf       1000   59.48     50.49    0.04       pwcl      schematic
======== ====== ========= ======== ========== ========= ==========

Settling
~~~~~~~~

``benches/pwcl_step.sp`` is the circuit of the duty testbench, with the same source, bias cell, loads and
monitor, and without precharge. The sign-off bench ``pwcl_step`` (``python3 -m tenvara.step``, or
``make pwcl-step`` at one corner) starts it from the stored state at 40 % input and runs it at 50 %, which
is the step up, and from the stored state at 60 %, the step down. Because each state was taken where the
source starts a cycle, the input takes its new duty from the first cycle on. The run goes on in pieces of
0.4 us, each started from the end state of the one before as in the duty testbench, up to 16 pieces.

A case is at rest after a piece in which the mean load duty of the last 50 cycles moves less than 0.02 % from
the piece before, and z moves less than 0.05 mV, or less than 1 mV and at most 0.7 of its step in the piece
before. The looser bound on z is there because z carries a slow tail after the duty has recovered, which moves
the load duty by about 0.1 % over a microsecond (tt, 1 GHz, step up: z moved 15.1, 3.5 and 0.81 mV in the
second to fourth pieces while the mean duty moved 0.045, 0.075 and 0.018 %). With the step of z shrinking by
0.7 a piece, at most 2.3 times the last change of the duty, 0.05 %, is left to come. The final duty is the
mean of the last 50 cycles of the piece at rest, and settling and overshoot are measured against it as the
measurements chapter defines them (section PWCL steps). A case that is not at rest after 16 pieces is not
judged and fails, and so does a case whose last cycle lies outside the 1 % band. The bench prints the figures
of both steps, the worst settling time as ``settle_us`` and the worst overshoot as ``overshoot_pct``. The
limits are 3 us and 30 % of the step.

The table gives the runs ``signoff sim signoff/tenvara.toml pwcl_step --corner C``, at both frequencies for tt
and slow and with ``--at fclk_mhz=F`` for one frequency at the other corners, from the schematic. Pieces
counts the pieces run, and CPU is ngspice's CPU time for the case.

======== ====== ====== ====== ========= ============= ============= ======= ==========
Corner   MHz    Step   Pieces Final (%) Settling (us) Overshoot (%) CPU (s) Source
======== ====== ====== ====== ========= ============= ============= ======= ==========
tt       500    up     5      49.96     0.387         2.56          342     schematic
tt       500    down   6      49.97     0.389         2.76          416     schematic
tt       1000   up     4      50.13     0.223         2.18          422     schematic
tt       1000   down   4      50.14     0.251         1.96          411     schematic
slow     500    up     13     50.44     1.975         1.37          782     schematic
slow     500    down   10     50.13     1.541         0.85          636     schematic
slow     1000   up     10     50.07     1.355         0.19          974     schematic
slow     1000   down   10     50.04     1.093         0.06          1068    schematic
fs       500    up     6      49.79     0.423         2.32          473     schematic
fs       500    down   6      49.79     0.393         2.28          468     schematic
fs       1000   up     5      49.78     0.246         2.00          587     schematic
fs       1000   down   4      49.78     0.247         1.97          501     schematic
sf       500    up     5      50.08     0.371         2.25          337     schematic
sf       500    down   5      50.08     0.373         2.55          327     schematic
sf       1000   up     5      50.49     0.204         2.96          573     schematic
sf       1000   down   5      50.49     0.244         2.28          514     schematic
fast     1000   up     4      50.25     0.172         3.82          506     schematic
fast     1000   down   4      50.25     0.181         3.74          466     schematic
======== ====== ====== ====== ========= ============= ============= ======= ==========

The two final duties of a case must agree within 0.1 %, because both steps end at the same input from opposite
sides. A case that misses this fails, with its figures printed but no ``settle_us`` or ``overshoot_pct``. The
rule was mended while the runs of the table were made. The tt, slow and fs runs stopped by the first form (z
under 0.05 mV, or the duty rule with no bound of 1 mV) and had no agreement check, which is applied here to
their printed final duties. The sf and fast runs at 1 GHz had the check, and the sf run at 500 MHz was a
second run with the bound of 1 mV. At the piece where it stopped, every case of the table also meets the final
rule, and since that rule is the stricter, each would stop at the same piece under it.

The final duties agree within 0.04 % in every case of the table but one. At slow and 500 MHz they lie 0.31 %
apart (50.44 and 50.13 %), so the final duty is not known to better than about 0.3 %. That case is not judged,
although its settling times of 1.5 to 2.0 us lie well inside the limit. The first runs at sf and at fast, both
at 500 MHz, failed on the check and led to the two mended parts of the rule (Failures). The second run at fast
and 500 MHz, with the final rule, failed on it again: both steps held still (the duty moved 0.001 % or less in
the last piece, z 0.13 and 0.016 mV) and yet ended 0.33 % apart (49.99 % up and 50.32 % down, settling 0.30
and 0.27 us, overshoot 1.97 and 3.23 %), with input duties 0.01 % apart. That case is not judged either, and
the cause of the two rest points is not traced.

The old form of this testbench fed the core from ideal current sources, held each of the steps 50, 60, 50,
40 and 50 % for 3.2 us and judged them in ngspice's control language. It gave 0.42 us and 2.7 % at
500 MHz and 0.24 us and 2.1 % at 1 GHz at tt, and took 1145 and 2396 s of CPU time.

Pump offset
~~~~~~~~~~~

``benches/pwcl_offset.sp`` opens the loop and drives fb and ref50 with exact 50 % clocks at 1 GHz and
500 MHz through 500 ohm. The offset is v1 - v2 divided by the pump gain, which the same testbench measures
by moving the duty of fb to 52 %. A positive offset moves the load duty up by that amount. The limit is
0.5 %.

======== ============ ============ ============ ==========
Corner   Offset (%)   Gain (V)     Bench        Source
======== ============ ============ ============ ==========
tt       +0.01        4.25         pwcl_offset  schematic
slow     -0.41        1.46         pwcl_offset  schematic
fast     +0.04        4.17         pwcl_offset  schematic
sf       +0.18        4.42         pwcl_offset  schematic
fs       -0.18        4.02         pwcl_offset  schematic
======== ============ ============ ============ ==========

Gain stage
~~~~~~~~~~

``benches/pwcl_amp.sp`` loads pwcl_amp with the control stage's starving devices. Offset is the input
voltage that puts vc at vref, and Gm is the gain above the zero divided by the 60 kohm of R2.

======== ========== ========== ============ ========== ==========
Corner   dc gain    Gm (uS)    Offset (mV)  Bench      Source
======== ========== ========== ============ ========== ==========
tt       28.6       5.74       0.30         pwcl_amp   schematic
slow     22.3       5.14       0.32         pwcl_amp   schematic
fast     35.1       6.38       0.28         pwcl_amp   schematic
======== ========== ========== ============ ========== ==========


Simulation time
~~~~~~~~~~~~~~~

ngspice's transient analysis time at tt, one thread:

================================================= ============
Run                                               CPU time
================================================= ============
pwcl, 100 ns at 1 GHz                             10.8 s, 18.0 s with the monitor
pwcl, whole testbench at 1 GHz (2.06 us)          297 to 323 s, 388 s with the monitor
pwcl, whole testbench at 500 MHz (2.61 us)        258 to 285 s, 337 s with the monitor
pwcl_step, one piece of 0.4 us at 1 GHz          about 105 s
pwcl_step, one piece of 0.4 us at 500 MHz         about 69 s
================================================= ============

Limitations
-----------

- At 1 GHz the clock at the load stops if the split is driven far the wrong way: more than about 90 mV
  above vref with 40 % input, or more than about 90 mV below it with 60 % input (``benches/pwcl_open.sp``,
  tt). The loop never drives the split that way from precharge or in the steps of the settling row,
  because those points lie 140 to 150 mV beyond the operating point, away from the correction. A jump
  of the input from 60 % straight to 40 % at 1 GHz could reach it. Once the clock has stopped, ref50
  stops too and the loop may not recover, so ``pre`` must be asserted again to restart it.
- The control node carries a kick of 4 to 6 mV peak to peak that repeats on every clock edge. It comes from
  the starving devices through their mirrors and the split pair, and it is the same in every cycle, so
  it does not alternate the duty from cycle to cycle. The fout/2 ripple, the spread of the one-period
  means of vc, is the figure held to 2 mV.
- At slow the pump sources carry 16.4 uA against 18.6 uA in the sinks, because the PMOS reference sits at
  0.28 V and leaves the NMOS mirror that feeds it (M7 of pwcl_ref) near triode. v1 and v2 then sit
  0.15 V below the tap, the pump gain falls to 1.46 V per unit of duty and the pump offset to -0.41 %,
  inside its limit but close to it. The dc loop gain at slow and 500 MHz is about 35 (1.46 V, a gain
  stage of 22.3 and a plant slope of 1.09 per V), under the 40 aimed for, and the monitor's 20 mV window
  is 1.4 % of duty there. A wider PMOS reference and source, or a cascode on M7, will remove it. It is
  not built yet.
- The pwcl, pwcl_offset, pwcl_amp and pwcl_open testbenches feed the bias pins from ideal current sources.
- The mismatch run and the crossings of the corner table (slow and cold, fast and hot at low supply)
  have not been run.

Failures
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At slow, 60 % input at 500 MHz left the load at 53.5 %, because the pull-down reference kept 7.6 uA instead of falling to its 3.5 uA floor.
     - The pull-up reference (one 0.5 um finger at up to 23 uA) pulled vgp below the tail node of the split, and M16 went into triode.
     - The reference is two fingers and the starver twenty, so vgp stays about 0.1 V above the tail node at slow and the split reaches its floors.
   * - The pull-down current was four times the design value at a 1:1 split.
     - The references were single fingers of 0.15 to 0.2 um against starver fingers of 1 um, and the narrow devices carry more current per width.
     - Every reference is one finger of the same width as its starver, and the ratio is the finger count.
   * - The gain stage reached a dc gain of only 18.
     - The NMOS pair at 1 um has an output resistance of 0.5 Mohm at 2 uA.
     - Pair and tails at 4 um with 1 uA legs give 28.6.
   * - At 1 GHz the clock at the load stopped when the split was driven fully to one side with floors of 2 uA.
     - The weak edge took longer than the 400 ps phase in which it must cross the threshold of the next gate, and the stage swallowed the pulse.
     - Floors of 3 and 3.5 uA, chosen between the 500 MHz range and the 1 GHz clock. The rest is listed under Limitations.
   * - The pump gain was 2.6 V per unit of duty instead of 4 V, and cp1 and cp2 differed.
     - With the tap as the dump node, the steered node was recharged between tap and output on every edge, which acts as a resistor from the output to the tap. The 390 kohm of the sources also shunts R.
     - A follower holds each dump node at its output, and R is raised to 170 kohm.
   * - The first loop settled at 53.2 % at 1 GHz and 52.1 % at 500 MHz.
     - ref50 was not 50 %, because div2 had 53 ps of skew.
     - div2 was resized (see the divide-by-2 chapter).
   * - The testbench printed no duty although its window held 50 edges of each kind.
     - The edge count was compared for equality with 50, and a mean times a length is not exactly 50.
     - The count is compared within 0.5.
   * - A waveform file held a control vector in place of the node v1.
     - A control vector named v1 replaced the node voltage v(v1) for the rest of the script.
     - Control vectors never take a node's name.
   * - The settling testbench printed 3.2 us and 45 % at 500 MHz, although the duty recovered within 0.5 us.
     - A 40 ns window that straddled the next step counted in the tail of the step before, which moved its final value.
     - A window counts for a step only if it lies wholly inside it.
   * - The sign-off duty at slow, 500 MHz and 60 % input read 51.12 % while the loop was still moving.
     - The run from precharge ended after 2.6 us, and at slow the common mode of v1 and v2 settles over many microseconds (finding A5). The bench judged no drift.
     - The duty bench runs on from stored states and prints whether z has come to rest. The slow cases are listed as not settled.
   * - A first form of the stored state, the mean of every quiet node over the last eight cycles, kicked the common mode of v1 and v2 by a few mV at every start. Repeated starts came to rest at a state that was not the steady state (tt, 500 MHz, 40 % input: 50.07 % against 49.94 % from precharge), and at slow a drift test over the judged cycles passed while z still moved 2 mV a run.
     - The mean of a node with ripple is not its value at the phase where the new run starts, and the nodes left to the operating point started from a static point.
     - The state is every node at a multiple of 16 ns, where the sources stand as at t = 0, so a start continues the run. Only the change of z over a whole run judges settling.
   * - The step testbench's first stop rule, z moving less than 0.05 mV in a piece, ran six pieces at tt and 1 GHz although the load duty had stopped moving after four.
     - After the loop has recovered, z carries a slow tail that moves the load duty by about 0.1 % in all, and by a few thousandths of a percent a piece at its end (tt, 1 GHz, step up).
     - A case is also at rest once its duty moves less than 0.02 % in a piece while the step of z shrinks by 0.7 or more.
   * - At slow and 500 MHz the two steps came to rest by that rule at final duties 0.31 % apart.
     - The duty still moved by 0.01 to 0.02 % a piece in a tail slower than the one the ratio of z's steps measures. The tail was not traced. The common mode of v1 and v2, which the weak pump sources hold at slow (finding A5), is the likely carrier.
     - The final duties of the two steps must agree within 0.1 %, and the case fails until they do.
   * - At sf and 500 MHz the step up stopped after three pieces by the duty rule with z still moving 8.5 mV a piece. Its final duty lay 0.103 % from that of the step down, and the case failed on that gap.
     - The load duty held within 0.03 % from 0.6 to 1.2 us while z still moved. The slow motion behind it was not traced.
     - The duty rule also needs z to move less than 1 mV in the piece.
   * - At fast and 500 MHz the step down stopped after four pieces with z moving only 0.016 mV, while its duty still moved 0.08 % a piece. Its final duty lay 0.33 % from that of the step up, and the case failed on the gap.
     - z is not the only slow state. The load duty kept moving with z at rest, and the motion was not traced.
     - A case is at rest only once the duty moves less than 0.02 % in a piece, whatever z does. The second run with that rule still ended 0.33 % apart with both steps at rest, so the case stays open.
