Drawn schematics
================

Seven leaf cells are drawn by Python scripts in ``tools/schematics``, and for these cells the script is the
source and the ``.sch`` file is its output: ``cp.py`` draws
``cells/cp.sch``, ``lf.py`` draws ``cells/lf.sch``, ``pfd.py`` draws ``cells/pfd.sch``, ``divider.py`` draws
both ``cells/div23_tspc.sch`` and ``cells/div23.sch``, ``mon.py`` draws ``cells/mon.sch`` and ``ring.py``
draws ``cells/ring.sch``. All of them place devices through the shared module ``sheet.py``, and each sheet
carries a note naming the script that drew it. Change a device, size or net in the script and run it, for
example ``python3 tools/schematics/ring.py``, then ``make build/netlist/ring.spice``; an edit made to one of
these sheets in xschem is lost the next time its script runs. A folder given as the only argument receives
the sheets in place of ``cells``.

The PWCL cells pwcl_stage and pwcl_amp, chain and div2 are described one line per
device in ``tools/schematics/sheets/``, and ``tools/schematics/text_sheet.py`` draws each of them into
``cells/``. The sheet is the source for those cells.

Hand-drawn sheets
-----------------

The sheets of bias, pwcl_pump and pwcl_ref are drawn by hand in xschem and are the source of these cells. No
script writes them, so a change is made in xschem or in the text of the sheet. Each sheet is placed as a
circuit: every branch is a column from vdd at the top to vss at the bottom, the signal flows from left to
right, and a short note beside each device gives the reason for its size. Net labels join only blocks that
are far apart, such as the clock phases ck and ckb of pwcl_pump and the og and x nodes of the pump reference
in bias.

When each sheet was redrawn, its netlist from ``make build/netlist/CELL.spice`` was compared device by
device with the netlist of the generated sheet at commit ca16f8f, using ``tools/netlist_compare``. Instance
names, nets, models, parameters and the port order agree.

=========  ===================  =======  ===========
Cell       Sheet                Devices  Differences
=========  ===================  =======  ===========
bias       cells/bias.sch       42       0
pwcl_pump  cells/pwcl_pump.sch  24       0
pwcl_ref   cells/pwcl_ref.sch   19       0
=========  ===================  =======  ===========
