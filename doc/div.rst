Feedback divider
================

``div`` divides the ring's output by N = 8 to 31 and delivers fdiv to the phase detector. It follows the
modular architecture of cascaded 2/3 cells described by Vaucher et al. in "A family of low-power truly
modular programmable dividers in standard 0.35-um CMOS technology" (IEEE Journal of Solid-State Circuits,
2000), with the extended range that lets the last cell drop out. The first cell (``cells/div23_tspc.sch``)
is true single-phase clock logic, the other three (``cells/div23.sch``) are static CMOS, and
``spice/div.spice`` connects them.

Ports
-----

=====================  ======  ==============================================================
Port                   Dir     Function
=====================  ======  ==============================================================
vdd, vss               inout   supply
in                     in      ring output, full swing, up to 1.8 GHz
n4, n3, n2, n1, n0     in      N in binary, n4 is the MSB (16 is 10000)
out                    out     fdiv, the rising edge is the one the detector uses
=====================  ======  ==============================================================

N is 16 n4 + 8 n3 + 4 n2 + 2 n1 + n0. With n4 low the chain has three cells and divides by
8 + 4 n2 + 2 n1 + n0, so n3 is taken as set whatever its level. Codes below 8 are refused by the register
block and are not covered here.

The cells have these ports.

============  ===============================================  ===========================================
Cell          Ports (in order)                                 Notes
============  ===============================================  ===========================================
div23_tspc    vdd vss in p mod_inb out                         mod_inb is the next cell's mod output,
                                                               inverted
div23         vdd vss in p mod_in out mod_out mod_outb         out clocks the next cell, mod_out goes to
                                                               the previous one
============  ===============================================  ===========================================

Operation
---------

Each cell holds two flip-flops clocked by the rising edge of its input: ``q``, which is the cell's output
and the next cell's clock, and ``m``, its mod output. On each edge

* next m = mod_in and q, and
* next q = not (q or (m and p)).

So a cell divides by 2, and when its mod input is active and p is high it holds q low for one extra input
cycle, which divides by 3 once per output period. The last active cell has its mod input tied high, and
the mod signal ripples back through the chain once per period. With all four cells active
N = 16 + 8 p3 + 4 p2 + 2 p1 + p0.

A kit NAND gate forms the third cell's mod input as not (mod3b and n4). With n4 high it passes the last
cell's mod output. With n4 low it holds the input high, so the third cell acts as the last one. The
fourth cell keeps toggling but is ignored.

fdiv is the second cell's mod output through a kit buffer (sg13g2_buf_2). It is high for one period of
the second cell's clock, two or three input cycles, which is 2 ns at 1 GHz. Taking it from the second
cell keeps two flip-flop delays between the ring edge and the fdiv edge for every N, including the
extended range.

The first cell uses two single-phase clock flip-flops with the next-state logic in their first stage: an
AOI21 for q and a NOR of mod_inb and the inverted q for m. Two inverters buffer q to clock the second cell.
Two paths must settle within one input period. The second cell's mod output must reach the first stage
of the first cell, and for that the static cell provides mod_outb straight from its slave latch. The first
cell's own m must reach its q logic, whose three-high pull-up conducts only while the clock is low.

While the clock is high, the first stage of each flip-flop can only be pulled low, and a low output whose
pull-down is off floats. The clocked PMOS of each pull-up stack is therefore placed next to the stage's output (q_x, m_x),
so that no inner node of the stack can reach the output while the clock is high. q falls just after the
rising edge, while the clock PMOS is only just off, and the stack's inner node rises with it, so a little
charge still leaks onto q_x. A weak keeper (MN8) from q_x to the foot of the second stage, gated by q_y,
holds q_x low for the rest of the phase. It conducts only while the clock is high and q_y has not fallen,
so it never fights the pull-up.

The static cells use transmission-gate master-slave flip-flops with clocked keepers, an AOI21 for q, a
NAND2 for m (stored inverted) and an inverter that restores mod_out.

Sizes
-----

==========================  ============  =====================================================
Devices                     W (um)        Reason
==========================  ============  =====================================================
tspc stage one pull-up      1             three-high stack (q, m or p, then the clock next to
                                          the output) must rise in half an input period at
                                          the slow corner
tspc stage one pull-down    0.5           no clock device in series
tspc q_x keeper (MN8)       0.15          0.5 um long, W/L a twenty-fifth of MN4's, so q_y
                                          falls before q_x when q_x is high at the edge
tspc stages two and three   1             evaluate and precharge with the same strength
tspc q driver               1.5           drives the buffer and two stage one gates
tspc output buffer          1 / 0.5,      light load on q, then the second cell's clock
                            2 / 1
