v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/schematics/lf.py; edit the script, not this file} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=cp}
C {opin.sym} -600 -340 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=vc_sel1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=vc_sel0}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=30.86u model=rppd body=vss spiceprefix=X b=0 m=1}
T {8 k, same width as r_ref in bias} -60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=cp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C1 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C2 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 780 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=c1}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C3 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 1200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=c1}
C {lab_pin.sym} 1260 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C4 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 1620 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 lab=c1}
C {lab_pin.sym} 1680 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C5 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 2040 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 lab=c1}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C6 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} -60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=c1}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=C7 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 360 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=c1}
C {lab_pin.sym} 420 290 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=C8 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 780 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 230 0 0 {name=l17 lab=c1}
C {lab_pin.sym} 840 290 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=C9 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 1200 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 230 0 0 {name=l19 lab=c1}
C {lab_pin.sym} 1260 290 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=C10 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 1620 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 230 0 0 {name=l21 lab=c1}
C {lab_pin.sym} 1680 290 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=C11 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
T {one of eleven, 8.18 pf each} 2040 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 230 0 0 {name=l23 lab=c1}
C {lab_pin.sym} 2100 290 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C12 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
T {3 pf} -60 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=cp}
C {lab_pin.sym} 0 550 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=R2 w=1u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
T {500 ohm, isolates ring kickback} 360 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 0 {name=l27 lab=cp}
C {lab_pin.sym} 420 550 0 0 {name=l28 lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 780 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 550 0 0 {name=l29 lab=s1b}
C {lab_pin.sym} 820 520 0 1 {name=l30 lab=vc_sel1}
C {lab_pin.sym} 860 490 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 1200 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 490 0 0 {name=l33 lab=s1b}
C {lab_pin.sym} 1240 520 0 1 {name=l34 lab=vc_sel1}
C {lab_pin.sym} 1280 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 1620 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 550 0 0 {name=l37 lab=s0b}
C {lab_pin.sym} 1660 520 0 1 {name=l38 lab=vc_sel0}
C {lab_pin.sym} 1700 490 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 2040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 490 0 0 {name=l41 lab=s0b}
C {lab_pin.sym} 2080 520 0 1 {name=l42 lab=vc_sel0}
C {lab_pin.sym} 2120 550 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} -60 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 810 0 0 {name=l45 lab=pre}
C {lab_pin.sym} -20 780 0 1 {name=l46 lab=s1b}
C {lab_pin.sym} 20 750 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 360 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 810 0 0 {name=l49 lab=pre}
C {lab_pin.sym} 400 780 0 1 {name=l50 lab=s0b}
C {lab_pin.sym} 440 750 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 440 780 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 780 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 750 0 0 {name=l53 lab=pre}
C {lab_pin.sym} 820 780 0 1 {name=l54 lab=s1b}
C {lab_pin.sym} 860 810 0 0 {name=l55 lab=xp}
C {lab_pin.sym} 860 780 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 1200 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 750 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 1240 780 0 1 {name=l58 lab=s0b}
C {lab_pin.sym} 1280 810 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1280 780 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the ladder gate} 1620 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 810 0 0 {name=l61 lab=preb}
C {lab_pin.sym} 1660 780 0 1 {name=l62 lab=pre}
C {lab_pin.sym} 1700 750 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1700 780 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the ladder gate} 2040 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 750 0 0 {name=l65 lab=preb}
C {lab_pin.sym} 2080 780 0 1 {name=l66 lab=pre}
C {lab_pin.sym} 2120 810 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} -60 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l69 lab=g50b}
C {lab_pin.sym} -20 1040 0 1 {name=l70 lab=s1b}
C {lab_pin.sym} 20 1010 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 360 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1070 0 0 {name=l73 lab=g50b}
C {lab_pin.sym} 400 1040 0 1 {name=l74 lab=vc_sel0}
C {lab_pin.sym} 440 1010 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 440 1040 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 780 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1010 0 0 {name=l77 lab=g50b}
C {lab_pin.sym} 820 1040 0 1 {name=l78 lab=s1b}
C {lab_pin.sym} 860 1070 0 0 {name=l79 lab=x50}
C {lab_pin.sym} 860 1040 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 1200 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1010 0 0 {name=l81 lab=x50}
C {lab_pin.sym} 1240 1040 0 1 {name=l82 lab=vc_sel0}
C {lab_pin.sym} 1280 1070 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 1620 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1070 0 0 {name=l85 lab=g50}
C {lab_pin.sym} 1660 1040 0 1 {name=l86 lab=g50b}
C {lab_pin.sym} 1700 1010 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1700 1040 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 2040 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1010 0 0 {name=l89 lab=g50}
C {lab_pin.sym} 2080 1040 0 1 {name=l90 lab=g50b}
C {lab_pin.sym} 2120 1070 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} -60 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1330 0 0 {name=l93 lab=g35b}
C {lab_pin.sym} -20 1300 0 1 {name=l94 lab=vc_sel1}
C {lab_pin.sym} 20 1270 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 360 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1330 0 0 {name=l97 lab=g35b}
C {lab_pin.sym} 400 1300 0 1 {name=l98 lab=s0b}
C {lab_pin.sym} 440 1270 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 440 1300 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 780 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1270 0 0 {name=l101 lab=g35b}
C {lab_pin.sym} 820 1300 0 1 {name=l102 lab=vc_sel1}
C {lab_pin.sym} 860 1330 0 0 {name=l103 lab=x35}
C {lab_pin.sym} 860 1300 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 1200 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1270 0 0 {name=l105 lab=x35}
C {lab_pin.sym} 1240 1300 0 1 {name=l106 lab=s0b}
C {lab_pin.sym} 1280 1330 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 1620 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1330 0 0 {name=l109 lab=g35}
C {lab_pin.sym} 1660 1300 0 1 {name=l110 lab=g35b}
C {lab_pin.sym} 1700 1270 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1700 1300 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 2040 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1270 0 0 {name=l113 lab=g35}
C {lab_pin.sym} 2080 1300 0 1 {name=l114 lab=g35b}
C {lab_pin.sym} 2120 1330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} -60 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1590 0 0 {name=l117 lab=g65b}
C {lab_pin.sym} -20 1560 0 1 {name=l118 lab=vc_sel1}
C {lab_pin.sym} 20 1530 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 360 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1590 0 0 {name=l121 lab=g65b}
C {lab_pin.sym} 400 1560 0 1 {name=l122 lab=vc_sel0}
C {lab_pin.sym} 440 1530 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 440 1560 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 780 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1530 0 0 {name=l125 lab=g65b}
C {lab_pin.sym} 820 1560 0 1 {name=l126 lab=vc_sel1}
C {lab_pin.sym} 860 1590 0 0 {name=l127 lab=x65}
C {lab_pin.sym} 860 1560 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static select, minimum} 1200 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1530 0 0 {name=l129 lab=x65}
C {lab_pin.sym} 1240 1560 0 1 {name=l130 lab=vc_sel0}
C {lab_pin.sym} 1280 1590 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1280 1560 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=M27 l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {near 25 ohm, taken off the top resistor} 1620 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1590 0 0 {name=l133 lab=lt}
C {lab_pin.sym} 1660 1560 0 1 {name=l134 lab=preb}
C {lab_pin.sym} 1700 1530 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1700 1560 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 1560 0 0 {name=R3 w=4u l=20.92u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7 units less the gate resistance} 2040 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1530 0 0 {name=l137 lab=lt}
C {lab_pin.sym} 2100 1590 0 0 {name=l138 lab=t65}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R4 w=4u l=8.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 units} -60 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1790 0 0 {name=l139 lab=t65}
C {lab_pin.sym} 0 1850 0 0 {name=l140 lab=t50}
C {sg13g2_pr/rppd.sym} 420 1820 0 0 {name=R5 w=4u l=8.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 units} 360 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1790 0 0 {name=l141 lab=t50}
C {lab_pin.sym} 420 1850 0 0 {name=l142 lab=t35}
C {sg13g2_pr/rppd.sym} 840 1820 0 0 {name=R6 w=4u l=21.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7 units, 4 k in all so each tap sees near 1 k} 780 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1790 0 0 {name=l143 lab=t35}
C {lab_pin.sym} 840 1850 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=M28 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos alone passes 0.35 vdd, small for leakage} 1200 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1790 0 0 {name=l145 lab=cp}
C {lab_pin.sym} 1240 1820 0 1 {name=l146 lab=g35}
C {lab_pin.sym} 1280 1850 0 0 {name=l147 lab=t35}
C {lab_pin.sym} 1280 1820 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small for leakage, the pmos carries the rest} 1620 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1790 0 0 {name=l149 lab=cp}
C {lab_pin.sym} 1660 1820 0 1 {name=l150 lab=g50}
C {lab_pin.sym} 1700 1850 0 0 {name=l151 lab=t50}
C {lab_pin.sym} 1700 1820 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=M30 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {does not leak when released, so wide} 2040 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1850 0 0 {name=l153 lab=cp}
C {lab_pin.sym} 2080 1820 0 1 {name=l154 lab=g50b}
C {lab_pin.sym} 2120 1790 0 0 {name=l155 lab=t50}
C {lab_pin.sym} 2120 1820 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M31 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos alone passes 0.65 vdd and does not leak} -60 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2110 0 0 {name=l157 lab=cp}
C {lab_pin.sym} -20 2080 0 1 {name=l158 lab=g65b}
C {lab_pin.sym} 20 2050 0 0 {name=l159 lab=t65}
C {lab_pin.sym} 20 2080 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=M32 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sees no voltage in lock, so leaks little} 360 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2050 0 0 {name=l161 lab=c1}
C {lab_pin.sym} 400 2080 0 1 {name=l162 lab=pre}
C {lab_pin.sym} 440 2110 0 0 {name=l163 lab=cp}
C {lab_pin.sym} 440 2080 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=M33 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sees no voltage in lock, so leaks little} 780 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2110 0 0 {name=l165 lab=c1}
C {lab_pin.sym} 820 2080 0 1 {name=l166 lab=preb}
C {lab_pin.sym} 860 2050 0 0 {name=l167 lab=cp}
C {lab_pin.sym} 860 2080 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1260 2080 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1200 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 2050 0 0 {name=l169 lab=c1}
C {lab_pin.sym} 1260 2110 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2080 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1620 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 2050 0 0 {name=l171 lab=lt}
C {lab_pin.sym} 1680 2110 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2080 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2040 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 2050 0 0 {name=l173 lab=t65}
C {lab_pin.sym} 2100 2110 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} -60 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2310 0 0 {name=l175 lab=t50}
C {lab_pin.sym} 0 2370 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2340 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 360 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2310 0 0 {name=l177 lab=t35}
C {lab_pin.sym} 420 2370 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2340 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 780 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 2310 0 0 {name=l179 lab=pre}
C {lab_pin.sym} 840 2370 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2340 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1200 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 2310 0 0 {name=l181 lab=preb}
C {lab_pin.sym} 1260 2370 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2340 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1620 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 2310 0 0 {name=l183 lab=g50}
C {lab_pin.sym} 1680 2370 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2340 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2040 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 2310 0 0 {name=l185 lab=g35}
C {lab_pin.sym} 2100 2370 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} -60 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2570 0 0 {name=l187 lab=g65b}
C {lab_pin.sym} 0 2630 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2600 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
T {wire from the pump} 360 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2570 0 0 {name=l189 lab=cp}
C {lab_pin.sym} 420 2630 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2600 0 0 {name=C31 model=cparasitic C=10f spiceprefix=X}
T {wire to the ring} 780 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 2570 0 0 {name=l191 lab=vctrl}
C {lab_pin.sym} 840 2630 0 0 {name=l192 lab=vss}
