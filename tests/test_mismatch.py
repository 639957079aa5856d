import pytest

from tenvara import mismatch, spice
from tenvara.measure import MeasureError

MODEL = """.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
  + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
.ends
"""

NETLIST = """.subckt inv_cell vdd vss a y
XN0 y a vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
XP0 y a vdd vdd sg13_lv_pmos w=0.84u
+ l=0.13u ng=1
.ends
.subckt pump vdd vss clk out
XM1 out clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1 out vdd vss rppd w=0.5e-6 l=20e-6 m=1 b=0
XC1 out vss cparasitic C=1f
x1 vdd vss clk ckb inv_cell
.ends
.subckt divider vdd vss in out
XM1 out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 mm_ok=0
.ends
"""


def test_scaled_draws_keep_every_draw_and_switch_it_with_mm_ok():
    text, count = mismatch.scaled_draws(MODEL)
    assert count == 3
    assert "(mm_ok != 1" not in text
    assert "w='(w + mm_ok*(agauss(w, sg13g2_lv_nmos_dw_mm, 1) - (w)))'" in text
    assert "delvto='(0 + mm_ok*(agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1) - (0)))'" in text
    assert "nsmm_rsh='(1 + mm_ok*(gauss(1, 1, 1) - (1)))'" in text
    # an instance that does not ask for mismatch gets none
    assert "mm_ok=1" not in text
    assert text.count("mm_ok=0") == 2


def test_scaled_draws_leave_text_without_draws_alone():
    text, count = mismatch.scaled_draws(".subckt cparasitic PLUS MINUS\nC1 PLUS MINUS c=c\n.ends\n")
    assert count == 0
    assert text.startswith(".subckt cparasitic")


def loud(text):
    return [line.split()[0] for line in text.splitlines() if line.rstrip().endswith("mm_ok=1")]


def test_confine_marks_the_block_and_the_cells_below_it():
    text = mismatch.confine(NETLIST, ["pump"])
    assert loud(text) == ["XN0", "XP0", "XM1", "XR1"]
    # the continuation is joined, so the switch lands on the device's own line
    assert "XP0 y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 mm_ok=1" in text
    assert "XC1 out vss cparasitic C=1f\n" in text
    assert "x1 vdd vss clk ckb inv_cell\n" in text


def test_confine_replaces_a_switch_already_on_the_line():
    text = mismatch.confine(NETLIST, ["divider"])
    assert loud(text) == ["XM1"]
    assert "mm_ok=0" not in text


def test_confine_of_a_leaf_leaves_its_users_alone():
    assert loud(mismatch.confine(NETLIST, ["inv_cell"])) == ["XN0", "XP0"]


def test_confine_every_block():
    assert loud(mismatch.confine(NETLIST, [mismatch.EVERY])) == ["XN0", "XP0", "XM1", "XR1", "XM1"]


def test_confine_of_no_block_marks_nothing():
    assert loud(mismatch.confine(NETLIST, [mismatch.NONE])) == []


def test_confine_of_an_unknown_block_fails():
    with pytest.raises(spice.SimulationError):
        mismatch.confine(NETLIST, ["pwcl_pump"])


def test_offset_figures_read_the_printed_figures():
    figures = mismatch.offset_figures("gain_v = 4.361e+00\noffset_pct = -1.25e-02\n")
    assert figures == {"gain_v": pytest.approx(4.361), "offset_pct": pytest.approx(-0.0125)}


@pytest.mark.parametrize("log", ["gain_v = 4.36\n", "offset_pct = 0.1\n", "gain_v = -4.36\noffset_pct = 0.1\n",
                                 "gain_v = nan\noffset_pct = 0.1\n", ""])
def test_offset_figures_fail_on_missing_or_garbled_figures(log):
    with pytest.raises(MeasureError):
        mismatch.offset_figures(log)


def test_spread_gives_the_sample_sigma_either_order():
    for values in ([49.0, 51.0, 50.0], [51.0, 50.0, 49.0]):
        found = mismatch.spread(values)
        assert found["mean"] == pytest.approx(50.0)
        assert found["sigma"] == pytest.approx(1.0)
        assert found["least"] == 49.0
        assert found["greatest"] == 51.0


@pytest.mark.parametrize("values", [[50.0], [], [50.0, float("nan")]])
def test_spread_needs_two_finite_figures(values):
    with pytest.raises(MeasureError):
        mismatch.spread(values)


def test_parse_seeds():
    assert mismatch.parse_seeds("2") == [2]
    assert mismatch.parse_seeds("1-8") == list(range(1, 9))
    assert mismatch.parse_seeds("1,3-4") == [1, 3, 4]
    for text in ("0", "5-3", "two", ""):
        with pytest.raises(ValueError):
            mismatch.parse_seeds(text)


CORE = """.subckt sense vdd vss clk out
XM1 out clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1 out vdd vss rppd w=0.5e-6 l=20e-6 m=1 b=0
.ends
.subckt pwcl_core vdd vss fb ref50 v1 v2
xcp1 vdd vss fb v1 sense
xcp2 vdd vss ref50 v2 sense
x3 vdd vss fb v1 pump
.ends
"""


def test_confine_of_an_instance_gives_it_its_own_cell():
    text = mismatch.confine(NETLIST + CORE, ["xcp2"])
    assert "xcp1 vdd vss fb v1 sense\n" in text
    assert "xcp2 vdd vss ref50 v2 sense_xcp2\n" in text
    assert loud(text[text.index(".subckt sense_xcp2"):]) == ["XM1", "XR1"]
    assert loud(text) == ["XM1", "XR1"]


def test_confine_of_some_devices_of_an_instance():
    text = mismatch.confine(NETLIST + CORE, ["xcp1:xr1"])
    assert loud(text) == ["XR1"]
    assert "XR1 out vdd vss rppd w=0.5e-6 l=20e-6 m=1 b=0 mm_ok=1" in text[text.index(".subckt sense_xcp1"):]


@pytest.mark.parametrize("blocks", [["xcp3"], ["xcp1:xm7"], ["sense:"], ["cp 1"], ["pump:xc1"], ["x3"]])
def test_confine_fails_on_a_block_it_cannot_find(blocks):
    with pytest.raises(spice.SimulationError):
        mismatch.confine(NETLIST + CORE, blocks)


def test_without_core_drops_the_include_once():
    deck = "title\n.include $ROOT/spice/pwcl_core.spice\nvdd vdd 0 1.2\n.end\n"
    assert mismatch.without_core(deck) == "title\nvdd vdd 0 1.2\n.end\n"
    for bad in ("title\nvdd vdd 0 1.2\n.end\n", deck.replace("vdd vdd", ".include $ROOT/spice/pwcl_core.spice\nvdd vdd")):
        with pytest.raises(spice.SimulationError):
            mismatch.without_core(bad)