static pass gates           0.5           run at half the input rate or less
static keepers              0.3           min size, off while the pass gate drives
static out inverter         2 / 1         clocks the next cell
==========================  ============  =====================================================

Every length is 0.13 um, but the keeper's. Estimated wire loads are 0.3 to 1 fF on the internal nodes,
among them q_up1 and q_up2, which the parallel MP3 and MP4 join. The kit subcircuit computes the junction
areas.

Results
-------

``benches/div.sp`` drives ``in`` from a pulse with 40 ps edges through two kit inverters (sg13g2_inv_2,
sg13g2_inv_4), standing in for the ring's output buffer. ``out`` carries the gate load of the detector's
fb input and 5 fF of wire. N steps from 8 to 31 in one run, held for 3 N + 4 input cycles each. The first
output edge after each change ends a mixed period, and the two periods after it must each hold exactly N
input cycles. The bench prints ``n_<N>`` as the worse of the two counts and ``count_errors`` as the number
of N that failed. ``benches/div_power.sp`` runs N = 16 at 1 GHz and averages the divider's supply over
four output periods. The power excludes the clock input's gate load, which the ring's buffer drives.

The figures come from ``python3 tools/sim benches/div.sp --corner C``, with ``--param fin=1.3g`` at slow
and ``--param fin=1.8g`` at fast, and from ``python3 tools/sim benches/div_power.sp --corner C``.

==================================  ==========  ===========  ===========  ===========  ==========
Figure                              Bench       tt           slow         fast         Source
==================================  ==========  ===========  ===========  ===========  ==========
input frequency (MHz)               div         1500         1300         1800         schematic
count_errors, N = 8 to 31           div         0            0            0            schematic
n_8 ... n_31                        div         N +- 0.004   N +- 0.004   N +- 0.004   schematic
power at 1 GHz, N = 16 (mW)         div_power   0.084        0.075        0.094        schematic
fdiv high time at 1 GHz (ns)        div_power   1.97         1.95         1.98         schematic
fdiv rise, 10 to 90 % (ps)          div_power   45           62           40           schematic
==================================  ==========  ===========  ===========  ===========  ==========

The power is a tenth of the 0.8 mW budget. The count bench runs about eight minutes at each corner (1520
input cycles at 40 steps a cycle).

``benches/div_hot.sp`` runs each N from 8 to 16 at its own input frequency, N x 62.5 MHz, in a run of its
own from the operating point. ``in`` is driven as in the count bench and carries the top's loads, the
30 fF wire and the PWCL control stage (``pwcl_stage``, its starving gates held at mid-rail through
10 kohm), and ``out`` carries the 10 fF wire and the detector's fb input. ``python3 -m tenvara.divider``,
the bench's post, counts the input cycles in the three output periods after the first, which the
operating point leaves mixed. It prints ``n_<N>`` as the count farthest from N and ``count_errors`` as the
number of N with any other count. Over every N it also prints the worst levels of the first cell's
dynamic q path: how far q_x rises in a high phase that it starts low (``qx_lift_mv``), how far q_y then
falls (``qy_drop_mv``), and how far q moves from its level while the clock is low (``q_drift_mv``).

The rows div_count_hot (tt) and div_count_hot_supply (fast at 1.14 and 1.26 V) run the bench at 125 C,
where the dynamic nodes leak most, and the lowest N gives them the longest phase. The 125 C figures come
from ``signoff sim signoff/tenvara.toml div_hot``, the slow figures from the same command with
``--corner slow --at vdd=1.14`` and the -40 C figures with ``--corner fast --at temp=-40``, all on the
schematic. Only the tt and fast cases at 125 C are in the sign-off run.

======================  =============  ============  ============  ============  ============
Case                    count_errors   n_8 ... n_16  qx_lift_mv    qy_drop_mv    q_drift_mv
======================  =============  ============  ============  ============  ============
tt, 1.2 V, 125 C        0              N             189.6         103.0         94.7
fast, 1.14 V, 125 C     0              N             186.2         99.8          78.6
fast, 1.26 V, 125 C     0              N             206.4         106.7         88.8
slow, 1.14 V, 125 C     0              N             170.0         103.7         103.6
fast, 1.14 V, -40 C     0              N             153.4         106.8         117.2
fast, 1.26 V, -40 C     0              N             180.6         114.9         120.8
======================  =============  ============  ============  ============  ============

q_x peaks at the rising edge and the keeper then pulls it back, so q_y stays within 115 mV of the supply
and q within 121 mV of its level in every phase. Cold, the leakage is small and these figures are set by
the charge that the edges couple onto the nodes. Each run of the bench takes about four minutes of CPU
time (221 s at tt, 234 and 238 s at fast, one ngspice thread), so the sign-off run spends about four
minutes at tt and eight at fast on it.

