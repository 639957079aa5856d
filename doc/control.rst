Control logic
=============

``tenvara_ctrl`` (``rtl/tenvara_ctrl.sv``) is synthesisable SystemVerilog in the ref_clk domain. It holds
the start-up sequencer with the band search and the pump trim, lock and loss-of-lock detection with its
automatic restart, the PWCL precharge, the PWCL-settled flag with the stopped load clock detector and an
8-register block. Its submodules are ``reset_sync`` (two-flop reset release),
``gray_counter`` and ``gray_sync`` (the fdiv and load clock counters and their synchronisers) and
``trim_divider`` (the pump code division).

Ports
-----

=========  =========  =====  ================================================================================
Port       Direction  Width  Meaning
=========  =========  =====  ================================================================================
ref_clk    input      1      reference clock, 62.5 MHz, the only clock of the sequencer and registers
rst_n      input      1      asynchronous reset, active low, released through two ref_clk flops
fdiv       input      1      divider output, counted in its own domain
load_div2  input      1      load clock sense, ref50 through its own buffer in the analog top, seen by pwcl_ok
pwcl_hi    input      1      monitor output, v1 - v2 above its window, sampled on the falling edge of ref_clk
pwcl_lo    input      1      monitor output, v1 - v2 below its window, sampled on the falling edge of ref_clk
addr       input      3      register address
wdata      input      8      write data
we         input      1      write strobe, sampled on the rising edge of ref_clk
rdata      output     8      read data, registered, valid one cycle after addr
bias_en    output     1      bias cell enable, also the PWCL enable
pwcl_en    output     1      PWCL released, low holds it precharged (the analog top makes pre as !pwcl_en)
cp_en      output     1      pump enable, rises on the falling edge of ref_clk and falls on the rising edge
vc_sel     output     2      filter preset select (00 released, 01 0.5 VDD, 10 0.35 VDD, 11 0.65 VDD)
band       output     5      ring band code
icp        output     6      pump current code
n          output     5      divider ratio N
reach      output     4      reach code of the PWCL's split tail current, N - 8, taken together with n
lock       output     1      lock flag
=========  =========  =====  ================================================================================

Registers
---------

=======  ========  ======  =========  ================================================================
Address  Register  Bits    Reset      Contents
=======  ========  ======  =========  ================================================================
0        ctrl      0       0          band_override, the band comes from the band register
                   1       0          icp_override, the pump code comes from the icp register
                   2       0          restart, write 1 to restart from the preset step, reads 0
                   3       0          reserved, a write with it set is refused
                   7:4     8          reach, the reach code on the pins, read only
1        ndiv      4:0     16         N, 8 to 16, taken by the divider at the next preset step
2        band      4:0     16         band code, the search result or the override
3        icp       5:0     29         pump code, the trim result or the override, 8 to 63
4        status    0       0          lock
                   1       0          lol, sticky, write 1 to clear
                   2       0          pwcl_ok
                   3       0          cal_done
                   4       0          cal_fail
                   5       0          err, sticky, write 1 to clear
                   6       0          lcs, load clock stopped in lock, sticky, write 1 to clear
5        count     7:0     0          last fdiv count of a search, trim or lock window, saturated at 255
6        kcount    7:0     0          last c_hi - c_lo, saturated to 0 to 255
7        id        7:0     0x54       block identifier
=======  ========  ======  =========  ================================================================

A write to band needs band_override, a write to icp needs icp_override and a code from 8 to 63, and a
write to ndiv needs N from 8 to 16. A write to ctrl ignores the reach field, so a value read from ctrl can
be written back. Writes to count, kcount and id are refused. A refused write sets err and changes nothing
else. The read data of every register is registered, so rdata follows addr one cycle later.

Sequence
--------

The sequencer leaves reset on the second rising edge of ref_clk after rst_n rises. Every step below then
runs for a fixed number of reference cycles, so the whole sequence takes 1409 cycles (22.54 us) at any N
when the search keeps a band below 31.

==============  ==========================================================================  ======  ========
Step            Action                                                                      Cycles  Time
==============  ==========================================================================  ======  ========
bias            bias_en high, pwcl_en low (PWCL precharged), vc_sel = 01, cp_en low          64      1.024 us
preset          n takes ndiv and reach ndiv - 8, cp_en low, vc_sel = 01, pwcl_en low        32      0.512 us
band search     five steps from band 16, MSB first. Each sets one more bit, waits 8 and     360     5.76 us
                counts fdiv over 64, and keeps the bit when the count is 64 or less
