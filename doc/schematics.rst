Schematics
==========

Every leaf cell is an xschem sheet in ``cells/``, drawn and edited by hand, and the sheet is the source of
the cell. No script writes them. Edit a sheet in xschem and run ``make build/netlist/CELL.spice``, which
writes the netlist that every testbench includes and stops when the netlist has no ``.subckt`` line.

Each sheet is placed as a circuit. Every branch is a column from vdd at the top to vss at the bottom, the
signal flows from left to right, and wires join neighbouring devices. Net labels join only blocks that lie
far apart (bias lines, clocks, codes, feedback nets) and tie a bulk or a wire load that has no short way to
its rail. The reason for each size is written beside its device, or beside a group of alike devices. The
estimated wire loads are ``cparasitic`` capacitors on the nodes they load. The kit's rppd and cap_cmim
symbols print their value formulas as long unevaluated text, because w and l carry a unit suffix, and that
text sometimes crosses a wire.

Until commit ca16f8f the sheets were written by generator scripts as grids of devices with net labels. When
each sheet was redrawn, its netlist was compared device by device with the netlist of the generated sheet
at that commit by ``tools/netlist_compare`` (instance names, nets, models, parameters and the port order),
before any change to the circuit:

==============  =======  ===========  ==========================================================
Cell            Devices  Differences  Changed since the comparison
==============  =======  ===========  ==========================================================
bias            42       0
pfd             33       0            the clear (MP55, MN53) and R1 at 4.05 um (PFD chapter)
cp              134      0
lf              63       0
ring            103      0
div23_tspc      37       0            clock PMOS next to q_x and m_x, keeper MN8, wire on q_up1 (divider chapter)
div23           56       0
div2            15       0            output inverter 1/2 um (division chapter)
pwcl_stage      7        0
pwcl_pump       24       0            pump source, sink and follower tail (PWCL chapter, A5)
pwcl_amp        42       0            reset leg of z, M28 to M32 (PWCL chapter, A0)
pwcl_ref        19       0            PMOS reference, ib_cp diode and its feed (PWCL chapter, A5)
chain           14       0
mon             95       0
==============  =======  ===========  ==========================================================

Sheets
------

``cells/bias.sch``, ``cells/pwcl_pump.sch`` and ``cells/pwcl_ref.sch`` join their blocks by the labels of
the clock phases ck and ckb of pwcl_pump and the og and x nodes of the pump reference in bias.

``cells/pwcl_stage.sch`` is drawn by hand in xschem and is the source of the control stage. The four
devices form one column from vdd to vss, with the rail switches next to the rails and the starving
devices next to the output, and the wiring capacitors hang off the nodes they load. Every device carries
the reason for its size as a text beside it. The netlist of the redrawn sheet was compared with the one
written by the former generator (``python3 tools/netlist_compare``): 7 devices, no difference.

``cells/pwcl_amp.sch`` is drawn by hand in xschem and is the source of the gain stage and the split. It
is placed left to right in the order of the signal: the ib_amp diode, the gain stage with its mirror
load, degeneration and tails, the vref replica, the precharge switches and the integrator, the split
with its tail and floors, and the pull-up and pull-down references with their enable devices. Bias
lines and the enable inputs join the blocks by net labels, and wires join the devices within a block.
The comparison with the netlist of the former generator gave 42 devices and no difference. The reset
leg of z (M28 to M32) was drawn after that comparison.

``cells/lf.sch`` has the select logic in its top row: two inverters for the complements, a NAND for any
preset with the inverter that drives the ladder gate, and a NAND for each tap with an inverter where an NMOS
needs the true level. Below it are the ladder, the tap pass devices, the pump node cp with the bypass of R1,
and the filter with vctrl at the right. The eleven units of C1 are drawn in two rows. The planted fault
``tests/faults/lf_r_half.patch`` halves the length of R1 in this sheet. At tt the model testbench
(``signoff sim signoff/tenvara.toml model --corner tt``, with the model fitted to schematic block runs) gave
2.71 dB of peaking with the fault and 1.05 dB without it, against a limit of 1.5 dB.

``cells/div23_tspc.sch`` has the m flip-flop in its top row and the q flip-flop with the two buffer inverters
in the bottom row, each flip-flop as three stages from left to right. The q_x keeper stands under the
first stage's pull-down and joins q_y and q_ev by labels. ``cells/div23.sch`` has the q path in
its top row (the local clock inverter, the AOI21, the master and the slave latch) and the m path below it (the
NAND2, both latches and the mod_out inverter). All four latches are drawn alike as a pass gate, a clocked
keeper column and an inverter. Both divider sheets group the estimated wire loads in a row at the bottom.


