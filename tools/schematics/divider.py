from sheet import Sheet, main

LENGTH = "0.13u"


def inverter(sheet, name, data, output, pmos_width, nmos_width, why):
    sheet.pmos(f"MP{name}", output, data, "vdd", "vdd", pmos_width, LENGTH, why=why)
    sheet.nmos(f"MN{name}", output, data, "vss", "vss", nmos_width, LENGTH, why=why)


def draw_tspc():
    sheet = Sheet("div23_tspc", __file__, ports=(-300, -200), top_down=True)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "in"), ("ipin", "p"), ("ipin", "mod_inb"),
                      ("opin", "out")]:
        sheet.port(kind, net)

    # next q: aoi21 (m and p, or q), clocked pull-up
    sheet.pmos("MP1", "q_up1", "in", "vdd", "vdd", "1u", LENGTH, why="1u, top of the three high pull-up")
    sheet.pmos("MP2", "q_up2", "q", "q_up1", "vdd", "1u", LENGTH, why="three high stack, rises in half a cycle")
    sheet.pmos("MP3", "q_x", "m", "q_up2", "vdd", "1u", LENGTH, why="three high stack, rises in half a cycle")
    sheet.pmos("MP4", "q_x", "p", "q_up2", "vdd", "1u", LENGTH, why="three high stack, rises in half a cycle")
    sheet.nmos("MN1", "q_x", "q", "vss", "vss", "0.5u", LENGTH, why="0.5u, pull-down has no clock device")
    sheet.nmos("MN2", "q_x", "m", "q_dn", "vss", "0.5u", LENGTH, why="0.5u, pull-down has no clock device")
    sheet.nmos("MN3", "q_dn", "p", "vss", "vss", "0.5u", LENGTH, why="0.5u, pull-down has no clock device")
    sheet.pmos("MP5", "q_y", "in", "vdd", "vdd", "1u", LENGTH, why="1u, precharges in half a cycle")
    sheet.nmos("MN4", "q_y", "q_x", "q_ev", "vss", "1u", LENGTH, why="1u, as strong as the precharge")
    sheet.nmos("MN5", "q_ev", "in", "vss", "vss", "1u", LENGTH, why="1u, as strong as the precharge")
    sheet.pmos("MP6", "q", "q_y", "vdd", "vdd", "1.5u", LENGTH, why="1.5u, drives the buffer and stage one gates")
    sheet.nmos("MN6", "q", "in", "q_hold", "vss", "1u", LENGTH, why="1u, pulls the output low on the edge")
    sheet.nmos("MN7", "q_hold", "q_y", "vss", "vss", "1u", LENGTH, why="1u, pulls the output low on the edge")

    # next m: nor (mod_inb, qb) = mod_in and q
    sheet.pmos("MP11", "m_up1", "in", "vdd", "vdd", "1u", LENGTH, why="1u, top of the three high pull-up")
    sheet.pmos("MP12", "m_up2", "mod_inb", "m_up1", "vdd", "1u", LENGTH, why="three high stack, rises in half a cycle")
    sheet.pmos("MP13", "m_x", "qb", "m_up2", "vdd", "1u", LENGTH, why="three high stack, rises in half a cycle")
    sheet.nmos("MN11", "m_x", "mod_inb", "vss", "vss", "0.5u", LENGTH, why="0.5u, pull-down has no clock device")
    sheet.nmos("MN12", "m_x", "qb", "vss", "vss", "0.5u", LENGTH, why="0.5u, pull-down has no clock device")
    sheet.pmos("MP15", "m_y", "in", "vdd", "vdd", "1u", LENGTH, why="1u, precharges in half a cycle")
    sheet.nmos("MN14", "m_y", "m_x", "m_ev", "vss", "1u", LENGTH, why="1u, as strong as the precharge")
    sheet.nmos("MN15", "m_ev", "in", "vss", "vss", "1u", LENGTH, why="1u, as strong as the precharge")
    sheet.pmos("MP16", "m", "m_y", "vdd", "vdd", "1u", LENGTH, why="1u, drives two gates only")
    sheet.nmos("MN16", "m", "in", "m_hold", "vss", "1u", LENGTH, why="1u, pulls the output low on the edge")
    sheet.nmos("MN17", "m_hold", "m_y", "vss", "vss", "1u", LENGTH, why="1u, pulls the output low on the edge")

    # output buffer
    inverter(sheet, "21", "q", "qb", "1u", "0.5u", "first buffer, light load on q")
    inverter(sheet, "22", "qb", "out", "2u", "1u", "clocks the next cell")

    # wire loads
    for name, net, capacitance in [("C1", "q_x", "0.5f"), ("C2", "q_y", "0.5f"), ("C3", "q", "1f"),
                                   ("C4", "m_x", "0.5f"), ("C5", "m_y", "0.5f"), ("C6", "m", "1f"),
                                   ("C7", "qb", "1f"), ("C8", "q_up2", "0.3f"), ("C9", "m_up2", "0.3f")]:
        sheet.cpara(name, net, "vss", capacitance)
    return sheet


