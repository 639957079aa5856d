import importlib.machinery
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.machinery.SourceFileLoader("netlist_compare", str(ROOT / "tools" / "netlist_compare"))
spec = importlib.util.spec_from_loader("netlist_compare", loader)
netlist_compare = importlib.util.module_from_spec(spec)
loader.exec_module(netlist_compare)

CELL = """** sch_path: /a/cells/inv.sch
.subckt inv vdd vss in out
*.PININFO vdd:B vss:B in:I out:O
XM1 out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=0.7u
+ l=0.13u ng=1 m=1
XC1 out vss cparasitic C=1f
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def differences(tmp_path, before, after):
    return netlist_compare.compare(netlist_compare.parse(write(tmp_path, "a.spice", before)),
                                   netlist_compare.parse(write(tmp_path, "b.spice", after)))


def test_same_cell_reordered_matches(tmp_path):
    lines = CELL.splitlines()
    reordered = "\n".join(lines[:3] + [lines[6], lines[3], lines[4], lines[5], lines[7]]) + "\n"
    assert differences(tmp_path, CELL, reordered) == []


def test_width_change_is_found(tmp_path):
    assert len(differences(tmp_path, CELL, CELL.replace("w=0.5u", "w=1u"))) == 1


def test_swapped_drain_and_source_are_found(tmp_path):
    found = differences(tmp_path, CELL, CELL.replace("XM1 out in vss", "XM1 vss in out"))
    assert len(found) == 1 and found[0].startswith("XM1")


def test_port_order_is_found(tmp_path):
    assert differences(tmp_path, CELL, CELL.replace(".subckt inv vdd vss in out", ".subckt inv vss vdd in out"))


def test_missing_and_new_devices_both_ways(tmp_path):
    without = CELL.replace("XC1 out vss cparasitic C=1f\n", "")
    assert differences(tmp_path, CELL, without) == ["XC1: missing after"]
    assert differences(tmp_path, without, CELL) == ["XC1: new after"]


def test_netlist_without_subckt_fails(tmp_path):
    with pytest.raises(netlist_compare.NetlistError):
        netlist_compare.parse(write(tmp_path, "c.spice", "XM1 a b c d nmos\n"))


def test_repeated_device_fails(tmp_path):
    lines = CELL.splitlines()
    with pytest.raises(netlist_compare.NetlistError):
        netlist_compare.parse(write(tmp_path, "d.spice", "\n".join(lines[:4] + [lines[3]] + lines[4:]) + "\n"))
