Drawn schematics
================

Five leaf cells are drawn by Python scripts in ``tools/schematics``, and for these cells the script is the
source and the ``.sch`` file is its output: ``bias.py`` draws ``cells/bias.sch``, ``lf.py`` draws
``cells/lf.sch``, ``divider.py`` draws both ``cells/div23_tspc.sch`` and ``cells/div23.sch``, and ``ring.py``
draws ``cells/ring.sch``. All of them place devices through the shared module ``sheet.py``, and each sheet
carries a note naming the script that drew it. Change a device, size or net in the script and run it, for
example ``python3 tools/schematics/bias.py``, then ``make build/netlist/bias.spice``; an edit made to one of
these sheets in xschem is lost the next time its script runs. A folder given as the only argument receives
the sheets in place of ``cells``.

The PWCL cells (pwcl_stage, pwcl_amp, pwcl_pump, pwcl_ref), chain and div2 are described one line per
device in ``tools/schematics/sheets/``, and ``tools/schematics/text_sheet.py`` draws each of them into
``cells/``. The sheet is the source for those cells.

Hand-drawn sheets
-----------------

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
