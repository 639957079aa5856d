# Tenvara

Tenvara is a 500 to 1000 MHz clock-generator IP for IHP SG13G2 at 1.2 V. An integer-N charge-pump PLL
multiplies a 62.5 MHz reference by N = 8 to 16, and a tapered buffer chain carries the clock to a 2 pF
load. A pulse width control loop (PWCL) holds the duty cycle at the load at 50 %, because the ASIC behind
it clocks its logic on both edges.

```
 ref_clk --> pfd --up/dn--> cp + DAC --> lf (R, C1, C2) --vctrl--> ring (32 bands) --ck_vco--+
              ^                                                                              |
              +-- fdiv <-- div (4 x 2/3, N = 8..31) <-----------------------------------------+
                                                                                             |
   bias (beta multiplier, V/R pump reference)          pwcl_core control stage --> chain --> clk_out --> 2 pF
                                                          ^ cp1 <-- clk_out                 |
                                                          ^ cp2 <-- div2 (TSPC /2) <--------+
                                                          mon (v1 - v2) --> pwcl_hi, pwcl_lo
```

The leaf cells are xschem schematics in `cells/`, the levels above them are hand-written SPICE in
`spice/`, and the block testbenches are plain ngspice decks in `benches/`. The measurement code (duty,
edge offsets, lock, settling) and the loop bench are Python in `tenvara/`. The design of each block, its
sizes and its failures are described in `doc/`.

## Results

