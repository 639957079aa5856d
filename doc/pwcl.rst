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

where R_eff is R in parallel with the output resistance of the sources and sinks. v1 falls by about
4.4 V per unit of duty at the load, and v2 sits where a 50 % clock puts it.

The gain stage amplifies v2 - v1 onto the control node ``vc``. The split, a differential pair whose tail
follows the clock frequency (20 uA at 500 MHz, 40 uA at 1000 MHz), compares vc with ``vref`` and divides
the tail between two branches. One branch sets the pull-up starving device through a PMOS mirror. The
other branch is turned around and sets the pull-down starving device through an NMOS mirror. A rise of vc therefore strengthens the pull-up and
weakens the pull-down at the same time, so both edges of the stage output move in opposite senses and the
high time moves by their sum. A floor current in each branch, a fixed share of the tail, keeps the weak
edge alive when the split is driven to one side.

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
pre       input     high precharges v1 and v2 to the tap and resets vc and z to vref
ib_cs     input     bias for the split, 2.5 uA x (8 + code), sunk to vss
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
M15           20 to 40 uA           split tail, 1:1 from ib_cs
M18, M19      0.75 and 1 um at 1 um  floors of the two branches, 0.15 and 0.2 of ib_cs (3 and 4 uA at code 0)
M21           1 um, 2 fingers       pull-up reference, wide enough to keep M16 out of triode
M25           0.3 um, 1 finger      pull-down reference
M28           40/4 um, 40 fingers   reset leg, twenty copies of M10
M29           20/4 um, 20 uA        reset leg sink, twenty copies of M5
M30           2/0.13 um             turns the reset leg on during precharge, above M29
M31, M32      2/0.13 um             tie z to the reset leg during precharge, about 2 kohm
============= ===================== =============================================================

Pumps (pwcl_pump)
~~~~~~~~~~~~~~~~~

============= ===================== =============================================================
Device        Size                  Reason
============= ===================== =============================================================
M1 to M4      0.5 and 0.7 um        two sense inverters, threshold at VDD/2
M5            32/4 um, 16 fingers   20 uA source, wide so that it stays saturated at slow
M8            6/4 um, 3 fingers     20 uA sink, three fingers for headroom at slow
M6, M7        1/0.13 um             steer the source to out or dump, short for fast edges (see Mismatch)
M9, M10       0.5/0.13 um           steer the sink to out or dump, short for fast edges (see Mismatch)
M11 to M15    5 uA                  unity-gain follower that holds the dump node at out, M11 a quarter of M8
R1            170 kohm rppd         sets most of R_eff, 4.36 V per unit of duty at tt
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

The ib_cp diode M5 is the size of the pump sink (6/4 um, three fingers), and the PMOS diode M8 is the size
of the pump source (32/4 um, 16 fingers). M8 carries the current of M7 at a low overdrive, so vbp sits high
enough to keep M7 saturated at slow. M7 is 5.8/4 um in three fingers, 3 % narrower than the sink, because
the pump sources work with the drop of their switches across them and the reference diode does not. The
sources then carry close to the current of the sinks at every corner, so v1 and v2 sit near the tap. Any
difference between the two currents moves v1 and v2 by half of it times R, about 85 mV per uA.

Loop gain and crossover
-----------------------

The loop is broken at the control node vc. The figures below are from the loop model testbench at tt, which
fits them to schematic block runs fed from the bias cell with the reach code of each clock frequency (loop
model chapter, section PWCL).

=================================== =================== ===================================
Quantity                            Value               Where from
=================================== =================== ===================================
pump gain Kp, dv1 / dD              4.36 V              pwcl_offset, ``gain_v``
pump pole, R_eff C                  0.27 us             R_eff = 4.36 V / 40 uA = 109 kohm
gain stage dc gain                  28.6                pwcl_amp
gain stage Gm                       5.73 uS             pwcl_amp
dominant pole                       6 kHz               Rout 5 Mohm with 5 pF
zero                                0.53 MHz            60 kohm with 5 pF
plant slope S, dD/dvc, 500 MHz      1.14 to 1.22 per V  pwcl_open, 40 and 60 % input
plant slope S, dD/dvc, 1 GHz        1.17 to 1.22 per V  pwcl_open, 40 and 60 % input
control stage delay, 500 MHz        115 ps              pwcl_delay, 1:1 split
control stage delay, 1 GHz          74 ps               pwcl_delay, 1:1 split
chain delay                         289 ps              chain
=================================== =================== ===================================

Above the dominant pole and with the zero on the pump pole, the loop gain is an integrator,

    L(s) = Kp S Gm / (s C1)

with a delay of the control stage, the chain and one period of fout / 2, the reference of cp2. Its crossover
is Kp S Gm / (2 pi C1).

======================== =========== ============ ============== =============
Case                     S (1/V)     crossover    Phase margin   Settling
======================== =========== ============ ============== =============
500 MHz, 40 %            1.139       0.97 MHz     86.6 deg       0.38 us
500 MHz, 60 %            1.219       1.04 MHz     86.1 deg       0.35 us
1 GHz, 40 %              1.168       1.00 MHz     87.1 deg       0.37 us
1 GHz, 60 %              1.220       1.04 MHz     86.8 deg       0.35 us
======================== =========== ============ ============== =============

Settling is the model's time from a 10 % step of the input duty to within 1 % of duty. Because the split's
tail scales with the clock frequency, the slope and the crossover at tt are about the same at both ends of
the range, well above the 0.25 MHz the design needs. The phase margin is that of an integrator less the C2
pole at 13 MHz and the loop's delay, so the pump current does not need to scale with N. The zero and the
pump pole are both near 0.3 us, so no slow doublet is left. At slow every case crosses lower. At 1 GHz and
40 % input the load reaches 50 % only with vc about 215 mV below vref and the split close to its floor, and
the crossover falls to 0.16 MHz, below the 0.25 MHz the design needs, with 2.5 us of settling in the model
against the 3 us limit. The margin there is 93 deg, and the least over the four cases is 86 deg at tt, 93
deg at slow, 88 deg at fast and 85 deg at sf.

Held against the step testbench (section Settling), the model settles within 10 % of the transistors at
tt and 500 MHz (0.38 and 0.35 us against 0.39 and 0.39 us) and up to 31 % slower at tt and 1 GHz (0.37 and
0.35 us against 0.29 and 0.33 us, from fresh states with the 40 uA tail). At slow and 500 MHz it settles
about twice as fast (0.96 and 0.71 us against 1.98 and 1.54 us), because the common mode of v1 and v2
settles over microseconds there and the linear model has no path for it. The comparison is in the loop model chapter (section Model against
transistors).

Start-up, precharge and disable
-------------------------------

While ``pre`` is high, v1 and v2 are tied to the tap, vc to vref, and the integrator state z to a reset
leg that stands at vref, so the split starts at 1:1 and the load duty starts at the input duty plus the
chain's own skew. The reset leg (M28 to M30) is a copy of the vref replica at twenty times its current,
switched on only while ``pre`` is high. It is needed because vref itself can sink no more than the 1 uA
of M5, which moves the 5 pF of C1 behind the 60 kohm of R2 by only about 0.1 V in the 1 us bias step.
Without the leg, z keeps whatever it drifted to while the PWCL was off, vc follows it through R2 at
release, and a split steered to a rail stops the clock at the load (finding A0 of the design review).

In the product, ``en`` is bias_en and ``pre`` is pwcl_en inverted, so ``pre`` is high for the whole
1.024 us bias step and falls when the step ends. The duty testbenches hold ``pre`` high for the first
20 ns with ``en`` high. Precharge needs ``en`` high, because with ``en`` low the tap divider and the
ib_amp legs that set vref are off, so v1 and v2 would be precharged towards vss, vc to an undefined
level and z towards vdd less a PMOS threshold.

A load clock that stops in lock is restarted through the same precharge. tenvara_ctrl counts load_div2, a copy
of ref50 through its own sg13g2_buf_2, and when the synchronised count has not moved for four reference
cycles it clears pwcl_ok and drives pwcl_en low for 64 reference cycles (1.024 us). With a stopped clock
both pumps see a constant input, so the loop alone cannot be relied on to bring the split back (see Recovery
from a stopped load clock). ``pre`` puts vc and z back at vref, the split at 1:1, and the load runs at the
input duty plus the chain's skew until pwcl_en rises and the loop closes as from a start.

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

