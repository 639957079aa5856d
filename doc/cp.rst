Charge pump
===========

The pump is source-switched. Each of its legs is a current device under a cascode, with two switches in
series in its source: a static code switch at the rail and a pulse switch next to the current device. The
output node sees only the cascode drains, so no switch edge reaches it directly. A 6-bit binary DAC sets
Icp = code x Iu with Iu = ib / 5 = 2 uA. Codes 8 to 63 are in use and the nominal code is 29 (58 uA).

Ports
-----

=================  =========  ===========================================================
Port               Direction  Function
=================  =========  ===========================================================
vdd, vss           inout      supply and ground
up                 in         active high, sources Icp into out
dn                 in         active high, sinks Icp from out
en                 in         low holds both pulse switches open, so out is high impedance
icp5 ... icp0      in         current code, MSB first, full-swing static levels
ib                 in         10 uA from bias (i_cp) into the NMOS reference
out                out        to the loop filter's cp pin
=================  =========  ===========================================================

Legs
----

Bit k has 2^k unit legs drawn as one device of 2^k fingers for each of its four positions, so the binary
ratios hold exactly. A unit leg carries 2 uA.

==================  ==================  ==================  ===================================================
Position            NMOS (w / l)        PMOS (w / l)        Reason
==================  ==================  ==================  ===================================================
code switch         0.3 / 0.13 um       0.6 / 0.13 um       static, minimum length leaks least in this kit
pulse switch        0.3 / 0.13 um       0.6 / 0.13 um       a few mV of drop, replicated in the reference
current device      1.75 / 0.88 um      1.8 / 0.3 um        sized so that both sides store equal charge
cascode             1.75 / 0.52 um      1.8 / 0.18 um       output resistance over 0.3 to 0.7 VDD
==================  ==================  ==================  ===================================================

The cascode is needed because the NMOS of this kit has a poor output resistance at any length. A single
NMOS of 1 um by 2 um biased at 2 uA changes its current by 14 % between 0.36 V and 0.84 V of drain voltage,
and still by 6 to 9 % at 4 um. Without a cascode the 3 % match of the architecture (Blocks) cannot be met.

Bias
----

ib enters the NMOS reference at the cascode gate node and crosses R1 (18 kohm of rppd, about 0.18 V) to vbn,
which is the drain of a five-unit cascode over a five-unit current device. The current devices therefore sit
about 0.18 V into saturation. Two always-on unit switches under the reference reproduce the drop of the code
and pulse switches. A copy of this stack pulls the same 10 uA through R2 and a five-unit PMOS stack, which
sets vbp and the PMOS cascode gate vbpc in the same way. The reference stacks have their drains at 0.37 V
(NMOS) and 0.74 V (PMOS) at tt, inside the window, and the cascodes make the match nearly independent of
where out sits. The two mismatch ends are +1.25 % at 0.3 VDD and -1.0 % at 0.7 VDD at tt.

vbn and vbp carry 4 pF of cap_cmim each, to vss and to vdd. The cascode gates carry 1 pF each. Without them
the source kick of 29 legs moved vbp by 9 mV and vbpc by 40 mV during a pulse, and the current during a
long pulse settled at 52 uA instead of 58 uA.

Switch drive
------------

up and en meet in a NAND whose output goes through two inverters to the PMOS pulse switch gates (upg, final
stage 6 um and 3 um). dn and en meet in a NAND followed by one inverter of the same final size to the NMOS
pulse switch gates (dng). The two paths differ by one inverter, about 20 ps. This is a pure delay, which the
loop absorbs as a phase offset. A pass gate that matched the two delays was tried first and removed, because
at slow it swallowed a 100 ps down pulse that the up path still passed. The code inputs for the PMOS code
switches go through six minimum inverters. Each input presents about 8 fF to the PFD.

Charge per cycle
----------------

After a pulse the source node and the cascode node of each leg keep charge, which reaches out as a tail
over several nanoseconds. The PMOS side first stored about twice the charge of the NMOS side, so both
switches pulsed together for 200 ps left 17 fC per cycle. The PMOS legs were made narrower and shorter and
the NMOS legs larger until the two tails match. Because the stored charge scales with the number of legs,
the balance holds across codes.

Leakage
-------

With both pulse switches open, the output leaks 0.53 nA at tt. At slow (125 C) it leaks 29 nA. The
dominant part is the junction leakage of the PMOS drains and sources into the leg nodes, which the
cascodes pass to out, and not the channel leakage of the switches. The NMOS switches are at minimum length
because this kit's NMOS leaks least there. At 125 C a 1 um long NMOS leaks 190 times more than a 0.13 um one
for the same width to length ratio. The PMOS legs were narrowed, which brought the slow figure down from 48 nA
to 29 nA.

Results
-------

``benches/cp_dc.sp`` takes ib from the bias cell, drives every control input through two inverters, and
holds out with a meter. It steps the code from 8 to 63 at 0.5 VDD, sweeps out from 0.3 to 0.7 VDD at codes
8, 29 and 63, and measures the leakage at code 29. ``benches/cp_charge.sp`` drives up and dn from pulse
sources with 40 ps edges through two inverters at 62.5 MHz into the real filter, preset to 0.5 VDD, and
integrates the current through a meter at out over the second and third cycles. Its case with up 200 ps
longer than dn (and the reverse) gives the incremental pump current and the phase offset that cancels the net
charge. Both run through ``tools/sim``, with ``--cells bias,cp`` and ``--cells bias,cp,lf``. Every figure is
from the schematic.

