v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/schematics/bias.py; edit the script, not this file} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=en}
C {opin.sym} -600 -340 0 0 {name=p4 lab=i_cp}
C {opin.sym} -600 -320 0 0 {name=p5 lab=i_ring}
C {opin.sym} -600 -300 0 0 {name=p6 lab=i_cs}
C {opin.sym} -600 -280 0 0 {name=p7 lab=i_pcp}
C {opin.sym} -600 -260 0 0 {name=p8 lab=i_amp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, static} -60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter, static} 360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit pmos 10 ua, vov near 0.25 v for headroom} 780 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 with the unit, long for supply rejection} 1200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 1240 0 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode of the multiplier} 1620 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1660 0 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M6 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four units for k = 4} 2040 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 2080 0 0 1 {name=l22 lab=nb}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=ns}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=1u l=37.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets 10 ua with k = 4} -60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=ns}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, 0.3 ua once running} 360 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 290 0 0 {name=l27 lab=st}
C {lab_pin.sym} 400 260 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks many times the pull-up at nb} 780 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 230 0 0 {name=l31 lab=st}
C {lab_pin.sym} 820 260 0 1 {name=l32 lab=nb}
C {lab_pin.sym} 860 290 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M9 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak kick into pb, limits the start-up surge} 1200 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 230 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 1240 260 0 1 {name=l36 lab=st}
C {lab_pin.sym} 1280 290 0 0 {name=l37 lab=sx}
C {lab_pin.sym} 1280 260 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {no kick in power-down} 1620 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 230 0 0 {name=l39 lab=sx}
C {lab_pin.sym} 1660 260 0 1 {name=l40 lab=en}
C {lab_pin.sym} 1700 290 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, only holds pb at vdd} 2040 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 290 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 2080 260 0 1 {name=l44 lab=en}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, only holds nb at vss} -60 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=nb}
C {lab_pin.sym} -20 520 0 1 {name=l48 lab=enb}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M13 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two units, 20 ua} 360 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 550 0 0 {name=l51 lab=i_ring}
C {lab_pin.sym} 400 520 0 1 {name=l52 lab=pb}
C {lab_pin.sym} 440 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 440 520 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M14 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two units, 20 ua} 780 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 550 0 0 {name=l55 lab=i_cs}
C {lab_pin.sym} 820 520 0 1 {name=l56 lab=pb}
C {lab_pin.sym} 860 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=M15 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two units, 20 ua} 1200 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 550 0 0 {name=l59 lab=i_pcp}
C {lab_pin.sym} 1240 520 0 1 {name=l60 lab=pb}
C {lab_pin.sym} 1280 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=M16 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 10 ua} 1620 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 550 0 0 {name=l63 lab=i_amp}
C {lab_pin.sym} 1660 520 0 1 {name=l64 lab=pb}
C {lab_pin.sym} 1700 490 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide so its drop is 0.5 % of the divider} 2040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 550 0 0 {name=l67 lab=dt}
C {lab_pin.sym} 2080 520 0 1 {name=l68 lab=enb}
C {lab_pin.sym} 2120 490 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2120 520 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R2 w=1u l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same unit as r_ref, ratio 1:1} -60 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 750 0 0 {name=l71 lab=dt}
C {lab_pin.sym} 0 810 0 0 {name=l72 lab=vref}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=R3 w=1u l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same unit as r_ref, ratio 1:1} 360 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 750 0 0 {name=l73 lab=vref}
C {lab_pin.sym} 420 810 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M18 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quarter unit, 2.5 ua tail} 780 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 750 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 820 780 0 1 {name=l76 lab=nb}
C {lab_pin.sym} 860 810 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 860 780 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion keeps the tail in saturation} 1200 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 750 0 0 {name=l79 lab=o1}
C {lab_pin.sym} 1240 780 0 1 {name=l80 lab=x}
C {lab_pin.sym} 1280 810 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 1280 780 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to the other input} 1620 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 750 0 0 {name=l83 lab=og}
C {lab_pin.sym} 1660 780 0 1 {name=l84 lab=vref}
C {lab_pin.sym} 1700 810 0 0 {name=l85 lab=tail}
C {lab_pin.sym} 1700 780 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long load for gain and match} 2040 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 810 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 2080 780 0 1 {name=l88 lab=o1}
C {lab_pin.sym} 2120 750 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2120 780 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M22 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched load} -60 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l91 lab=og}
C {lab_pin.sym} -20 1040 0 1 {name=l92 lab=o1}
C {lab_pin.sym} 20 1010 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M23 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit pmos, drives r_ref} 360 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1070 0 0 {name=l95 lab=x}
C {lab_pin.sym} 400 1040 0 1 {name=l96 lab=og}
C {lab_pin.sym} 440 1010 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 440 1040 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=R4 w=1u l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {r_ref, 60 k for 10 ua at vdd / 2} 780 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1010 0 0 {name=l99 lab=x}
C {lab_pin.sym} 840 1070 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {miller, 0.5 pf puts crossover near 8 mhz} 1200 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1010 0 0 {name=l101 lab=og}
C {lab_pin.sym} 1260 1070 0 0 {name=l102 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, holds og at vdd in power-down} 1620 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1070 0 0 {name=l103 lab=og}
C {lab_pin.sym} 1660 1040 0 1 {name=l104 lab=en}
C {lab_pin.sym} 1700 1010 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1700 1040 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=M25 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit pmos, 10 ua = 5 iu} 2040 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1070 0 0 {name=l107 lab=i_cp}
C {lab_pin.sym} 2080 1040 0 1 {name=l108 lab=og}
C {lab_pin.sym} 2120 1010 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2120 1040 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} -60 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 0 1330 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 360 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1270 0 0 {name=l113 lab=nb}
C {lab_pin.sym} 420 1330 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 780 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1270 0 0 {name=l115 lab=ns}
C {lab_pin.sym} 840 1330 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1200 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1270 0 0 {name=l117 lab=st}
C {lab_pin.sym} 1260 1330 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1620 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1270 0 0 {name=l119 lab=sx}
C {lab_pin.sym} 1680 1330 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2040 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1270 0 0 {name=l121 lab=enb}
C {lab_pin.sym} 2100 1330 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} -60 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1530 0 0 {name=l123 lab=dt}
C {lab_pin.sym} 0 1590 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1560 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 360 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 0 {name=l125 lab=vref}
C {lab_pin.sym} 420 1590 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 780 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1530 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 840 1590 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1560 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1200 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1530 0 0 {name=l129 lab=o1}
C {lab_pin.sym} 1260 1590 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1560 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1620 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1530 0 0 {name=l131 lab=og}
C {lab_pin.sym} 1680 1590 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1560 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2040 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1530 0 0 {name=l133 lab=x}
C {lab_pin.sym} 2100 1590 0 0 {name=l134 lab=vss}