The sign-off bench ``pwcl_hot`` runs the duty testbench at fast with 125 C in place of the corner's -40 C
(ff, bcs passives, 1.26 V), 60 % input at 1000 MHz, from its own stored state, for the row duty_hot. It
gives 52.385 % at the load, above the 52 % limit (``signoff sim signoff/tenvara.toml pwcl_hot --corner
fast``, schematic). The cause and the three attempts are under Failures.

Settled start
~~~~~~~~~~~~~

The sign-off run does not repeat the 2 to 2.5 us of settling from precharge for each of its 36 duty cases.
Every source of ``benches/pwcl_duty.sp`` repeats after 16 ns, so the node voltages at a multiple of 16 ns
are a state from which a new run at t = 0 continues the old one in the same phase of the clock, the
reference and the monitor's clock. ``python3 -m tenvara.duty preset`` (``make pwcl-preset``) runs each case
on from its stored state, up to eight runs of 0.256 us at 1 GHz or 0.312 us at 500 MHz, and writes every circuit node at the last such time
to ``benches/pwcl_preset.json``, a generated file. The kit's internal model nodes are left to the operating
point.
The file also holds a state at 50 % input for each corner and frequency, which the step testbench takes as
the final of its steps (Settling), and a state at fast, 1000 MHz and 60 % input at 125 C, so the preset
settles 47 cases in all.

The sign-off bench ``pwcl`` (``python3 -m tenvara.duty``) starts the deck from the case's state through
``.ic`` lines with ``pre`` low, runs 0.2 us and 56 cycles more, and measures the last 50 cycles. It runs on
from its own end state, up to three runs, until z moves less than 0.025 mV in one run, and prints
``settled`` with the duty,
the change of z in the last run and the drift of z, v1 and v2 over the judged cycles. A case that has not
come to rest after three runs fails, so its duty is not judged. A mismatch sample
starts from its own state when the table holds one, and otherwise from the nominal state of the same
case. A run of 0.4 us and 56 cycles took 70 s of CPU time at 500 MHz and 100 s at 1 GHz, against 380 to 520 s
from precharge. The run was then halved, with the bound on z halved with it, so that z may move at the same
rate as before. Three cases run from their stored states by ``python3 -m tenvara.duty`` with the half run
(tt at 1000 MHz and 40 % input, slow at 1000 MHz and 40 %, fast at 500 MHz and 60 %, schematic) came to rest
in one run at 50.130, 49.688 and 50.313 %, against 50.130, 49.688 and 50.313 % with the full run in the
fresh-clone sign-off run of commit 5e6bd85, and z moved -0.005, -0.010 and -0.001 mV against -0.006, -0.014
and -0.002 mV.

The table gives the duty at the load of the last run of each case in the run that wrote the states
(``make pwcl-preset JOBS=7``, ``python3 -m tenvara.duty preset``, schematic, bias cell with the reach code,
monitor, the load clock's buffer on ref50 and the top's wires in), on the design of this chapter, started
from the states of the run before the reach code. Runs counts the runs made from the stored state, and z
step is the change of z in the last of them. The 50 % cases are the finals of the step testbench. Slow at
1000 MHz and 40 % input had not come to rest after eight runs (z step -0.105 mV) and was run on from its
own end with ``python3 -m tenvara.duty preset --only slow-1000-40``, which came to rest in one more run.
That case is the slowest to settle because the split works near the end of its reach there (Reach of the
split).

======== ====== ========= ======== ===== =========== ======= ==========
Corner   MHz    Input (%) Load (%) Runs  z step (mV) Settled Source
======== ====== ========= ======== ===== =========== ======= ==========
tt       500    40.00     50.03    4     +0.010      yes     schematic
tt       500    49.97     50.43    2     -0.001      yes     schematic
tt       500    59.98     50.48    4     +0.018      yes     schematic
tt       1000   39.91     50.13    5     -0.040      yes     schematic
tt       1000   49.93     50.34    2     -0.001      yes     schematic
tt       1000   59.92     50.41    5     +0.023      yes     schematic
slow     500    39.84     50.46    4     +0.025      yes     schematic
slow     500    49.83     50.44    2     -0.006      yes     schematic
slow     500    59.85     50.46    5     +0.037      yes     schematic
slow     1000   39.71     49.69    8+1   -0.038      yes     schematic
slow     1000   49.73     50.00    4     -0.025      yes     schematic
slow     1000   59.73     50.15    8     +0.043      yes     schematic
fast     500    39.99     50.25    3     +0.008      yes     schematic
fast     500    49.98     50.51    2     -0.002      yes     schematic
fast     500    60.00     50.31    3     +0.047      yes     schematic
fast     1000   39.90     50.36    5     -0.009      yes     schematic
fast     1000   49.88     50.22    2     +0.003      yes     schematic
fast     1000   59.99     50.20    5     +0.007      yes     schematic
sf       500    40.00     50.15    3     +0.038      yes     schematic
sf       500    49.98     50.41    2     -0.001      yes     schematic
sf       500    59.99     50.66    4     +0.014      yes     schematic
sf       1000   39.97     50.34    5     -0.009      yes     schematic
sf       1000   49.95     50.54    2     +0.015      yes     schematic
sf       1000   59.97     50.56    5     +0.004      yes     schematic
fs       500    39.89     50.07    3     -0.018      yes     schematic
fs       500    49.89     50.02    2     -0.006      yes     schematic
fs       500    59.91     50.02    4     +0.008      yes     schematic
fs       1000   39.83     49.84    5     -0.045      yes     schematic
fs       1000   49.85     49.96    2     -0.024      yes     schematic
fs       1000   59.85     50.08    5     +0.028      yes     schematic
======== ====== ========= ======== ===== =========== ======= ==========

The nominal cases at 40 and 60 % input lie from 49.69 % (slow, 1000 MHz, 40 %) to 50.66 % (sf, 500 MHz,
60 %).

The eight mismatch samples at tt and 1000 MHz, settled in the same run from the nominal state in four to
six runs each, came to rest at 48.52 to 50.76 % at 40 % input and 48.73 to 51.09 % at 60 % input, so
duty_mismatch is met. Sample 2 is the lowest at both inputs (48.52 and 48.73 %). The sample numbers name
new draws since the reach legs were added to the bias cell (see Mismatch), so these are not the samples of
the earlier table, in which sample 2 lay at 52.32 and 52.30 %. The spread, a sigma of 0.74 and 0.76 % over the
eight samples at 40 and 60 % input, is carried by the pumps (see Mismatch).

At slow and 500 MHz the PWCL comes to rest more slowly than at tt. At 40 % input, in the last runs of
the eight that led to the stored state, each run of 0.512 us left about 40 % of the change of z of the run
before, a time constant near 0.56 us. At tt and 500 MHz the runs left about 17 % each, about 0.3 us.
With the weaker pump reference of the first loop (finding A5 of the design review) the time constant at
slow was near 0.95 us, because the common mode of v1 and v2, which carries the slowest part of the
motion, was held only by the weak sources there. Those eight runs started from the state of an earlier
sizing of the pump and are not counted in the table, which counts only the runs of the run that wrote
the states.

Start-up with z at a rail
~~~~~~~~~~~~~~~~~~~~~~~~~

