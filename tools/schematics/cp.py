from sheet import Sheet, main

# unit devices, width and length
NMOS_CURRENT = ("1.75u", "0.88u")
NMOS_CASCODE = ("1.75u", "0.52u")
PMOS_CURRENT = ("1.8u", "0.3u")
PMOS_CASCODE = ("1.8u", "0.18u")
NMOS_SWITCH = ("0.3u", "0.13u")
PMOS_SWITCH = ("0.6u", "0.13u")

DRIVER_PMOS_WIDTH = "6u"
DRIVER_NMOS_WIDTH = "3u"
OFFSET_LENGTH = "70e-6"
DECOUPLING_SIDE = "51.6u"
CASCODE_DECOUPLING_SIDE = "25.8u"


def units(unit, count):
    width, length = unit
    return f"{float(width.rstrip('u')) * count:g}u", length, count


def draw():
    sheet = Sheet("cp", __file__, flip_gate=True, remark_first=True, remark_drop=60)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "up"), ("ipin", "dn"), ("ipin", "en"),
                      ("ipin", "icp5"), ("ipin", "icp4"), ("ipin", "icp3"), ("ipin", "icp2"), ("ipin", "icp1"),
                      ("ipin", "icp0"), ("ipin", "ib"), ("opin", "out")]:
        sheet.port(kind, net)

    # switch drive
    sheet.pmos("M1", "upn", "up", "vdd", "vdd", "2u", "0.13u", why="nand sized for one inverter load")
    sheet.pmos("M2", "upn", "en", "vdd", "vdd", "2u", "0.13u", why="nand sized for one inverter load")
    sheet.nmos("M3", "upn", "up", "xu", "vss", "2u", "0.13u", why="stacked pair twice the single width")
    sheet.nmos("M4", "xu", "en", "vss", "vss", "2u", "0.13u", why="stacked pair twice the single width")
    sheet.pmos("M5", "upp", "upn", "vdd", "vdd", "2u", "0.13u", why="fanout of three into the driver")
    sheet.nmos("M6", "upp", "upn", "vss", "vss", "1u", "0.13u", why="fanout of three into the driver")
    sheet.pmos("M7", "upg", "upp", "vdd", "vdd", DRIVER_PMOS_WIDTH, "0.13u", 2, why="drives the pmos switch gates")
    sheet.nmos("M8", "upg", "upp", "vss", "vss", DRIVER_NMOS_WIDTH, "0.13u", why="drives the pmos switch gates")
    sheet.pmos("M9", "dnn", "dn", "vdd", "vdd", "2u", "0.13u", why="nand, same as the up side")
    sheet.pmos("M10", "dnn", "en", "vdd", "vdd", "2u", "0.13u", why="nand, same as the up side")
    sheet.nmos("M11", "dnn", "dn", "xd", "vss", "2u", "0.13u", why="stacked pair twice the single width")
    sheet.nmos("M12", "xd", "en", "vss", "vss", "2u", "0.13u", why="stacked pair twice the single width")
    sheet.pmos("M13", "dng", "dnn", "vdd", "vdd", DRIVER_PMOS_WIDTH, "0.13u", 2, why="drives the nmos switch gates")
    sheet.nmos("M14", "dng", "dnn", "vss", "vss", DRIVER_NMOS_WIDTH, "0.13u", why="drives the nmos switch gates")

    # code inverters for the pmos side
    number = 15
    for bit in range(5, -1, -1):
        sheet.pmos(f"M{number}", f"icpb{bit}", f"icp{bit}", "vdd", "vdd", "0.5u", "0.13u", why="static code, minimum")
        sheet.nmos(f"M{number + 1}", f"icpb{bit}", f"icp{bit}", "vss", "vss", "0.3u", "0.13u",
                   why="static code, minimum")
        number += 2

    # nmos reference, five units fed by ib
    sheet.rppd("R1", "ib", "vbn", "1u", OFFSET_LENGTH, why="ib r sets the current device vds near 0.18 v")
    sheet.nmos(f"M{number}", "vbn", "ib", "rc", "vss", *units(NMOS_CASCODE, 5), why="five unit cascodes")
    sheet.nmos(f"M{number + 1}", "rc", "vbn", "rs", "vss", *units(NMOS_CURRENT, 5), why="five unit current devices")
    sheet.nmos(f"M{number + 2}", "rs", "vdd", "rt", "vss", *units(NMOS_SWITCH, 5), why="replica of the pulse switch")
    sheet.nmos(f"M{number + 3}", "rt", "vdd", "vss", "vss", *units(NMOS_SWITCH, 5), why="replica of the code switch")
    number += 4

    # mirror leg into the pmos reference
    sheet.nmos(f"M{number}", "vbpc", "ib", "tc", "vss", *units(NMOS_CASCODE, 5), why="copy of the nmos reference")
    sheet.nmos(f"M{number + 1}", "tc", "vbn", "ts", "vss", *units(NMOS_CURRENT, 5), why="copy of the nmos reference")
    sheet.nmos(f"M{number + 2}", "ts", "vdd", "tt", "vss", *units(NMOS_SWITCH, 5), why="copy of the nmos reference")
    sheet.nmos(f"M{number + 3}", "tt", "vdd", "vss", "vss", *units(NMOS_SWITCH, 5), why="copy of the nmos reference")
    number += 4

    # pmos reference, five units
    sheet.rppd("R2", "vbp", "vbpc", "1u", OFFSET_LENGTH, why="same drop as the nmos side")
    sheet.pmos(f"M{number}", "vbp", "vbpc", "pc", "vdd", *units(PMOS_CASCODE, 5), why="five unit cascodes")
    sheet.pmos(f"M{number + 1}", "pc", "vbp", "ps", "vdd", *units(PMOS_CURRENT, 5), why="five unit current devices")
    sheet.pmos(f"M{number + 2}", "ps", "vss", "pt", "vdd", *units(PMOS_SWITCH, 5), why="replica of the pulse switch")
    sheet.pmos(f"M{number + 3}", "pt", "vss", "vdd", "vdd", *units(PMOS_SWITCH, 5), why="replica of the code switch")
    number += 4

    # binary legs, each bit 2^k units with its own code and pulse switch
    for bit in range(5, -1, -1):
        count = 2 ** bit
        sheet.nmos(f"M{number}", f"na{bit}", f"icp{bit}", "vss", "vss", *units(NMOS_SWITCH, count),
                   why=f"code switch, {count} units, minimum length leaks least")
        sheet.nmos(f"M{number + 1}", f"ns{bit}", "dng", f"na{bit}", "vss", *units(NMOS_SWITCH, count),
                   why=f"pulse switch, {count} units, drop copied in the reference")
        sheet.nmos(f"M{number + 2}", f"nc{bit}", "vbn", f"ns{bit}", "vss", *units(NMOS_CURRENT, count),
                   why=f"current device, {count} units, area balances the pmos tail")
        sheet.nmos(f"M{number + 3}", "out", "ib", f"nc{bit}", "vss", *units(NMOS_CASCODE, count),
                   why=f"cascode, {count} units, holds the match over the window")
        sheet.pmos(f"M{number + 4}", f"pa{bit}", f"icpb{bit}", "vdd", "vdd", *units(PMOS_SWITCH, count),
                   why=f"code switch, {count} units, minimum length leaks least")
        sheet.pmos(f"M{number + 5}", f"ps{bit}", "upg", f"pa{bit}", "vdd", *units(PMOS_SWITCH, count),
                   why=f"pulse switch, {count} units, drop copied in the reference")
        sheet.pmos(f"M{number + 6}", f"pc{bit}", "vbp", f"ps{bit}", "vdd", *units(PMOS_CURRENT, count),
                   why=f"current device, {count} units, small to cut stored charge")
        sheet.pmos(f"M{number + 7}", "out", "vbpc", f"pc{bit}", "vdd", *units(PMOS_CASCODE, count),
                   why=f"cascode, {count} units, holds the match over the window")
        number += 8

    # bias decoupling
    sheet.cmim("C100", "vbn", "vss", DECOUPLING_SIDE, DECOUPLING_SIDE,
               why="4 pf, holds vbn against the switching kicks")
    sheet.cmim("C101", "vdd", "vbp", DECOUPLING_SIDE, DECOUPLING_SIDE,
               why="4 pf, holds vbp against the switching kicks")
    sheet.cmim("C102", "ib", "vss", CASCODE_DECOUPLING_SIDE, CASCODE_DECOUPLING_SIDE, why="1 pf on the cascode gate")
    sheet.cmim("C103", "vdd", "vbpc", CASCODE_DECOUPLING_SIDE, CASCODE_DECOUPLING_SIDE, why="1 pf on the cascode gate")

    # wire loads
    loads = ["upn", "upp", "upg", "dnn", "dng", "xu", "xd", "vbn", "vbp", "ib", "vbpc", "rc", "rs", "tc", "ts", "pc",
             "ps"]
    for index, net in enumerate(loads):
        sheet.cpara(f"C{index + 1}", net, "vss", "2f")
    sheet.cpara(f"C{len(loads) + 1}", "out", "vss", "10f", why="wire to the filter")
    number = len(loads) + 2
    for bit in range(5, -1, -1):
        for net in (f"ns{bit}", f"nc{bit}", f"ps{bit}", f"pc{bit}"):
            sheet.cpara(f"C{number}", net, "vss", "1f", why="short wire inside the leg")
            number += 1
    return sheet


if __name__ == "__main__":
    main(draw())
