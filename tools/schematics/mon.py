from sheet import Sheet, main

LENGTH = "0.13u"
LADDER_OUTER = "114.5u"
LADDER_MIDDLE = "3.62u"
BIAS_LENGTH = "146u"
LOAD_LENGTH = "155u"
INPUT_PAIR = ("2u", "1u")


def draw():
    sheet = Sheet("mon", __file__, ports=(-300, -200), top_down=True)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "v1"), ("ipin", "v2"),
                      ("opin", "hi"), ("opin", "lo")]:
        sheet.port(kind, net)

    # clock buffer
    sheet.pmos("MP1", "clkb", "clk", "vdd", "vdd", "1u", LENGTH, why="light load on ref_clk")
    sheet.nmos("MN1", "clkb", "clk", "vss", "vss", "0.5u", LENGTH, why="light load on ref_clk")
    sheet.pmos("MP2", "clki", "clkb", "vdd", "vdd", "2u", LENGTH, why="drives both latches")
    sheet.nmos("MN2", "clki", "clkb", "vss", "vss", "1u", LENGTH, why="drives both latches")

    # threshold ladder, tap_hi - tap_lo = 20 mV at 1.2 V
    sheet.rppd("R1", "vdd", "tap_hi", "0.5u", LADDER_OUTER, why="59 k, 10 uA ladder")
    sheet.rppd("R2", "tap_hi", "tap_lo", "0.5u", LADDER_MIDDLE, why="2 k, sets the 20 mV threshold")
    sheet.rppd("R3", "tap_lo", "vss", "0.5u", LADDER_OUTER, why="59 k, 10 uA ladder")

    # preamp tail bias, about 10 uA
    sheet.rppd("R4", "vdd", "bias", "0.5u", BIAS_LENGTH, why="75 k, sets 10 uA")
    sheet.nmos("MN3", "bias", "bias", "vss", "vss", "2u", "1u", why="mirror diode, twice a tail")
    for name, net in [("C59", "tap_hi"), ("C63", "tap_lo"), ("C67", "bias"), ("C71", "clki")]:
        sheet.cpara(name, net, "vss", "2f")

    for side, plus, minus, out, number in [("h", "v1", "v2", "hi", 10), ("l", "v2", "v1", "lo", 30)]:
        load_a, load_b, tail_a, tail_b = f"oa_{side}", f"ob_{side}", f"ta_{side}", f"tb_{side}"
        tail, left, right, out_bar = f"tail_{side}", f"p_{side}", f"q_{side}", f"{out}_b"
        x, y = f"x_{side}", f"y_{side}"

        # preamp: the input pair and the threshold pair share the loads, so ob - oa is gain times
        # the input difference less 20 mV
        sheet.nmos(f"MN{number}", load_a, plus, tail_a, "vss", *INPUT_PAIR, why="input pair, long for matching")
        sheet.nmos(f"MN{number + 1}", load_b, minus, tail_a, "vss", *INPUT_PAIR, why="input pair, long for matching")
        sheet.nmos(f"MN{number + 2}", load_a, "tap_lo", tail_b, "vss", *INPUT_PAIR,
                   why="threshold pair, copy of the input pair")
        sheet.nmos(f"MN{number + 3}", load_b, "tap_hi", tail_b, "vss", *INPUT_PAIR,
                   why="threshold pair, copy of the input pair")
        sheet.nmos(f"MN{number + 4}", tail_a, "bias", "vss", "vss", "1u", "1u",
                   why="5 uA tail, long for output resistance")
        sheet.nmos(f"MN{number + 5}", tail_b, "bias", "vss", "vss", "1u", "1u", why="5 uA tail, same as the input pair")
        sheet.rppd(f"R{number}", "vdd", load_a, "0.5u", LOAD_LENGTH, why="80 k load, gain about 2.5")
        sheet.rppd(f"R{number + 1}", "vdd", load_b, "0.5u", LOAD_LENGTH, why="80 k load, gain about 2.5")

        # strongarm latch on the preamp outputs
        sheet.nmos(f"MN{number + 6}", tail, "clki", "vss", "vss", "1u", LENGTH, why="tail switch, 8 ns to decide")
        sheet.nmos(f"MN{number + 7}", left, load_b, tail, "vss", "1u", LENGTH,
                   why="latch input, offset divided by the preamp")
        sheet.nmos(f"MN{number + 8}", right, load_a, tail, "vss", "1u", LENGTH,
                   why="latch input, offset divided by the preamp")
        sheet.nmos(f"MN{number + 9}", x, y, left, "vss", "1u", LENGTH, why="latch, min length for speed")
        sheet.nmos(f"MN{number + 10}", y, x, right, "vss", "1u", LENGTH, why="latch, min length for speed")
        sheet.pmos(f"MP{number}", x, y, "vdd", "vdd", "1u", LENGTH, why="latch, min length for speed")
        sheet.pmos(f"MP{number + 1}", y, x, "vdd", "vdd", "1u", LENGTH, why="latch, min length for speed")
        sheet.pmos(f"MP{number + 2}", left, "clki", "vdd", "vdd", "0.5u", LENGTH, why="reset, min size")
        sheet.pmos(f"MP{number + 3}", right, "clki", "vdd", "vdd", "0.5u", LENGTH, why="reset, min size")
        sheet.pmos(f"MP{number + 4}", x, "clki", "vdd", "vdd", "0.5u", LENGTH, why="reset, min size")
        sheet.pmos(f"MP{number + 5}", y, "clki", "vdd", "vdd", "0.5u", LENGTH, why="reset, min size")

        # skewed buffers give x and y the same load whatever the held state, and ignore the
        # common dip of x and y before the latch regenerates
        sheet.pmos(f"MP{number + 6}", f"set_{side}", x, "vdd", "vdd", "0.3u", "0.5u", why="weak, trips only near vss")
        sheet.nmos(f"MN{number + 11}", f"set_{side}", x, "vss", "vss", "1u", LENGTH, why="strong, trips only near vss")
        sheet.pmos(f"MP{number + 7}", f"clr_{side}", y, "vdd", "vdd", "0.3u", "0.5u", why="weak, trips only near vss")
        sheet.nmos(f"MN{number + 12}", f"clr_{side}", y, "vss", "vss", "1u", LENGTH, why="strong, trips only near vss")

        # hold for a cycle: nor sr latch
        sheet.pmos(f"MP{number + 8}", f"{out}_pu", f"clr_{side}", "vdd", "vdd", "1u", LENGTH,
                   why="sr latch, stacked pull-up")
        sheet.pmos(f"MP{number + 9}", out, out_bar, f"{out}_pu", "vdd", "1u", LENGTH, why="sr latch, stacked pull-up")
        sheet.nmos(f"MN{number + 13}", out, f"clr_{side}", "vss", "vss", "0.3u", LENGTH, why="sr latch, min size")
        sheet.nmos(f"MN{number + 14}", out, out_bar, "vss", "vss", "0.3u", LENGTH, why="sr latch, min size")
        sheet.pmos(f"MP{number + 10}", f"{out_bar}_pu", f"set_{side}", "vdd", "vdd", "1u", LENGTH,
                   why="sr latch, stacked pull-up")
        sheet.pmos(f"MP{number + 11}", out_bar, out, f"{out_bar}_pu", "vdd", "1u", LENGTH,
                   why="sr latch, stacked pull-up")
        sheet.nmos(f"MN{number + 15}", out_bar, f"set_{side}", "vss", "vss", "0.3u", LENGTH, why="sr latch, min size")
        sheet.nmos(f"MN{number + 16}", out_bar, out, "vss", "vss", "0.3u", LENGTH, why="sr latch, min size")

        # wire loads
        for offset, net in enumerate([load_a, load_b, tail_a, tail_b, tail, left, right, x, y, out_bar]):
            sheet.cpara(f"C{number + offset}", net, "vss", "1f")
    return sheet


if __name__ == "__main__":
    main(draw())