``make pwcl-start`` (``python3 -m tenvara.start``, ``benches/pwcl_start.sp``) runs the PWCL with the bias
cell, the monitor, the chain, div2, the 2 pF load, the top's wires between blocks and the load_div2 buffer
with its 50 fF wire, with the integrator state z started at a rail. bias_en and pwcl_en come through
standard cells as tenvara_ctrl drives them: bias_en rises at 0.4 us, pwcl_en one bias step (1.024 us) later,
and ``pre`` is pwcl_en inverted. The cold start ramps the supply from 0 V in 0.2 us through 1 ohm with z at vss
and 60 % input, because z at vss steers the split towards a longer high time at the load, which a 60 % input
cannot take at 1 GHz. The re-enable holds bias_en low for 0.4 us with the supply up and z at vdd, and runs
with 40 % input for the same reason. Each run continues 1.5 us after release. Missing counts the load cycles
from release on that are absent or off the input period by more than 10 %. Settling is the time from release
until the duty of every cycle stays within 1 % of the final duty, which is the mean of the last 50 cycles. z
drift is the change of z over those 50 cycles. The limits are no missing cycle, a final duty of 48 to 52 %, a
settled duty and a z drift within 0.5 mV.

========== ====== ====== ======= ========== ======= =========== ======== ========== ============ ==========
Case       Corner MHz    Input   z at start Missing z - vref    Settling Load (%)   z drift (mV) Source
                         (%)                        at release
========== ====== ====== ======= ========== ======= =========== ======== ========== ============ ==========
cold       tt     1000   60      vss        0       -2.1 mV     0.12 us  50.26      +0.029       schematic
cold       slow   1000   60      vss        0       -3.2 mV     0.21 us  50.09      +0.114       schematic
cold       fast   1000   60      vss        0       -1.3 mV     0.11 us  50.00      +0.011       schematic
re-enable  tt     1000   40      vdd        0       +6.6 mV     0.18 us  50.18      -0.043       schematic
========== ====== ====== ======= ========== ======= =========== ======== ========== ============ ==========

The figures are from ``python3 -m tenvara.start --corner C --case cold`` and ``--case reenable``, the cases of
``make pwcl-start CORNER=C`` (``build/start-top``). Every case starts and misses no load cycle.
z stays within 10 mV of vref from 0.03 to 0.09 us after bias_en rises in the cold starts and from 0.25 us in the
re-enable (tt), so the 1.024 us bias step leaves a wide margin. A run took about 15 minutes, three at once.

The same cold starts without the top's wires and the load_div2 buffer (``build/start``) gave 50.64, 50.59
and 50.37 % at tt, slow and fast, with settling of 0.17, 0.38 and 0.16 us and z at release within 2.6 mV of
vref. Before the pump reference of pwcl_ref and div2's output inverter were changed, the tt run gave 50.20 %
for the cold start and 50.03 % for the re-enable.

Reach of the split
~~~~~~~~~~~~~~~~~~

With the split driven to one side, the weak edge of the control stage is carried by the floor of its
branch alone, and the delay that this edge adds is the reach of the split. The 500 MHz range needs about
200 ps of it, and at 1 GHz the same delay leaves a pulse at the load that the chain does not pass. The reach
is therefore a share of the period. ib_cs, and with it the tail and both floors, is 2.5 uA times
(8 + code), and the controller sets the code to N - 8 together with N, so the tail current times the period
stays near 40 uA ns (20 uA at 500 MHz, 40 uA at 1000 MHz, bias chapter, Reach legs). The floors are 0.15
of ib_cs on the pull-up branch and 0.2 on the pull-down branch.

The sign-off bench ``pwcl_reach`` (``python3 -m tenvara.reach``, ``benches/pwcl_reach.sp``) pulls v1 and
v2 to opposite rails through 2 kohm, so the gain stage drives vc as far as it can, with z started at the
same rail. It runs at 500 and 1000 MHz with 40 and 60 % input and the code that the frequency takes, and
counts the cycles missing at the load over the last 20 of each case (``missing_cycles``, the worst of the
eight cases, limit 0). Up means vc driven above vref, which strengthens the pull-up and shortens the high
time at the load. The table gives the duty at the load.

======== ====== ============= ============= ============= ============= ==========
Corner   MHz    40 %, down    40 %, up      60 %, down    60 %, up      Source
======== ====== ============= ============= ============= ============= ==========
tt       500    56.29 %       20.20 %       81.04 %       41.85 %       schematic
tt       1000   57.56 %       18.91 %       87.22 %       41.77 %       schematic
slow     500    54.01 %       22.04 %       77.67 %       43.69 %       schematic
slow     1000   50.89 %       25.39 %       77.77 %       47.86 %       schematic
fast     500    56.67 %       20.96 %       81.56 %       42.96 %       schematic
fast     1000   59.04 %       16.27 %       86.09 %       39.10 %       schematic
sf       500    57.04 %       20.71 %       81.86 %       42.44 %       schematic
sf       1000   58.00 %       15.01 %       86.51 %       39.31 %       schematic
fs       500    55.57 %       19.83 %       80.21 %       41.54 %       schematic
fs       1000   57.25 %       22.74 %       88.57 %       44.82 %       schematic
======== ====== ============= ============= ============= ============= ==========

No case misses a cycle, so the row is met at every corner. The gain stage drives vc from 0.50 to 0.60 V
above vref and from 0.54 to 0.76 V below it. The figures are from
``python3 -m tenvara.reach --corner C --out build/reach/C`` at each of the five corners (schematic, with the
load clock's buffer on ref50).

The reach testbench carries none of the top's wires. With the wires of the duty testbench added (30 fF on
ck_vco, 10 fF on the control stage output and on ref50), the gain stage at its upper rail stops the clock
at 1000 MHz and 40 % input: 20 of 20 cycles are missing at the load at sf, with vc 526 mV above vref, and at
fast (-40 C), with vc 503 mV above it (the reach deck with the three wires added, one case each, outside
the sign-off bench, schematic). The sign-off row does not see this, because its testbench has no wires, and
the reach with the wires has not been run at the other corners (pending: review_reach_wires).

The columns 40 %, down and 60 %, up give the farthest the loop can move the load towards 50 %. Their
margin is smallest at slow and 1000 MHz, 0.89 % above 50 % for 40 % input and 2.14 % below it for 60 %
input. The duty testbench was run in that case and in four others from precharge, and continued from its
own end state until z moved less than 0.05 mV in a run. The table gives the last run. v1 - v2 is its mean
over the last 56 cycles, and the stored state is the one the sign-off duty bench starts from, made with the
fixed tail and without the load clock's buffer on ref50.

======== ====== ========= ======== ===== ============= ============ ==========
Corner   MHz    Input (%) Load (%) Runs  v1 - v2 (mV)  Stored (%)   Source
======== ====== ========= ======== ===== ============= ============ ==========
tt       1000   39.91     50.13    2     +2.9          50.31        schematic
tt       500    59.98     50.48    2     -1.8          50.18        schematic
slow     1000   39.71     49.69    7     +15.6         50.05        schematic
slow     1000   59.73     50.15    6     -2.8          50.18        schematic
slow     500    39.84     50.46    3     +6.5          50.51        schematic
======== ====== ========= ======== ===== ============= ============ ==========

These runs call ``settle`` and ``run_once`` of ``tenvara/duty.py`` with no stored state, so the first run
starts from precharge (``build/duty-pre``, outside the sign-off bench). The stored states were not made
again. At slow, 1000 MHz and 40 % input the loop holds vc 110 mV below vref, against 55 mV in the stored
state, and v1 - v2 swings from 11.2 to 20.3 mV within a cycle of the two pumps. A continuation of that run
with the monitor's outputs recorded leaves hi low at its four decisions in the last 56 ns. The monitor's
threshold at slow is 18.6 mV (monitor chapter), so about 3 mV remain before the monitor reports the duty as
high in this case.

The pull-up floor cannot be lowered to give this case more reach. With it at 0.125 of ib_cs (the reach
testbench with M18 narrowed to 0.625 um in the netlist, run outside the sign-off bench), slow, 1000 MHz and
40 % input with vc down reaches 55.00 %, but 60 % input with vc down loses 20 of 20 cycles at all five
corners.

``signoff sim signoff/tenvara.toml pwcl_offset --corner tt`` gives a pump gain of 4.362 V and an offset of
-0.015 % with the scaled tail, unchanged, because that testbench holds the control stage's input low. The
other corners of pwcl_offset were not run again.

Recovery from a stopped load clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs of this section are from before the split's tail followed the period. With the reach code no
rail of the gain stage stops the load clock (Reach of the split), so the testbench's stop no longer
happens. It was not run again, and the figures below stand for the former split.

