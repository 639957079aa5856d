Crossings
=========

``make crossings`` runs each block's shortest testbench once at the four crossings of the specification's
ranges that the sign-off corners leave out (``benches/crossings.toml``). Every figure is in
``crossings.csv``, written by ``tools/benches`` from that run. All figures are from the schematic. The duty at
the load is ``tenvara.measure duty`` on each run's ``pwcl_wave.txt`` (1 GHz, 40 % input).

============== ======= ==== ===== ============ ============ =========== ============
Crossing       Process VDD  Temp  Ring f_min   Ring f_max   Overlap     Duty at load
============== ======= ==== ===== ============ ============ =========== ============
slow_cold      ss wcs  1.14 -40   244.6 MHz    978.7 MHz    77.5 %      50.41 %
fast_hot_low   ff bcs  1.14 125   523.0 MHz    1405.5 MHz   61.1 %      49.05 %
slow_bcs       ss bcs  1.14 125   414.1 MHz    1154.0 MHz   50.5 %      49.58 %
fast_wcs       ff wcs  1.26 -40   370.6 MHz    1449.0 MHz   80.3 %      50.05 %
============== ======= ==== ===== ============ ============ =========== ============

Every one of the 40 runs completed, and the bias cell and the monitor started at every crossing. The ring
misses the range rows at two crossings: at slow and cold its highest band reaches 978.7 MHz at 0.7 VDD
(1000 MHz needed), and at fast, hot and 1.14 V its lowest band starts at 523.0 MHz at 0.3 VDD (500 MHz
needed). Both misses are open and stand on the pending list (crossings). The duty at the load stays inside
48 to 52 % at all four.