nearest band    band k + 1 counted over 8 + 64 and kept only when strictly nearer 64        72      1.152 us
                than band k, skipped when k is 31
pump trim       vc_sel = 10, 19 cycles to settle and 256 counted (c_lo), then vc_sel = 11   550     8.8 us
                and the same (c_hi)
pump code       kcount = c_hi - c_lo, checks, then icp = round(821 / kcount) by an          13      0.208 us
                11-step division, saturated to 8 to 63. cal_done rises
acquire         pwcl_en rises with cal_done. vc_sel = 01 with cp_en low for 32 cycles,      188     3.008 us
                then vc_sel = 00, cp_en high half a cycle later, and the loop closed for
                156 cycles, the first 64 of them at half the pump code (soft close)
lock flag       windows of 32 cycles. lock rises after four in a row with exactly 32        128     2.048 us
                fdiv edges
==============  ==========================================================================  ======  ========

pwcl_en stays low from reset until the sequencer enters the acquire step, 1093 cycles after rst_n rises,
and pwcl_ok can rise 32 cycles later. A restart runs the same steps from the preset step, so pwcl_en rises
1027 cycles after the restart, and lock follows 316 cycles after pwcl_en.

When no trial of the search kept its bit, band 0 has never been counted. It is then counted first, which
adds 72 cycles. With band_override set the search and the nearest band are skipped, and with both overrides
set the trim is skipped as well.

The filter presets need their settling time (loop filter, Results). A preset from 0 V takes 0.85 to 1.16 us
at tt to come within 1 mV of its tap, and up to 2.01 us from VDD at slow. The bias and preset steps give the
first preset 1.5 us, and the 19 cycles before each trim count leave the rest of the error to decay with
about 0.15 us.

Rules
-----

- fdiv is counted by a 12-bit Gray counter in its own domain, with its own reset release. Two flops on the
  falling edge of ref_clk sample the count, and in lock that edge lies 8 ns from every fdiv edge.
- pwcl_en is the only precharge control of the PWCL. Both analog tops (SPICE and real-number) make the
  PWCL's pre as pwcl_en inverted, so pwcl_en low resets the integrator z and v1 and v2 to the tap. pwcl_en
  is low from reset and from every restart through the preset step, the band search, the nearest band, the
  trim and the pump code, and rises on the edge that enters the acquire step, together with cal_done and
  32.5 cycles before cp_en. The search and the trim step the ring up to band 31 (about 1.15 GHz at tt and
  1.58 GHz at fast), and none of these frequencies reaches a live PWCL.
- In lock, every window of 32 cycles must hold exactly 32 fdiv edges. A window off by one count drops lock
  and sets the sticky lol bit. The loop takes lock again after four good windows in a row. When lock has
  not come back within 16 windows (RELOCK_WINDOWS, 512 cycles or 8.2 us) of the window that dropped it,
  the sequencer restarts from the preset step as for the restart bit, with the PWCL precharged, and
  calibrates again. lol stays set. A single slipped fdiv edge takes lock again after about four windows in
  the testbench, so the restart is reserved for a loop that can no longer hold its band.
- Calibration fails with cal_fail set, cp_en low, vc_sel = 01 and the band and pump codes held when a
  search, nearest band or low trim window counts no fdiv edge, when kcount is 13 or less (icp = 63) or 115 or
  more (icp = 8), or when an end band cannot reach the target. Band 0 fails when 7 c_lo - c_hi exceeds
  1536 and band 31 when 7 c_hi - c_lo is below 1536, which is the trim counts extended in a straight line
  to 0.3 and 0.7 VDD against the target of 256.
- After a failed calibration pwcl_en stays low until the next restart. The ring then runs on an unqualified
  band at 0.5 VDD, possibly above 1 GHz or not at all, where the PWCL was never verified. While it is held
  in its precharge the PWCL cannot run into a rail, and pwcl_ok stays low, which shows in status that the
  duty is not held. The next restart then starts the PWCL from the tap.
- cp_en rises on the falling edge of ref_clk, half a cycle after the rising edge that enters the loop and
  releases vc_sel, and falls on the rising edge with every step that stops the pump. The phase detector is
  cleared while cp_en is low and pairs the first reference edge and the first fdiv edge after cp_en rises.
  With the rise half a cycle from every reference edge, that pair is the nearest one, so the first pump
  pulse lasts at most half a reference cycle and has the sign of the phase error. A rise on the rising edge
  misses the reference edge it is registered on, and an fdiv edge just after that edge was then paired with
  the next reference edge, almost a cycle later, which drove vctrl the wrong way and out of the tuning
  window at slow (loop model chapter, Lock time). cp_en is the AND of the sequencer's pump flop and a copy
  of it taken on the falling edge, so it cannot glitch, since the two flops never change on the same edge.