The charge pump, ``cells/cp.sch``, is drawn by hand in xschem and the sheet is its source. Edit it in xschem
and run ``make build/netlist/cp.spice``. The switch drive and the six code inverters are placed on the left,
the NMOS reference and the PMOS reference with its mirror leg in the middle, then the bias decoupling, and the
six binary legs on the right with bit 5 first. Each branch is a column from vdd at the top to vss at the
bottom, and the legs meet on one ``out`` wire. Every device has the reason for its size beside it, and the
row headers beside bit 5 give the unit device of each leg position. Net labels are used only where the bias
lines, the switch gates and the codes reach the legs, and to name the internal nodes. The netlist of this
sheet matches the netlist of the last generated sheet (commit ca16f8f) in ``tools/netlist_compare`` with 134
devices and no difference.


``cells/pfd.sch`` is drawn and edited by hand in xschem, and the sheet itself is the source of the phase
detector. The two flip-flops are placed as two rows in the same pattern, each with its precharge column,
its set column and its output inverter standing between a vdd rail at the top and a vss rail at the
bottom. ``ref`` and ``fb`` enter on the left and ``up`` and ``dn`` leave on the right. The reset NOR with R1
stands to the right of the rows and reaches them through the labels ``rst``, ``set_up`` and ``set_dn``. The
estimated wire loads sit in one row below, each on a labelled node, and every other device carries the
reason for its size beside it. The netlist of the drawn sheet was compared device by device
(``tools/netlist_compare``) with the netlist of the last generated sheet at commit ca16f8f. All 33 devices
match, with no differences. The clear was drawn after that comparison: MP55 stands left of the reset NOR
with the ``en`` pin on its gate, and MN53 stands below the two release devices as their common foot.

``cells/mon.sch`` is drawn and edited by hand in the same way and is the source of the PWCL monitor. The
clock buffer, the threshold ladder and the tail bias stand on the left and feed the comparators through
the labels ``clki``, ``tap_hi``, ``tap_lo`` and ``bias``. The ``hi`` and ``lo`` comparators are two rows in
the same pattern, read left to right as preamplifier, StrongARM latch, skewed buffers and NOR SR latch,
with the output pin at the right end. The latch is drawn with its cross-coupled gates wired as a cross,
and the SR latch closes its feedback through the labels of its two outputs. The estimated wire loads of
each row sit in a row of their own below it, and every other device carries the reason for its size
beside it. Compared in the same way against commit ca16f8f, all 95 devices match, with no differences.

``cells/ring.sch`` holds 103 devices. The reference (MIB, MFIX, MX, the control pair MCN and MCP with RCN and
RCP, and the mirrors MPD, MPM and MND) sits on the left, the three starved stages side by side in the middle and
the output buffer on the right. Below them are the five band bit inverters and one row of five capacitors and
switches for each ring node, drawn alike. Each wire load hangs from its own node. The schematic netlist of the
redrawn sheet was compared device by device, with ``python3 tools/netlist_compare``, against the netlist of the
sheet that ``ring.py`` wrote at commit ca16f8f. All 103 devices and the port order matched, with no
differences. The band-order fault (``tests/faults/ring_band_order.patch``) now patches this sheet, and the
band_overlap row still catches it. In the fault copy of ``signoff run signoff/tenvara.toml --only faults``
(schematic), the ring testbench gave overlap_min_pct of -145.7 % at fast. At the other four corners some high
codes ran far slower than the testbench's run length allows, so it could not measure them, which fails the
row. Without the patch, ``signoff sim signoff/tenvara.toml ring`` gave 75.6 % at tt and 83.1 % at fast.

``cells/chain.sch`` draws the five inverters of the buffer chain as columns with a taper of 4 and the four
wire loads on their nodes. Compared in the same way with the netlist of the sheet that ``text_sheet.py`` wrote
at commit ca16f8f, all 14 devices matched with no differences.

``cells/div2.sch`` draws the TSPC flip-flop as three stacked stages (x1, x2 and q) and the output inverter.
The clock is wired to stage one and reaches the other three clocked gates by the label ``in``, and q returns
to stage one by label. Compared in the same way with the netlist of commit ca16f8f, all 15 devices matched with
no differences.
