Drawn schematics
================

Seven leaf cells are drawn by Python scripts in ``tools/schematics``, and for these cells the script is the
source and the ``.sch`` file is its output: ``bias.py`` draws ``cells/bias.sch``, ``cp.py`` draws
``cells/cp.sch``, ``lf.py`` draws ``cells/lf.sch``, ``pfd.py`` draws ``cells/pfd.sch``, ``divider.py`` draws
both ``cells/div23_tspc.sch`` and ``cells/div23.sch``, and ``mon.py`` draws ``cells/mon.sch``. All of them
place devices through the shared module ``sheet.py``, and each sheet carries a note naming the script that
drew it. Change a device, size or net in the script and run it, for example
``python3 tools/schematics/bias.py``, then ``make build/netlist/bias.spice``; an edit made to one of these
sheets in xschem is lost the next time its script runs. A folder given as the only argument receives the
sheets in place of ``cells``.

The PWCL cells (pwcl_stage, pwcl_amp, pwcl_pump, pwcl_ref) are described one line per device in
``tools/schematics/sheets/``, and ``tools/schematics/text_sheet.py`` draws each of them into
``cells/``. The sheet is the source for those cells.

Hand-drawn sheets
-----------------

The sheets of ring, chain and div2 are drawn by hand in xschem and are the source of those cells. No script
writes them. Each branch is a column from vdd at the top to vss at the bottom, and the signal runs from left to
right. Wires join neighbouring devices. Net labels join blocks that lie far apart (the bias lines, the band
bits, the ring's return to x1, and the flip-flop's clock and feedback), and supply labels tie a bulk or a wire
load that has no short way to its rail. The reason for each size is written beside its device. Edit the sheet
and run ``make build/netlist/CELL.spice``. The kit's rppd symbol prints its resistance formula as text, and
the cap_cmim symbol prints its capacitance formula unevaluated because w and l carry a unit suffix. The long
formula text beside those devices comes from the symbols and not from the sheets.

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