Every figure is from the schematic (leaf cells with estimated wire loads), since no block is drawn yet, and
names the run that made it. `signoff` is the sign-off run that CI makes (`make test`). The limits are the
specification's binding rows.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Lock, whole loop on transistors, tt, N = 16 | locked | locked: -20.7 ps mean offset, 4.2 ps worst edge deviation, 16 ring cycles in each of the last 64 reference cycles, 49.38 % duty at the load, on the ring before its band bank was widened; not run again since | `make loop`, tt (the loop chapter) |
| Lock, split form | locked | locked at all five corners with the widened band bank, with the PWCL preset on the transistor ring and two ten-cycle runs 100 ps ahead and behind: settling run -3.2 (tt), 14.05 (slow), -15.52 (fast), -16.39 (sf) and 8.59 ps (fs) off with at most 4.54 ps of edge spread; drift against the model +8.83 % (tt), +14.54 % (slow), +6.74 % (fast), +13.77 % (sf) and +26.75 % (fs, against 30 %); load duty in the ten-cycle runs 50.07 (slow) to 50.61 % (sf); run again at tt and fs with the PFD's clear and the load clock's buffer: drift +12.91 and +26.60 % (loop chapter); at tt with the 4.9 um band unit: -3.95 ps off, 3.55 ps of edge spread, drift +6.10 %, load duty 50.44 % | `signoff sim ... loop` at each corner (schematic, model fitted to schematic block runs); the sign-off run prints its own |
| Output range, lowest band at 0.3 VDD | at most 500 MHz | 270.5 (slow) to 405.8 (fast) MHz; 452.6 MHz at fast, hot and 1.14 V (crossings); 484.5 MHz at fast, 1.26 V and 125 C with the top's loads (row range_low_hot) | `signoff sim ... ring --corner C` at each corner, `python3 tools/benches ... benches/ring.sp` at the crossings, `signoff sim ... ring_hot --corner fast` (schematic) |
| Output range, highest band at 0.7 VDD | at least 1000 MHz | 1115 (slow) to 1688 (fast) MHz; 1043.8 MHz at slow and cold (crossings) | `signoff sim ... ring --corner C` at each corner and the crossings run (schematic) |
| Band overlap | at least 10 % | 45.0 % (slow, bands 29 and 30); 36.4 % at slow with bcs passives (crossings) | `signoff sim ... ring --corner C` at each corner and the crossings run (schematic) |
| Band held over temperature and supply | inside 0.3 to 0.7 VDD | 0.38 to 0.58 VDD at tt; 0.31 to 0.60 VDD at slow, fast, sf and fs, the least margin at sf and 500 MHz calibrated cold (0.315 VDD) | `signoff sim ... ring_drift` at each corner (schematic) |
| Duty at the 2 pF load, 40 and 60 % input, 500 and 1000 MHz | 48 to 52 % | 49.69 % (slow, 1000 MHz, 40 %) to 50.66 % (sf, 500 MHz, 60 %), all 20 cases of the five corners inside with the reach code and the load clock's buffer on ref50, each run on from its stored state until z is at rest (PWCL chapter); 52.385 % at fast, 1.26 V and 125 C, 60 % input, 1000 MHz (row duty_hot, missed after three recorded attempts, pending); failing at 125 C and 1.14 V for 40 % input at 1000 MHz: 46.77 % at fast (fast_hot_low) and 43.87 % at slow with bcs passives (slow_bcs; crossings, pending: review_crossings_duty) | `make pwcl-preset`; `signoff`, bench pwcl, from those states; `signoff sim ... pwcl_hot --corner fast`; `python3 tools/benches ... benches/pwcl_duty.sp` at the crossings, one run from precharge each, read by `python3 -m tenvara.measure duty` (schematic) |
| Duty, eight mismatch samples, 1000 MHz | 48 to 52 % | 48.52 to 50.76 % at 40 % input and 48.73 to 51.09 % at 60 % input (sigma 0.74 and 0.76 %, against an aim of 0.5 %, pending: review_B7_sigma) | `make pwcl-preset`; `signoff`, bench pwcl, tt (schematic) |
| Power at 1 GHz, tt, chain and load included | at most 25 mW | 7.81 mW (whole run, before the band bank change), 7.888 mW (ten-cycle run at tt with the 4.9 um band unit) | `make loop`; `signoff sim ... loop --corner tt` |
| PWCL settling and overshoot | 3 us, 30 % | at most 0.864 us (slow, 1000 MHz) and 5.43 % (fast, 500 MHz) over the five corners at 500 and 1000 MHz, both steps judged against the stored state at rest at 50 % input, their ends at most 0.015 % apart | `python3 -m tenvara.step --corner C --fclk F --jobs 2` at slow, fast and fs, `signoff sim ... pwcl_step` at tt and sf, from the states of `make pwcl-preset` (schematic) |
| Divider count, N = 8 to 16 each at N x 62.5 MHz, 125 C | N input cycles in every output period | no count error at tt (1.2 V) and fast (1.14 and 1.26 V), with the top's loads on ck_vco and fdiv; none at slow, 125 C and at fast, -40 C either (divider chapter) | `signoff sim ... div_hot` (schematic) |
| Lock time from reset, band search included | at most 30 us | 22.552 us at N = 8 and 16 at all five corners with the 4.9 um band unit and the divider delays of the present first cell (444.5, 627.0, 320.2, 446.1 and 442.8 ps), with cp_en rising on the falling edge of ref_clk and the pump at half its code for the first 64 cycles of the loop; locked as well at 32 closing phases over the reference cycle at each corner; at fast, 1.26 V and 125 C 23.704 us (N = 8, band 0) and 22.552 us (N = 16), where 2 of the 32 closing phases at N = 8 take vctrl 1 to 2 mV under the window and stop on the filter model's assertion (ring chapter, Range at the crossings) | `signoff sim ... model --corner C`, and `python3 -m tenvara.lock --params` on its fitted file and on copies with the divider delay swept from 0 to 15.5 ns, real-number loop on schematic block fits (model, the loop model chapter); the sign-off run prints its own |
| Model against transistors, phase step response | at most 20 % | 6.98 % (tt), 12.11 % (slow), 5.86 % (fast), 12.04 % (sf), 19.61 % (fs, 11.80 % before the band bank change) with the widened band bank; 9.32 % against the whole `make loop` run at tt before it; run again at tt and fs with the PFD's clear and the load clock's buffer: 10.75 and 19.51 % (loop chapter); 4.91 % at tt with the 4.9 um band unit | `signoff sim ... loop` at each corner (schematic against the model fitted at that corner) |
| Loop bandwidth over N = 8 to 16, after the pump trim | 1.5 to 2.5 MHz | 1.843 (fast) to 2.131 (slow) MHz over the five corners with the 4.9 um band unit (tt 1.871 to 2.021 MHz); 1.959 to 2.061 MHz at fast, 1.26 V and 125 C | `signoff sim ... model --corner C` at each corner, model fitted to schematic block runs (the loop model chapter); the fit at fast, 1.26 V and 125 C as in the ring chapter; the sign-off run prints every corner |
| Loop peaking over N = 8 to 16 | at most 1.5 dB | 1.247 dB (fast), 0.892 dB (slow), 1.056 dB (tt), 1.048 dB (sf) and 1.058 dB (fs) with the 4.9 um band unit; 1.218 dB at fast, 1.26 V and 125 C | `signoff sim ... model --corner C` at each corner, model fitted to schematic block runs; the sign-off run prints every corner |
| Bandwidth calibrated at one end of temperature and supply and run at the other | 1.5 to 2.5 MHz | 0.836 to 0.883 MHz cold to hot, 4.83 to 5.10 MHz hot to cold, missed after three recorded attempts (the loop model chapter, Bandwidth drift) | `make model-drift`, tt, model fitted to schematic block runs; pending (review_A1) |
| PWCL phase margin (stretch) | at least 60 deg | 86.05 deg (tt), 93.06 deg (slow), 88.08 deg (fast), 85.39 deg (sf), 87.17 deg (fs), each from its own corner's block fits at 500 and 1000 MHz with 40 and 60 % input | `signoff sim ... model --corner C` at each corner, model fitted to schematic block runs |
| PWCL pump gain, within 25 % of tt | 3.27 to 5.45 V | 3.61 (slow) to 4.47 (sf) V, offset within 0.19 % | `benches/pwcl_offset.sp` at each corner, run then as its own bench; the sign-off run takes it from the model bench's block run (`signoff sim ... model`, schematic, bias cell) |
| Clock at the load with the PWCL's gain stage at a rail, 500 and 1000 MHz | no cycle missing | no cycle missing in any case at the five corners, with the split's tail scaled by the reach code (narrowest pulse 15.01 % at sf, 1000 MHz); at slow, 1000 MHz and 40 % input the reach is 50.89 %, and the duty testbench from precharge rests at 49.69 % with v1 - v2 at 15.6 mV, about 3 mV inside the monitor's threshold; with the top's wires added, the upper rail stops the clock at 1000 MHz and 40 % input at sf and fast (pending: review_reach_wires) | `python3 -m tenvara.reach --corner C` at each corner (schematic) |
| Jitter | | not built yet | pending |
| Reference spur | at most -32 dBc | not built yet | pending |

