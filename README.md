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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make loop` | the whole loop on transistors at tt, N = 16, from presets and a 1 ns phase error; prints lock, phase error, duty and power |
| `make test` | the measurement tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make bench CORNER=tt` | every block testbench at one corner |
| `make netlist` | the leaf netlists from the xschem schematics, into `build/netlist/` |

`make test` is the test command, and `.ci/run` installs what it needs and calls it.

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, xschem, Python 3.11
with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff`
judges every row of the specification from the project's benches, at five corners and with mismatch
samples. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list, `signoff/pending`, which CI prints.
