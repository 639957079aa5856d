Drawn schematics
================

Two leaf cells are drawn by Python scripts in ``tools/schematics``, and for these cells the script is the
source and the ``.sch`` file is its output: ``bias.py`` draws ``cells/bias.sch`` and ``ring.py`` draws
``cells/ring.sch``. All of them place devices through the shared module ``sheet.py``, and each sheet
carries a note naming the script that drew it. Change a device, size or net in the script and run it, for
example ``python3 tools/schematics/bias.py``, then ``make build/netlist/bias.spice``; an edit made to one of
these sheets in xschem is lost the next time its script runs. A folder given as the only argument receives
the sheets in place of ``cells``.

The PWCL cells (pwcl_stage, pwcl_amp, pwcl_pump, pwcl_ref), chain and div2 are described one line per
device in ``tools/schematics/sheets/``, and ``tools/schematics/text_sheet.py`` draws each of them into
``cells/``. The sheet is the source for those cells.

Hand-drawn sheets
-----------------

The loop filter and the two divider cells are drawn by hand in xschem, and the sheet is the source. Edit it in
xschem, then run ``make build/netlist/CELL.spice``. Each branch is a column between vdd at the top and vss at
the bottom, signals flow from left to right, and a note beside each device, or beside a group of alike devices, gives
the reason for its size. Net labels are used between blocks that are far apart, for the clock, the select
inputs and the feedback nets of the divider, and for the bodies of pass devices away from the rails. Each redrawn sheet was
netlisted with ``make`` and compared device by device by ``tools/netlist_compare`` with the netlist of the
generated sheet it replaced (commit ca16f8f). The comparison found no difference in instance names, nets,
models, parameters or the port order.

==============  ============================  =======  ===========
Cell            Sheet                         Devices  Differences
==============  ============================  =======  ===========
lf              ``cells/lf.sch``              63       0
div23_tspc      ``cells/div23_tspc.sch``      37       0
div23           ``cells/div23.sch``           56       0
==============  ============================  =======  ===========

``cells/lf.sch`` has the select logic in its top row: two inverters for the complements, a NAND for any
preset with the inverter that drives the ladder gate, and a NAND for each tap with an inverter where an NMOS
needs the true level. Below it are the ladder, the tap pass devices, the pump node cp with the bypass of R1,
and the filter with vctrl at the right. The eleven units of C1 are drawn in two rows. The planted fault
``tests/faults/lf_r_half.patch`` halves the length of R1 in this sheet. At tt the model testbench
(``signoff sim signoff/tenvara.toml model --corner tt``, with the model fitted to schematic block runs) gave
2.71 dB of peaking with the fault and 1.05 dB without it, against a limit of 1.5 dB.

``cells/div23_tspc.sch`` has the m flip-flop in its top row and the q flip-flop with the two buffer inverters
in the bottom row, each flip-flop as three stages from left to right. ``cells/div23.sch`` has the q path in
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
match, with no differences.

``cells/mon.sch`` is drawn and edited by hand in the same way and is the source of the PWCL monitor. The
clock buffer, the threshold ladder and the tail bias stand on the left and feed the comparators through
the labels ``clki``, ``tap_hi``, ``tap_lo`` and ``bias``. The ``hi`` and ``lo`` comparators are two rows in
the same pattern, read left to right as preamplifier, StrongARM latch, skewed buffers and NOR SR latch,
with the output pin at the right end. The latch is drawn with its cross-coupled gates wired as a cross,
and the SR latch closes its feedback through the labels of its two outputs. The estimated wire loads of
each row sit in a row of their own below it, and every other device carries the reason for its size
beside it. Compared in the same way against commit ca16f8f, all 95 devices match, with no differences.
