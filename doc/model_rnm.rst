Real-number models
==================

The analog top has a real-number SystemVerilog model in ``model/``, one file per block, with the ports of
the transistor block in the same order. Digital pins are ``logic``. Analog nodes are ``real``, and a bias
line or the pump output carries its current in amperes, because a node that is driven by a current and read
as a voltage would need both. The supplies ``vdd`` and ``vss`` are ``real`` inputs of every block.
``model/tenvara_analog.sv`` wires the blocks as ``spice/tenvara_analog.spice`` does. The models run in
Icarus 13 with ``-g2012``.

Every block reads its parameters at time 0 from a plain text file given as ``+params=FILE``, so the linear
model bench can write the values that it fits at each corner. The typical file is
``tests/cases/model_tt.txt``.

Blocks
------

==========  ====================================================  ============================================
Block       Model                                                 Assertions
==========  ====================================================  ============================================
bias        every output at its nominal current one start-up      supply, reach code known while en is high
            time after en rises, zero while en is low. i_cs
            is scaled by (8 + reach) / 8
pfd         tri-state detector, up and dn cleared together        supply
            one reset delay after both are high, and held low
            while en is low
cp          out = (ib / i_cp nominal) x code x (up Iu_up -        supply, code 8 to 63 and up, dn and en known
            dn Iu_dn) while en is high, zero otherwise            while the pump is biased
lf          R in series with C1, C2 across both, exact for a      supply, vctrl inside 0.3 to 0.7 VDD whenever
            current held between events. A preset drives both     the pump drives the released filter, vc_sel
            capacitors to its tap with one time constant          known
ring        each half period scheduled from the frequency at      supply, band code known while biased
            its start. It rests low below half its bias current.
div         out high for two input cycles after every Nth         supply, N from 8 to 31, input period not
            input edge, delayed by the divider delay              shorter than the tested one
pwcl_core   inverting. Once enabled and released, out is held     supply, input duty 40 to 60 % while running,
            at 50 % duty, and v1 falls with the duty at the       ib_cs times the input period within 15 % of
            load                                                  40 fC while running
chain       five inverters, so out is the complement of in        supply
div2        toggles on every rising edge of in                    supply
mon         hi and lo on the rising edge of clk when v1 - v2      supply
            leaves the window
load_div2   ref50 delayed by a fixed 150 ps (buffer and route,    none
buffer      tt rise delay of the divide-by-2 chapter)
==========  ====================================================  ============================================

The supply must lie between 1.14 and 1.26 V. A failed assertion prints a line that begins with ``ASSERT``
and counts in ``tenvara_model_pkg::violations``. The cold-start testbench fails when the count is not 0.

The ring scheduled from its frequency produces only two events a cycle, and the filter advances every
0.5 ns and at every change of the pump current. The pump output is treated as the node vctrl, so the
500 ohm isolation resistor between cp and vctrl is left out. The ring holds its frequency over each half
period, which delays a step of vctrl by at most half a cycle.

Within the window each band follows the parabola through its three points. Beyond the window it is
extended in a straight line with the slope of the nearer half, and it never falls below a fifth of its
frequency at 0.3 VDD, so that the ring keeps running while vctrl starts from 0 V.

The PWCL core holds the duty at 50 % as soon as it runs, so the model shows nothing of the duty loop's
settling. It is there for the load clock (``ref50``, which leaves the top as ``load_div2`` through its
buffer), for the input duty assertion and for the split's reach. The product keeps ib_cs times the clock
period near 40 fC (40 uA x 1 ns), because the controller's reach code (N - 8) scales i_cs with N. The core
takes that charge in every input cycle while it runs and reports an excursion beyond 15 % once, when it
begins.

Product top
-----------

``model/tenvara_top.sv`` (``tenvara_top``) is the product: tenvara_ctrl and tenvara_analog joined by named
connections between their pins, with each controller bus split onto the analog top's bit pins (band[4] to
band4). Nothing else connects the two. The precharge is made inside the analog top from pwcl_en.

=======  =========  =====  ===============================================
Port     Direction  Width  Connected to
=======  =========  =====  ===============================================
vdd      input      real   analog top
vss      input      real   analog top
ref_clk  input      1      both blocks
rst_n    input      1      controller
addr     input      3      controller register port
wdata    input      8      controller register port
we       input      1      controller register port
rdata    output     8      controller register port
clk_out  output     1      analog top, the clock at the load
lock     output     1      controller
=======  =========  =====  ===============================================

Parameter file
--------------

The file holds one ``name value`` pair a line. Blank lines and lines that begin with ``#`` are skipped.
Any other line, a value that is not a number, a name given twice or a missing name stops the run with a
message. ``tools/model_params`` writes the typical file from the tt figures of the block chapters, which are kept in
``tenvara/model_params.py``. The loop model testbench writes a file for its corner from the same module
(the loop model chapter, section "Lock time").

