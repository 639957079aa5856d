from sheet import Sheet, main

RING_NMOS = (36, 10)
RING_PMOS = (90, 12)
STARVING_FINGERS = 28
STARVING_NMOS_FINGER = 3.9
STARVING_PMOS_FINGER = 8
FIXED_FINGERS = 6
MIRROR_FINGER = 2
CTAT_WIDTH = 0.38
CTAT_LENGTH = 2
CONTROL_NMOS_WIDTH = 1.2
CONTROL_PMOS_WIDTH = 3.6
CONTROL_LENGTH = 1.0
DEGENERATION_NMOS_KOHM = 8
DEGENERATION_PMOS_KOHM = 15
SHEET_RESISTANCE = 260
BAND_UNIT_SIDE = 4.3
BAND_SWITCH_WIDTH = 1.5
RING_WIRE = "15f"
DECOUPLING_SIDE = 10


def microns(value):
    return ("%.3f" % value).rstrip("0").rstrip(".") + "u"


def resistor_length(kohm):
    return microns(kohm * 1000 * 0.5 / SHEET_RESISTANCE)


def draw():
    sheet = Sheet("ring", __file__, columns=8, pitch=400)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vctrl"), ("ipin", "band4"), ("ipin", "band3"),
                      ("ipin", "band2"), ("ipin", "band1"), ("ipin", "band0"), ("ipin", "ib"), ("opin", "out")]:
        sheet.port(kind, net)

    # bias
    starving_pmos = microns(STARVING_PMOS_FINGER)
    starving_nmos = microns(STARVING_NMOS_FINGER)
    decoupling = microns(DECOUPLING_SIDE)
    sheet.nmos("MIB", "ib", "ib", "vss", "vss", microns(2 * MIRROR_FINGER), "1u", 2,
               why="diode for ib, long for mirror accuracy")
    sheet.nmos("MFIX", "vp", "ib", "vss", "vss", microns(FIXED_FINGERS * MIRROR_FINGER), "1u", FIXED_FINGERS,
               why=f"{FIXED_FINGERS // 2} times ib, the share that rises when hot")
    sheet.nmos("MX", "vp", "vdd", "vss", "vss", microns(CTAT_WIDTH), microns(CTAT_LENGTH), 1,
               why="sets the share that falls when hot and low")
    sheet.nmos("MCN", "vp", "vctrl", "sn", "vss", microns(CONTROL_NMOS_WIDTH), microns(CONTROL_LENGTH), 1,
               why="with rcn sets the gain above mid window")
    sheet.pmos("MCP", "vp", "vctrl", "sp", "vdd", microns(CONTROL_PMOS_WIDTH), microns(CONTROL_LENGTH), 1,
               why="with rcp sets the gain below mid window")
    sheet.rppd("RCN", "sn", "vss", "0.5u", resistor_length(DEGENERATION_NMOS_KOHM),
               why="8 kohm keeps the gain up when hot")
    sheet.rppd("RCP", "vdd", "sp", "0.5u", resistor_length(DEGENERATION_PMOS_KOHM),
               why="15 kohm, matches the pmos half to the nmos half")
    sheet.pmos("MPD", "vp", "vp", "vdd", "vdd", starving_pmos, "0.26u", 1, why="one finger of mps, mirror ratio 28")
    sheet.pmos("MPM", "vn", "vp", "vdd", "vdd", starving_pmos, "0.26u", 1, why="same as mpd, feeds the nmos side")
    sheet.nmos("MND", "vn", "vn", "vss", "vss", starving_nmos, "0.26u", 1, why="one finger of mns, mirror ratio 28")
    sheet.cmim("CVP", "vdd", "vp", decoupling, decoupling, why="150 ff holds vp against gate kick")
    sheet.cmim("CVN", "vn", "vss", decoupling, decoupling, why="150 ff holds vn against gate kick")
    sheet.next_row()

    # ring
    for stage in (1, 2, 3):
        top, bottom, node, next_node = f"a{stage}", f"b{stage}", f"x{stage}", f"x{stage % 3 + 1}"
        sheet.pmos(f"MPS{stage}", top, "vp", "vdd", "vdd", microns(STARVING_FINGERS * STARVING_PMOS_FINGER), "0.26u",
                   STARVING_FINGERS, why="28 fingers, wide so the ring keeps speed when hot")
        sheet.pmos(f"MP{stage}", next_node, node, top, "vdd", microns(RING_PMOS[0]), "0.26u", RING_PMOS[1],
                   why="2 lmin, width sets power for the jitter budget")
        sheet.nmos(f"MN{stage}", next_node, node, bottom, "vss", microns(RING_NMOS[0]), "0.26u", RING_NMOS[1],
                   why="2 lmin, width sets power for the jitter budget")
        sheet.nmos(f"MNS{stage}", bottom, "vn", "vss", "vss", microns(STARVING_FINGERS * STARVING_NMOS_FINGER), "0.26u",
                   STARVING_FINGERS, why="28 fingers, wide so the ring keeps speed when hot")
    sheet.next_row()

    # bands
    for bit in range(5):
        sheet.pmos(f"MBP{bit}", f"bn{bit}", f"band{bit}", "vdd", "vdd", "0.6u", "0.13u", 1,
                   why="static bit inverter, minimum")
        sheet.nmos(f"MBN{bit}", f"bn{bit}", f"band{bit}", "vss", "vss", "0.3u", "0.13u", 1,
                   why="static bit inverter, minimum")
    sheet.next_row()
    for stage in (1, 2, 3):
        for bit in range(5):
            side = microns(BAND_UNIT_SIDE * 2 ** (bit / 2))
            width = BAND_SWITCH_WIDTH * 2 ** bit
            fingers = 1 if width < 3 else 2 if width < 10 else 4 if width < 20 else 8
            sheet.cmim(f"CB{stage}{bit}", f"x{stage}", f"s{stage}{bit}", side, side,
                       why=f"{2 ** bit} band units, unit sets the step")
            sheet.nmos(f"MS{stage}{bit}", f"s{stage}{bit}", f"bn{bit}", "vss", "vss", microns(width), "0.13u", fingers,
                       why="ron times c near 30 ps, small off load")
        sheet.next_row()

    # output buffer
    sheet.pmos("MO1P", "y", "x1", "vdd", "vdd", "1.4u", "0.13u", 1, why="small, light load on x1")
    sheet.nmos("MO1N", "y", "x1", "vss", "vss", "0.7u", "0.13u", 1, why="small, light load on x1")
    sheet.pmos("MO2P", "out", "y", "vdd", "vdd", "4u", "0.13u", 2, why="drives the pwcl stage and divider input")
    sheet.nmos("MO2N", "out", "y", "vss", "vss", "2u", "0.13u", 1, why="drives the pwcl stage and divider input")
    sheet.next_row()

    # wire loads
    loads = [(f"x{stage}", RING_WIRE, "ring node runs past the band caps") for stage in (1, 2, 3)]
    for stage in (1, 2, 3):
        loads += [(f"{node}{stage}", "5f", "strap to the starving drain") for node in "ab"]
    loads += [(f"s{stage}{bit}", "1f", "cap to switch strap") for stage in (1, 2, 3) for bit in range(5)]
    loads += [(f"bn{bit}", "3f", "bit line to three switches") for bit in range(5)]
    loads += [(net, "10f", "bias line to three stages") for net in ("vp", "vn")]
    loads += [(net, "2f", "local strap") for net in ("sn", "sp", "ib", "y")]
    for index, (net, capacitance, why) in enumerate(loads, start=1):
        sheet.cpara(f"CW{index}", net, "vss", capacitance, why=why)
    return sheet


if __name__ == "__main__":
    main(draw())
