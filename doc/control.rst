Control logic
=============

``tenvara_ctrl`` (``rtl/tenvara_ctrl.sv``) is synthesisable SystemVerilog in the ref_clk domain. It holds
the start-up sequencer with the band search and the pump trim, lock and loss-of-lock detection, the
PWCL-settled flag and an 8-register block. Its submodules are ``reset_sync`` (two-flop reset release),
``gray_counter`` and ``gray_sync`` (the fdiv and load clock counters and their synchronisers) and
``trim_divider`` (the pump code division).

Ports
-----

=========  =========  =====  ==============================================================================
Port       Direction  Width  Meaning
=========  =========  =====  ==============================================================================
ref_clk    input      1      reference clock, 62.5 MHz, the only clock of the sequencer and registers
rst_n      input      1      asynchronous reset, active low, released through two ref_clk flops
fdiv       input      1      divider output, counted in its own domain
load_div2  input      1      div2 output (ref50), the load clock seen by pwcl_ok
pwcl_hi    input      1      monitor output, v1 - v2 above its window
pwcl_lo    input      1      monitor output, v1 - v2 below its window
addr       input      3      register address
wdata      input      8      write data
we         input      1      write strobe, sampled on the rising edge of ref_clk
rdata      output     8      read data, registered, valid one cycle after addr
bias_en    output     1      bias cell enable, also the PWCL enable
pwcl_en    output     1      PWCL released from its precharge
pwcl_pre   output     1      high during the bias step while the PWCL precharges
cp_en      output     1      pump enable
vc_sel     output     2      filter preset select (00 released, 01 0.5 VDD, 10 0.35 VDD, 11 0.65 VDD)
band       output     5      ring band code
icp        output     6      pump current code
n          output     5      divider ratio N
lock       output     1      lock flag
=========  =========  =====  ==============================================================================

Registers
---------

=======  ========  ======  =========  ================================================================
Address  Register  Bits    Reset      Contents
=======  ========  ======  =========  ================================================================
0        ctrl      0       0          band_override, the band comes from the band register
                   1       0          icp_override, the pump code comes from the icp register
                   2       0          restart, write 1 to restart from the preset step, reads 0
                   7:3     0          reserved, a write with any of them set is refused
1        ndiv      4:0     16         N, 8 to 31, taken by the divider at the next preset step
2        band      4:0     16         band code, the search result or the override
3        icp       5:0     29         pump code, the trim result or the override, 8 to 63
4        status    0       0          lock
                   1       0          lol, sticky, write 1 to clear
                   2       0          pwcl_ok
                   3       0          cal_done
                   4       0          cal_fail
                   5       0          err, sticky, write 1 to clear
5        count     7:0     0          last fdiv count of a search, trim or lock window, saturated at 255
6        kcount    7:0     0          last c_hi - c_lo, saturated to 0 to 255
7        id        7:0     0x54       block identifier
=======  ========  ======  =========  ================================================================

A write to band needs band_override, and a write to icp needs icp_override and a code from 8 to 63.
Writes to count, kcount and id are refused. A refused write sets err and changes nothing else. The read
data of every register is registered, so rdata follows addr one cycle later.

Sequence
--------

The sequencer leaves reset on the second rising edge of ref_clk after rst_n rises. Every step below then
runs for a fixed number of reference cycles, so the whole sequence takes 1409 cycles (22.54 us) at any N
when the search keeps a band below 31.

==============  ==========================================================================  ======  ========
Step            Action                                                                      Cycles  Time
==============  ==========================================================================  ======  ========
bias            bias_en and pwcl_pre high, vc_sel = 01, cp_en low. At the end pwcl_pre      64      1.024 us
                falls and pwcl_en rises
preset          n takes ndiv, cp_en low, vc_sel = 01                                        32      0.512 us
band search     five steps from band 16, MSB first. Each sets one more bit, waits 8 and     360     5.76 us
                counts fdiv over 64, and keeps the bit when the count is 64 or less
nearest band    band k + 1 counted over 8 + 64 and kept only when strictly nearer 64        72      1.152 us
                than band k, skipped when k is 31
pump trim       vc_sel = 10, 19 cycles to settle and 256 counted (c_lo), then vc_sel = 11   550     8.8 us
                and the same (c_hi)
pump code       kcount = c_hi - c_lo, checks, then icp = round(821 / kcount) by an          13      0.208 us
                11-step division, saturated to 8 to 63. cal_done rises
acquire         vc_sel = 01 with cp_en low for 32 cycles, then vc_sel = 00 with cp_en       188     3.008 us
                high for 156, the first 64 of them at half the pump code (soft close)
lock flag       windows of 32 cycles. lock rises after four in a row with exactly 32        128     2.048 us
                fdiv edges