- The loop closes on whatever phase error fdiv has at that moment, up to half a reference cycle. From the
  edge that enters the loop and for its first 64 cycles the icp pins carry half the trimmed code (but at
  least 8), and then the code itself, so the pump never runs at the whole code before the soft close ends.
  The proportional step of the first error is Icp R times its share of the cycle, and at slow, where the
  trim sets the largest code (Icp R about 0.55 V), the whole code would drive vctrl below the tuning window.
  The icp register always reads the trimmed code.
- pwcl_hi and pwcl_lo pass through one flop each on the falling edge of ref_clk before they reach the clean
  counter. The monitor decides on the rising edge and moves its outputs just after it, and near its
  threshold its latch can resolve late, so the falling edge leaves half a reference period (8 ns) for the
  monitor's clock-to-output delay. That delay, with the route to these flops, must be constrained in the
  implementation flow, which does not exist yet.
- pwcl_ok rises after 32 consecutive cycles in which pwcl_en is high, neither sampled pwcl_hi nor pwcl_lo
  is set, and the 4-bit Gray count of load_div2 has moved. Any other cycle clears it at once.
- While the lock windows run (from the lock flag step on), a synchronised load_div2 count that has not
  moved for 4 consecutive cycles (LOAD_STOP_CYCLES) makes pwcl_en fall for exactly 64 cycles
  (PRECHARGE_PULSE) and rise again, and sets the sticky lcs bit. The pulse has the bias step's length,
  because the PWCL's reset settles within the bias step from either rail. Behind the two synchroniser
  flops, pwcl_ok is cleared by its own rule 2.5 to 3.5 cycles after the last load edge, and the pulse
  starts 3 cycles after that. pwcl_ok can rise again 32 cycles after the pulse if the load clock runs. The
  detector is armed again when the pulse ends, so a load clock that stays stopped gets a pulse every 68
  cycles (64 low, 4 high). Lock, the loop and the band are not touched.
- An accepted write of ndiv, or of ctrl with the restart bit, clears lock, cal_done and cal_fail and restarts
  the sequence from the preset step. The divider and reach pins take the new N only at that step, never in
  the middle of a search or while locked. During the bias step the write only clears the flags, since the
  preset step follows anyway. The divider itself counts 8 to 31, but ndiv takes only 8 to 16, because the
  PWCL, the buffer chain and the split's reach are verified only up to 1 GHz. A refused N leaves ndiv and
  the pins unchanged.
- reach sets the split tail current of the PWCL in the bias cell, nominally i_cs = 2.5 uA x (8 + reach),
  which is 2.5 uA x N. The split's reach then stays the same share of the clock period at every N. reach is
  loaded in the same cycle as n, so it equals n - 8 in every cycle, and it is 8 after reset.

Testbench
---------

``tests/logic/tenvara_ctrl_tb.sv`` is self-checking. It closes the loop around a behavioural model of the
analog part inside the testbench. The ring has 32 bands with 1 / f linear in the code, set from the ring
chapter's f_min_mhz, f_max_mhz and kvco_per_v at tt, slow or fast. The filter is 8 kohm with 93 pF, the pump
unit 2 uA, and a preset settles with 150 ns. fdiv is delayed by 0 or 400 ps from a 7-bit LFSR, so its edges
wander 200 ps either side of their mean. The load clock (load_div2) toggles on every ring edge. A case can
stop it as a load that stays stopped, or as a PWCL stuck at a rail, which holds the load clock until pwcl_en
falls. The monitor can be modelled as a latch that decides late. Its clock leads the controller's by 50 ps of
insertion delay, and each decision leaves pwcl_hi or pwcl_lo unknown from that edge until it resolves 1 to
2 ns later. The register port is driven on the falling edge of ref_clk. Each case starts from reset.

Every lock case checks, once locked, that the divider pins hold N and the reach pins N - 8, that the loop
is closed (cp_en high, vc_sel = 00), that the band lies within one count of the band nearest the target,
that kcount is within 2 of the model's value and icp is round(821 / kcount) saturated, that count reads 32,
that vctrl lies inside 0.3 to 0.7 VDD, and that status shows cal_done and pwcl_ok without cal_fail or lol.
In every case the reach pins must equal the divider pins minus 8 in every cycle after the reset.

