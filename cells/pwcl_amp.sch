v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=enb}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=pre}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=preb}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=ib_amp}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=ib_cs}
C {opin.sym} -400 -400 0 0 {name=p11 lab=vgp}
C {opin.sym} -400 -380 0 0 {name=p12 lab=vgn}
T {drawn by tools/schematics/text_sheet.py from sheets/pwcl_amp.txt; edit the sheet, not this file} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_amp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_amp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib_amp diode, 1 ua per finger} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ib_amp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {shorts the diode when disabled} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib_amp}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {1 ua tail, long for output resistance} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib_amp}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {1 ua tail} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vref}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ib_amp}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {1 ua replica leg} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=d1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {long pair, nmos ro limits the dc gain} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vc}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {long pair} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R1 w=0.5e-6 l=485e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 400 330 0 1 {name=l30 lab=s2}
T {250 kohm degeneration sets gm near 8 us} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=d1}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=vdd}
T {mirror load, long for ro and matching} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M9 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=vc}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=d1}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=vdd}
T {mirror load} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M10 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l39 lab=vref}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=vref}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l42 lab=vdd}
T {replica of m8 puts vref at the balance point of the mirror} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R2 w=0.5e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l43 lab=vc}
C {lab_pin.sym} 2000 330 0 1 {name=l44 lab=z}
T {60 kohm, zero on the pump pole (0.3 us)} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l45 lab=z}
C {lab_pin.sym} 0 630 0 1 {name=l46 lab=vss}
T {5 pf, dominant pole of the loop} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l47 lab=vc}
C {lab_pin.sym} 400 630 0 1 {name=l48 lab=vss}
T {0.2 pf, ripple filter above crossover} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l49 lab=vref}
C {lab_pin.sym} 800 630 0 1 {name=l50 lab=vss}
T {quiet reference for the split} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l51 lab=vc}
C {lab_pin.sym} 1180 600 0 0 {name=l52 lab=pre}
C {lab_pin.sym} 1220 630 0 1 {name=l53 lab=vref}
C {lab_pin.sym} 1220 600 0 1 {name=l54 lab=vss}
T {precharge resets the split to 1:1} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l55 lab=vc}
C {lab_pin.sym} 1580 600 0 0 {name=l56 lab=preb}
C {lab_pin.sym} 1620 570 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 1620 600 0 1 {name=l58 lab=vdd}
T {precharge} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M13 l=1u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l59 lab=ib_cs}
C {lab_pin.sym} 1980 600 0 0 {name=l60 lab=ib_cs}
C {lab_pin.sym} 2020 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l62 lab=vss}
T {ib_cs diode, 4 ua per finger} 2040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=ib_cs}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l66 lab=vss}
T {shorts the diode when disabled} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M15 l=1u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 380 900 0 0 {name=l68 lab=ib_cs}
C {lab_pin.sym} 420 930 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l70 lab=vss}
T {20 ua split tail} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M16 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l71 lab=vgp}
C {lab_pin.sym} 780 900 0 0 {name=l72 lab=vc}
C {lab_pin.sym} 820 930 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 820 900 0 1 {name=l74 lab=vss}
T {wide split pair near weak inversion} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M17 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l75 lab=db}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=vref}
C {lab_pin.sym} 1220 930 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1220 900 0 1 {name=l78 lab=vss}
T {split pair} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M18 l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l79 lab=vgp}
C {lab_pin.sym} 1580 900 0 0 {name=l80 lab=ib_cs}
C {lab_pin.sym} 1620 930 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l82 lab=vss}
T {3 ua floor keeps the pull-up alive} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M19 l=1u w=0.875u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l83 lab=db}
C {lab_pin.sym} 1980 900 0 0 {name=l84 lab=ib_cs}
C {lab_pin.sym} 2020 930 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l86 lab=vss}
T {3.5 ua floor, the pull-down edge is stronger per ua} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l87 lab=sp}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=enb}
C {lab_pin.sym} 20 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=vdd}
T {copies the stage rail switch} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M21 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l91 lab=vgp}
C {lab_pin.sym} 380 1200 0 0 {name=l92 lab=vgp}
C {lab_pin.sym} 420 1170 0 1 {name=l93 lab=sp}
C {lab_pin.sym} 420 1200 0 1 {name=l94 lab=vdd}
T {pull-up reference, two fingers of the starver, wide enough to keep the split pair out of triode} 440 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l95 lab=vgp}
C {lab_pin.sym} 780 1200 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 820 1230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l98 lab=vss}
T {disabled stage runs as a plain inverter} 840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M23 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l99 lab=db}
C {lab_pin.sym} 1180 1200 0 0 {name=l100 lab=db}
C {lab_pin.sym} 1220 1170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l102 lab=vdd}
T {turns the second branch around} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M24 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l103 lab=vgn}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=db}
C {lab_pin.sym} 1620 1170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l106 lab=vdd}
T {turns the second branch around} 1640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l107 lab=vgn}
C {lab_pin.sym} 1980 1200 0 0 {name=l108 lab=vgn}
C {lab_pin.sym} 2020 1230 0 1 {name=l109 lab=sn}
C {lab_pin.sym} 2020 1200 0 1 {name=l110 lab=vss}
T {pull-down reference, one finger of the starver} 2040 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M26 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l111 lab=sn}
C {lab_pin.sym} -20 1500 0 0 {name=l112 lab=en}
C {lab_pin.sym} 20 1530 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l114 lab=vss}
T {copies the stage rail switch} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l115 lab=vgn}
C {lab_pin.sym} 380 1500 0 0 {name=l116 lab=en}
C {lab_pin.sym} 420 1470 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l118 lab=vdd}
T {disabled stage runs as a plain inverter} 440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C4 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l119 lab=vgp}
C {lab_pin.sym} 800 1530 0 1 {name=l120 lab=vdd}
T {holds vgp against the starver kick} 840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C5 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l121 lab=vgn}
C {lab_pin.sym} 1200 1530 0 1 {name=l122 lab=vss}
T {holds vgn against the starver kick} 1240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l123 lab=vc}
C {lab_pin.sym} 1600 1530 0 1 {name=l124 lab=vss}
T {wire to the split} 1640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l125 lab=d1}
C {lab_pin.sym} 2000 1530 0 1 {name=l126 lab=vss}
T {local} 2040 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l127 lab=s1}
C {lab_pin.sym} 0 1830 0 1 {name=l128 lab=vss}
T {local} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l129 lab=s2}
C {lab_pin.sym} 400 1830 0 1 {name=l130 lab=vss}
T {local} 440 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 800 1830 0 1 {name=l132 lab=vss}
T {local} 840 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l133 lab=db}
C {lab_pin.sym} 1200 1830 0 1 {name=l134 lab=vss}
T {local} 1240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1800 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 1 {name=l135 lab=vgp}
C {lab_pin.sym} 1600 1830 0 1 {name=l136 lab=vss}
T {wire to the stage} 1640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l137 lab=vgn}
C {lab_pin.sym} 2000 1830 0 1 {name=l138 lab=vss}
T {wire to the stage} 2040 1730 0 0 0.2 0.2 {}
