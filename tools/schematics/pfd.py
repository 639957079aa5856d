from sheet import Sheet, main


def draw():
    sheet = Sheet("pfd", __file__, ports=(-300, -200), top_down=True)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ref"), ("ipin", "fb"), ("opin", "up"),
                      ("opin", "dn")]:
        sheet.port(kind, net)

    # one flip-flop per input
    for index, (clock, side) in enumerate([("ref", "up"), ("fb", "dn")], start=1):
        arm, state, pull_up, pull_down = f"arm_{side}", f"set_{side}", f"pu_{side}", f"pd_{side}"
        sheet.pmos(f"MP{index}1", pull_up, clock, "vdd", "vdd", "0.5u", "0.13u",
                   why="min size, re-arms within half a cycle")
        sheet.pmos(f"MP{index}2", arm, "rst", pull_up, "vdd", "0.5u", "0.13u",
                   why="min size, holds off re-arm in reset")
        sheet.nmos(f"MN{index}1", arm, "rst", "vss", "vss", "2u", "0.13u", why="disarm, wide for a short reset loop")
        sheet.pmos(f"MP{index}3", state, arm, "vdd", "vdd", "4u", "0.13u",
                   why="clears set, wide for a short reset loop")
        sheet.nmos(f"MN{index}2", state, clock, pull_down, "vss", "1u", "0.13u", why="stack, ref to up in 130 ps")
        sheet.nmos(f"MN{index}3", pull_down, arm, "vss", "vss", "1u", "0.13u", why="stack, ref to up in 130 ps")
        sheet.pmos(f"MP{index}4", side, state, "vdd", "vdd", "1.5u", "0.13u", why="drives the pump switch and 10 fF")
        sheet.nmos(f"MN{index}4", side, state, "vss", "vss", "0.75u", "0.13u", why="drives the pump switch and 10 fF")
        sheet.cpara(f"C{index}1", arm, "vss", "1f")
        sheet.cpara(f"C{index}2", state, "vss", "1f")
        sheet.cpara(f"C{index}3", pull_down, "vss", "0.5f")

    # reset nor
    sheet.rppd("R1", "vdd", "rtop", "0.5u", "4.1u", why="2.2 k, reset delay set by rppd")
    sheet.pmos("MP51", "mid_a", "set_up", "rtop", "vdd", "3u", "0.13u", why="low resistance next to the 2.2 k")
    sheet.pmos("MP52", "rst", "set_dn", "mid_a", "vdd", "3u", "0.13u", why="low resistance next to the 2.2 k")
    sheet.pmos("MP53", "mid_b", "set_dn", "rtop", "vdd", "3u", "0.13u",
               why="mirrors MP51 and MP52, equal load on both sets")
    sheet.pmos("MP54", "rst", "set_up", "mid_b", "vdd", "3u", "0.13u",
               why="mirrors MP51 and MP52, equal load on both sets")
    sheet.cpara("C56", "mid_a", "vss", "0.5f")
    sheet.cpara("C57", "mid_b", "vss", "0.5f")
    sheet.nmos("MN51", "rst", "set_up", "vss", "vss", "0.5u", "0.13u", why="release, min size")
    sheet.nmos("MN52", "rst", "set_dn", "vss", "vss", "0.5u", "0.13u", why="release, min size")
    sheet.cpara("C51", "rtop", "vss", "1f")
    sheet.cpara("C54", "rst", "vss", "2f")
    return sheet


if __name__ == "__main__":
    main(draw())