The precharge checks follow the pins and the status register in every cycle from a restart (or from
reset) until lock. pwcl_en must stay low for at least 1000 cycles, through at least five band steps and 550
trim cycles (vc_sel = 10 or 11), and rise in the same cycle as cal_done with cp_en low and vc_sel = 01.
cp_en must rise 32.5 cycles later (the falling-edge samples see it in the 33rd), pwcl_ok must stay low
while pwcl_en is low and rise exactly 32 cycles after it, pwcl_en must not fall again, and lock must
follow.

===  ==========================================  ==================================================================
#    Case                                        Checks
===  ==========================================  ==================================================================
1-9  lock tt, slow and fast at N = 8, 12 and 16  N not taken during the bias step, lock within 1875 cycles, the
                                                 lock checks, and lock without lol after 20 more windows
10   nearest band above the search's band        bands 8 % apart with band 21 at 65.2 counts and band 20 at 60.4;
                                                 locks on band 21
11   soft close                                  slow; the icp pins at half the trimmed code for 63 to 65 cycles
                                                 after cp_en rises, then at the code for the rest of 100 cycles
12   no fdiv edge                                ring stopped; cal_fail within 1600 cycles, no cal_done or lock,
                                                 loop parked with cp_en low and vc_sel = 01
13   band 0 just inside reach                    N = 8, band 0 at 488 MHz at 0.3 VDD; locks on band 0
14   band 0 out of reach                         N = 8, band 0 at 512 MHz at 0.3 VDD; cal_fail with band 0 held
15   band 31 just inside reach                   N = 16, band 31 at 1024 MHz at 0.7 VDD; locks on band 31
16   band 31 out of reach                        N = 16, band 31 at 976 MHz at 0.7 VDD; cal_fail with band 31 held
17   trim difference 13                          cal_fail, icp 63, kcount 13
18   trim difference 14                          cal_done, icp 59, kcount 14
19   trim difference 114                         cal_done, icp 8, kcount 114
20   trim difference 115                         cal_fail, icp 8, kcount 115
21   trim difference 10                          cal_fail, icp 63, kcount 10
22   trim difference 120                         cal_fail, icp 8, kcount 120
23   slip after lock                             one fdiv edge removed; lol within 112 cycles and lock low, lock
                                                 back within 16 windows, lol still set 40 windows later, cleared
                                                 by writing 1
24   ndiv write during the search                N = 12 written about 200 cycles after reset; the pins move once
                                                 at the restart, cal_done clear, search restarted from band 16,
                                                 lock checks at N = 12, pins not moved again
25   ndiv write in lock                          pins still for 64 cycles in lock; N = 8 written, lock low and
                                                 pins at 8 one cycle later, lock checks at N = 8
26   refused writes                              ndiv 7, 17, 31, 32, 255 and 0 each set err and keep lock, ndiv
                                                 and pins;
                                                 band and icp writes without override ignored; reserved ctrl bit
                                                 (ctrl 0x09) refused and ctrl reads 0x80; err cleared by
                                                 writing 1; id reads 0x54
27   band and pump overrides                     band 28 and icp 25 written; lock within 1000 cycles with both held
28   pwcl_ok                                     set within 1875 cycles and no earlier than 90 cycles after reset;
                                                 cleared and held low
                                                 with the load clock stopped; set again 30 or more cycles after it
                                                 runs again, and after a one-cycle pwcl_hi; low while pwcl_lo
                                                 is held
29   reset during the search                     reset at N = 12 after 250 cycles; outputs at their reset values
                                                 (bias_en, pwcl_en, cp_en and lock low, n = 16, reach = 8),
                                                 ndiv reads 16, lock checks at N = 16 after the release
30   cold start precharge                        pwcl_en low 4 cycles after the release, the precharge checks from
                                                 there, lock checks at N = 16
31   restart by ndiv write in lock               N = 12 written in lock with pwcl_ok set; pwcl_en and cp_en low
                                                 after the write, the precharge checks, lock checks at N = 12
32   restart bit in lock                         as case 31 with the restart bit, lock checks at N = 16
33   loss of lock without relock                 N = 8; in lock the ring's bands are pulled to 0.7 of their
                                                 frequency; lock low within 32 cycles, restart (pwcl_en low,
                                                 cp_en low, vc_sel = 01) exactly 512 cycles after the loss, lol
                                                 set and cal_done clear, the precharge checks, lock on a higher
                                                 band with lol still set, lock checks at N = 8