==================  =======  ================================================  =======  ================================
Name                Unit     Meaning                                           Typical  Source of the typical value
==================  =======  ================================================  =======  ================================
vdd                 V        supply of the testbench                           1.20     tt
bias_startup_ns     ns       from en to the bias currents                      950      bias, startup_us
bias_i_cp_ua        uA       i_cp                                              10       bias, port table
bias_i_ring_ua      uA       i_ring                                            20       bias, port table
bias_i_cs_ua        uA       i_cs at reach code 0, scaled by (8 + code) / 8    20       bias, port table
bias_i_pcp_ua       uA       i_pcp                                             20       bias, port table
bias_i_amp_ua       uA       i_amp                                             10       bias, port table
pfd_reset_ps        ps       reset delay                                       192.5    phase detector, reset pulse
cp_up_unit_ua       uA       up current per unit of code                       1.949    charge pump, i_up_29_ua / 29
cp_dn_unit_ua       uA       down current per unit of code                     1.929    charge pump, i_dn_29_ua / 29
lf_r_ohm            ohm      R                                                 7998     loop filter, filter_r_kohm
lf_c1_pf            pF       C1                                                90       loop filter, filter_c1_pf
lf_c2_pf            pF       C2                                                3.004    loop filter, filter_c2_pf
lf_tap_35           VDD      tap of vc_sel = 10                                0.35     loop filter, tap_35_pct
lf_tap_50           VDD      tap of vc_sel = 01                                0.50     loop filter, tap_50_pct
lf_tap_65           VDD      tap of vc_sel = 11                                0.6499   loop filter, tap_65_pct
lf_preset_ns        ns       time constant of a preset                         150      loop filter, decay of the preset
                                                                                        error when a count begins
f_b<k>_30           MHz      band k at 0.3 VDD, k = 0 to 31                    table    ring, see below
f_b<k>_50           MHz      band k at 0.5 VDD                                 table    ring, see below
f_b<k>_70           MHz      band k at 0.7 VDD                                 table    ring, see below
ring_duty_pct       %        duty of the ring output                           46.2     ring, duty_pct
div_fmax_mhz        MHz      highest input frequency of the divider            1500     divider, count bench input
div_delay_ps        ps       ring edge to fdiv edge                            444.5    loop model, div_delay at N = 8
pwcl_delay_ps       ps       control stage delay                               73.9     loop model, pwcl_delay at 1 GHz
pwcl_gain_v         V        fall of v1 per unit of duty at the load           4.362    loop model, pwcl_offset
pwcl_gm_us          uS       gain stage Gm, for the linear PWCL model only     5.73     loop model, pwcl_amp
pwcl_slope_500_40   1/V      dD/dvc at 500 MHz, 40 % input, linear model only  1.139    loop model, pwcl_open
pwcl_slope_500_60   1/V      dD/dvc at 500 MHz, 60 % input, linear model only  1.219    loop model, pwcl_open
pwcl_slope_1000_40  1/V      dD/dvc at 1 GHz, 40 % input, linear model only    1.168    loop model, pwcl_open
pwcl_slope_1000_60  1/V      dD/dvc at 1 GHz, 60 % input, linear model only    1.220    loop model, pwcl_open
chain_delay_ps      ps       buffer chain delay                                288.7    loop model, chain
div2_delay_ps       ps       clk_out to ref50                                  129      div2, rise delay
mon_threshold_mv    mV       half width of the monitor window                  20       monitor
==================  =======  ================================================  =======  ================================

The band keys carry the names that the ring testbench prints, so its figures can be copied in at any corner.
The typical band table is built from the ring chapter's f_min_mhz (372), f_max_mhz (1275), kvco_per_v (0.454)
and the mean curvature of kvco_ratio_low and kvco_ratio_high, with 1 / f linear in the code as a capacitor
bank gives. Band 28 comes to 987 MHz at 0.5 VDD and band 29 to 1037 MHz. The divider, control stage and chain delays
and the PWCL's gains are the loop model testbench's fit at tt (the loop model chapter, section PWCL).

Cold start
----------

``tests/logic/tenvara_lock_tb.sv`` drives tenvara_top through its ports alone, with a 62.5 MHz reference,
and releases reset with every model at its initial state (filter at 0 V, bias off). It takes N from 8 to 16
and writes ndiv four cycles after the release for N other than 16, during the bias step. It polls the
status register every 64 cycles and stops with cal_fail as soon as it is set. It then waits up to 3750
reference cycles for the lock flag and holds for 1024 more, in which the flag must not drop. The phase
error is the fdiv edge minus its nearest ref_clk edge. The run fails if it is outside 1 % of the reference
period (160 ps) within the last 64 cycles, if clk_out over the hold is not N times ref_clk within 0.1 %, if
pwcl_ok is low, or if any assertion failed. Band, pump code and kcount are read through the register port.
fdiv and vctrl are not product pins, so the testbench reads them by hierarchical reference, fdiv for the
phase error and vctrl for the printout only.

