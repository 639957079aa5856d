v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/schematics/cp.py; edit the script, not this file} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=dn}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=en}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=icp5}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=icp4}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=icp3}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=icp2}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=icp1}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=icp0}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=ib}
C {opin.sym} -600 -160 0 0 {name=p13 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand sized for one inverter load} -60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=upn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=up}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand sized for one inverter load} 360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=upn}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair twice the single width} 780 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=upn}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=up}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=xu}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair twice the single width} 1200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=xu}
C {lab_pin.sym} 1240 0 0 1 {name=l14 lab=en}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout of three into the driver} 1620 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=upp}
C {lab_pin.sym} 1660 0 0 1 {name=l18 lab=upn}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout of three into the driver} 2040 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=upp}
C {lab_pin.sym} 2080 0 0 1 {name=l22 lab=upn}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the pmos switch gates} -60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=upg}
C {lab_pin.sym} -20 260 0 1 {name=l26 lab=upp}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the pmos switch gates} 360 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=upg}
C {lab_pin.sym} 400 260 0 1 {name=l30 lab=upp}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand, same as the up side} 780 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 290 0 0 {name=l33 lab=dnn}
C {lab_pin.sym} 820 260 0 1 {name=l34 lab=dn}
C {lab_pin.sym} 860 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand, same as the up side} 1200 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 290 0 0 {name=l37 lab=dnn}
C {lab_pin.sym} 1240 260 0 1 {name=l38 lab=en}
C {lab_pin.sym} 1280 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair twice the single width} 1620 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=dnn}
C {lab_pin.sym} 1660 260 0 1 {name=l42 lab=dn}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=xd}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair twice the single width} 2040 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=xd}
C {lab_pin.sym} 2080 260 0 1 {name=l46 lab=en}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the nmos switch gates} -60 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=dng}
C {lab_pin.sym} -20 520 0 1 {name=l50 lab=dnn}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the nmos switch gates} 360 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 490 0 0 {name=l53 lab=dng}
C {lab_pin.sym} 400 520 0 1 {name=l54 lab=dnn}
C {lab_pin.sym} 440 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static code, minimum} 780 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 550 0 0 {name=l57 lab=icpb5}
C {lab_pin.sym} 820 520 0 1 {name=l58 lab=icp5}
C {lab_pin.sym} 860 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static code, minimum} 1200 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 490 0 0 {name=l61 lab=icpb5}
C {lab_pin.sym} 1240 520 0 1 {name=l62 lab=icp5}
C {lab_pin.sym} 1280 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static code, minimum} 1620 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 550 0 0 {name=l65 lab=icpb4}
C {lab_pin.sym} 1660 520 0 1 {name=l66 lab=icp4}
C {lab_pin.sym} 1700 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static code, minimum} 2040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 490 0 0 {name=l69 lab=icpb4}
C {lab_pin.sym} 2080 520 0 1 {name=l70 lab=icp4}
C {lab_pin.sym} 2120 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static code, minimum} -60 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=icpb3}
C {lab_pin.sym} -20 780 0 1 {name=l74 lab=icp3}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static code, minimum} 360 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 750 0 0 {name=l77 lab=icpb3}
C {lab_pin.sym} 400 780 0 1 {name=l78 lab=icp3}
C {lab_pin.sym} 440 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static code, minimum} 780 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 810 0 0 {name=l81 lab=icpb2}
C {lab_pin.sym} 820 780 0 1 {name=l82 lab=icp2}
C {lab_pin.sym} 860 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 860 780 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static code, minimum} 1200 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 750 0 0 {name=l85 lab=icpb2}
C {lab_pin.sym} 1240 780 0 1 {name=l86 lab=icp2}
C {lab_pin.sym} 1280 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1280 780 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static code, minimum} 1620 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 810 0 0 {name=l89 lab=icpb1}
C {lab_pin.sym} 1660 780 0 1 {name=l90 lab=icp1}
C {lab_pin.sym} 1700 750 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 780 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static code, minimum} 2040 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 750 0 0 {name=l93 lab=icpb1}
C {lab_pin.sym} 2080 780 0 1 {name=l94 lab=icp1}
C {lab_pin.sym} 2120 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static code, minimum} -60 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=icpb0}
C {lab_pin.sym} -20 1040 0 1 {name=l98 lab=icp0}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static code, minimum} 360 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1010 0 0 {name=l101 lab=icpb0}
C {lab_pin.sym} 400 1040 0 1 {name=l102 lab=icp0}
C {lab_pin.sym} 440 1070 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 440 1040 0 0 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=R1 w=1u l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {ib r sets the current device vds near 0.18 v} 780 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1010 0 0 {name=l105 lab=ib}
C {lab_pin.sym} 840 1070 0 0 {name=l106 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M27 l=0.52u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {five unit cascodes} 1200 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1010 0 0 {name=l107 lab=vbn}
C {lab_pin.sym} 1240 1040 0 1 {name=l108 lab=ib}
C {lab_pin.sym} 1280 1070 0 0 {name=l109 lab=rc}
C {lab_pin.sym} 1280 1040 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=M28 l=0.88u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {five unit current devices} 1620 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1010 0 0 {name=l111 lab=rc}
C {lab_pin.sym} 1660 1040 0 1 {name=l112 lab=vbn}
C {lab_pin.sym} 1700 1070 0 0 {name=l113 lab=rs}
C {lab_pin.sym} 1700 1040 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M29 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the pulse switch} 2040 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1010 0 0 {name=l115 lab=rs}
C {lab_pin.sym} 2080 1040 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 2120 1070 0 0 {name=l117 lab=rt}
C {lab_pin.sym} 2120 1040 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M30 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the code switch} -60 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 0 {name=l119 lab=rt}
C {lab_pin.sym} -20 1300 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M31 l=0.52u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the nmos reference} 360 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1270 0 0 {name=l123 lab=vbpc}
C {lab_pin.sym} 400 1300 0 1 {name=l124 lab=ib}
C {lab_pin.sym} 440 1330 0 0 {name=l125 lab=tc}
C {lab_pin.sym} 440 1300 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M32 l=0.88u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the nmos reference} 780 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1270 0 0 {name=l127 lab=tc}
C {lab_pin.sym} 820 1300 0 1 {name=l128 lab=vbn}
C {lab_pin.sym} 860 1330 0 0 {name=l129 lab=ts}
C {lab_pin.sym} 860 1300 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M33 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the nmos reference} 1200 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1270 0 0 {name=l131 lab=ts}
C {lab_pin.sym} 1240 1300 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1280 1330 0 0 {name=l133 lab=tt}
C {lab_pin.sym} 1280 1300 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=M34 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the nmos reference} 1620 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1270 0 0 {name=l135 lab=tt}
C {lab_pin.sym} 1660 1300 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1700 1330 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1700 1300 0 0 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=R2 w=1u l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same drop as the nmos side} 2040 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1270 0 0 {name=l139 lab=vbp}
C {lab_pin.sym} 2100 1330 0 0 {name=l140 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M35 l=0.18u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {five unit cascodes} -60 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1590 0 0 {name=l141 lab=vbp}
C {lab_pin.sym} -20 1560 0 1 {name=l142 lab=vbpc}
C {lab_pin.sym} 20 1530 0 0 {name=l143 lab=pc}
C {lab_pin.sym} 20 1560 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=M36 l=0.3u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {five unit current devices} 360 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1590 0 0 {name=l145 lab=pc}
C {lab_pin.sym} 400 1560 0 1 {name=l146 lab=vbp}
C {lab_pin.sym} 440 1530 0 0 {name=l147 lab=ps}
C {lab_pin.sym} 440 1560 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=M37 l=0.13u w=3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the pulse switch} 780 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1590 0 0 {name=l149 lab=ps}
C {lab_pin.sym} 820 1560 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 860 1530 0 0 {name=l151 lab=pt}
C {lab_pin.sym} 860 1560 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=M38 l=0.13u w=3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the code switch} 1200 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1590 0 0 {name=l153 lab=pt}
C {lab_pin.sym} 1240 1560 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1280 1530 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1280 1560 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1560 0 0 {name=M39 l=0.13u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch, 32 units, minimum length leaks least} 1620 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1530 0 0 {name=l157 lab=na5}
C {lab_pin.sym} 1660 1560 0 1 {name=l158 lab=icp5}
C {lab_pin.sym} 1700 1590 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1700 1560 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=M40 l=0.13u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulse switch, 32 units, drop copied in the reference} 2040 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1530 0 0 {name=l161 lab=ns5}
C {lab_pin.sym} 2080 1560 0 1 {name=l162 lab=dng}
C {lab_pin.sym} 2120 1590 0 0 {name=l163 lab=na5}
C {lab_pin.sym} 2120 1560 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M41 l=0.88u w=56u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {current device, 32 units, area balances the pmos tail} -60 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1790 0 0 {name=l165 lab=nc5}
C {lab_pin.sym} -20 1820 0 1 {name=l166 lab=vbn}
C {lab_pin.sym} 20 1850 0 0 {name=l167 lab=ns5}
C {lab_pin.sym} 20 1820 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=M42 l=0.52u w=56u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 32 units, holds the match over the window} 360 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1790 0 0 {name=l169 lab=out}
C {lab_pin.sym} 400 1820 0 1 {name=l170 lab=ib}
C {lab_pin.sym} 440 1850 0 0 {name=l171 lab=nc5}
C {lab_pin.sym} 440 1820 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=M43 l=0.13u w=19.2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code switch, 32 units, minimum length leaks least} 780 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1850 0 0 {name=l173 lab=pa5}
C {lab_pin.sym} 820 1820 0 1 {name=l174 lab=icpb5}
C {lab_pin.sym} 860 1790 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 860 1820 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1820 0 0 {name=M44 l=0.13u w=19.2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulse switch, 32 units, drop copied in the reference} 1200 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1850 0 0 {name=l177 lab=ps5}
C {lab_pin.sym} 1240 1820 0 1 {name=l178 lab=upg}
C {lab_pin.sym} 1280 1790 0 0 {name=l179 lab=pa5}
C {lab_pin.sym} 1280 1820 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=M45 l=0.3u w=57.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {current device, 32 units, small to cut stored charge} 1620 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1850 0 0 {name=l181 lab=pc5}
C {lab_pin.sym} 1660 1820 0 1 {name=l182 lab=vbp}
C {lab_pin.sym} 1700 1790 0 0 {name=l183 lab=ps5}
C {lab_pin.sym} 1700 1820 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=M46 l=0.18u w=57.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, 32 units, holds the match over the window} 2040 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1850 0 0 {name=l185 lab=out}
C {lab_pin.sym} 2080 1820 0 1 {name=l186 lab=vbpc}
C {lab_pin.sym} 2120 1790 0 0 {name=l187 lab=pc5}
C {lab_pin.sym} 2120 1820 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M47 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch, 16 units, minimum length leaks least} -60 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2050 0 0 {name=l189 lab=na4}
C {lab_pin.sym} -20 2080 0 1 {name=l190 lab=icp4}
C {lab_pin.sym} 20 2110 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=M48 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulse switch, 16 units, drop copied in the reference} 360 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2050 0 0 {name=l193 lab=ns4}
C {lab_pin.sym} 400 2080 0 1 {name=l194 lab=dng}
C {lab_pin.sym} 440 2110 0 0 {name=l195 lab=na4}
C {lab_pin.sym} 440 2080 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2080 0 0 {name=M49 l=0.88u w=28u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {current device, 16 units, area balances the pmos tail} 780 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2050 0 0 {name=l197 lab=nc4}
C {lab_pin.sym} 820 2080 0 1 {name=l198 lab=vbn}
C {lab_pin.sym} 860 2110 0 0 {name=l199 lab=ns4}
C {lab_pin.sym} 860 2080 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2080 0 0 {name=M50 l=0.52u w=28u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 16 units, holds the match over the window} 1200 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 2050 0 0 {name=l201 lab=out}
C {lab_pin.sym} 1240 2080 0 1 {name=l202 lab=ib}
C {lab_pin.sym} 1280 2110 0 0 {name=l203 lab=nc4}
C {lab_pin.sym} 1280 2080 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2080 0 0 {name=M51 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code switch, 16 units, minimum length leaks least} 1620 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 2110 0 0 {name=l205 lab=pa4}
C {lab_pin.sym} 1660 2080 0 1 {name=l206 lab=icpb4}
C {lab_pin.sym} 1700 2050 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1700 2080 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2080 0 0 {name=M52 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulse switch, 16 units, drop copied in the reference} 2040 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2110 0 0 {name=l209 lab=ps4}
C {lab_pin.sym} 2080 2080 0 1 {name=l210 lab=upg}
C {lab_pin.sym} 2120 2050 0 0 {name=l211 lab=pa4}
C {lab_pin.sym} 2120 2080 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=M53 l=0.3u w=28.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {current device, 16 units, small to cut stored charge} -60 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l213 lab=pc4}
C {lab_pin.sym} -20 2340 0 1 {name=l214 lab=vbp}
C {lab_pin.sym} 20 2310 0 0 {name=l215 lab=ps4}
C {lab_pin.sym} 20 2340 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2340 0 0 {name=M54 l=0.18u w=28.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, 16 units, holds the match over the window} 360 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2370 0 0 {name=l217 lab=out}
C {lab_pin.sym} 400 2340 0 1 {name=l218 lab=vbpc}
C {lab_pin.sym} 440 2310 0 0 {name=l219 lab=pc4}
C {lab_pin.sym} 440 2340 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2340 0 0 {name=M55 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch, 8 units, minimum length leaks least} 780 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2310 0 0 {name=l221 lab=na3}
C {lab_pin.sym} 820 2340 0 1 {name=l222 lab=icp3}
C {lab_pin.sym} 860 2370 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 860 2340 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2340 0 0 {name=M56 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulse switch, 8 units, drop copied in the reference} 1200 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 2310 0 0 {name=l225 lab=ns3}
C {lab_pin.sym} 1240 2340 0 1 {name=l226 lab=dng}
C {lab_pin.sym} 1280 2370 0 0 {name=l227 lab=na3}
C {lab_pin.sym} 1280 2340 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=M57 l=0.88u w=14u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {current device, 8 units, area balances the pmos tail} 1620 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 2310 0 0 {name=l229 lab=nc3}
C {lab_pin.sym} 1660 2340 0 1 {name=l230 lab=vbn}
C {lab_pin.sym} 1700 2370 0 0 {name=l231 lab=ns3}
C {lab_pin.sym} 1700 2340 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2340 0 0 {name=M58 l=0.52u w=14u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 8 units, holds the match over the window} 2040 2400 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2310 0 0 {name=l233 lab=out}
C {lab_pin.sym} 2080 2340 0 1 {name=l234 lab=ib}
C {lab_pin.sym} 2120 2370 0 0 {name=l235 lab=nc3}
C {lab_pin.sym} 2120 2340 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M59 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code switch, 8 units, minimum length leaks least} -60 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2630 0 0 {name=l237 lab=pa3}
C {lab_pin.sym} -20 2600 0 1 {name=l238 lab=icpb3}
C {lab_pin.sym} 20 2570 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2600 0 0 {name=M60 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulse switch, 8 units, drop copied in the reference} 360 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2630 0 0 {name=l241 lab=ps3}
C {lab_pin.sym} 400 2600 0 1 {name=l242 lab=upg}
C {lab_pin.sym} 440 2570 0 0 {name=l243 lab=pa3}
C {lab_pin.sym} 440 2600 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2600 0 0 {name=M61 l=0.3u w=14.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {current device, 8 units, small to cut stored charge} 780 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2630 0 0 {name=l245 lab=pc3}
C {lab_pin.sym} 820 2600 0 1 {name=l246 lab=vbp}
C {lab_pin.sym} 860 2570 0 0 {name=l247 lab=ps3}
C {lab_pin.sym} 860 2600 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2600 0 0 {name=M62 l=0.18u w=14.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, 8 units, holds the match over the window} 1200 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 2630 0 0 {name=l249 lab=out}
C {lab_pin.sym} 1240 2600 0 1 {name=l250 lab=vbpc}
C {lab_pin.sym} 1280 2570 0 0 {name=l251 lab=pc3}
C {lab_pin.sym} 1280 2600 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=M63 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch, 4 units, minimum length leaks least} 1620 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 2570 0 0 {name=l253 lab=na2}
C {lab_pin.sym} 1660 2600 0 1 {name=l254 lab=icp2}
C {lab_pin.sym} 1700 2630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1700 2600 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=M64 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulse switch, 4 units, drop copied in the reference} 2040 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2570 0 0 {name=l257 lab=ns2}
C {lab_pin.sym} 2080 2600 0 1 {name=l258 lab=dng}
C {lab_pin.sym} 2120 2630 0 0 {name=l259 lab=na2}
C {lab_pin.sym} 2120 2600 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=M65 l=0.88u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {current device, 4 units, area balances the pmos tail} -60 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 0 {name=l261 lab=nc2}
C {lab_pin.sym} -20 2860 0 1 {name=l262 lab=vbn}
C {lab_pin.sym} 20 2890 0 0 {name=l263 lab=ns2}
C {lab_pin.sym} 20 2860 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2860 0 0 {name=M66 l=0.52u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 4 units, holds the match over the window} 360 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2830 0 0 {name=l265 lab=out}
C {lab_pin.sym} 400 2860 0 1 {name=l266 lab=ib}
C {lab_pin.sym} 440 2890 0 0 {name=l267 lab=nc2}
C {lab_pin.sym} 440 2860 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2860 0 0 {name=M67 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code switch, 4 units, minimum length leaks least} 780 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2890 0 0 {name=l269 lab=pa2}
C {lab_pin.sym} 820 2860 0 1 {name=l270 lab=icpb2}
C {lab_pin.sym} 860 2830 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 860 2860 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2860 0 0 {name=M68 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulse switch, 4 units, drop copied in the reference} 1200 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 2890 0 0 {name=l273 lab=ps2}
C {lab_pin.sym} 1240 2860 0 1 {name=l274 lab=upg}
C {lab_pin.sym} 1280 2830 0 0 {name=l275 lab=pa2}
C {lab_pin.sym} 1280 2860 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2860 0 0 {name=M69 l=0.3u w=7.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {current device, 4 units, small to cut stored charge} 1620 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 2890 0 0 {name=l277 lab=pc2}
C {lab_pin.sym} 1660 2860 0 1 {name=l278 lab=vbp}
C {lab_pin.sym} 1700 2830 0 0 {name=l279 lab=ps2}
C {lab_pin.sym} 1700 2860 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2860 0 0 {name=M70 l=0.18u w=7.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, 4 units, holds the match over the window} 2040 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2890 0 0 {name=l281 lab=out}
C {lab_pin.sym} 2080 2860 0 1 {name=l282 lab=vbpc}
C {lab_pin.sym} 2120 2830 0 0 {name=l283 lab=pc2}
C {lab_pin.sym} 2120 2860 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=M71 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch, 2 units, minimum length leaks least} -60 3180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3090 0 0 {name=l285 lab=na1}
C {lab_pin.sym} -20 3120 0 1 {name=l286 lab=icp1}
C {lab_pin.sym} 20 3150 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 20 3120 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3120 0 0 {name=M72 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulse switch, 2 units, drop copied in the reference} 360 3180 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 3090 0 0 {name=l289 lab=ns1}
C {lab_pin.sym} 400 3120 0 1 {name=l290 lab=dng}
C {lab_pin.sym} 440 3150 0 0 {name=l291 lab=na1}
C {lab_pin.sym} 440 3120 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3120 0 0 {name=M73 l=0.88u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {current device, 2 units, area balances the pmos tail} 780 3180 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 3090 0 0 {name=l293 lab=nc1}
C {lab_pin.sym} 820 3120 0 1 {name=l294 lab=vbn}
C {lab_pin.sym} 860 3150 0 0 {name=l295 lab=ns1}
C {lab_pin.sym} 860 3120 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3120 0 0 {name=M74 l=0.52u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 2 units, holds the match over the window} 1200 3180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 3090 0 0 {name=l297 lab=out}
C {lab_pin.sym} 1240 3120 0 1 {name=l298 lab=ib}
C {lab_pin.sym} 1280 3150 0 0 {name=l299 lab=nc1}
C {lab_pin.sym} 1280 3120 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3120 0 0 {name=M75 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code switch, 2 units, minimum length leaks least} 1620 3180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 3150 0 0 {name=l301 lab=pa1}
C {lab_pin.sym} 1660 3120 0 1 {name=l302 lab=icpb1}
C {lab_pin.sym} 1700 3090 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1700 3120 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3120 0 0 {name=M76 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulse switch, 2 units, drop copied in the reference} 2040 3180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 3150 0 0 {name=l305 lab=ps1}
C {lab_pin.sym} 2080 3120 0 1 {name=l306 lab=upg}
C {lab_pin.sym} 2120 3090 0 0 {name=l307 lab=pa1}
C {lab_pin.sym} 2120 3120 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=M77 l=0.3u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {current device, 2 units, small to cut stored charge} -60 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3410 0 0 {name=l309 lab=pc1}
C {lab_pin.sym} -20 3380 0 1 {name=l310 lab=vbp}
C {lab_pin.sym} 20 3350 0 0 {name=l311 lab=ps1}
C {lab_pin.sym} 20 3380 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3380 0 0 {name=M78 l=0.18u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, 2 units, holds the match over the window} 360 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 3410 0 0 {name=l313 lab=out}
C {lab_pin.sym} 400 3380 0 1 {name=l314 lab=vbpc}
C {lab_pin.sym} 440 3350 0 0 {name=l315 lab=pc1}
C {lab_pin.sym} 440 3380 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3380 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch, 1 units, minimum length leaks least} 780 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 3350 0 0 {name=l317 lab=na0}
C {lab_pin.sym} 820 3380 0 1 {name=l318 lab=icp0}
C {lab_pin.sym} 860 3410 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 860 3380 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3380 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulse switch, 1 units, drop copied in the reference} 1200 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 3350 0 0 {name=l321 lab=ns0}
C {lab_pin.sym} 1240 3380 0 1 {name=l322 lab=dng}
C {lab_pin.sym} 1280 3410 0 0 {name=l323 lab=na0}
C {lab_pin.sym} 1280 3380 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3380 0 0 {name=M81 l=0.88u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {current device, 1 units, area balances the pmos tail} 1620 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 3350 0 0 {name=l325 lab=nc0}
C {lab_pin.sym} 1660 3380 0 1 {name=l326 lab=vbn}
C {lab_pin.sym} 1700 3410 0 0 {name=l327 lab=ns0}
C {lab_pin.sym} 1700 3380 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3380 0 0 {name=M82 l=0.52u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 1 units, holds the match over the window} 2040 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 3350 0 0 {name=l329 lab=out}
C {lab_pin.sym} 2080 3380 0 1 {name=l330 lab=ib}
C {lab_pin.sym} 2120 3410 0 0 {name=l331 lab=nc0}
C {lab_pin.sym} 2120 3380 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=M83 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code switch, 1 units, minimum length leaks least} -60 3700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3670 0 0 {name=l333 lab=pa0}
C {lab_pin.sym} -20 3640 0 1 {name=l334 lab=icpb0}
C {lab_pin.sym} 20 3610 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 20 3640 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3640 0 0 {name=M84 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulse switch, 1 units, drop copied in the reference} 360 3700 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 3670 0 0 {name=l337 lab=ps0}
C {lab_pin.sym} 400 3640 0 1 {name=l338 lab=upg}
C {lab_pin.sym} 440 3610 0 0 {name=l339 lab=pa0}
C {lab_pin.sym} 440 3640 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3640 0 0 {name=M85 l=0.3u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {current device, 1 units, small to cut stored charge} 780 3700 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 3670 0 0 {name=l341 lab=pc0}
C {lab_pin.sym} 820 3640 0 1 {name=l342 lab=vbp}
C {lab_pin.sym} 860 3610 0 0 {name=l343 lab=ps0}
C {lab_pin.sym} 860 3640 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3640 0 0 {name=M86 l=0.18u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, 1 units, holds the match over the window} 1200 3700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 3670 0 0 {name=l345 lab=out}
C {lab_pin.sym} 1240 3640 0 1 {name=l346 lab=vbpc}
C {lab_pin.sym} 1280 3610 0 0 {name=l347 lab=pc0}
C {lab_pin.sym} 1280 3640 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1680 3640 0 0 {name=C100 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
T {4 pf, holds vbn against the switching kicks} 1620 3700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 3610 0 0 {name=l349 lab=vbn}
C {lab_pin.sym} 1680 3670 0 0 {name=l350 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 3640 0 0 {name=C101 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
T {4 pf, holds vbp against the switching kicks} 2040 3700 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 3610 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 2100 3670 0 0 {name=l352 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=C102 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {1 pf on the cascode gate} -60 3960 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3870 0 0 {name=l353 lab=ib}
C {lab_pin.sym} 0 3930 0 0 {name=l354 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 3900 0 0 {name=C103 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {1 pf on the cascode gate} 360 3960 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3870 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 420 3930 0 0 {name=l356 lab=vbpc}
C {sg13g2_pr/cap_cpara.sym} 840 3900 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 780 3960 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 3870 0 0 {name=l357 lab=upn}
C {lab_pin.sym} 840 3930 0 0 {name=l358 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 3900 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1200 3960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 3870 0 0 {name=l359 lab=upp}
C {lab_pin.sym} 1260 3930 0 0 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 3900 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1620 3960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 3870 0 0 {name=l361 lab=upg}
C {lab_pin.sym} 1680 3930 0 0 {name=l362 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 3900 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2040 3960 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 3870 0 0 {name=l363 lab=dnn}
C {lab_pin.sym} 2100 3930 0 0 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4160 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} -60 4220 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4130 0 0 {name=l365 lab=dng}
C {lab_pin.sym} 0 4190 0 0 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4160 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 360 4220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4130 0 0 {name=l367 lab=xu}
C {lab_pin.sym} 420 4190 0 0 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 4160 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 780 4220 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 4130 0 0 {name=l369 lab=xd}
C {lab_pin.sym} 840 4190 0 0 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 4160 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1200 4220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 4130 0 0 {name=l371 lab=vbn}
C {lab_pin.sym} 1260 4190 0 0 {name=l372 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 4160 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1620 4220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 4130 0 0 {name=l373 lab=vbp}
C {lab_pin.sym} 1680 4190 0 0 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 4160 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2040 4220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 4130 0 0 {name=l375 lab=ib}
C {lab_pin.sym} 2100 4190 0 0 {name=l376 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4420 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} -60 4480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4390 0 0 {name=l377 lab=vbpc}
C {lab_pin.sym} 0 4450 0 0 {name=l378 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4420 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 360 4480 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4390 0 0 {name=l379 lab=rc}
C {lab_pin.sym} 420 4450 0 0 {name=l380 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 4420 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 780 4480 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 4390 0 0 {name=l381 lab=rs}
C {lab_pin.sym} 840 4450 0 0 {name=l382 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 4420 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1200 4480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 4390 0 0 {name=l383 lab=tc}
C {lab_pin.sym} 1260 4450 0 0 {name=l384 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 4420 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1620 4480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 4390 0 0 {name=l385 lab=ts}
C {lab_pin.sym} 1680 4450 0 0 {name=l386 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 4420 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2040 4480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 4390 0 0 {name=l387 lab=pc}
C {lab_pin.sym} 2100 4450 0 0 {name=l388 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4680 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} -60 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4650 0 0 {name=l389 lab=ps}
C {lab_pin.sym} 0 4710 0 0 {name=l390 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4680 0 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
T {wire to the filter} 360 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4650 0 0 {name=l391 lab=out}
C {lab_pin.sym} 420 4710 0 0 {name=l392 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 4680 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 780 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 4650 0 0 {name=l393 lab=ns5}
C {lab_pin.sym} 840 4710 0 0 {name=l394 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 4680 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 1200 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 4650 0 0 {name=l395 lab=nc5}
C {lab_pin.sym} 1260 4710 0 0 {name=l396 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 4680 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 1620 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 4650 0 0 {name=l397 lab=ps5}
C {lab_pin.sym} 1680 4710 0 0 {name=l398 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 4680 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 2040 4740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 4650 0 0 {name=l399 lab=pc5}
C {lab_pin.sym} 2100 4710 0 0 {name=l400 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4940 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} -60 5000 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4910 0 0 {name=l401 lab=ns4}
C {lab_pin.sym} 0 4970 0 0 {name=l402 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4940 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 360 5000 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4910 0 0 {name=l403 lab=nc4}
C {lab_pin.sym} 420 4970 0 0 {name=l404 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 4940 0 0 {name=C25 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 780 5000 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 4910 0 0 {name=l405 lab=ps4}
C {lab_pin.sym} 840 4970 0 0 {name=l406 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 4940 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 1200 5000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 4910 0 0 {name=l407 lab=pc4}
C {lab_pin.sym} 1260 4970 0 0 {name=l408 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 4940 0 0 {name=C27 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 1620 5000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 4910 0 0 {name=l409 lab=ns3}
C {lab_pin.sym} 1680 4970 0 0 {name=l410 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 4940 0 0 {name=C28 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 2040 5000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 4910 0 0 {name=l411 lab=nc3}
C {lab_pin.sym} 2100 4970 0 0 {name=l412 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5200 0 0 {name=C29 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} -60 5260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5170 0 0 {name=l413 lab=ps3}
C {lab_pin.sym} 0 5230 0 0 {name=l414 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 5200 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 360 5260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 5170 0 0 {name=l415 lab=pc3}
C {lab_pin.sym} 420 5230 0 0 {name=l416 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 5200 0 0 {name=C31 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 780 5260 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 5170 0 0 {name=l417 lab=ns2}
C {lab_pin.sym} 840 5230 0 0 {name=l418 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 5200 0 0 {name=C32 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 1200 5260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 5170 0 0 {name=l419 lab=nc2}
C {lab_pin.sym} 1260 5230 0 0 {name=l420 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 5200 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 1620 5260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 5170 0 0 {name=l421 lab=ps2}
C {lab_pin.sym} 1680 5230 0 0 {name=l422 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 5200 0 0 {name=C34 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 2040 5260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 5170 0 0 {name=l423 lab=pc2}
C {lab_pin.sym} 2100 5230 0 0 {name=l424 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5460 0 0 {name=C35 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} -60 5520 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5430 0 0 {name=l425 lab=ns1}
C {lab_pin.sym} 0 5490 0 0 {name=l426 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 5460 0 0 {name=C36 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 360 5520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 5430 0 0 {name=l427 lab=nc1}
C {lab_pin.sym} 420 5490 0 0 {name=l428 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 5460 0 0 {name=C37 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 780 5520 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 5430 0 0 {name=l429 lab=ps1}
C {lab_pin.sym} 840 5490 0 0 {name=l430 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 5460 0 0 {name=C38 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 1200 5520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 5430 0 0 {name=l431 lab=pc1}
C {lab_pin.sym} 1260 5490 0 0 {name=l432 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 5460 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 1620 5520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 5430 0 0 {name=l433 lab=ns0}
C {lab_pin.sym} 1680 5490 0 0 {name=l434 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 5460 0 0 {name=C40 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 2040 5520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 5430 0 0 {name=l435 lab=nc0}
C {lab_pin.sym} 2100 5490 0 0 {name=l436 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5720 0 0 {name=C41 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} -60 5780 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5690 0 0 {name=l437 lab=ps0}
C {lab_pin.sym} 0 5750 0 0 {name=l438 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 5720 0 0 {name=C42 model=cparasitic C=1f spiceprefix=X}
T {short wire inside the leg} 360 5780 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 5690 0 0 {name=l439 lab=pc0}
C {lab_pin.sym} 420 5750 0 0 {name=l440 lab=vss}