34   load clock stopped in lock                  PWCL stuck at a rail in lock: pwcl_ok low within 4 cycles, the
                                                 pulse 4 to 8 cycles after the stop and exactly 64 long, the load
                                                 clock back with the precharge, pwcl_ok 32 or more cycles after
                                                 the pulse, lock high in every cycle, no second pulse in 200
                                                 cycles, lcs set, cleared by writing 1. Load stopped for good:
                                                 a pulse of 64, 4 cycles high, a second pulse of 64, lock held,
                                                 lcs set and pwcl_ok low; pwcl_ok back once the load runs
35   monitor deciding at the sampling edge       pwcl_hi unknown at every monitor edge from reset, resolved to 0:
                                                 pwcl_ok rises 32 cycles after pwcl_en, as in case 30. One
                                                 decision of 1 on pwcl_hi, then on pwcl_lo: pwcl_ok low for
                                                 exactly 32 cycles. pwcl_ok and its status bit never unknown
36   ndiv 7, 17 and 31 refused                   written after the preset step; each sets err, ndiv reads 16 and
                                                 the pins stay at 16; a write of 16 is accepted without err
37   reach code                                  reach 8 and ctrl 0x80 after reset; N = 8 written in the bias
                                                 step is not taken before the preset step, then reach 0 and ctrl
                                                 0x00; N = 8, 12 and 16 written in the search, reach N - 8 one
                                                 cycle later and ctrl (N - 8) x 16; lock checks at N = 8; ndiv 7,
                                                 17, 31, 32, 255 and 0 refused in lock and ctrl 0xf0 accepted
                                                 without err, reach 0, ctrl 0x00 and the divider pins unmoved
38   close with fdiv 0.5 ns after ref_clk        slow, band 21 at exactly 1000 MHz at 0.5 VDD by override, icp 36,
                                                 no dither, fdiv shifted in the acquire step to the given time
                                                 after the reference edge; the first reference and fdiv edges
                                                 after cp_en rises lie within 0.1 ns of the nearest pair (0.5 ns,
                                                 an up pulse); lock within 1000 cycles
39   close with fdiv 7.5 ns after ref_clk        as case 38, first pulse 7.5 ns up
40   close with fdiv 8.5 ns after ref_clk        as case 38, first pulse 7.5 ns down
41   close with fdiv 15.5 ns after ref_clk       as case 38, first pulse 0.5 ns down
===  ==========================================  ==================================================================

The testbench prints ``failures`` (each failed check, with a ``FAIL`` line naming its case) and ``cases``.
A whole-run guard of 2 ms in simulated time ends the run with one more failure. ``+trace`` prints every
state change and the lock time of each case.

Reset test
----------

``tests/logic/tenvara_ctrl_reset_tb.sv`` holds rst_n low from 1 ns for four cycles with fdiv, load_div2,
pwcl_hi and pwcl_lo left unknown and the register port idle. It samples every output bit at the end of the
reset and eight cycles after the release, and prints ``x_outputs``, the number of bits that were unknown in
either sample.

Fault
-----

``tests/faults/ctrl_count_rising.patch`` moves the fdiv count synchroniser to the rising edge of ref_clk,
next to the fdiv edges in lock. ``tests/faults/ctrl_monitor_rising.patch`` moves the monitor's sampling
flops to the rising edge, on which the monitor decides. The sign-off fault entries expect both to fail the
logic bench row.

Results
-------

``python3 tools/logic all --check`` runs the testbench and the reset test in Icarus 13 and exits 1 unless
every figure but ``cases`` is 0. The sign-off command benches ``logic`` and ``reset`` run the same two.
The figures below were run on the RTL of this chapter, once as it stands and once with each fault applied
to a copy. The testbench without a fault took 6.4 s and ended at 1.034 ms of simulated time.

==============  ==========  ==============  ================  ====================================================
Figure          RTL         Count fault     Monitor fault     Note
==============  ==========  ==============  ================  ====================================================
failures        0           35              2                 with the count fault, 20 cases fail, among them all
                                                              nine lock cases; with the monitor fault case 35
                                                              fails (pwcl_ok low for 0 cycles after a decision
                                                              of 1 on pwcl_hi and on pwcl_lo)
cases           41          41              41
x_outputs       0           0               0
==============  ==========  ==============  ================  ====================================================

With cp_en rising on the rising edge, as before, the RTL fails cases 38 and 39 of this testbench (first
pulses of 15.50 and 8.50 ns down, against the nearest pairs of 0.5 and 7.5 ns up), and the precharge checks
of cases 30 to 33, which then saw cp_en in the 32nd sample.

The cold start with the real-number models of the analog top is described in the real-number model
chapter. On the RTL of this chapter it locks in 22.552 us at N = 8 and 16 from the typical parameters
(``make lock``, real-number models).
