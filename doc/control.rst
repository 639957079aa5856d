Control logic
=============

``tenvara_ctrl`` is synthesisable SystemVerilog in the ref_clk domain, built on the kit's standard cells
through the stock OpenROAD flow. It is not built yet, and every row that needs it stands on the pending
list. This chapter holds the rules that it must follow, so that its testbench can check them.

Sequence
--------

============== ========================================================================== ========
Step           Action                                                                     Time
============== ========================================================================== ========
bias           bias_en high, pwcl_en low (the PWCL precharges), 64 reference cycles       1.0 us
preset         cp_en low, vc_sel = 01 (0.5 VDD)                                           0.5 us
band search    binary search over band4..band0, 8 cycles to settle and 64 counted         5.8 us
               per step, target 64
nearest band   count band k + 1 and keep whichever of k and k + 1 is nearer 64            1.2 us
pump trim      fdiv counted over 256 cycles at 0.35 VDD and 0.65 VDD,                     8.8 us
               icp = round(821 / (c_hi - c_lo)), saturated to 8 to 63
acquire        vc_sel = 01, then 00 with cp_en high                                       3.0 us
lock flag      four windows of 32 cycles with exactly 32 fdiv edges each                  2.0 us
============== ========================================================================== ========

The preset and trim steps must allow for the filter's settling. A preset from 0 V or VDD takes 0.9 to
1.4 us at tt and up to 2.0 us at slow to come within 1 mV of its tap (the loop filter chapter), so the
step times above are the least that the logic may use and are checked against the filter's figures
before they are fixed.

Rules
-----

- fdiv is counted in its own domain in Gray code, and the count is sampled on the falling edge of
  ref_clk, which in lock lies 8 ns from every fdiv edge.
- After lock, any window off by one count drops lock and sets the sticky LOL bit.
- Calibration fails, with cal_fail set and the last codes held, when fdiv has no edge, when the target
  lies outside the reach of band 0 or band 31 (its two trim counts extended to 0.3 and 0.7 VDD), or when
  c_hi - c_lo is 13 or less or 115 or more.
- pwcl_ok is set after 32 consecutive reference cycles with neither pwcl_hi nor pwcl_lo.
- Every accepted write of ndiv clears lock and cal_done and restarts the sequence from the preset step.
  The divider takes the new N only at that restart, never in the middle of a search or while locked.
  A write of a value outside 8 to 31 is refused and flagged, and changes nothing.

Registers
---------

======== ====================================================================
Register Contents (8 bits, synchronous to ref_clk)
======== ====================================================================
ctrl     enables and overrides
ndiv     N, 8 to 31
band     band code (override or result)
icp      pump code (override or result)
status   lock, lol, pwcl_ok, cal_done, cal_fail, err
count    last fdiv count
kcount   last c_hi - c_lo
id       block identifier
======== ====================================================================
