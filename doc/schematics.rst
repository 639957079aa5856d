Drawn schematics
================

Seven leaf cells are drawn by Python scripts in ``tools/schematics``, and for these cells the script is the
source and the ``.sch`` file is its output: ``bias.py`` draws ``cells/bias.sch``, ``lf.py`` draws
``cells/lf.sch``, ``pfd.py`` draws ``cells/pfd.sch``, ``divider.py`` draws
both ``cells/div23_tspc.sch`` and ``cells/div23.sch``, ``mon.py`` draws ``cells/mon.sch`` and ``ring.py``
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
