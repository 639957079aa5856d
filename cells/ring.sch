v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/schematics/ring.py; edit the script, not this file} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=band4}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=band3}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=band2}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=band1}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=band0}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=ib}
C {opin.sym} -600 -220 0 0 {name=p10 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for ib, long for mirror accuracy} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MFIX l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {3 times ib, the share that rises when hot} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MX l=2u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {sets the share that falls when hot and low} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCN l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=sn}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {with rcn sets the gain above mid window} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MCP l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=sp}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {with rcp sets the gain below mid window} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RCN w=0.5u l=15.385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=vss}
T {8 kohm keeps the gain up when hot} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RCP w=0.5u l=28.846u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l24 lab=sp}
T {15 kohm, matches the pmos half to the nmos half} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPD l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 2780 0 0 0 {name=l26 lab=vp}
C {lab_pin.sym} 2820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l28 lab=vdd}
T {one finger of mps, mirror ratio 28} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPM l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=vn}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=vp}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l32 lab=vdd}
T {same as mpd, feeds the nmos side} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MND l=0.26u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 380 260 0 0 {name=l34 lab=vn}
C {lab_pin.sym} 420 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l36 lab=vss}
T {one finger of mns, mirror ratio 28} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=CVP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 800 290 0 0 {name=l38 lab=vp}
T {150 ff holds vp against gate kick} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CVN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l39 lab=vn}
C {lab_pin.sym} 1200 290 0 0 {name=l40 lab=vss}
T {150 ff holds vn against gate kick} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPS1 l=0.26u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l41 lab=a1}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=vp}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {28 fingers, wide so the ring keeps speed when hot} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MP1 l=0.26u w=90u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 380 520 0 0 {name=l46 lab=x1}
C {lab_pin.sym} 420 490 0 0 {name=l47 lab=a1}
C {lab_pin.sym} 420 520 0 0 {name=l48 lab=vdd}
T {2 lmin, width sets power for the jitter budget} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MN1 l=0.26u w=36u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l49 lab=x2}
C {lab_pin.sym} 780 520 0 0 {name=l50 lab=x1}
C {lab_pin.sym} 820 550 0 0 {name=l51 lab=b1}
C {lab_pin.sym} 820 520 0 0 {name=l52 lab=vss}
T {2 lmin, width sets power for the jitter budget} 740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNS1 l=0.26u w=109.2u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l53 lab=b1}
C {lab_pin.sym} 1180 520 0 0 {name=l54 lab=vn}
C {lab_pin.sym} 1220 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l56 lab=vss}
T {28 fingers, wide so the ring keeps speed when hot} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MPS2 l=0.26u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 1580 520 0 0 {name=l58 lab=vp}
C {lab_pin.sym} 1620 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l60 lab=vdd}
T {28 fingers, wide so the ring keeps speed when hot} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MP2 l=0.26u w=90u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l61 lab=x3}
C {lab_pin.sym} 1980 520 0 0 {name=l62 lab=x2}
C {lab_pin.sym} 2020 490 0 0 {name=l63 lab=a2}
C {lab_pin.sym} 2020 520 0 0 {name=l64 lab=vdd}
T {2 lmin, width sets power for the jitter budget} 1940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MN2 l=0.26u w=36u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 0 {name=l65 lab=x3}
C {lab_pin.sym} 2380 520 0 0 {name=l66 lab=x2}
C {lab_pin.sym} 2420 550 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 2420 520 0 0 {name=l68 lab=vss}
T {2 lmin, width sets power for the jitter budget} 2340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=MNS2 l=0.26u w=109.2u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 0 {name=l69 lab=b2}
C {lab_pin.sym} 2780 520 0 0 {name=l70 lab=vn}
C {lab_pin.sym} 2820 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2820 520 0 0 {name=l72 lab=vss}
T {28 fingers, wide so the ring keeps speed when hot} 2740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPS3 l=0.26u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=a3}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=vp}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {28 fingers, wide so the ring keeps speed when hot} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MP3 l=0.26u w=90u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l77 lab=x1}
C {lab_pin.sym} 380 780 0 0 {name=l78 lab=x3}
C {lab_pin.sym} 420 750 0 0 {name=l79 lab=a3}
C {lab_pin.sym} 420 780 0 0 {name=l80 lab=vdd}
T {2 lmin, width sets power for the jitter budget} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MN3 l=0.26u w=36u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l81 lab=x1}
C {lab_pin.sym} 780 780 0 0 {name=l82 lab=x3}
C {lab_pin.sym} 820 810 0 0 {name=l83 lab=b3}
C {lab_pin.sym} 820 780 0 0 {name=l84 lab=vss}
T {2 lmin, width sets power for the jitter budget} 740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNS3 l=0.26u w=109.2u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l85 lab=b3}
C {lab_pin.sym} 1180 780 0 0 {name=l86 lab=vn}
C {lab_pin.sym} 1220 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l88 lab=vss}
T {28 fingers, wide so the ring keeps speed when hot} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MBP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l89 lab=bn0}
C {lab_pin.sym} -20 1040 0 0 {name=l90 lab=band0}
C {lab_pin.sym} 20 1010 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l92 lab=vdd}
T {static bit inverter, minimum} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=MBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l93 lab=bn0}
C {lab_pin.sym} 380 1040 0 0 {name=l94 lab=band0}
C {lab_pin.sym} 420 1070 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 420 1040 0 0 {name=l96 lab=vss}
T {static bit inverter, minimum} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l97 lab=bn1}
C {lab_pin.sym} 780 1040 0 0 {name=l98 lab=band1}
C {lab_pin.sym} 820 1010 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 1040 0 0 {name=l100 lab=vdd}
T {static bit inverter, minimum} 740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l101 lab=bn1}
C {lab_pin.sym} 1180 1040 0 0 {name=l102 lab=band1}
C {lab_pin.sym} 1220 1070 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 1040 0 0 {name=l104 lab=vss}
T {static bit inverter, minimum} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l105 lab=bn2}
C {lab_pin.sym} 1580 1040 0 0 {name=l106 lab=band2}
C {lab_pin.sym} 1620 1010 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 1040 0 0 {name=l108 lab=vdd}
T {static bit inverter, minimum} 1540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l109 lab=bn2}
C {lab_pin.sym} 1980 1040 0 0 {name=l110 lab=band2}
C {lab_pin.sym} 2020 1070 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1040 0 0 {name=l112 lab=vss}
T {static bit inverter, minimum} 1940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MBP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l113 lab=bn3}
C {lab_pin.sym} 2380 1040 0 0 {name=l114 lab=band3}
C {lab_pin.sym} 2420 1010 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2420 1040 0 0 {name=l116 lab=vdd}
T {static bit inverter, minimum} 2340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1040 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 0 {name=l117 lab=bn3}
C {lab_pin.sym} 2780 1040 0 0 {name=l118 lab=band3}
C {lab_pin.sym} 2820 1070 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2820 1040 0 0 {name=l120 lab=vss}
T {static bit inverter, minimum} 2740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l121 lab=bn4}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=band4}
C {lab_pin.sym} 20 1270 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
T {static bit inverter, minimum} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l125 lab=bn4}
C {lab_pin.sym} 380 1300 0 0 {name=l126 lab=band4}
C {lab_pin.sym} 420 1330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l128 lab=vss}
T {static bit inverter, minimum} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CB10 model=cap_cmim w=4.3u l=4.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l129 lab=x1}
C {lab_pin.sym} 0 1590 0 0 {name=l130 lab=s10}
T {1 band units, unit sets the step} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=MS10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l131 lab=s10}
C {lab_pin.sym} 380 1560 0 0 {name=l132 lab=bn0}
C {lab_pin.sym} 420 1590 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 420 1560 0 0 {name=l134 lab=vss}
T {ron times c near 30 ps, small off load} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1560 0 0 {name=CB11 model=cap_cmim w=6.081u l=6.081u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l135 lab=x1}
C {lab_pin.sym} 800 1590 0 0 {name=l136 lab=s11}
T {2 band units, unit sets the step} 740 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MS11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l137 lab=s11}
C {lab_pin.sym} 1180 1560 0 0 {name=l138 lab=bn1}
C {lab_pin.sym} 1220 1590 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1220 1560 0 0 {name=l140 lab=vss}
T {ron times c near 30 ps, small off load} 1140 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1560 0 0 {name=CB12 model=cap_cmim w=8.6u l=8.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1530 0 0 {name=l141 lab=x1}
C {lab_pin.sym} 1600 1590 0 0 {name=l142 lab=s12}
T {4 band units, unit sets the step} 1540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=MS12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l143 lab=s12}
C {lab_pin.sym} 1980 1560 0 0 {name=l144 lab=bn2}
C {lab_pin.sym} 2020 1590 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2020 1560 0 0 {name=l146 lab=vss}
T {ron times c near 30 ps, small off load} 1940 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1560 0 0 {name=CB13 model=cap_cmim w=12.162u l=12.162u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1530 0 0 {name=l147 lab=x1}
C {lab_pin.sym} 2400 1590 0 0 {name=l148 lab=s13}
T {8 band units, unit sets the step} 2340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1560 0 0 {name=MS13 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 0 {name=l149 lab=s13}
C {lab_pin.sym} 2780 1560 0 0 {name=l150 lab=bn3}
C {lab_pin.sym} 2820 1590 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2820 1560 0 0 {name=l152 lab=vss}
T {ron times c near 30 ps, small off load} 2740 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=CB14 model=cap_cmim w=17.2u l=17.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l153 lab=x1}
C {lab_pin.sym} 0 1850 0 0 {name=l154 lab=s14}
T {16 band units, unit sets the step} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=MS14 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l155 lab=s14}
C {lab_pin.sym} 380 1820 0 0 {name=l156 lab=bn4}
C {lab_pin.sym} 420 1850 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=l158 lab=vss}
T {ron times c near 30 ps, small off load} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=CB20 model=cap_cmim w=4.3u l=4.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l159 lab=x2}
C {lab_pin.sym} 0 2110 0 0 {name=l160 lab=s20}
T {1 band units, unit sets the step} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=MS20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l161 lab=s20}
C {lab_pin.sym} 380 2080 0 0 {name=l162 lab=bn0}
C {lab_pin.sym} 420 2110 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 420 2080 0 0 {name=l164 lab=vss}
T {ron times c near 30 ps, small off load} 340 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2080 0 0 {name=CB21 model=cap_cmim w=6.081u l=6.081u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l165 lab=x2}
C {lab_pin.sym} 800 2110 0 0 {name=l166 lab=s21}
T {2 band units, unit sets the step} 740 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MS21 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l167 lab=s21}
C {lab_pin.sym} 1180 2080 0 0 {name=l168 lab=bn1}
C {lab_pin.sym} 1220 2110 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1220 2080 0 0 {name=l170 lab=vss}
T {ron times c near 30 ps, small off load} 1140 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2080 0 0 {name=CB22 model=cap_cmim w=8.6u l=8.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2050 0 0 {name=l171 lab=x2}
C {lab_pin.sym} 1600 2110 0 0 {name=l172 lab=s22}
T {4 band units, unit sets the step} 1540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=MS22 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 0 {name=l173 lab=s22}
C {lab_pin.sym} 1980 2080 0 0 {name=l174 lab=bn2}
C {lab_pin.sym} 2020 2110 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2020 2080 0 0 {name=l176 lab=vss}
T {ron times c near 30 ps, small off load} 1940 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2080 0 0 {name=CB23 model=cap_cmim w=12.162u l=12.162u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2050 0 0 {name=l177 lab=x2}
C {lab_pin.sym} 2400 2110 0 0 {name=l178 lab=s23}
T {8 band units, unit sets the step} 2340 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2080 0 0 {name=MS23 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2050 0 0 {name=l179 lab=s23}
C {lab_pin.sym} 2780 2080 0 0 {name=l180 lab=bn3}
C {lab_pin.sym} 2820 2110 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 2820 2080 0 0 {name=l182 lab=vss}
T {ron times c near 30 ps, small off load} 2740 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CB24 model=cap_cmim w=17.2u l=17.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l183 lab=x2}
C {lab_pin.sym} 0 2370 0 0 {name=l184 lab=s24}
T {16 band units, unit sets the step} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2340 0 0 {name=MS24 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l185 lab=s24}
C {lab_pin.sym} 380 2340 0 0 {name=l186 lab=bn4}
C {lab_pin.sym} 420 2370 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 420 2340 0 0 {name=l188 lab=vss}
T {ron times c near 30 ps, small off load} 340 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CB30 model=cap_cmim w=4.3u l=4.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l189 lab=x3}
C {lab_pin.sym} 0 2630 0 0 {name=l190 lab=s30}
T {1 band units, unit sets the step} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MS30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l191 lab=s30}
C {lab_pin.sym} 380 2600 0 0 {name=l192 lab=bn0}
C {lab_pin.sym} 420 2630 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 420 2600 0 0 {name=l194 lab=vss}
T {ron times c near 30 ps, small off load} 340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2600 0 0 {name=CB31 model=cap_cmim w=6.081u l=6.081u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l195 lab=x3}
C {lab_pin.sym} 800 2630 0 0 {name=l196 lab=s31}
T {2 band units, unit sets the step} 740 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MS31 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l197 lab=s31}
C {lab_pin.sym} 1180 2600 0 0 {name=l198 lab=bn1}
C {lab_pin.sym} 1220 2630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=l200 lab=vss}
T {ron times c near 30 ps, small off load} 1140 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2600 0 0 {name=CB32 model=cap_cmim w=8.6u l=8.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2570 0 0 {name=l201 lab=x3}
C {lab_pin.sym} 1600 2630 0 0 {name=l202 lab=s32}
T {4 band units, unit sets the step} 1540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=MS32 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 0 {name=l203 lab=s32}
C {lab_pin.sym} 1980 2600 0 0 {name=l204 lab=bn2}
C {lab_pin.sym} 2020 2630 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 2020 2600 0 0 {name=l206 lab=vss}
T {ron times c near 30 ps, small off load} 1940 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2600 0 0 {name=CB33 model=cap_cmim w=12.162u l=12.162u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2570 0 0 {name=l207 lab=x3}
C {lab_pin.sym} 2400 2630 0 0 {name=l208 lab=s33}
T {8 band units, unit sets the step} 2340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=MS33 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 0 {name=l209 lab=s33}
C {lab_pin.sym} 2780 2600 0 0 {name=l210 lab=bn3}
C {lab_pin.sym} 2820 2630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2820 2600 0 0 {name=l212 lab=vss}
T {ron times c near 30 ps, small off load} 2740 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=CB34 model=cap_cmim w=17.2u l=17.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l213 lab=x3}
C {lab_pin.sym} 0 2890 0 0 {name=l214 lab=s34}
T {16 band units, unit sets the step} -60 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=MS34 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 0 {name=l215 lab=s34}
C {lab_pin.sym} 380 2860 0 0 {name=l216 lab=bn4}
C {lab_pin.sym} 420 2890 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 420 2860 0 0 {name=l218 lab=vss}
T {ron times c near 30 ps, small off load} 340 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MO1P l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l219 lab=y}
C {lab_pin.sym} -20 3120 0 0 {name=l220 lab=x1}
C {lab_pin.sym} 20 3090 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 20 3120 0 0 {name=l222 lab=vdd}
T {small, light load on x1} -60 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3120 0 0 {name=MO1N l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3090 0 0 {name=l223 lab=y}
C {lab_pin.sym} 380 3120 0 0 {name=l224 lab=x1}
C {lab_pin.sym} 420 3150 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 420 3120 0 0 {name=l226 lab=vss}
T {small, light load on x1} 340 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3120 0 0 {name=MO2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3150 0 0 {name=l227 lab=out}
C {lab_pin.sym} 780 3120 0 0 {name=l228 lab=y}
C {lab_pin.sym} 820 3090 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 820 3120 0 0 {name=l230 lab=vdd}
T {drives the pwcl stage and divider input} 740 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=MO2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l231 lab=out}
C {lab_pin.sym} 1180 3120 0 0 {name=l232 lab=y}
C {lab_pin.sym} 1220 3150 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1220 3120 0 0 {name=l234 lab=vss}
T {drives the pwcl stage and divider input} 1140 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3380 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 3350 0 0 {name=l235 lab=x1}
C {lab_pin.sym} 0 3410 0 0 {name=l236 lab=vss}
T {ring node runs past the band caps} -60 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3380 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 3350 0 0 {name=l237 lab=x2}
C {lab_pin.sym} 400 3410 0 0 {name=l238 lab=vss}
T {ring node runs past the band caps} 340 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3380 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 3350 0 0 {name=l239 lab=x3}
C {lab_pin.sym} 800 3410 0 0 {name=l240 lab=vss}
T {ring node runs past the band caps} 740 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3380 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3350 0 0 {name=l241 lab=a1}
C {lab_pin.sym} 1200 3410 0 0 {name=l242 lab=vss}
T {strap to the starving drain} 1140 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3380 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 3350 0 0 {name=l243 lab=b1}
C {lab_pin.sym} 1600 3410 0 0 {name=l244 lab=vss}
T {strap to the starving drain} 1540 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3380 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 3350 0 0 {name=l245 lab=a2}
C {lab_pin.sym} 2000 3410 0 0 {name=l246 lab=vss}
T {strap to the starving drain} 1940 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 3380 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 3350 0 0 {name=l247 lab=b2}
C {lab_pin.sym} 2400 3410 0 0 {name=l248 lab=vss}
T {strap to the starving drain} 2340 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 3380 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 3350 0 0 {name=l249 lab=a3}
C {lab_pin.sym} 2800 3410 0 0 {name=l250 lab=vss}
T {strap to the starving drain} 2740 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3640 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3610 0 0 {name=l251 lab=b3}
C {lab_pin.sym} 0 3670 0 0 {name=l252 lab=vss}
T {strap to the starving drain} -60 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3640 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 3610 0 0 {name=l253 lab=s10}
C {lab_pin.sym} 400 3670 0 0 {name=l254 lab=vss}
T {cap to switch strap} 340 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3640 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 3610 0 0 {name=l255 lab=s11}
C {lab_pin.sym} 800 3670 0 0 {name=l256 lab=vss}
T {cap to switch strap} 740 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3640 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3610 0 0 {name=l257 lab=s12}
C {lab_pin.sym} 1200 3670 0 0 {name=l258 lab=vss}
T {cap to switch strap} 1140 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3640 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 3610 0 0 {name=l259 lab=s13}
C {lab_pin.sym} 1600 3670 0 0 {name=l260 lab=vss}
T {cap to switch strap} 1540 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3640 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 3610 0 0 {name=l261 lab=s14}
C {lab_pin.sym} 2000 3670 0 0 {name=l262 lab=vss}
T {cap to switch strap} 1940 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 3640 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 3610 0 0 {name=l263 lab=s20}
C {lab_pin.sym} 2400 3670 0 0 {name=l264 lab=vss}
T {cap to switch strap} 2340 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 3640 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 3610 0 0 {name=l265 lab=s21}
C {lab_pin.sym} 2800 3670 0 0 {name=l266 lab=vss}
T {cap to switch strap} 2740 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l267 lab=s22}
C {lab_pin.sym} 0 3930 0 0 {name=l268 lab=vss}
T {cap to switch strap} -60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3900 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 3870 0 0 {name=l269 lab=s23}
C {lab_pin.sym} 400 3930 0 0 {name=l270 lab=vss}
T {cap to switch strap} 340 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3900 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 3870 0 0 {name=l271 lab=s24}
C {lab_pin.sym} 800 3930 0 0 {name=l272 lab=vss}
T {cap to switch strap} 740 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3900 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3870 0 0 {name=l273 lab=s30}
C {lab_pin.sym} 1200 3930 0 0 {name=l274 lab=vss}
T {cap to switch strap} 1140 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3900 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 3870 0 0 {name=l275 lab=s31}
C {lab_pin.sym} 1600 3930 0 0 {name=l276 lab=vss}
T {cap to switch strap} 1540 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3900 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 3870 0 0 {name=l277 lab=s32}
C {lab_pin.sym} 2000 3930 0 0 {name=l278 lab=vss}
T {cap to switch strap} 1940 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 3900 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 3870 0 0 {name=l279 lab=s33}
C {lab_pin.sym} 2400 3930 0 0 {name=l280 lab=vss}
T {cap to switch strap} 2340 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 3900 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 3870 0 0 {name=l281 lab=s34}
C {lab_pin.sym} 2800 3930 0 0 {name=l282 lab=vss}
T {cap to switch strap} 2740 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4160 0 0 {name=CW25 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 4130 0 0 {name=l283 lab=bn0}
C {lab_pin.sym} 0 4190 0 0 {name=l284 lab=vss}
T {bit line to three switches} -60 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 4160 0 0 {name=CW26 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 4130 0 0 {name=l285 lab=bn1}
C {lab_pin.sym} 400 4190 0 0 {name=l286 lab=vss}
T {bit line to three switches} 340 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 4160 0 0 {name=CW27 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 4130 0 0 {name=l287 lab=bn2}
C {lab_pin.sym} 800 4190 0 0 {name=l288 lab=vss}
T {bit line to three switches} 740 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 4160 0 0 {name=CW28 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 4130 0 0 {name=l289 lab=bn3}
C {lab_pin.sym} 1200 4190 0 0 {name=l290 lab=vss}
T {bit line to three switches} 1140 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 4160 0 0 {name=CW29 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 4130 0 0 {name=l291 lab=bn4}
C {lab_pin.sym} 1600 4190 0 0 {name=l292 lab=vss}
T {bit line to three switches} 1540 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4160 0 0 {name=CW30 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 4130 0 0 {name=l293 lab=vp}
C {lab_pin.sym} 2000 4190 0 0 {name=l294 lab=vss}
T {bias line to three stages} 1940 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 4160 0 0 {name=CW31 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 4130 0 0 {name=l295 lab=vn}
C {lab_pin.sym} 2400 4190 0 0 {name=l296 lab=vss}
T {bias line to three stages} 2340 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 4160 0 0 {name=CW32 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 4130 0 0 {name=l297 lab=sn}
C {lab_pin.sym} 2800 4190 0 0 {name=l298 lab=vss}
T {local strap} 2740 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4420 0 0 {name=CW33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 4390 0 0 {name=l299 lab=sp}
C {lab_pin.sym} 0 4450 0 0 {name=l300 lab=vss}
T {local strap} -60 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 4420 0 0 {name=CW34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 4390 0 0 {name=l301 lab=ib}
C {lab_pin.sym} 400 4450 0 0 {name=l302 lab=vss}
T {local strap} 340 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 4420 0 0 {name=CW35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 4390 0 0 {name=l303 lab=y}
C {lab_pin.sym} 800 4450 0 0 {name=l304 lab=vss}
T {local strap} 740 4470 0 0 0.2 0.2 {}