# transmission gate, forward inverter and clocked keeper; transparent while clock_on is high
def latch(sheet, name, data, node, output, clock_on, clock_off, pmos_width, nmos_width, why):
    sheet.nmos(f"MN{name}1", node, clock_on, data, "vss", "0.5u", LENGTH, why="min size, runs at half the input rate")
    sheet.pmos(f"MP{name}1", node, clock_off, data, "vdd", "0.5u", LENGTH, why="min size, runs at half the input rate")
    sheet.pmos(f"MP{name}2", output, node, "vdd", "vdd", pmos_width, LENGTH, why=why)
    sheet.nmos(f"MN{name}2", output, node, "vss", "vss", nmos_width, LENGTH, why=why)
    sheet.pmos(f"MP{name}3", f"{node}_kp", output, "vdd", "vdd", "0.3u", LENGTH, why="keeper, min size")
    sheet.pmos(f"MP{name}4", node, clock_on, f"{node}_kp", "vdd", "0.3u", LENGTH, why="keeper, min size")
    sheet.nmos(f"MN{name}4", node, clock_off, f"{node}_kn", "vss", "0.3u", LENGTH, why="keeper, min size")
    sheet.nmos(f"MN{name}3", f"{node}_kn", output, "vss", "vss", "0.3u", LENGTH, why="keeper, min size")


def draw_static():
    sheet = Sheet("div23", __file__, ports=(-300, -200), top_down=True)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "in"), ("ipin", "p"), ("ipin", "mod_in"),
                      ("opin", "out"), ("opin", "mod_out"), ("opin", "mod_outb")]:
        sheet.port(kind, net)
    inverter(sheet, "1", "in", "inb", "1u", "0.5u", "local inverted clock")

    # next q: aoi21 (mod_out and p, or out)
    sheet.pmos("MP2", "aoi_up", "out", "vdd", "vdd", "1u", LENGTH, why="1u, aoi21 pull-up, two high")
    sheet.pmos("MP3", "q_next", "mod_out", "aoi_up", "vdd", "1u", LENGTH, why="1u, aoi21 pull-up, two high")
    sheet.pmos("MP4", "q_next", "p", "aoi_up", "vdd", "1u", LENGTH, why="1u, aoi21 pull-up, two high")
    sheet.nmos("MN2", "q_next", "out", "vss", "vss", "0.5u", LENGTH, why="0.5u, aoi21 pull-down")
    sheet.nmos("MN3", "q_next", "mod_out", "aoi_dn", "vss", "0.5u", LENGTH, why="0.5u, aoi21 pull-down, stacked")
    sheet.nmos("MN4", "aoi_dn", "p", "vss", "vss", "0.5u", LENGTH, why="0.5u, aoi21 pull-down, stacked")
    latch(sheet, "10", "q_next", "q_mx", "q_my", "inb", "in", "1u", "0.5u", "master, drives one pass gate")
    latch(sheet, "20", "q_my", "q_sx", "out", "in", "inb", "2u", "1u", "clocks the next cell")

    # next mod_outb: nand (mod_in, out)
    sheet.pmos("MP5", "m_next", "mod_in", "vdd", "vdd", "0.5u", LENGTH, why="nand2, min size")
    sheet.pmos("MP6", "m_next", "out", "vdd", "vdd", "0.5u", LENGTH, why="nand2, min size")
    sheet.nmos("MN5", "m_next", "mod_in", "nand_dn", "vss", "0.5u", LENGTH, why="nand2, min size")
    sheet.nmos("MN6", "nand_dn", "out", "vss", "vss", "0.5u", LENGTH, why="nand2, min size")
    latch(sheet, "30", "m_next", "m_mx", "m_my", "inb", "in", "1u", "0.5u", "master, drives one pass gate")
    latch(sheet, "40", "m_my", "m_sx", "mod_outb", "in", "inb", "1u", "0.5u", "slave, fast path to the tspc cell")
    inverter(sheet, "7", "mod_outb", "mod_out", "1u", "0.5u", "drives fdiv buffer and neighbour")

    # wire loads
    for name, net, capacitance in [("C1", "inb", "1f"), ("C2", "q_next", "0.5f"), ("C3", "q_mx", "0.5f"),
                                   ("C4", "q_my", "0.5f"), ("C5", "q_sx", "0.5f"), ("C6", "m_next", "0.5f"),
                                   ("C7", "m_mx", "0.5f"), ("C8", "m_my", "0.5f"), ("C9", "m_sx", "0.5f"),
                                   ("C10", "mod_outb", "1f")]:
        sheet.cpara(name, net, "vss", capacitance)
    return sheet


if __name__ == "__main__":
    main(draw_tspc(), draw_static())
