Drawn schematics
================

Eight leaf cells are drawn by Python scripts in ``tools/schematics``, and for these cells the script is the
source and the ``.sch`` file is its output: ``bias.py`` draws ``cells/bias.sch``, ``cp.py`` draws
``cells/cp.sch``, ``lf.py`` draws ``cells/lf.sch``, ``pfd.py`` draws ``cells/pfd.sch``, ``divider.py`` draws
both ``cells/div23_tspc.sch`` and ``cells/div23.sch``, ``mon.py`` draws ``cells/mon.sch`` and ``ring.py``
draws ``cells/ring.sch``. All of them place devices through the shared module ``sheet.py``, and each sheet
carries a note naming the script that drew it. Change a device, size or net in the script and run it, for
example ``python3 tools/schematics/bias.py``, then ``make build/netlist/bias.spice``; an edit made to one of
these sheets in xschem is lost the next time its script runs. A folder given as the only argument receives
the sheets in place of ``cells``.

The PWCL cells pwcl_pump and pwcl_ref, chain and div2 are described one line per
device in ``tools/schematics/sheets/``, and ``tools/schematics/text_sheet.py`` draws each of them into
``cells/``. The sheet is the source for those cells.

Hand-drawn sheets
-----------------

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