``make pwcl-recover`` (``python3 -m tenvara.start`` with the hold and recover cases,
``benches/pwcl_recover.sp``) runs the circuit of the start-up testbench from a steady 1.2 V supply with
bias_en high, the top's wires between blocks, and load_div2 taken from ref50 through an sg13g2_buf_2 with
50 fF of wire. z and vc start at the rail that stops the load clock at 1 GHz for the input duty (vdd with 40 %
input, vss with 60 %, see Reach of the split), with ``pre`` low, so the clock stops at t = 0. No node is held
after t = 0. The hold cases keep pwcl_en high for 32 reference cycles (0.512 us). The recover cases drop
pwcl_en at the reference rising edge 7 cycles after the stop (115 ns), where tenvara_ctrl's four cycles
without a load count and about two cycles of its Gray synchroniser put it, and raise it 64 cycles later. The
source drives pwcl_en through two standard-cell inverters, and ``pre`` is its inverse.

The operating point stops div2 with ref50 at the level of the stopped load clock. Both pumps then see a
constant clock at the same level and run into the same rail, so the gain stage sees no difference. In the
flip cases div2 starts with its latch node q low, so ref50 stops at the other level and the pumps run to
opposite rails. Load edges counts the rising edges at the load from 16 ns on. z and vc are given against
vref at the end of the run.

======== ======= ============ =========== ========== ============== ============ ==========
Corner   Input   z at start   ref50       Load edges z - vref (mV)  vc - vref    Source
         (%)                                         start, end     (mV), end
======== ======= ============ =========== ========== ============== ============ ==========
tt       40      vdd          as clk_out  0          +551, +442     +383         schematic
tt       60      vss          as clk_out  0          -649, -623     -622         schematic
tt       40      vdd          opposite    0          +551, +348     +229         schematic
tt       60      vss          opposite    0          -649, -511     -395         schematic
slow     40      vdd          as clk_out  0          +594, +480     +402         schematic
slow     60      vss          as clk_out  0          -546, -522     -519         schematic
slow     40      vdd          opposite    0          +594, +385     +235         schematic
slow     60      vss          opposite    0          -546, -413     -272         schematic
======== ======= ============ =========== ========== ============== ============ ==========

The stop holds itself with the loop live, so the testbench needs no forcing. With the pumps at the same rail
(v1 and v2 at 1.178 V with 40 % input and at 0.023 V with 60 %, tt), z is not driven further into the rail.
It relaxes towards vref by about 0.2 mV per ns with 40 % input, and with 60 % it moves about 25 mV in the
first 100 ns and then stays, far beyond the 90 mV at which the clock stops. With ref50 stopped at the other
level, the pumps run to opposite rails and the gain stage drives vc back towards vref by about 0.5 to 0.6 mV
per ns, but after 32 reference cycles vc still stands 229 to 395 mV from vref and the clock has not come back.
The testbench was not run on to see whether the loop restarts the clock by itself in that state. In either
state of div2 the clock is still stopped when the controller's pulse begins.

Clock back counts the reference cycles from the fall of pwcl_en to the first load edge from which every load
cycle to the end of the run is present within 10 % of the input period, rounded up. Duty is the mean of the 50
load cycles that end before 3 us after the stop, 1.86 us after pwcl_en rises. A case passes with no load edge
before the pulse, the clock back, and 49 to 51 % at 3 us.

======== ======= ============ ========== ============ ========== ========== ====================== ==========
Corner   Input   z at start   Load edges Clock back   Back (ns)  Duty at    Command                Source
         (%)                  before     (ref cycles)            3 us (%)
======== ======= ============ ========== ============ ========== ========== ====================== ==========
tt       40      vdd          0          1            5.6        50.26      make pwcl-recover      schematic
tt       60      vss          0          1            8.5        50.37      make pwcl-recover      schematic
slow     40      vdd          0          1            7.8        49.96      make pwcl-recover      schematic
slow     60      vss          0          2            21.6       50.11      make pwcl-recover      schematic
======== ======= ============ ========== ============ ========== ========== ====================== ==========

The figures are from ``python3 -m tenvara.start --corner C --case ...`` with the cases of ``make pwcl-recover``
(``build/recover``). Every case passes. The clock returns within two reference cycles of the fall of
pwcl_en, because ``pre`` ties vc to vref at once and z through the reset leg. At tt with 40 % input, vc is
16 mV and z 176 mV above vref 20 ns after pwcl_en falls, and z is within 30 mV of vref after 100 ns. During the
pulse the load runs at the input duty plus the chain's skew, 36.0 % for 40 % input and 61.9 % for 60 % (tt),
and from the rise of pwcl_en the loop settles as from a start. z stands within 10 mV of vref at the end of the
pulse in every case. A recover run of 3 us took about 17 minutes, three at once, and a hold run about 2
minutes.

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

Duty in the whole loop
~~~~~~~~~~~~~~~~~~~~~~

The whole transistor loop at tt settles at 49.38 % at the load (see the loop chapter), while the duty
testbench gives 50.25 % with the ring's own duty of 46.3 % at its input, and 50.08 % at 40 %. A chain of runs
at tt and 1000 MHz goes from the one to the other one change at a time (``make duty-trace``, which runs
``python3 -m tenvara.duty_trace``). Every run starts from the state at the end of the run before it and then
runs on from its own end state in runs as long as the sign-off bench's, until z moves less than the sign-off
bench's bound in one run. Only that last run is read. Its runs were made with runs of 0.4 us and a bound of
0.05 mV. The decks are in ``benches/duty_trace``, so neither ``make bench`` nor
the sign-off run picks them up.

Every run of this section was made on the ring before its band bank was widened (ring chapter, Range at
the crossings). The trace holds that ring's lock point at tt, band 28 at 0.5894 V, in
``benches/duty_trace/ring.sp`` and ``tenvara/duty_trace.py``. With the widened bank the loop testbench
locks 1000 MHz at tt in band 27 with its preset at 0.6471 V (``signoff sim signoff/tenvara.toml loop
--corner tt``), so the trace's ring stage no longer runs at 1000 MHz. Its band and vctrl must be set
again before ``make duty-trace`` is run. Its last step, the whole loop, calls functions of the loop testbench
that have since been replaced (``reference_delay`` and ``loop_deck``) and passes ``judge`` the wrong
arguments, so that step cannot run as it stands. It has not been run since.

======== ==========================================================================================
Run      Testbench and what it changes
======== ==========================================================================================
bench    ``benches/pwcl_duty.sp`` with 46.31 % input, started from the stored state of 40 % input
ring     ``ring.sp``: the transistor ring in band 28, its vctrl held at 0.5894 V through 1 kohm,
         drives the PWCL in place of the source and its buffer, and takes i_ring from the bias cell
ref50    ``ref50.sp``: as ring, with the top's 10 fF wire on ref50
loads    ``loads.sp``: as ring, with every wire load that the top puts on the PWCL's nodes (30 fF on
         ck_vco, 10 fF on the control stage output and on ref50, 5 fF on v1 and v2) and the feedback
         divider at N = 16 on ck_vco
top      ``top.sp``: ``tenvara_analog`` itself with the pump disabled and the filter started at
         0.5894 V, so the bias cell is shared with the pump and the ring, and the reference comes through
         the loop testbench's driver
whole    the loop testbench's whole run (3.2 us, locked), which also writes ck_vco, ref50 and z
======== ==========================================================================================

The ref50 skew is the delay of ref50's fall after the clock edge that starts it, less the delay of its rise,
so the high time of ref50 is the load period it spans plus the skew. Alternation is the period spanned by the
high half of ref50 less the one spanned by the low half, also in ps. Runs counts the runs from the start
state, and z step is the change of z in the last of them. The whole loop's z step is the change of z over its
last 0.4 us, each end averaged over 16 ns. With vctrl held, the ring runs at 998.9 to 999.0 MHz, because the
loop testbench finds that vctrl with other loads on ck_vco, while the whole loop is locked at 1000.0 MHz.
Every figure is from the schematic.