The open rows stand in `signoff/pending` with their reasons. The block figures (pump match, PFD reset
pulse, divider counts, monitor thresholds, bias start-up) are in each block's chapter in `doc/`.

![lock transient](doc/plots/lock_transient.png)

![tuning curves](doc/plots/tuning_curves.png)

Both plots are drawn by `tools/plots`: the lock transient from the `make loop` run at tt, and the tuning
curves from the ring testbench at tt (`signoff sim signoff/tenvara.toml ring --corner tt`).

## Use

| Command | What it does |
|---|---|
| `make loop` | the whole loop on transistors at tt, N = 16, from presets and a 1 ns phase error; prints lock, phase error, duty and power |
| `make test` | the measurement tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make bench CORNER=tt` | every block testbench at one corner |
| `make model CORNER=tt` | the loop model fitted to block runs at one corner; prints the per-N table, bandwidth, peaking, the PWCL margin and the lock time of the real-number loop on the fitted values |
| `make model-drift` | the loop model calibrated at one end of temperature and supply and run at the other, both ways, at tt |
| `make crossings` | each block's shortest testbench at the crossings of the ranges (slow and cold, fast and hot at 1.14 V, passives against transistors), recorded in `doc/sweep/crossings.csv` |
| `make netlist` | the leaf netlists from the xschem schematics, into `build/netlist/` |
| `make startup` | the PFD, divider, load divider and monitor started from a supply ramp, judged on their first edges, the PFD at the five corners and the others at tt, slow and fast |
| `make lock` | tenvara_ctrl with the real-number models of the analog top from reset at N = 8 and 16, typical parameters; prints the lock time |
| `make pwcl-preset` | settles every duty case and mismatch sample of the sign-off run, and the 50 % input case that the step bench takes as its final, and writes their states to `benches/pwcl_preset.json`, which the duty and step benches start from; rerun after any change to the PWCL's cells |
| `make loop-preset` | runs the loop testbench's PWCL preset on the transistor ring until it settles at each corner, and writes the states to `benches/loop_pwcl_preset.json`, from which the loop testbench starts while its circuit and operating point are unchanged; rerun after any change to a cell of the loop |
| `make pwcl-step CORNER=tt` | both 10 % input steps of the PWCL at 500 and 1000 MHz at one corner, side by side, from the stored states and against the stored final; prints settling time, overshoot and the gap between the two ends |
| `make pwcl-continuous` | the duty testbench at fast, 500 MHz and 50 % input in one run from precharge, with div2 as its operating point leaves it and flipped; prints the duty every 0.5 us |
| `make pwcl-start CORNER=tt` | the PWCL started with z at a rail, from a supply ramped from 0 V and after a long disable, at 1 GHz |
| `make pwcl-recover` | the load clock stopped by the gain stage at a rail, at 1 GHz, tt and slow: whether the stop holds, and the restart by tenvara_ctrl's pulse on pwcl_en, with the duty at 3 us |
| `make pwcl-mismatch` | the pump offset (pwcl_offset) at tt and 1000 MHz for mismatch samples 1 to 8, with the whole sample and with one block of the PWCL at a time; `python3 -m tenvara.mismatch duty` does the same for the duty at the load |
| `make duty-trace` | the chain of runs from the duty testbench towards the whole loop at tt and 1000 MHz (the PWCL chapter, Duty in the whole loop) |

`make test` is the test command, and `.ci/run` installs what it needs and calls it.

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog 13,
Python 3.11 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff`
judges every row of the specification from the project's benches, at five corners and with mismatch
samples. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list, `signoff/pending`, which CI prints.
