from sheet import Sheet, main

SENSE_LENGTH = "37.6e-6"
REFERENCE_LENGTH = "232e-6"


def draw():
    sheet = Sheet("bias", __file__, flip_gate=True, remark_first=True, remark_drop=60)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("opin", "i_cp"), ("opin", "i_ring"),
                      ("opin", "i_cs"), ("opin", "i_pcp"), ("opin", "i_amp")]:
        sheet.port(kind, net)

    # enable
    sheet.pmos("M1", "enb", "en", "vdd", "vdd", "1u", "0.13u", why="enable inverter, static")
    sheet.nmos("M2", "enb", "en", "vss", "vss", "0.5u", "0.13u", why="enable inverter, static")

    # beta multiplier
    sheet.pmos("M3", "pb", "pb", "vdd", "vdd", "8u", "2u", 2, why="unit pmos 10 ua, vov near 0.25 v for headroom")
    sheet.pmos("M4", "nb", "pb", "vdd", "vdd", "8u", "2u", 2, why="1:1 with the unit, long for supply rejection")
    sheet.nmos("M5", "nb", "nb", "vss", "vss", "4u", "2u", 1, why="diode of the multiplier")
    sheet.nmos("M6", "pb", "nb", "ns", "vss", "16u", "2u", 4, why="four units for k = 4")
    sheet.rppd("R1", "ns", "vss", "1u", SENSE_LENGTH, why="sets 10 ua with k = 4")

    # start-up
    sheet.pmos("M7", "st", "vss", "vdd", "vdd", "0.15u", "10u", why="weak pull-up, 0.3 ua once running")
    sheet.nmos("M8", "st", "nb", "vss", "vss", "1u", "0.5u", why="sinks many times the pull-up at nb")
    sheet.nmos("M9", "pb", "st", "sx", "vss", "0.3u", "4u", why="weak kick into pb, limits the start-up surge")
    sheet.nmos("M10", "sx", "en", "vss", "vss", "1u", "0.5u", why="no kick in power-down")

    # power-down clamps
    sheet.pmos("M11", "pb", "en", "vdd", "vdd", "0.5u", "0.13u", why="small, only holds pb at vdd")
    sheet.nmos("M12", "nb", "enb", "vss", "vss", "0.5u", "0.13u", why="small, only holds nb at vss")

    # outputs
    sheet.pmos("M13", "i_ring", "pb", "vdd", "vdd", "16u", "2u", 4, why="two units, 20 ua")
    sheet.pmos("M14", "i_cs", "pb", "vdd", "vdd", "16u", "2u", 4, why="two units, 20 ua")
    sheet.pmos("M15", "i_pcp", "pb", "vdd", "vdd", "16u", "2u", 4, why="two units, 20 ua")
    sheet.pmos("M16", "i_amp", "pb", "vdd", "vdd", "8u", "2u", 2, why="one unit, 10 ua")

    # pump reference, vdd / 2 forced across r_ref
    sheet.pmos("M17", "dt", "enb", "vdd", "vdd", "4u", "0.13u", why="wide so its drop is 0.5 % of the divider")
    sheet.rppd("R2", "dt", "vref", "1u", REFERENCE_LENGTH, why="same unit as r_ref, ratio 1:1")
    sheet.rppd("R3", "vref", "vss", "1u", REFERENCE_LENGTH, why="same unit as r_ref, ratio 1:1")
    sheet.nmos("M18", "tail", "nb", "vss", "vss", "1u", "2u", why="quarter unit, 2.5 ua tail")
    sheet.nmos("M19", "o1", "x", "tail", "vss", "4u", "1u", why="weak inversion keeps the tail in saturation")
    sheet.nmos("M20", "og", "vref", "tail", "vss", "4u", "1u", why="matched to the other input")
    sheet.pmos("M21", "o1", "o1", "vdd", "vdd", "2u", "2u", why="long load for gain and match")
    sheet.pmos("M22", "og", "o1", "vdd", "vdd", "2u", "2u", why="matched load")
    sheet.pmos("M23", "x", "og", "vdd", "vdd", "8u", "2u", 2, why="unit pmos, drives r_ref")
    sheet.rppd("R4", "x", "vss", "1u", REFERENCE_LENGTH, why="r_ref, 60 k for 10 ua at vdd / 2")
    sheet.cmim("C1", "og", "x", "18u", "18u", why="miller, 0.5 pf puts crossover near 8 mhz")
    sheet.pmos("M24", "og", "en", "vdd", "vdd", "0.5u", "0.13u", why="small, holds og at vdd in power-down")
    sheet.pmos("M25", "i_cp", "og", "vdd", "vdd", "8u", "2u", 2, why="unit pmos, 10 ua = 5 iu")

    # wire loads
    for index, net in enumerate(["pb", "nb", "ns", "st", "sx", "enb", "dt", "vref", "tail", "o1", "og", "x"]):
        sheet.cpara(f"C{index + 2}", net, "vss", "2f")
    return sheet


if __name__ == "__main__":
    main(draw())