======== ========= ======= ========= ========== ============ ======== ===== =========== ==========
Run      Input (%) MHz     ref50 (%) Skew (ps)  Alternation  Load (%) Runs  z step (mV) Source
======== ========= ======= ========= ========== ============ ======== ===== =========== ==========
bench    46.34     1000.0  50.11     +2.0       +0.2         50.25    7     +0.003      schematic
ring     46.17     998.9   50.09     +1.9       0.0          50.15    2     +0.036      schematic
ref50    46.18     998.9   49.48     -10.4      +0.1         49.38    4     +0.035      schematic
loads    46.09     999.0   49.49     -10.4      +0.5         49.38    5     +0.023      schematic
top      46.10     999.0   49.47     -10.4      -0.4         49.35    3     -0.019      schematic
whole    46.09     1000.0  49.48     -10.5      +0.4         49.39    --    -0.010      schematic
======== ========= ======= ========= ========== ============ ======== ===== =========== ==========

The gap opens in one step, when the top's 10 fF wire is put on ref50. div2's output inverter (0.5 and 0.7 um)
drives that wire, and its PMOS slows the rise of ref50 by about 12 ps more than its NMOS slows the fall. The
skew moves from +1.9 to -10.4 ps and ref50, read at VDD/2, from 50.09 to 49.48 %. The PWCL holds the load at
the duty of ref50, and the load moves from 50.15 to 49.38 %, which is 0.16 % further than ref50.

Each pump steers its currents by its clock after two sense inverters (node ``ck``). The duty there was read in
one more run of the ring and ref50 testbenches, each started from its own state at rest (``--seed-from``).
With the wire on, the duty of cp2's ``ck`` falls from 50.00 to 49.13 %, 0.26 % further than ref50 at VDD/2,
because cp2's sense inverters delay the slower rise of ref50 more than its fall. cp1's ``ck`` follows from
49.79 to 49.00 % and the load from 50.15 to 49.38 % in the same runs, so the wire on ref50 accounts for the
whole step at the load.

The other steps are small. The ring in place of the source and its buffer moves the load by -0.09 %, the rest
of the top's loads and the divider by less than 0.01 %, the shared bias and the reference driver by -0.04 %
and the locked frequency loop by +0.04 %. Successive runs near rest differ by up to 0.02 %, so the last two
are at the edge of what the chain resolves. The alternation stays within 0.5 ps in every run, so neither the
divider nor the pump's kicks on vctrl reach ref50 through the load periods. The supply is an ideal 1.2 V
source in every run.

Both testbenches read the duty with the same code (``measure.duty_series``: rising to rising crossings of
clk_out at VDD/2, linear between time points, with a largest time step of 20 ps in both). The duty testbench
averages the last 50 load cycles, and the loop testbench the 1024 load cycles that start in its last 64
reference cycles. In the whole run these give 49.39 and 49.38 %, so the window does not account for the gap.

The division chapter allows 10 ps of skew and measures it with cp2's sense inverter alone on ref50. The duty
testbench and the loop testbench's PWCL preset run leave the top's wire off ref50 as well, so the reference
that set the load duty was off by more than its limit and no testbench of the PWCL saw it. div2's output
inverter is now 1/2 um, sized and balanced with the wire in the division testbench (skew -1.3 to 1.6 ps over
the five corners, division chapter), and the duty and step testbenches carry the top's wire loads on ref50,
v1, v2, ck_vco and the control stage output. The loop testbench's PWCL preset runs on the analog top itself
and has them. With the new inverter, the top run, started from its state above, came to rest after six
runs at 50.29 % at the load, with ref50 at 50.10 % and a skew of +1.7 ps (``python3 -m tenvara.duty_trace
top``, schematic, with the gain stage and pumps as before the z reset and the pump change). The trace's
other runs were not made again.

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
0.7 a piece, at most 2.3 times the last change of the duty, 0.05 %, is left to come.

A step has also ended once what is left of it cannot take the load duty more than 0.5 %, half the band,
from the final. At the end of each piece the bench reads the largest distance of v1, v2, z and vc from the
stored state at rest at 50 % input (below). While that distance shrinks by a ratio r of at most 0.7 a piece,
the mean duty of the last 50 cycles can still move by at most r / (1 - r) times its last change, and the
cycles scatter about that mean by the ripple of the same 50 cycles. The sum of the mean's distance from the
final, the ripple and that tail is printed as ``reach_up_pct`` and ``reach_down_pct``, and the distance of
the last piece as ``rest_distance_up_mv`` and ``rest_distance_down_mv``. The cycles after the last piece
are not seen, so the overshoot of a step ended this way is the larger of the overshoot seen and the reach
as a share of the step. The bench prints which rule ended each step.

The second rule was tried on the pieces of the fresh-clone sign-off run of commit 8d16b64, in which every
step of the ten cases ran on to rest (schematic). Applied afterwards to those pieces, it would have ended
the steps after two to four pieces, 52 in all against 105, with a reach of 0.15 to 0.47 %. The largest
distance of any later cycle from the final was 0.05 to 0.29 %, within the reach in 19 steps and 0.001 %
over it in one (sf, 1000 MHz, step up, reach 0.168 %), against the band of 1 %.

Both steps are judged against one final duty, the load duty of the stored state at 50 % input of the same
corner and frequency. ``make pwcl-preset`` settles that state by the duty testbench's own rule (z moves less
than 0.025 mV in a run) and stores it with the 40 and 60 % states, so neither step sets its own final.
Settling and overshoot are measured against it as the measurements chapter defines them (section PWCL
steps). The end of each step, the mean of the last 50 cycles of its last piece, is printed as
``end_up_pct`` and ``end_down_pct``, and the difference between the two as ``step_gap_pct``. The gap is a
figure and fails nothing by itself, because a step that ends more than 1 % from the final leaves the band and
fails on settling. A case fails when the table holds no state at rest at 50 % input, when a step has not
ended after 16 pieces, or when the last cycle of a step lies outside the 1 % band. The bench prints the figures
of both steps, the worst settling time as ``settle_us`` and the worst overshoot as ``overshoot_pct``. The
limits are 3 us and 30 % of the step. With ``--jobs 2`` the two steps run side by side.

The table gives every corner at 500 and 1000 MHz from the bench ``pwcl_step`` of the fresh-clone sign-off
run of commit 5e6bd85, from the states of ``make pwcl-preset`` (Settled start), on the design of this chapter
(schematic), one step after the other. Every step ended with the rest of it within half the band of the
final, none at rest. Reach is the figure of that rule, and Wall the time of each step on the machine that
ran the whole sign-off run.

======== ====== ====== ====== ======= ========= ============= ============= ========= ========
Corner   MHz    Step   Pieces End (%) Final (%) Settling (us) Overshoot (%) Reach (%) Wall (s)
======== ====== ====== ====== ======= ========= ============= ============= ========= ========
tt       500    up     3      50.345  50.432    0.233         4.84          0.236     554
tt       500    down   2      50.542  50.432    0.291         4.07          0.407     349
tt       1000   up     2      50.108  50.341    0.288         4.72          0.472     572
tt       1000   down   3      50.419  50.341    0.349         3.05          0.173     996
slow     500    up     3      50.478  50.442    0.477         2.40          0.240     491
slow     500    down   3      50.504  50.442    0.551         2.98          0.298     490
slow     1000   up     3      50.108  49.996    0.528         3.30          0.330     742
slow     1000   down   4      49.895  49.996    0.864         2.94          0.294     1420
fast     500    up     2      50.368  50.509    0.213         3.79          0.272     397
fast     500    down   2      50.752  50.509    0.253         5.43          0.410     392
fast     1000   up     2      49.973  50.220    0.236         3.67          0.303     599
fast     1000   down   2      50.446  50.220    0.261         3.84          0.323     699
sf       500    up     2      50.325  50.408    0.233         3.05          0.151     334
sf       500    down   2      50.563  50.408    0.279         4.49          0.449     360
sf       1000   up     3      50.476  50.540    0.287         4.17          0.168     904
sf       1000   down   3      50.684  50.540    0.348         3.80          0.226     1140
fs       500    up     3      49.885  50.023    0.269         3.71          0.282     676
fs       500    down   3      50.071  50.023    0.271         4.47          0.216     768
fs       1000   up     2      49.792  49.961    0.307         4.56          0.456     686
fs       1000   down   3      50.044  49.961    0.334         3.13          0.153     1276
======== ====== ====== ====== ======= ========= ============= ============= ========= ========