===================  ==========  ========  ========  ========  =========
Figure               Bench       tt        slow      fast      source
===================  ==========  ========  ========  ========  =========
iu_ua                cp_dc       1.994     1.686     2.357     schematic
icp_up_8_ua          cp_dc       16.12     13.72     19.08     schematic
icp_up_16_ua         cp_dc       32.24     27.42     38.15     schematic
icp_up_29_ua         cp_dc       58.44     49.67     69.15     schematic
icp_up_32_ua         cp_dc       64.49     54.81     76.30     schematic
icp_up_48_ua         cp_dc       96.73     82.19     114.5     schematic
icp_up_63_ua         cp_dc       127.0     107.9     150.2     schematic
icp_dn_8_ua          cp_dc       16.11     13.66     19.02     schematic
icp_dn_16_ua         cp_dc       32.21     27.35     38.04     schematic
icp_dn_29_ua         cp_dc       58.39     49.59     68.95     schematic
icp_dn_32_ua         cp_dc       64.43     54.73     76.08     schematic
icp_dn_48_ua         cp_dc       96.64     82.10     114.1     schematic
icp_dn_63_ua         cp_dc       126.8     107.8     149.8     schematic
up_err_pct           cp_dc       1.06      1.77      1.18      schematic
dn_err_pct           cp_dc       0.96      1.47      0.88      schematic
match_8_pct          cp_dc       1.25      2.08      1.35      schematic
match_29_pct         cp_dc       1.25      1.76      1.35      schematic
match_63_pct         cp_dc       1.24      1.69      1.35      schematic
leak_na              cp_dc       0.53      29.2      0.25      schematic
en_off_na            cp_dc       0.53      29.2      0.25      schematic
q_net_29_fc          cp_charge   -0.35     -1.34     0.52      schematic
q_net_8_fc           cp_charge   -0.15     -0.08     0.09      schematic
q_net_63_fc          cp_charge   -0.22     -2.92     1.51      schematic
i_up_29_ua           cp_charge   56.52     49.97     65.99     schematic
i_dn_29_ua           cp_charge   55.94     50.40     64.78     schematic
offset_29_ps         cp_charge   -6.2      -26.6     8.0       schematic
===================  ==========  ========  ========  ========  =========

iu_ua is ib / 5 as it arrives from the bias cell, so the pump currents carry the VDD / R_ref dependence of
i_cp. up_err_pct and dn_err_pct are the worst deviation from code x iu over codes 8 to 63. match_*_pct is
the worst of 2 (Iup - Idn) / (Iup + Idn) over 0.3 to 0.7 VDD, which is 3 % at most by the architecture
(Blocks). en_off_na is the output current with up and dn high and en low. At sf and fs (1.2 V, 27 C) the
match is at most 1.41 %, the leakage 2.1 nA and 0.23 nA, and the net charge at code 29 is 0.42 fC and -1.08 fC.

The incremental current in the charge bench is a few percent below the DC current, because part of the
charge of a 200 ps extension arrives in the tail of the next few nanoseconds rather than inside the
window. The loop model should take its pump gain from i_up_29_ua and i_dn_29_ua.

Leakage against the spur budget
-------------------------------

The architecture (Budgets) allows 6 nA of leakage in all. The pump meets its aim of 1 nA at tt but not the
allowance at slow. In lock the pump returns the leaked charge once per reference cycle, which puts a current
of twice the leakage at 62.5 MHz into the filter. With 29 nA this is 58 nA into about 0.8 kohm (C2 in
parallel with R and C1), 46 uV of ripple on vctrl, which with Kvco = 320 MHz/V gives about -79 dBc by the
spur definition of the architecture. The spur bench is the place to confirm it.

Design failures
---------------

=========================================  ==========================================  ==========================================
Failure                                    Cause                                       Fix
=========================================  ==========================================  ==========================================
match of 16 % over the window with plain   NMOS output resistance of this kit          cascode on both sides, biased by ib R
long current devices
leakage 48 nA at slow                      PMOS junction leakage at 125 C into the     narrower PMOS legs (29 nA), NMOS switches
                                           leg nodes, passed by the cascodes           kept at minimum length
upg reached only 0.4 V in a 200 ps pulse   NAND and pass gate driving 63 um of gates   NAND and two inverters, 6 um / 3 um last
net charge 17 fC per cycle                 PMOS source and cascode nodes stored twice  PMOS legs scaled down, NMOS legs up, until
                                           the charge of the NMOS ones                 the tails match
100 ps down pulse lost at slow             pass gate for delay matching in dn path     pass gate removed
pump current 52 uA in a long pulse         switching kicks on vbp and vbpc             4 pF on vbn and vbp, 1 pF on the cascode
                                                                                       gates
=========================================  ==========================================  ==========================================