==============  ==========================================================================  ======  ========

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
- In lock, every window of 32 cycles must hold exactly 32 fdiv edges. A window off by one count drops lock
  and sets the sticky lol bit.
- Calibration fails with cal_fail set, cp_en low, vc_sel = 01 and the band and pump codes held when a
  search, nearest band or low trim window counts no fdiv edge, when kcount is 13 or less (icp = 63) or 115 or
  more (icp = 8), or when an end band cannot reach the target. Band 0 fails when 7 c_lo - c_hi exceeds
  1536 and band 31 when 7 c_hi - c_lo is below 1536, which is the trim counts extended in a straight line
  to 0.3 and 0.7 VDD against the target of 256.
- The loop closes on whatever phase error fdiv has at that moment, up to half a reference cycle. For the
  first 64 cycles of the loop the icp pins carry half the trimmed code (but at least 8), and then the code
  itself. The proportional step of the first error is Icp R times its share of the cycle, and at slow,
  where the trim sets the largest code (Icp R about 0.55 V), the whole code would drive vctrl below the
  tuning window. The icp register always reads the trimmed code.
- pwcl_ok rises after 32 consecutive cycles in which pwcl_en is high, neither pwcl_hi nor pwcl_lo is set,
  and the 4-bit Gray count of load_div2 has moved. Any other cycle clears it at once.
- An accepted write of ndiv, or of ctrl with the restart bit, clears lock, cal_done and cal_fail and restarts
  the sequence from the preset step. The divider takes the new N only at that step, never in the middle of
  a search or while locked. During the bias step the write only clears the flags, since the preset step
  follows anyway. A write of N outside 8 to 31 is refused.

Testbench
---------

``tests/logic/tenvara_ctrl_tb.sv`` is self-checking. It closes the loop around a behavioural model of the
analog part inside the testbench. The ring has 32 bands with 1 / f linear in the code, set from the ring
chapter's f_min_mhz, f_max_mhz and kvco_per_v at tt, slow or fast. The filter is 8 kohm with 93 pF, the pump
unit 2 uA, and a preset settles with 150 ns. fdiv is delayed by 0 or 400 ps from a 7-bit LFSR, so its edges
wander 200 ps either side of their mean. The register port is driven on the falling edge of ref_clk. Each
case starts from reset.

Every lock case checks, once locked, that the divider pins hold N, that the loop is closed (cp_en high,
vc_sel = 00), that the band lies within one count of the band nearest the target, that kcount is within 2
of the model's value and icp is round(821 / kcount) saturated, that count reads 32, that vctrl lies inside
0.3 to 0.7 VDD, and that status shows cal_done and pwcl_ok without cal_fail or lol.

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
23   slip after lock                             one fdiv edge removed; lol within 112 cycles and lock low, lol
                                                 still set 40 windows later, cleared by writing 1
24   ndiv write during the search                N = 12 written about 200 cycles after reset; the pins move once
                                                 at the restart, cal_done clear, search restarted from band 16,
                                                 lock checks at N = 12, pins not moved again
25   ndiv write in lock                          pins still for 64 cycles in lock; N = 8 written, lock low and
                                                 pins at 8 one cycle later, lock checks at N = 8
26   refused writes                              ndiv 7, 32, 255 and 0 each set err and keep lock, ndiv and pins;
                                                 band and icp writes without override ignored; reserved ctrl bit
                                                 refused; err cleared by writing 1; id reads 0x54
27   band and pump overrides                     band 28 and icp 25 written; lock within 1000 cycles with both held
28   pwcl_ok                                     set no earlier than 90 cycles after reset; cleared and held low
                                                 with the load clock stopped; set again 30 or more cycles after it
                                                 runs again, and after a one-cycle pwcl_hi; low while pwcl_lo
                                                 is held
29   reset during the search                     reset at N = 12 after 250 cycles; outputs at their reset values
                                                 (bias_en, pwcl_en, cp_en and lock low, n = 16), ndiv reads 16,
                                                 lock checks at N = 16 after the release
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
next to the fdiv edges in lock. The sign-off fault entry expects it to fail the logic bench row.

Results
-------

``python3 tools/logic all --check`` runs the testbench and the reset test in Icarus 13 and exits 1 unless
every figure but ``cases`` is 0. The sign-off command benches ``logic`` and ``reset`` run the same two.
The figures below were run on the RTL of this chapter, once as it stands and once with the fault applied
to a copy. The run without the fault took 4.6 s.

==============  ==========  ==========  ===================================================================
Figure          RTL         With fault  Note
==============  ==========  ==========  ===================================================================
failures        0           20          with the fault, 15 cases fail, among them all nine lock cases
cases           29          29
x_outputs       0           0
==============  ==========  ==========  ===================================================================

The cold start with the real-number models of the analog top is described in the real-number model
chapter. It locks in 22.552 us at N = 8 and 16 from the typical parameters.