Every case meets the limits. The longest settling is 0.864 us (slow, 1000 MHz, step down) and the largest
overshoot 5.43 % (fast, 500 MHz, step down). The overshoot of the steps up at tt and 1000 MHz (4.72 %) and at
fs and 1000 MHz (4.56 %) is their reach, larger than the overshoot seen. A step needs two to four pieces of
the sixteen allowed. The ends lie up to 0.25 % from the final, because each is read from a piece that is
still moving. When the same steps ran on to rest (the same run form at commit 8d16b64, four to seven
pieces), every settling time was the same, the ends of the two steps of a case lay at most 0.015 % apart,
and every end lay within 0.015 % of the stored final.

Two rest points
~~~~~~~~~~~~~~~

At fast and 500 MHz the two steps once held still 0.33 % apart with the step up below the step down
(section Steps judged against their own ends). ``make pwcl-continuous`` (``python3 -m tenvara.duty
continuous``) settles the duty testbench at fast, 500 MHz and 50 % input in one run of 3.5 us from
precharge, without pieces, and reads the mean duty of the last 50 cycles every 0.5 us from 2.5 us on. It runs once with div2 as the operating point leaves it and once
with div2's latch node q started at the other rail through ``.ic``, which flips ref50 against the monitor's
clock. ref50 phase is the delay from the last but one rise of the monitor's clock to the next rise of ref50.

============ ========= ============ ============ ============ ============ ========== ==========
div2         q at      ref50 phase  Load at      Load at      Load at      Input (%)  Source
             start (V) (ns)         2.5 us (%)   3.0 us (%)   3.5 us (%)
============ ========= ============ ============ ============ ============ ========== ==========
as started   0.79      1.61         50.500       50.501       50.500       49.985     schematic
flipped      0         3.61         50.559       50.562       50.559       49.982     schematic
============ ========= ============ ============ ============ ============ ========== ==========

The runs are ``python3 -m tenvara.duty continuous --corner fast --fclk 500 --din 50`` without and with
``--flip``, on the design with the reach code and the load clock's buffer on ref50. Each took about 11
minutes of wall time on a shared machine. The flip moves ref50 by one load period (2.0 ns) against the
monitor's clock. Both runs hold their duty within 0.003 % and z within 1 uV from 2.5 to 3.5 us, so
both are rest points, and they lie 0.060 % apart. The stored state at 50 % input, settled in runs of
0.512 us from the same precharge, came to rest at 50.50 %, the point of the run without the flip.

A second rest point therefore remains at fast and 500 MHz, set by div2's phase against the monitor's clock
and 0.06 % from the first. Both lie far inside the 48 to 52 % of the duty rows. The duty rows still start
from one stored state a case and do not judge the other phase. That change is not built (pending:
review_B6_rest_points).

Steps judged against their own ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the stored final, each step was judged against its own end, and the two ends of a case had to agree
within 0.1 %, because both steps end at the same input from opposite sides. The table gives the runs
``signoff sim signoff/tenvara.toml pwcl_step --corner C`` of that form, before the pump change of A5 and the
reach code, at both frequencies for tt and slow and with ``--at fclk_mhz=F`` for one frequency at the other
corners, from the schematic. Final is the end of the step, and CPU is ngspice's CPU time for the case.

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

A case whose ends missed the agreement failed, with its figures printed but no ``settle_us`` or
``overshoot_pct``. The rule was mended while the runs of the table were made. The tt, slow and fs runs stopped by the first form (z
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
and 0.27 us, overshoot 1.97 and 3.23 %), with input duties 0.01 % apart. That case is not judged either.
After the pump change of A5, from new stored states, slow at 500 MHz ended 0.157 % apart (50.62 % up and
50.46 % down, settling 0.44 and 0.52 us) and failed on the agreement (``python3 -m tenvara.step --corner slow
--fclk 500``, schematic). Fast at 500 MHz was not run again in that form. These misses led to the stored final.

The old form of this testbench fed the core from ideal current sources, held each of the steps 50, 60, 50,
40 and 50 % for 3.2 us and judged them in ngspice's control language. It gave 0.42 us and 2.7 % at
500 MHz and 0.24 us and 2.1 % at 1 GHz at tt, and took 1145 and 2396 s of CPU time.

Pump offset
~~~~~~~~~~~

``benches/pwcl_offset.sp`` opens the loop and drives fb and ref50 with exact 50 % clocks at 1 GHz and
500 MHz through 500 ohm, and takes its bias currents from the bias cell. The offset is v1 - v2 divided by
the pump gain, which the same testbench measures by moving the duty of fb to 52 %. A positive offset moves
the load duty up by that amount. The sign-off rows hold the offset within 0.5 % and the gain within 25 % of
its value at tt (3.27 to 5.45 V). The figures are from ``signoff sim signoff/tenvara.toml pwcl_offset``
at each corner, when the deck was its own bench. The model bench runs the same deck at each corner for
its PWCL fit, so the sign-off run now reads both rows from the model bench's ``pump_gain_v`` and
``pump_offset_pct`` (``signoff sim signoff/tenvara.toml model --corner C``), and the deck no longer runs
a second time.

======== ============ ============ ============ ==========
Corner   Offset (%)   Gain (V)     Bench        Source
======== ============ ============ ============ ==========
tt       -0.01        4.36         pwcl_offset  schematic
slow     -0.19        3.61         pwcl_offset  schematic
fast     +0.12        3.69         pwcl_offset  schematic
sf       +0.16        4.47         pwcl_offset  schematic
fs       -0.18        4.19         pwcl_offset  schematic
======== ============ ============ ============ ==========

Before the pump reference was widened, the same testbench gave +0.01 % and 4.24 V at tt and -0.35 % and
1.16 V at slow.

Larger steering switches, tried for matching, lower the gain below its row (see Mismatch), so the table
stands for the switches as drawn.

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


Mismatch
~~~~~~~~

A mismatch sample takes the kit's ``_mismatch`` model sections with ``.option seed=N``.
``python3 -m tenvara.mismatch`` runs the duty or the pump offset testbench with the mismatch of one block
only. It works on copies in the run folder. The kit's mismatch models are copied with each draw scaled by
the instance's ``mm_ok``, which is 0 unless set, and ``mm_ok=1`` is put on the devices of the chosen
block. A block is a cell (every instance of it) or an instance of pwcl_core (xcp1, xcp2), which gets its
own copy of its cell, and a list of devices may follow a colon (``xcp2:xm6,xm7``). Every device still
takes its draw, so a block has the values it has in the whole sample. With every block switched on, the
copy gives the figure of the kit's own sections to all ten digits (pwcl_offset, sample 2, +0.2706 %).
``make pwcl-mismatch`` runs the pump offset for samples 1 to 8, whole and block by block.

The kit draws its values in the order of the instances. A sample number therefore names other devices in
another testbench, and a change that adds devices ahead of the core draws a new sample under the old
number. Sample 2 of pwcl_offset is not sample 2 of the duty testbench, and since the reach code was added
to the bias cell, sample 2 of the duty testbench is a new draw that sits below 50 %. The stored states of
the mismatch samples were made before that change.

The duty runs below are at tt, 1000 MHz and 40 % input, from the schematic with the bias cell and the
monitor. Each starts from the nominal stored state and runs once (0.4 us, the duty testbench's run when
these were made). The offset of a block is its
load duty less that of the run without mismatch from the same state. One run leaves the offset within
about 0.05 % of its value after four (cp2 of sample 2: -0.89 % after one run, -0.87 % after four).
The stored nominal state is from before the reach code, so these runs are not at rest, and their duty
is not the figure that the sign-off run would judge.

Sample 2 as it was judged, through the same functions of the tool with ``benches/pwcl_duty.sp``,
``cells/bias.sch`` and ``cells/pwcl_pump.sch`` of the version before the reach code:

================================ ========= ========== ==========
Mismatch in                      Load (%)  Offset (%) Source
================================ ========= ========== ==========
none                             50.31     --         schematic
every block (the whole sample)   52.55     +2.24      schematic
cp1                              51.85     +1.54      schematic
cp2                              50.50     +0.19      schematic
cp1, M6, M7, M9 and M10          51.15     +0.84      schematic
================================ ========= ========== ==========

The whole sample settled at 52.32 % in the run that wrote the states. Most of its offset comes from cp1,
which senses the load, and about half of that from the steering switches of cp1.

Sample 2 of the present duty testbench, block by block (``python3 -m tenvara.mismatch duty --seed 2
--starts 1``):

================================ ========= ========== ==========
Mismatch in                      Load (%)  Offset (%) Source
================================ ========= ========== ==========
none                             50.25     --         schematic
every block (the whole sample)   48.59     -1.66      schematic
cp1 (pwcl_pump, xcp1)            49.53     -0.72      schematic
cp2 (pwcl_pump, xcp2)            49.36     -0.89      schematic
pwcl_amp                         50.15     -0.10      schematic
pwcl_ref                         50.22     -0.03      schematic
pwcl_stage                       50.23     -0.02      schematic
div2                             50.25     0.00       schematic
chain                            50.16     -0.09      schematic
bias                             50.28     +0.03      schematic
mon                              50.24     -0.01      schematic
================================ ========= ========== ==========

The blocks add up to -1.82 %, against -1.66 % for the whole sample. The pumps carry the offset, and div2,
the chain and the gain stage are each below 0.1 %. cp2 of the same
sample, by group of devices:

================================ ========== ==========
Mismatch in                      Offset (%) Source
================================ ========== ==========
M1 to M4, sense inverters        -0.14      schematic
M5, source                       -0.10      schematic
M8, sink                         -0.15      schematic
M6, M7, M9, M10, switches        -0.51      schematic
M11 to M15, follower             -0.01      schematic
R1, C1, C2                       -0.01      schematic
================================ ========== ==========

The carrier is the set of steering switches. The source is steered between out and the dump node, and pc
sits one source-gate voltage of the conducting switch above the node it feeds. A threshold difference
between M6 and M7 steps pc by that difference on every edge, and the charge of pc, mostly the drain of
the 32 um source, moves between out and the dump node. The current is proportional to the clock rate,
so it does not cancel between cp1 at fout and cp2 at fout/2. M9 and M10 do the same on nc. At
1/0.13 um and 0.5/0.13 um the kit gives the switches a threshold sigma of 6.1 and 15.3 mV. Four times
the area at the same W/L (2/0.26 um and 1/0.26 um) halves it, but costs the pump gain (below). The pwcl_ref
balance (M7) cannot carry an offset, because it moves the sources of both pumps alike.

Spread over samples 1 to 8 of the duty testbench, one run each, offsets from the run without mismatch
(50.25 % with the switches as drawn and 49.85 % with the larger ones), sigma of the offset:

============================ ============== ============== ==========
Mismatch in                  1/0.13 um      2/0.26 um      Source
============================ ============== ============== ==========
cp1                          0.56 %         0.31 %         schematic
cp2                          0.46 %         0.35 %         schematic
cp1 and cp2, sum per sample  0.86 %         0.58 %         schematic
============================ ============== ============== ==========

With the larger switches the spread of cp1 fell to 0.55 times its value and that of cp2 to 0.76 times.
The sum of both pumps comes to 0.58 %, so even they miss the aim of 0.5 %. The sense inverters and the
source and sink of cp2 carry the rest.

With the larger switches, sample 2 of the present duty testbench gives 49.06 % against 49.85 % without mismatch
(-0.80 %, against -1.66 % before), with cp1 at -0.17 % and cp2 at -0.62 %. In pwcl_offset, sample 2 gives
+0.28 % with a gain of 3.43 V (+0.27 % and 4.34 V before), so the switches carry little of that draw.
With them the nominal rows at tt stand (``signoff sim signoff/tenvara.toml pwcl_offset --corner tt``),
with an offset of +0.05 % (limit 0.5 %) and a pump gain of 3.41 V (3.27 to 5.45 V). The gain has fallen
from 4.36 V, and at slow the row misses. The cause of the fall is not traced. The attempts are below. The first
row is the Pump offset table, the second is from ``signoff sim signoff/tenvara.toml pwcl_offset``, and
the others are the same deck run through the mismatch tool's cell copy without mismatch.

============================================= ============= ============= ============= ===============
Switches M6, M7 and M9, M10                   Gain tt (V)   Offset tt (%) Gain slow (V) Offset slow (%)
============================================= ============= ============= ============= ===============
1/0.13 and 0.5/0.13 um (before)               4.36          -0.01         3.61          -0.19
2/0.26 and 1/0.26 um                          3.41          +0.05         2.63          -0.49
4/0.13 and 2/0.13 um, two fingers             2.95          +0.25         3.48          +0.55
2/0.26 and 1/0.26 um, M1 to M4 four times W   3.37          +0.05         2.81          -0.20
============================================= ============= ============= ============= ===============

The wider switches at 0.13 um lose more gain at tt, and four times wider sense inverters do not bring
it back, so the slower edges of ck and ckb are not the cause. Each of the three sizes misses the gain row
(3.27 to 5.45 V) at tt or at slow, so the switches stay at 1/0.13 and 0.5/0.13 um, and the spread of the
offset stays near the 0.86 % of the two pumps together, against an aim of 0.5 %. The duty_mismatch row is
judged on the eight samples of the duty testbench from the stored states (Settled operating points).

Simulation time
~~~~~~~~~~~~~~~

ngspice's transient analysis time at tt, one thread:

================================================= ============
Run                                               CPU time
================================================= ============
pwcl, 100 ns at 1 GHz                             10.8 s, 18.0 s with the monitor
pwcl, whole testbench at 1 GHz (2.06 us)          297 to 323 s, 388 s with the monitor
pwcl, whole testbench at 500 MHz (2.61 us)        258 to 285 s, 337 s with the monitor
pwcl_step, one piece of 0.4 us at 1 GHz           about 105 s
pwcl_step, one piece of 0.4 us at 500 MHz         about 69 s
================================================= ============

Limitations
-----------

- At slow and 1000 MHz the split reaches only 0.89 % beyond 50 % at the load for 40 % input (Reach of the
  split). The loop holds 49.69 % there with vc about 0.11 V below vref, and v1 - v2 averages 15.6 mV,
  about 3 mV inside the monitor's threshold at slow. Neither floor can move to widen the reach without a
  pulse vanishing at 1 GHz. The monitor's margin in this case with mismatch has not been run.
- With the top's wires on ck_vco, the control stage output and ref50, the gain stage at its upper rail
  stops the clock at 1000 MHz and 40 % input at sf and at fast (Reach of the split).
- At fast with 125 C and 1.26 V the load rests at 52.385 % for 60 % input at 1000 MHz (row duty_hot,
  Failures).
- The reach holds only with the code at N - 8, as the controller sets it, and no testbench runs a wrong
  code.
- The recovery testbench (``make pwcl-recover``) stops the load clock by starting the gain stage at a rail
  at 1 GHz. With the reach as a share of the period no rail stops the clock in the reach testbench, so that
  testbench needs another way to stop the clock, and it has not been run since the change. The precharge
  that tenvara_ctrl pulses on a stopped load count is still the way back from a clock stopped for any other
  reason.
- The control node carries a kick of 4 to 6 mV peak to peak that repeats on every clock edge. It comes from
  the starving devices through their mirrors and the split pair, and it is the same in every cycle, so
  it does not alternate the duty from cycle to cycle. The fout/2 ripple, the spread of the one-period
  means of vc, is the figure held to 2 mV.