The lock time runs from reset release to the later of the lock flag and the last fdiv edge whose phase error
lies outside 160 ps. Each run prints ``flag_us``, ``phase_us`` and ``lock_us`` with the band, pump code,
kcount and vctrl in lock, and the lowest and highest reach charge of the PWCL core over its running cycles
(``reach_charge_min_fc`` and ``reach_charge_max_fc``).

``python3 -m tenvara.lock --params FILE --out FOLDER`` compiles the testbench with the models and the RTL
through the logic runner, runs N = 8 and N = 16, and prints ``lock_us`` (the worse of the two) and one
``lock_us_n<N>`` line for each. A missing or garbled file, cal_fail, no lock, a failed assertion or an
unreadable figure ends it with exit status 1 and the reason on stderr. The linear model bench calls
``tenvara.lock.lock_time_us(params_path, folder)``, which returns the worst time and a dict by N.
``make lock`` runs it on the typical file into ``build/lock``.

Results
-------

All figures are from the model with ``tests/cases/model_tt.txt``, run by ``make lock`` (compile and both
runs in about 3 s), with the testbench on tenvara_top.

=====  ====  ===  =======  ========  ========  ==========  ========  =======  =========
N      Band  icp  kcount   vctrl     flag_us   phase_us    lock_us   Source   Limit
=====  ====  ===  =======  ========  ========  ==========  ========  =======  =========
8      11    20   42       0.586 V   22.552    19.096      22.552    model    30 us
16     28    19   43       0.584 V   22.552    19.496      22.552    model    30 us
=====  ====  ===  =======  ========  ========  ==========  ========  =======  =========

In the same runs the reach charge lies between 36.80 and 40.90 fC at N = 8 and between 36.76 and 40.46 fC
at N = 16, within 8.1 % of 40 fC. It is lowest in the first cycles of the acquire step, while vctrl falls
from the trim's 0.65 VDD preset to 0.5 VDD.

The lock time is set by the fixed steps of the sequence, and the phase error has settled within 160 ps
3.1 to 3.5 us before the flag. With a tenth of the pump current (0.2 uA per unit of code) the phase settles
at 28.216 us at N = 8 and 27.016 us at N = 16, after the flag, and sets the lock time. The tests in
``tests/test_lock.py`` use that case as their known answer, together with a band table at 0.3 times the
typical frequencies, which ends in cal_fail at band 31.

With the rising-edge count fault applied to a copy, the cold start still locks, at 23.064 us at N = 8 and
22.552 us at N = 16. The model's fdiv has no jitter, which is the likely reason that the count sampled
next to the fdiv edges still holds. The logic testbench, whose fdiv wanders 200 ps, catches the fault (see
the control logic chapter).

Icarus
------

Icarus 13 in ``-g2012`` accepts ``input real`` and ``output real`` ports, real variables driven from
procedural blocks, packages imported in the module header, and immediate ``assert`` with an ``else``
statement. It refuses an assignment to a package variable from inside a module, so the assertion count is
kept by a package function. It also refuses ``ref`` as a port name, because it is a keyword, so the detector
model names that port with the escaped identifier ``\ref``.

Design failures
---------------

==================================  ============================================  ==========================================
Failure                             Cause                                         Fix
==================================  ============================================  ==========================================
N = 8 run locked at N = 16          ndiv written while the register block was     written four cycles after the release
                                    still held by the reset synchroniser
assertions at time 0                pump and ring inputs unknown before the       pump and ring checked only while biased
                                    reset reached tenvara_ctrl
assertion count did not compile     package variable assigned from a module       count kept by a package function
vctrl under the window at slow      loop closed on a 6.9 ns phase error with      pump at half its code for the first 64
                                    Icp R near 0.55 V                             cycles of the loop (soft close)
vctrl under the window at slow      cp_en rose on a reference edge, which the     cp_en rises on the falling edge of
with the fitted divider delay       detector missed, so fdiv 0.3 ns after it      ref_clk, and the icp pins take the half
                                    was paired with the next reference edge, a    code on the edge that closes the loop
                                    15.7 ns down pulse at the whole code
==================================  ============================================  ==========================================

Not covered
-----------

The typical file is the only parameter file. Corner files come from the linear model bench, which runs the
lock time at each corner (loop model chapter). The models have no noise, no mismatch, no pump leakage or charge
offset, and no supply dependence beyond the assertion.
