Crossings
=========

``make crossings`` runs each block's shortest testbench once at the four crossings of the specification's
ranges that the sign-off corners leave out (``benches/crossings.toml``). Every figure is in
``crossings.csv``, written by ``tools/benches`` from that run. The ring's rows were run again after the
ring's band unit became 4.9 um square, with ``python3 tools/benches --jobs 2 --corner
slow_cold,fast_hot_low,slow_bcs,fast_wcs benches/ring.sp``, and replace the ring's figures of the first
run. The divider's rows were run again after the change of its first cell, with ``python3 tools/benches
--jobs 1 --corner slow_cold,fast_hot_low,slow_bcs,fast_wcs benches/div.sp``, and replace its figures of the
first run. The PWCL's duty testbench was run again on the present PWCL with ``python3 tools/benches --jobs 4
--corner slow_cold,fast_hot_low,slow_bcs,fast_wcs benches/pwcl_duty.sp``, which prints no figure of its own.
The duty at the load is ``python3 -m tenvara.measure duty`` on each run's ``pwcl_wave.txt`` (1 GHz, 40 %
input, one run of 2.056 us from precharge). No other block's testbench holds the ring cell, the divider or
the PWCL, and their figures are from the first run. All figures are from the schematic.

============== ======= ==== ===== ============ ============ =========== ============
Crossing       Process VDD  Temp  Ring f_min   Ring f_max   Overlap     Duty at load
============== ======= ==== ===== ============ ============ =========== ============
slow_cold      ss wcs  1.14 -40   205.9 MHz    1043.8 MHz   70.5 %      50.51 %
fast_hot_low   ff bcs  1.14 125   452.6 MHz    1478.3 MHz   50.6 %      46.77 %
slow_bcs       ss bcs  1.14 125   353.0 MHz    1211.9 MHz   36.4 %      43.87 %
fast_wcs       ff wcs  1.26 -40   316.0 MHz    1549.1 MHz   74.2 %      50.32 %
============== ======= ==== ===== ============ ============ =========== ============

Every one of the 40 runs of the first run completed, and the bias cell and the monitor started at every
crossing. The ring meets the range and overlap rows at all four crossings. Its highest band reaches
1043.8 MHz at 0.7 VDD at slow and cold, and its lowest band starts at 452.6 MHz at 0.3 VDD at fast, hot and
1.14 V. In the first run, before the range change, these were 978.7 and 523.0 MHz and missed both rows. The
lowest band is set at fast, hot and 1.26 V, which is no crossing of this run, and is held there by the
sign-off row range_low_hot (the ring chapter, Range at the crossings). The duty at the load stays inside
48 to 52 % at slow_cold and fast_wcs. At the two crossings at 125 C and 1.14 V it misses, 46.77 %
(fast_hot_low) and 43.87 % (slow_bcs). z moves about 1 mV over the measured cycles while v1 - v2 stands
at 94 and 126 mV, so the loop is at the end of its reach there for 40 % input (pending:
review_crossings_duty). The first run gave 49.05 and 49.58 % there.
