v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/schematics/mon.py; edit the script, not this file} -300 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=v1}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=v2}
C {opin.sym} -300 -100 0 0 {name=p6 lab=hi}
C {opin.sym} -300 -80 0 0 {name=p7 lab=lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {light load on ref_clk} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {light load on ref_clk} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=clki}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {drives both latches} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=clki}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {drives both latches} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R1 w=0.5u l=114.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=tap_hi}
T {59 k, 10 uA ladder} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R2 w=0.5u l=3.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 lab=tap_hi}
C {lab_pin.sym} 2100 30 0 0 {name=l20 lab=tap_lo}
T {2 k, sets the 20 mV threshold} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R3 w=0.5u l=114.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=tap_lo}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=vss}
T {59 k, 10 uA ladder} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=R4 w=0.5u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 290 0 0 {name=l24 lab=bias}
T {75 k, sets 10 uA} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MN3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 860 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l28 lab=vss}
T {mirror diode, twice a tail} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 260 0 0 {name=C59 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l29 lab=tap_hi}
C {lab_pin.sym} 1260 290 0 0 {name=l30 lab=vss}
T {wire estimate} 1200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 260 0 0 {name=C63 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l31 lab=tap_lo}
C {lab_pin.sym} 1680 290 0 0 {name=l32 lab=vss}
T {wire estimate} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=C67 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l33 lab=bias}
C {lab_pin.sym} 2100 290 0 0 {name=l34 lab=vss}
T {wire estimate} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C71 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l35 lab=clki}
C {lab_pin.sym} 0 550 0 0 {name=l36 lab=vss}
T {wire estimate} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MN10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l37 lab=oa_h}
C {lab_pin.sym} 400 520 0 0 {name=l38 lab=v1}
C {lab_pin.sym} 440 550 0 0 {name=l39 lab=ta_h}
C {lab_pin.sym} 440 520 0 0 {name=l40 lab=vss}
T {input pair, long for matching} 360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MN11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l41 lab=ob_h}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=v2}
C {lab_pin.sym} 860 550 0 0 {name=l43 lab=ta_h}
C {lab_pin.sym} 860 520 0 0 {name=l44 lab=vss}
T {input pair, long for matching} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MN12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l45 lab=oa_h}
C {lab_pin.sym} 1240 520 0 0 {name=l46 lab=tap_lo}
C {lab_pin.sym} 1280 550 0 0 {name=l47 lab=tb_h}
C {lab_pin.sym} 1280 520 0 0 {name=l48 lab=vss}
T {threshold pair, copy of the input pair} 1200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MN13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l49 lab=ob_h}
C {lab_pin.sym} 1660 520 0 0 {name=l50 lab=tap_hi}
C {lab_pin.sym} 1700 550 0 0 {name=l51 lab=tb_h}
C {lab_pin.sym} 1700 520 0 0 {name=l52 lab=vss}
T {threshold pair, copy of the input pair} 1620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MN14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l53 lab=ta_h}
C {lab_pin.sym} 2080 520 0 0 {name=l54 lab=bias}
C {lab_pin.sym} 2120 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l56 lab=vss}
T {5 uA tail, long for output resistance} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN15 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l57 lab=tb_h}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=bias}
C {lab_pin.sym} 20 810 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l60 lab=vss}
T {5 uA tail, same as the input pair} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=R10 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 750 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 420 810 0 0 {name=l62 lab=oa_h}
T {80 k load, gain about 2.5} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=R11 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 750 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 840 810 0 0 {name=l64 lab=ob_h}
T {80 k load, gain about 2.5} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l65 lab=tail_h}
C {lab_pin.sym} 1240 780 0 0 {name=l66 lab=clki}
C {lab_pin.sym} 1280 810 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1280 780 0 0 {name=l68 lab=vss}
T {tail switch, 8 ns to decide} 1200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l69 lab=p_h}
C {lab_pin.sym} 1660 780 0 0 {name=l70 lab=ob_h}
C {lab_pin.sym} 1700 810 0 0 {name=l71 lab=tail_h}
C {lab_pin.sym} 1700 780 0 0 {name=l72 lab=vss}
T {latch input, offset divided by the preamp} 1620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MN18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l73 lab=q_h}
C {lab_pin.sym} 2080 780 0 0 {name=l74 lab=oa_h}
C {lab_pin.sym} 2120 810 0 0 {name=l75 lab=tail_h}
C {lab_pin.sym} 2120 780 0 0 {name=l76 lab=vss}
T {latch input, offset divided by the preamp} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MN19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l77 lab=x_h}
C {lab_pin.sym} -20 1040 0 0 {name=l78 lab=y_h}
C {lab_pin.sym} 20 1070 0 0 {name=l79 lab=p_h}
C {lab_pin.sym} 20 1040 0 0 {name=l80 lab=vss}
T {latch, min length for speed} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MN20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l81 lab=y_h}
C {lab_pin.sym} 400 1040 0 0 {name=l82 lab=x_h}
C {lab_pin.sym} 440 1070 0 0 {name=l83 lab=q_h}
C {lab_pin.sym} 440 1040 0 0 {name=l84 lab=vss}
T {latch, min length for speed} 360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 820 1040 0 0 {name=l86 lab=y_h}
C {lab_pin.sym} 860 1070 0 0 {name=l87 lab=x_h}
C {lab_pin.sym} 860 1040 0 0 {name=l88 lab=vdd}
T {latch, min length for speed} 780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1240 1040 0 0 {name=l90 lab=x_h}
C {lab_pin.sym} 1280 1070 0 0 {name=l91 lab=y_h}
C {lab_pin.sym} 1280 1040 0 0 {name=l92 lab=vdd}
T {latch, min length for speed} 1200 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1660 1040 0 0 {name=l94 lab=clki}
C {lab_pin.sym} 1700 1070 0 0 {name=l95 lab=p_h}
C {lab_pin.sym} 1700 1040 0 0 {name=l96 lab=vdd}
T {reset, min size} 1620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2080 1040 0 0 {name=l98 lab=clki}
C {lab_pin.sym} 2120 1070 0 0 {name=l99 lab=q_h}
C {lab_pin.sym} 2120 1040 0 0 {name=l100 lab=vdd}
T {reset, min size} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l102 lab=clki}
C {lab_pin.sym} 20 1330 0 0 {name=l103 lab=x_h}
C {lab_pin.sym} 20 1300 0 0 {name=l104 lab=vdd}
T {reset, min size} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l106 lab=clki}
C {lab_pin.sym} 440 1330 0 0 {name=l107 lab=y_h}
C {lab_pin.sym} 440 1300 0 0 {name=l108 lab=vdd}
T {reset, min size} 360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=MP16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 820 1300 0 0 {name=l110 lab=x_h}
C {lab_pin.sym} 860 1330 0 0 {name=l111 lab=set_h}
C {lab_pin.sym} 860 1300 0 0 {name=l112 lab=vdd}
T {weak, trips only near vss} 780 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l113 lab=set_h}
C {lab_pin.sym} 1240 1300 0 0 {name=l114 lab=x_h}
C {lab_pin.sym} 1280 1330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l116 lab=vss}
T {strong, trips only near vss} 1200 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=MP17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1660 1300 0 0 {name=l118 lab=y_h}
C {lab_pin.sym} 1700 1330 0 0 {name=l119 lab=clr_h}
C {lab_pin.sym} 1700 1300 0 0 {name=l120 lab=vdd}
T {weak, trips only near vss} 1620 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l121 lab=clr_h}
C {lab_pin.sym} 2080 1300 0 0 {name=l122 lab=y_h}
C {lab_pin.sym} 2120 1330 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l124 lab=vss}
T {strong, trips only near vss} 2040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MP18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l126 lab=clr_h}
C {lab_pin.sym} 20 1590 0 0 {name=l127 lab=hi_pu}
C {lab_pin.sym} 20 1560 0 0 {name=l128 lab=vdd}
T {sr latch, stacked pull-up} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l129 lab=hi_pu}
C {lab_pin.sym} 400 1560 0 0 {name=l130 lab=hi_b}
C {lab_pin.sym} 440 1590 0 0 {name=l131 lab=hi}
C {lab_pin.sym} 440 1560 0 0 {name=l132 lab=vdd}
T {sr latch, stacked pull-up} 360 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l133 lab=hi}
C {lab_pin.sym} 820 1560 0 0 {name=l134 lab=clr_h}
C {lab_pin.sym} 860 1590 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 860 1560 0 0 {name=l136 lab=vss}
T {sr latch, min size} 780 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l137 lab=hi}
C {lab_pin.sym} 1240 1560 0 0 {name=l138 lab=hi_b}
C {lab_pin.sym} 1280 1590 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1280 1560 0 0 {name=l140 lab=vss}
T {sr latch, min size} 1200 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MP20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1660 1560 0 0 {name=l142 lab=set_h}
C {lab_pin.sym} 1700 1590 0 0 {name=l143 lab=hi_b_pu}
C {lab_pin.sym} 1700 1560 0 0 {name=l144 lab=vdd}
T {sr latch, stacked pull-up} 1620 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l145 lab=hi_b_pu}
C {lab_pin.sym} 2080 1560 0 0 {name=l146 lab=hi}
C {lab_pin.sym} 2120 1590 0 0 {name=l147 lab=hi_b}
C {lab_pin.sym} 2120 1560 0 0 {name=l148 lab=vdd}
T {sr latch, stacked pull-up} 2040 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MN25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l149 lab=hi_b}
C {lab_pin.sym} -20 1820 0 0 {name=l150 lab=set_h}
C {lab_pin.sym} 20 1850 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l152 lab=vss}
T {sr latch, min size} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MN26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l153 lab=hi_b}
C {lab_pin.sym} 400 1820 0 0 {name=l154 lab=hi}
C {lab_pin.sym} 440 1850 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 440 1820 0 0 {name=l156 lab=vss}
T {sr latch, min size} 360 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1820 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 1790 0 0 {name=l157 lab=oa_h}
C {lab_pin.sym} 840 1850 0 0 {name=l158 lab=vss}
T {wire estimate} 780 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1820 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 0 {name=l159 lab=ob_h}
C {lab_pin.sym} 1260 1850 0 0 {name=l160 lab=vss}
T {wire estimate} 1200 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1820 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 1790 0 0 {name=l161 lab=ta_h}
C {lab_pin.sym} 1680 1850 0 0 {name=l162 lab=vss}
T {wire estimate} 1620 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1820 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 0 {name=l163 lab=tb_h}
C {lab_pin.sym} 2100 1850 0 0 {name=l164 lab=vss}
T {wire estimate} 2040 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l165 lab=tail_h}
C {lab_pin.sym} 0 2110 0 0 {name=l166 lab=vss}
T {wire estimate} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2080 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l167 lab=p_h}
C {lab_pin.sym} 420 2110 0 0 {name=l168 lab=vss}
T {wire estimate} 360 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2080 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 2050 0 0 {name=l169 lab=q_h}
C {lab_pin.sym} 840 2110 0 0 {name=l170 lab=vss}
T {wire estimate} 780 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2080 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l171 lab=x_h}
C {lab_pin.sym} 1260 2110 0 0 {name=l172 lab=vss}
T {wire estimate} 1200 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2080 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 2050 0 0 {name=l173 lab=y_h}
C {lab_pin.sym} 1680 2110 0 0 {name=l174 lab=vss}
T {wire estimate} 1620 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2080 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 0 {name=l175 lab=hi_b}
C {lab_pin.sym} 2100 2110 0 0 {name=l176 lab=vss}
T {wire estimate} 2040 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MN30 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l177 lab=oa_l}
C {lab_pin.sym} -20 2340 0 0 {name=l178 lab=v2}
C {lab_pin.sym} 20 2370 0 0 {name=l179 lab=ta_l}
C {lab_pin.sym} 20 2340 0 0 {name=l180 lab=vss}
T {input pair, long for matching} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2340 0 0 {name=MN31 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2310 0 0 {name=l181 lab=ob_l}
C {lab_pin.sym} 400 2340 0 0 {name=l182 lab=v1}
C {lab_pin.sym} 440 2370 0 0 {name=l183 lab=ta_l}
C {lab_pin.sym} 440 2340 0 0 {name=l184 lab=vss}
T {input pair, long for matching} 360 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2340 0 0 {name=MN32 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2310 0 0 {name=l185 lab=oa_l}
C {lab_pin.sym} 820 2340 0 0 {name=l186 lab=tap_lo}
C {lab_pin.sym} 860 2370 0 0 {name=l187 lab=tb_l}
C {lab_pin.sym} 860 2340 0 0 {name=l188 lab=vss}
T {threshold pair, copy of the input pair} 780 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2340 0 0 {name=MN33 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 0 {name=l189 lab=ob_l}
C {lab_pin.sym} 1240 2340 0 0 {name=l190 lab=tap_hi}
C {lab_pin.sym} 1280 2370 0 0 {name=l191 lab=tb_l}
C {lab_pin.sym} 1280 2340 0 0 {name=l192 lab=vss}
T {threshold pair, copy of the input pair} 1200 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=MN34 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 0 {name=l193 lab=ta_l}
C {lab_pin.sym} 1660 2340 0 0 {name=l194 lab=bias}
C {lab_pin.sym} 1700 2370 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1700 2340 0 0 {name=l196 lab=vss}
T {5 uA tail, long for output resistance} 1620 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2340 0 0 {name=MN35 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 0 {name=l197 lab=tb_l}
C {lab_pin.sym} 2080 2340 0 0 {name=l198 lab=bias}
C {lab_pin.sym} 2120 2370 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2120 2340 0 0 {name=l200 lab=vss}
T {5 uA tail, same as the input pair} 2040 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R30 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 0 2630 0 0 {name=l202 lab=oa_l}
T {80 k load, gain about 2.5} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2600 0 0 {name=R31 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2570 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 420 2630 0 0 {name=l204 lab=ob_l}
T {80 k load, gain about 2.5} 360 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MN36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 0 {name=l205 lab=tail_l}
C {lab_pin.sym} 820 2600 0 0 {name=l206 lab=clki}
C {lab_pin.sym} 860 2630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 860 2600 0 0 {name=l208 lab=vss}
T {tail switch, 8 ns to decide} 780 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=MN37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l209 lab=p_l}
C {lab_pin.sym} 1240 2600 0 0 {name=l210 lab=ob_l}
C {lab_pin.sym} 1280 2630 0 0 {name=l211 lab=tail_l}
C {lab_pin.sym} 1280 2600 0 0 {name=l212 lab=vss}
T {latch input, offset divided by the preamp} 1200 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=MN38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l213 lab=q_l}
C {lab_pin.sym} 1660 2600 0 0 {name=l214 lab=oa_l}
C {lab_pin.sym} 1700 2630 0 0 {name=l215 lab=tail_l}
C {lab_pin.sym} 1700 2600 0 0 {name=l216 lab=vss}
T {latch input, offset divided by the preamp} 1620 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MN39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 0 {name=l217 lab=x_l}
C {lab_pin.sym} 2080 2600 0 0 {name=l218 lab=y_l}
C {lab_pin.sym} 2120 2630 0 0 {name=l219 lab=p_l}
C {lab_pin.sym} 2120 2600 0 0 {name=l220 lab=vss}
T {latch, min length for speed} 2040 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MN40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l221 lab=y_l}
C {lab_pin.sym} -20 2860 0 0 {name=l222 lab=x_l}
C {lab_pin.sym} 20 2890 0 0 {name=l223 lab=q_l}
C {lab_pin.sym} 20 2860 0 0 {name=l224 lab=vss}
T {latch, min length for speed} -60 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2860 0 0 {name=MP30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 400 2860 0 0 {name=l226 lab=y_l}
C {lab_pin.sym} 440 2890 0 0 {name=l227 lab=x_l}
C {lab_pin.sym} 440 2860 0 0 {name=l228 lab=vdd}
T {latch, min length for speed} 360 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2860 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2830 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 820 2860 0 0 {name=l230 lab=x_l}
C {lab_pin.sym} 860 2890 0 0 {name=l231 lab=y_l}
C {lab_pin.sym} 860 2860 0 0 {name=l232 lab=vdd}
T {latch, min length for speed} 780 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2860 0 0 {name=MP32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1240 2860 0 0 {name=l234 lab=clki}
C {lab_pin.sym} 1280 2890 0 0 {name=l235 lab=p_l}
C {lab_pin.sym} 1280 2860 0 0 {name=l236 lab=vdd}
T {reset, min size} 1200 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2860 0 0 {name=MP33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1660 2860 0 0 {name=l238 lab=clki}
C {lab_pin.sym} 1700 2890 0 0 {name=l239 lab=q_l}
C {lab_pin.sym} 1700 2860 0 0 {name=l240 lab=vdd}
T {reset, min size} 1620 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2860 0 0 {name=MP34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 2080 2860 0 0 {name=l242 lab=clki}
C {lab_pin.sym} 2120 2890 0 0 {name=l243 lab=x_l}
C {lab_pin.sym} 2120 2860 0 0 {name=l244 lab=vdd}
T {reset, min size} 2040 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MP35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} -20 3120 0 0 {name=l246 lab=clki}
C {lab_pin.sym} 20 3150 0 0 {name=l247 lab=y_l}
C {lab_pin.sym} 20 3120 0 0 {name=l248 lab=vdd}
T {reset, min size} -60 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3120 0 0 {name=MP36 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3090 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 400 3120 0 0 {name=l250 lab=x_l}
C {lab_pin.sym} 440 3150 0 0 {name=l251 lab=set_l}
C {lab_pin.sym} 440 3120 0 0 {name=l252 lab=vdd}
T {weak, trips only near vss} 360 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3120 0 0 {name=MN41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3090 0 0 {name=l253 lab=set_l}
C {lab_pin.sym} 820 3120 0 0 {name=l254 lab=x_l}
C {lab_pin.sym} 860 3150 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 860 3120 0 0 {name=l256 lab=vss}
T {strong, trips only near vss} 780 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3120 0 0 {name=MP37 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1240 3120 0 0 {name=l258 lab=y_l}
C {lab_pin.sym} 1280 3150 0 0 {name=l259 lab=clr_l}
C {lab_pin.sym} 1280 3120 0 0 {name=l260 lab=vdd}
T {weak, trips only near vss} 1200 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3120 0 0 {name=MN42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 0 {name=l261 lab=clr_l}
C {lab_pin.sym} 1660 3120 0 0 {name=l262 lab=y_l}
C {lab_pin.sym} 1700 3150 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1700 3120 0 0 {name=l264 lab=vss}
T {strong, trips only near vss} 1620 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3120 0 0 {name=MP38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3090 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 2080 3120 0 0 {name=l266 lab=clr_l}
C {lab_pin.sym} 2120 3150 0 0 {name=l267 lab=lo_pu}
C {lab_pin.sym} 2120 3120 0 0 {name=l268 lab=vdd}
T {sr latch, stacked pull-up} 2040 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MP39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l269 lab=lo_pu}
C {lab_pin.sym} -20 3380 0 0 {name=l270 lab=lo_b}
C {lab_pin.sym} 20 3410 0 0 {name=l271 lab=lo}
C {lab_pin.sym} 20 3380 0 0 {name=l272 lab=vdd}
T {sr latch, stacked pull-up} -60 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3380 0 0 {name=MN43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3350 0 0 {name=l273 lab=lo}
C {lab_pin.sym} 400 3380 0 0 {name=l274 lab=clr_l}
C {lab_pin.sym} 440 3410 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 440 3380 0 0 {name=l276 lab=vss}
T {sr latch, min size} 360 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3380 0 0 {name=MN44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3350 0 0 {name=l277 lab=lo}
C {lab_pin.sym} 820 3380 0 0 {name=l278 lab=lo_b}
C {lab_pin.sym} 860 3410 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 860 3380 0 0 {name=l280 lab=vss}
T {sr latch, min size} 780 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3380 0 0 {name=MP40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3350 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1240 3380 0 0 {name=l282 lab=set_l}
C {lab_pin.sym} 1280 3410 0 0 {name=l283 lab=lo_b_pu}
C {lab_pin.sym} 1280 3380 0 0 {name=l284 lab=vdd}
T {sr latch, stacked pull-up} 1200 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3380 0 0 {name=MP41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3350 0 0 {name=l285 lab=lo_b_pu}
C {lab_pin.sym} 1660 3380 0 0 {name=l286 lab=lo}
C {lab_pin.sym} 1700 3410 0 0 {name=l287 lab=lo_b}
C {lab_pin.sym} 1700 3380 0 0 {name=l288 lab=vdd}
T {sr latch, stacked pull-up} 1620 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3380 0 0 {name=MN45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3350 0 0 {name=l289 lab=lo_b}
C {lab_pin.sym} 2080 3380 0 0 {name=l290 lab=set_l}
C {lab_pin.sym} 2120 3410 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 2120 3380 0 0 {name=l292 lab=vss}
T {sr latch, min size} 2040 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MN46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l293 lab=lo_b}
C {lab_pin.sym} -20 3640 0 0 {name=l294 lab=lo}
C {lab_pin.sym} 20 3670 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 20 3640 0 0 {name=l296 lab=vss}
T {sr latch, min size} -60 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3640 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 3610 0 0 {name=l297 lab=oa_l}
C {lab_pin.sym} 420 3670 0 0 {name=l298 lab=vss}
T {wire estimate} 360 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3640 0 0 {name=C31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 3610 0 0 {name=l299 lab=ob_l}
C {lab_pin.sym} 840 3670 0 0 {name=l300 lab=vss}
T {wire estimate} 780 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3640 0 0 {name=C32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 3610 0 0 {name=l301 lab=ta_l}
C {lab_pin.sym} 1260 3670 0 0 {name=l302 lab=vss}
T {wire estimate} 1200 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3640 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 3610 0 0 {name=l303 lab=tb_l}
C {lab_pin.sym} 1680 3670 0 0 {name=l304 lab=vss}
T {wire estimate} 1620 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 3640 0 0 {name=C34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 3610 0 0 {name=l305 lab=tail_l}
C {lab_pin.sym} 2100 3670 0 0 {name=l306 lab=vss}
T {wire estimate} 2040 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=C35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l307 lab=p_l}
C {lab_pin.sym} 0 3930 0 0 {name=l308 lab=vss}
T {wire estimate} -60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3900 0 0 {name=C36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 3870 0 0 {name=l309 lab=q_l}
C {lab_pin.sym} 420 3930 0 0 {name=l310 lab=vss}
T {wire estimate} 360 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3900 0 0 {name=C37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 3870 0 0 {name=l311 lab=x_l}
C {lab_pin.sym} 840 3930 0 0 {name=l312 lab=vss}
T {wire estimate} 780 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3900 0 0 {name=C38 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 3870 0 0 {name=l313 lab=y_l}
C {lab_pin.sym} 1260 3930 0 0 {name=l314 lab=vss}
T {wire estimate} 1200 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3900 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 3870 0 0 {name=l315 lab=lo_b}
C {lab_pin.sym} 1680 3930 0 0 {name=l316 lab=vss}
T {wire estimate} 1620 3950 0 0 0.2 0.2 {}
