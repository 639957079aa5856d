from sheet import Sheet, main

ZERO_LENGTH = "30.86u"
ISOLATION_LENGTH = "1.66u"
INTEGRATING_SIDE = "73.8u"
SMOOTHING_SIDE = "44.7u"

# ladder of 7 : 3 : 3 : 7 units of 200 ohm, w = 4u
LADDER_OUTER = "21.3u"
LADDER_INNER = "8.97u"
LADDER_TOP = "20.92u"
LADDER_GATE = "80u"

TAP_35_NMOS = "4u"
TAP_50_NMOS = "2u"
TAP_50_PMOS = "32u"
TAP_65_PMOS = "24u"
BYPASS_NMOS = "8u"
BYPASS_PMOS = "32u"


def fingers(width):
    return max(1, round(float(width.rstrip("u")) / 2))


def draw():
    sheet = Sheet("lf", __file__, flip_gate=True, remark_first=True, remark_drop=60)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "cp"), ("opin", "vctrl"),
                      ("ipin", "vc_sel1"), ("ipin", "vc_sel0")]:
        sheet.port(kind, net)

    # filter
    sheet.rppd("R1", "cp", "c1", "1u", ZERO_LENGTH, why="8 k, same width as r_ref in bias")
    for index in range(11):
        sheet.cmim(f"C{index + 1}", "c1", "vss", INTEGRATING_SIDE, INTEGRATING_SIDE, why="one of eleven, 8.18 pf each")
    sheet.cmim("C12", "cp", "vss", SMOOTHING_SIDE, SMOOTHING_SIDE, why="3 pf")
    sheet.rppd("R2", "cp", "vctrl", "1u", ISOLATION_LENGTH, why="500 ohm, isolates ring kickback")

    # select decode
    sheet.pmos("M1", "s1b", "vc_sel1", "vdd", "vdd", "0.5u", "0.13u", why="static select, minimum")
    sheet.nmos("M2", "s1b", "vc_sel1", "vss", "vss", "0.3u", "0.13u", why="static select, minimum")
    sheet.pmos("M3", "s0b", "vc_sel0", "vdd", "vdd", "0.5u", "0.13u", why="static select, minimum")
    sheet.nmos("M4", "s0b", "vc_sel0", "vss", "vss", "0.3u", "0.13u", why="static select, minimum")
    # nand of the complements is the or of the selects: preset active
    sheet.pmos("M5", "pre", "s1b", "vdd", "vdd", "0.5u", "0.13u", why="static select, minimum")
    sheet.pmos("M6", "pre", "s0b", "vdd", "vdd", "0.5u", "0.13u", why="static select, minimum")
    sheet.nmos("M7", "pre", "s1b", "xp", "vss", "0.6u", "0.13u", why="static select, minimum")
    sheet.nmos("M8", "xp", "s0b", "vss", "vss", "0.6u", "0.13u", why="static select, minimum")
    sheet.pmos("M9", "preb", "pre", "vdd", "vdd", "1u", "0.13u", why="drives the ladder gate")
    sheet.nmos("M10", "preb", "pre", "vss", "vss", "0.5u", "0.13u", why="drives the ladder gate")
    number = 11
    taps = [("50", ("s1b", "vc_sel0")), ("35", ("vc_sel1", "s0b")), ("65", ("vc_sel1", "vc_sel0"))]
    for tap, (first, second) in taps:
        sheet.pmos(f"M{number}", f"g{tap}b", first, "vdd", "vdd", "0.5u", "0.13u", why="static select, minimum")
        sheet.pmos(f"M{number + 1}", f"g{tap}b", second, "vdd", "vdd", "0.5u", "0.13u", why="static select, minimum")
        sheet.nmos(f"M{number + 2}", f"g{tap}b", first, f"x{tap}", "vss", "0.6u", "0.13u", why="static select, minimum")
        sheet.nmos(f"M{number + 3}", f"x{tap}", second, "vss", "vss", "0.6u", "0.13u", why="static select, minimum")
        number += 4
        if tap != "65":
            sheet.pmos(f"M{number}", f"g{tap}", f"g{tap}b", "vdd", "vdd", "0.5u", "0.13u", why="static select, minimum")
            sheet.nmos(f"M{number + 1}", f"g{tap}", f"g{tap}b", "vss", "vss", "0.3u", "0.13u",
                       why="static select, minimum")
            number += 2

    # ladder, gated at the top so the taps rest at vss when released
    sheet.pmos(f"M{number}", "lt", "preb", "vdd", "vdd", LADDER_GATE, "0.13u", fingers(LADDER_GATE),
               why="near 25 ohm, taken off the top resistor")
    sheet.rppd("R3", "lt", "t65", "4u", LADDER_TOP, why="7 units less the gate resistance")
    sheet.rppd("R4", "t65", "t50", "4u", LADDER_INNER, why="3 units")
    sheet.rppd("R5", "t50", "t35", "4u", LADDER_INNER, why="3 units")
    sheet.rppd("R6", "t35", "vss", "4u", LADDER_OUTER, why="7 units, 4 k in all so each tap sees near 1 k")
    number += 1

    # tap gates onto the pump node; the taps rest at vss, so only nmos channels see vgs = 0 when released
    sheet.nmos(f"M{number}", "cp", "g35", "t35", "vss", TAP_35_NMOS, "0.13u", fingers(TAP_35_NMOS),
               why="nmos alone passes 0.35 vdd, small for leakage")
    sheet.nmos(f"M{number + 1}", "cp", "g50", "t50", "vss", TAP_50_NMOS, "0.13u", fingers(TAP_50_NMOS),
               why="small for leakage, the pmos carries the rest")
    sheet.pmos(f"M{number + 2}", "cp", "g50b", "t50", "vdd", TAP_50_PMOS, "0.13u", fingers(TAP_50_PMOS),
               why="does not leak when released, so wide")
    sheet.pmos(f"M{number + 3}", "cp", "g65b", "t65", "vdd", TAP_65_PMOS, "0.13u", fingers(TAP_65_PMOS),
               why="pmos alone passes 0.65 vdd and does not leak")
    number += 4

    # bypass of r while presetting, so c1 settles through the ladder alone
    sheet.nmos(f"M{number}", "c1", "pre", "cp", "vss", BYPASS_NMOS, "0.13u", fingers(BYPASS_NMOS),
               why="sees no voltage in lock, so leaks little")
    sheet.pmos(f"M{number + 1}", "c1", "preb", "cp", "vdd", BYPASS_PMOS, "0.13u", fingers(BYPASS_PMOS),
               why="sees no voltage in lock, so leaks little")

    # wire loads
    for index, net in enumerate(["c1", "lt", "t65", "t50", "t35", "pre", "preb", "g50", "g35", "g65b"]):
        sheet.cpara(f"C{20 + index}", net, "vss", "2f")
    sheet.cpara("C30", "cp", "vss", "10f", why="wire from the pump")
    sheet.cpara("C31", "vctrl", "vss", "10f", why="wire to the ring")
    return sheet


if __name__ == "__main__":
    main(draw())