- At the crossings at 125 C and 1.14 V (fast_hot_low and slow_bcs) the load rests at 46.77 and 43.87 % for
  40 % input at 1 GHz, at the end of the loop's reach (crossings, one run of the duty testbench from
  precharge each, schematic). slow_cold and fast_wcs give 50.51 and 50.32 %.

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
   * - The whole loop settled at 49.38 % at the load at tt and 1 GHz, 0.87 % below the duty testbench with the same input duty (finding A6 of the design review).
     - The top puts 10 fF of wire on ref50, which no testbench of the PWCL or of div2 carries. div2's output inverter slows the rise of ref50 by 12 ps more than its fall, so ref50 reads 49.48 % and the PWCL copies it to the load.
     - div2's output inverter is 1/2 um, sized with the wire in its testbench (skew within 1.6 ps at every corner, division chapter), and the duty testbench carries the top's wires. The same top run then came to rest near 50.29 % (Duty in the whole loop).
   * - At slow the pump gain was 1.46 V per unit of duty against 4.25 V at tt (1.16 against 4.24 V with the bias cell), and the dc loop gain at slow and 500 MHz about 35, under the 40 that the monitor's 20 mV window needs.
     - The PMOS reference of the sources (8/4 um) sat at 0.28 V and left M7 of pwcl_ref, the NMOS mirror that feeds it, near triode, so the sources carried 16.4 uA against 18.6 uA in the sinks. v1 and v2 then sat 0.15 V below the tap, where the sinks, themselves close to triode, shunt R.
     - The PMOS reference and the sources are 32/4 um in 16 fingers, so vbp sits higher and M7 stays saturated. With the sinks and M7 as in the next two rows, the gain at slow is 3.61 V against 4.36 V at tt (pwcl_offset, schematic, bias cell), and the dc loop gain at slow and 500 MHz about 88 (3.61 V, 22.3 and 1.09 per V).
   * - With only the PMOS reference and the sources widened, the pump gain at slow was 3.42 V against 4.61 V at tt, 74 % (pwcl_offset, schematic, bias cell).
     - The sinks (4/4 um in two fingers) were still close to triode at slow and shunted R.
     - The ib_cp diode, its copy M7 and the sinks are 6/4 um in three fingers, and the follower tail stays a quarter of the sink. Sinks of 8/4 um gave 4.09 V at slow but moved the offset there to -0.49 %, at its limit, against -0.36 % with three fingers.
   * - With M7 of pwcl_ref the size of the sink, v1 and v2 rose at slow to 0.71 and 0.65 V against a tap of 0.53 V, and at 500 MHz and 40 % input the loop had not come to rest after eight runs of the preset (48.68 % at the load and still falling).
     - The pump sources work with the drop of their switches across them, and the reference diode does not, so the sources carried more than the sinks. The excess through R lifted the common mode of v1 and v2 until the sources lost headroom.
     - M7 is 3 % narrower than the sink, so the sources carry close to the current of the sinks.
   * - After a long disable the integrator state z stood far from vref at release, and the clock at the load could stop at every re-enable (finding A0 of the design review).
     - ``pre`` tied only vc to vref, and vref sinks no more than the 1 uA of M5, so z on 5 pF behind 60 kohm moved by only about 0.1 V in the 1 us bias step. Every testbench solved its operating point with ``pre`` high, which put z at vref, so none could see it.
     - A reset leg of twenty copies of the vref replica (M28 to M32) ties z to vref during ``pre``. ``make pwcl-start`` starts z at either rail and settles to 50.20 and 50.03 % at tt.
   * - The first reset leg left z 9 mV above vref at the end of the bias step (tt).
     - Its switch sat between the sink M29 and vss, and the 20 uA through it took about 20 mV from the gate drive of M29, so the copy carried less than twenty times the replica's current.
     - The switch M30 sits above M29, where its drop does not change the current.
   * - Raising the floors to 3.75 and 5 uA (the reach deck with the floor widths changed in the netlist, every corner, runs not kept) did not bring the clock back at 1 GHz with the split at a rail, and left slow at 500 MHz and 40 % input with a reach of only 50.71 % at the load. At 4.5 and 6.5 uA the clock at 1 GHz and 60 % input still stopped at every corner.
     - The reach that the 500 MHz range needs is a delay of the weak edge of about 200 ps. At 1 GHz and 60 % input the same delay leaves a pulse at the load that the chain does not pass.
     - The floors stayed at 3 and 3.5 uA, and the reach was made a share of the period (next row).
   * - With ib_cs at 2.5 uA times (8 + code) and the floors at 0.15 and 0.175 of it (3 and 3.5 uA at code 0), the clock at the load stopped at sf, 1000 MHz and 40 % input with vc up (20 of 20 cycles missing). The other 39 cases of the reach testbench at the five corners ran, the narrowest pulse that passed being 12.18 % at fast in the same case (``python3 -m tenvara.reach`` at every corner, schematic).
     - With vc up only the pull-down floor carries the falling edge of the stage, and at sf the slow NMOS stretches it until the 1 GHz pulse no longer passes the chain.
     - The pull-down floor M19 is 1 um wide, 0.2 of ib_cs (4 uA at code 0). The same case gives 15.01 % at sf, every case of the five corners runs, and the reach at slow, 1000 MHz and 60 % input moves from 46.93 to 47.86 %.
   * - With the tail scaled, the reach at slow, 1000 MHz and 40 % input with vc down fell from 67.38 % to 50.89 %, and the duty testbench in that case rests with v1 - v2 at 15.6 mV on average, about 3 mV inside the monitor's threshold.
     - The pull-up floor doubles with the tail, so the weak rising edge at slow no longer stretches the high time far enough.
     - Not fixed. A pull-up floor of 0.125 of ib_cs (M18 at 0.625 um, netlist edit, run outside the sign-off bench) gave 55.00 % in that case, but 60 % input with vc down lost 20 of 20 cycles at all five corners, so M18 stays at 0.75 um.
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
   * - After the pump change of A5 the two steps at slow and 500 MHz ended 0.157 % apart, so neither end could serve as the final.
     - Each step was judged against its own end, and the slow tail of the loop leaves the two sides further apart than the agreement of 0.1 % allows.
     - Both steps are judged against the stored state at 50 % input, settled by the duty testbench's rule, and the gap between the two ends is printed as ``step_gap_pct``.
   * - At fast with 125 C in place of -40 C (ff, bcs passives, 1.26 V), 60 % input at 1000 MHz came to rest at 52.385 % at the load with vc 0.40 V above vref and v1 - v2 at -103 mV, against the limit of 52 % (``signoff sim signoff/tenvara.toml pwcl_hot --corner fast``, row duty_hot, from the state of ``python3 -m tenvara.duty preset --only fast-1000-60-t125`` after 16 runs, schematic). The sign-off corners run fast only at -40 C.
     - ib_cs is about 60 uA there, and with vc up the pull-up reference pulls vgp, the drain of M16, down to 0.44 V. M16 goes into triode, the tail follows vgp, and M17 carries 9.5 uA into the pull-down reference, so the reach with vc up is 52.32 % at the load (the reach testbench with the top's wires at 125 C, outside the sign-off bench).
     - Not fixed after three attempts, each reverted. (1) M20 at 3.2 um in place of 0.8 um held vgp at 0.50 V and gave 50.26 % after four runs from precharge, not at rest, but stopped the clock at 1000 MHz and 60 % input with vc down at all five corners (reach testbench). (2) The whole first branch into vgp through a PMOS diode and an NMOS mirror gave a reach of 43.42 % with vc up, but stopped the clock at slow, 1000 MHz and 40 % input with vc up. (3) The first branch turned around by a PMOS diode and mirror (4/0.5 um, two fingers), 0.4 of it sunk from vgp by an NMOS mirror (10 and 4 um at 0.5 um), and C4 at 4.5 um square: no cycle missing in the reach testbench at any corner, and the case rested at 50.154 % (``signoff sim signoff/tenvara.toml pwcl_hot --corner fast -j 1``, from 17 runs of the preset). The mismatch samples at tt, 1000 MHz and 40 % input, settled again on that split (``python3 -m tenvara.duty preset --only tt-1000-40-s1 ...``, four to six runs each, schematic), rested at 48.61 to 51.37 %, a sigma of 0.87 % over the eight samples against 0.74 % on the split as drawn, so it was not kept.