Run above its bench frequencies, the count bench counts every N from 8 to 31 right at 1.6 GHz slow,
1.9 GHz tt and 2.4 GHz fast (``python3 tools/sim benches/div.sp --corner C --param fin=F``, schematic).

Start-up
--------

``benches/startup/div.sp`` starts two dividers, one at N = 8 and one at N = 16, from a supply ramp. The
supply rises from 0 to VDD in 1 us through 5 ohm, and the transient starts with every node at 0 V (``uic``),
so no operating point is solved. The program pins are driven by kit inverters on the ramped supply. Each
divider has its own copy of the count bench's input buffer and output load, and the 1 GHz input with 40 ps
edges starts at 1.2 us, 0.2 us after the ramp.

``python3 -m tenvara.startup`` counts the input cycles from the first input edge to the first rising ``out``
edge and in each of the five output periods after it. Every one of the five periods must hold exactly N
input cycles, and the first ``out`` edge must come within N + 4 input cycles. The figures come from
``python3 -m tenvara.startup --corner tt,slow,fast,sf,fs div``, the divider's part of ``make startup``
(schematic). Where a cell holds two values, the first is at N = 8 and the second at N = 16.

====================================  ===========  ===========  ===========  ===========  ===========
Figure                                tt           slow         fast         sf           fs
====================================  ===========  ===========  ===========  ===========  ===========
input cycles to the first fdiv edge   8 / 16       4 / 4        2 / 2        6 / 14       4 / 4
first whole period (input cycles)     8 / 16       8 / 16       8 / 16       8 / 16       8 / 16
largest count error, five periods     0            0            0            0            0
====================================  ===========  ===========  ===========  ===========  ===========

Both dividers count N from their first output period at every corner. The state that the ramp leaves
only sets when the first ``out`` edge comes, which is after 2 to N input cycles.

Design notes
------------

The first count bench ran every N at the ring's top frequency, where the first cell counted right at every
corner. Run at each N's own frequency and 125 C, the first cell lost one input cycle in output periods
(``signoff sim signoff/tenvara.toml div_hot``, schematic, before the first cell was changed):

==============================  ==========================  ===============
Case                            N counted as N - 1          count_errors
==============================  ==========================  ===============
tt, 1.2 V, 125 C                9, 11                       2
fast, 1.14 V, 125 C             9, 11, 13, 15               4
fast, 1.26 V, 125 C             8, 9, 10, 11, 13, 15        6
==============================  ==========================  ===============

While the clock was high, q_x floated low in the cycles where it was low at the edge, because the clock
PMOS stood at the supply end of its stack. On the edge that ended a swallow, m fell and MP3 joined q_up2,
charged to the supply in the low phase, to q_x. At fast and 1.26 V the same charge came through MP2 when q
fell. Hot, the lifted q_x let MN4 discharge q_y within the long high phase, and q rose in mid phase. At
1.3 GHz and above the high phase ended before q_y fell through the threshold, so the count bench did not
show it. A copy of ``benches/div_hot.sp`` that saved the inner nodes, at fast, 1.26 V and 125 C, gave a
q_x lift of 517 mV and a q_y drop of 781 mV (N = 8 and 9).

==========================================  ==============================================================
Attempt                                     Result (fast, 1.26 V, 125 C, N = 8 to 16, schematic)
==========================================  ==============================================================
clock PMOS of both first stages (MP1,       count_errors 0 at all three cases of the rows; q_x still rose
MP11) moved next to the output              296 mV and q_y fell 319 mV, because q falls while the clock
                                            PMOS is only just off and its source rises with the stack
as above, with the keeper MN8 on q_x        count_errors 0; q_x 206 mV at the edge, q_y 107 mV, q 89 mV
==========================================  ==============================================================

The m path's m_x rose 22 mV at most once its clock PMOS was moved, so it has no keeper. The first
attempt's figures come from ``signoff sim signoff/tenvara.toml div_hot`` and the copy with the inner
nodes, the second's from the bench as it is now.

The other failures were in the count bench.

==============================================  ============================================  ============================================
Failure                                         Cause                                         Fix
==============================================  ============================================  ============================================
first count bench took 16 minutes at tt         every N restarted from the operating point    one run with the program changing every
                                                and ran 6 N + 8 cycles, with a whole          3 N + 4 cycles, and the detector replaced
                                                detector as the load                          by its fb input's gate load
N = 16 found no fourth output edge at fast in   the first output edge after the operating     the first segment is 20 cycles longer and
a shortened restart bench                       point can take 1.5 N input cycles             skips its first edge
==============================================  ============================================  ============================================
