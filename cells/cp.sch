v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 200 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 200 460 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 260 0 0 {name=p3 lab=up}
C {ipin.sym} 0 820 0 0 {name=p4 lab=dn}
C {ipin.sym} 0 500 0 0 {name=p5 lab=en}
C {ipin.sym} 280 1310 0 0 {name=p6 lab=icp5}
C {ipin.sym} 700 1310 0 0 {name=p7 lab=icp4}
C {ipin.sym} 1120 1310 0 0 {name=p8 lab=icp3}
C {ipin.sym} 1540 1310 0 0 {name=p9 lab=icp2}
C {ipin.sym} 1960 1310 0 0 {name=p10 lab=icp1}
C {ipin.sym} 2380 1310 0 0 {name=p11 lab=icp0}
C {ipin.sym} 2500 440 0 0 {name=p12 lab=ib}
C {opin.sym} 8100 500 0 0 {name=p13 lab=out}
T {switch drive} 200 -80 0 0 0.4 0.4 {}
N 0 500 80 500 {lab=en}
N 80 100 80 360 {lab=en}
N 80 360 80 500 {lab=en}
N 80 500 80 660 {lab=en}
N 80 660 80 920 {lab=en}
N 80 100 180 100 {lab=en}
N 80 360 680 360 {lab=en}
N 80 660 180 660 {lab=en}
N 80 920 680 920 {lab=en}
N 200 0 220 0 {lab=vdd}
N 220 0 720 0 {lab=vdd}
N 720 0 1320 0 {lab=vdd}
N 1320 0 1780 0 {lab=vdd}
N 220 0 220 70 {lab=vdd}
N 720 0 720 70 {lab=vdd}
N 1320 0 1320 70 {lab=vdd}
N 1780 0 1780 70 {lab=vdd}
N 200 460 720 460 {lab=vss}
N 720 460 1320 460 {lab=vss}
N 1320 460 1780 460 {lab=vss}
N 720 390 720 460 {lab=vss}
N 1320 390 1320 460 {lab=vss}
N 1780 390 1780 460 {lab=vss}
N 0 260 640 260 {lab=up}
N 640 260 680 260 {lab=up}
N 640 100 640 260 {lab=up}
N 640 100 680 100 {lab=up}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 100 300 100 {lab=vdd}
C {lab_pin.sym} 300 100 0 1 {name=l1 lab=vdd}
T {nand, sized for one inverter load} 360 94 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 100 800 100 {lab=vdd}
C {lab_pin.sym} 800 100 0 1 {name=l2 lab=vdd}
T {nand, sized for one inverter load} 860 94 0 0 0.2 0.2 {}
N 220 130 220 170 {lab=upn}
N 220 170 720 170 {lab=upn}
N 720 130 720 170 {lab=upn}
N 720 170 720 230 {lab=upn}
N 720 170 1160 170 {lab=upn}
C {lab_wire.sym} 1000 170 0 0 {name=l203 lab=upn}
N 1160 170 1240 170 {lab=upn}
C {sg13g2_pr/cap_cpara.sym} 1160 200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1160 230 0 1 {name=l3 lab=vss}
T {wire estimate} 1120 242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 260 800 260 {lab=vss}
C {lab_pin.sym} 800 260 0 1 {name=l4 lab=vss}
T {stacked pair, twice the width} 860 254 0 0 0.2 0.2 {}
N 720 290 720 310 {lab=xu}
N 720 310 720 330 {lab=xu}
N 720 310 1100 310 {lab=xu}
C {lab_wire.sym} 1000 310 0 0 {name=l204 lab=xu}
C {sg13g2_pr/cap_cpara.sym} 1100 340 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l5 lab=vss}
T {wire estimate} 1070 382 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 360 800 360 {lab=vss}
C {lab_pin.sym} 800 360 0 1 {name=l6 lab=vss}
T {stacked pair, twice the width} 860 354 0 0 0.2 0.2 {}
N 1240 100 1280 100 {lab=upn}
N 1240 100 1240 170 {lab=upn}
N 1240 170 1240 360 {lab=upn}
N 1240 360 1280 360 {lab=upn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 100 1400 100 {lab=vdd}
C {lab_pin.sym} 1400 100 0 1 {name=l7 lab=vdd}
T {fanout of three into the driver} 1460 94 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 360 1400 360 {lab=vss}
C {lab_pin.sym} 1400 360 0 1 {name=l8 lab=vss}
T {half the pmos width} 1460 354 0 0 0.2 0.2 {}
N 1320 130 1320 230 {lab=upp}
N 1320 230 1320 330 {lab=upp}
N 1320 230 1600 230 {lab=upp}
C {lab_wire.sym} 1560 230 0 0 {name=l205 lab=upp}
N 1600 230 1700 230 {lab=upp}
C {sg13g2_pr/cap_cpara.sym} 1600 260 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 290 0 1 {name=l9 lab=vss}
T {wire estimate} 1560 302 0 0 0.2 0.2 {}
N 1700 100 1740 100 {lab=upp}
N 1700 100 1700 230 {lab=upp}
N 1700 230 1700 360 {lab=upp}
N 1700 360 1740 360 {lab=upp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 100 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 100 1860 100 {lab=vdd}
C {lab_pin.sym} 1860 100 0 1 {name=l10 lab=vdd}
T {last stage, full upg swing in a 200 ps pulse} 1920 94 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 360 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 360 1860 360 {lab=vss}
C {lab_pin.sym} 1860 360 0 1 {name=l11 lab=vss}
T {last stage, half the pmos width} 1920 354 0 0 0.2 0.2 {}
N 1780 130 1780 230 {lab=upg}
N 1780 230 1780 330 {lab=upg}
N 1780 230 2060 230 {lab=upg}
N 2060 230 2140 230 {lab=upg}
C {sg13g2_pr/cap_cpara.sym} 2060 260 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2060 290 0 1 {name=l12 lab=vss}
T {wire estimate} 2020 302 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 230 0 1 {name=l13 lab=upg}
C {lab_pin.sym} 200 560 0 0 {name=l14 lab=vdd}
N 200 560 220 560 {lab=vdd}
N 220 560 720 560 {lab=vdd}
N 720 560 1320 560 {lab=vdd}
N 220 560 220 630 {lab=vdd}
N 720 560 720 630 {lab=vdd}
N 1320 560 1320 630 {lab=vdd}
C {lab_pin.sym} 200 1020 0 0 {name=l15 lab=vss}
N 200 1020 720 1020 {lab=vss}
N 720 1020 1320 1020 {lab=vss}
N 720 950 720 1020 {lab=vss}
N 1320 950 1320 1020 {lab=vss}
N 0 820 640 820 {lab=dn}
N 640 820 680 820 {lab=dn}
N 640 660 640 820 {lab=dn}
N 640 660 680 660 {lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 660 300 660 {lab=vdd}
C {lab_pin.sym} 300 660 0 1 {name=l16 lab=vdd}
T {nand, as on the up side} 360 654 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 660 800 660 {lab=vdd}
C {lab_pin.sym} 800 660 0 1 {name=l17 lab=vdd}
T {nand, as on the up side} 860 654 0 0 0.2 0.2 {}
N 220 690 220 730 {lab=dnn}
N 220 730 720 730 {lab=dnn}
N 720 690 720 730 {lab=dnn}
N 720 730 720 790 {lab=dnn}
N 720 730 1160 730 {lab=dnn}
C {lab_wire.sym} 1000 730 0 0 {name=l206 lab=dnn}
N 1160 730 1240 730 {lab=dnn}
C {sg13g2_pr/cap_cpara.sym} 1160 760 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1160 790 0 1 {name=l18 lab=vss}
T {wire estimate} 1120 802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 820 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 820 800 820 {lab=vss}
C {lab_pin.sym} 800 820 0 1 {name=l19 lab=vss}
T {stacked pair, twice the width} 860 814 0 0 0.2 0.2 {}
N 720 850 720 870 {lab=xd}
N 720 870 720 890 {lab=xd}
N 720 870 1100 870 {lab=xd}
C {lab_wire.sym} 1000 870 0 0 {name=l207 lab=xd}
C {sg13g2_pr/cap_cpara.sym} 1100 900 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l20 lab=vss}
T {wire estimate} 1070 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 920 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 920 800 920 {lab=vss}
C {lab_pin.sym} 800 920 0 1 {name=l21 lab=vss}
T {stacked pair, twice the width} 860 914 0 0 0.2 0.2 {}
N 1240 660 1280 660 {lab=dnn}
N 1240 660 1240 730 {lab=dnn}
N 1240 730 1240 920 {lab=dnn}
N 1240 920 1280 920 {lab=dnn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 660 1400 660 {lab=vdd}
C {lab_pin.sym} 1400 660 0 1 {name=l22 lab=vdd}
T {last stage as on upg, one inverter fewer} 1460 654 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 920 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 920 1400 920 {lab=vss}
C {lab_pin.sym} 1400 920 0 1 {name=l23 lab=vss}
T {last stage, half the pmos width} 1460 914 0 0 0.2 0.2 {}
N 1320 690 1320 790 {lab=dng}
N 1320 790 1320 890 {lab=dng}
N 1320 790 2060 790 {lab=dng}
N 2060 790 2140 790 {lab=dng}
C {sg13g2_pr/cap_cpara.sym} 2060 820 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2060 850 0 1 {name=l24 lab=vss}
T {wire estimate} 2020 862 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 790 0 1 {name=l25 lab=dng}
T {code inverters for the pmos code switches} 300 1090 0 0 0.4 0.4 {}
C {lab_pin.sym} 300 1160 0 0 {name=l26 lab=vdd}
N 300 1160 420 1160 {lab=vdd}
N 420 1160 840 1160 {lab=vdd}
N 840 1160 1260 1160 {lab=vdd}
N 1260 1160 1680 1160 {lab=vdd}
N 1680 1160 2100 1160 {lab=vdd}
N 2100 1160 2520 1160 {lab=vdd}
C {lab_pin.sym} 300 1460 0 0 {name=l27 lab=vss}
N 300 1460 420 1460 {lab=vss}
N 420 1460 840 1460 {lab=vss}
N 840 1460 1260 1460 {lab=vss}
N 1260 1460 1680 1460 {lab=vss}
N 1680 1460 2100 1460 {lab=vss}
N 2100 1460 2520 1460 {lab=vss}
N 280 1310 360 1310 {lab=icp5}
N 360 1240 380 1240 {lab=icp5}
N 360 1240 360 1310 {lab=icp5}
N 360 1310 360 1380 {lab=icp5}
N 360 1380 380 1380 {lab=icp5}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1240 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 1160 420 1210 {lab=vdd}
N 420 1240 500 1240 {lab=vdd}
C {lab_pin.sym} 500 1240 0 1 {name=l28 lab=vdd}
T {static code, minimum size} 560 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1380 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1410 420 1460 {lab=vss}
N 420 1380 500 1380 {lab=vss}
C {lab_pin.sym} 500 1380 0 1 {name=l29 lab=vss}
T {static code, minimum size} 560 1374 0 0 0.2 0.2 {}
N 420 1270 420 1310 {lab=icpb5}
N 420 1310 420 1350 {lab=icpb5}
N 420 1310 500 1310 {lab=icpb5}
C {lab_pin.sym} 500 1310 0 1 {name=l30 lab=icpb5}
N 700 1310 780 1310 {lab=icp4}
N 780 1240 800 1240 {lab=icp4}
N 780 1240 780 1310 {lab=icp4}
N 780 1310 780 1380 {lab=icp4}
N 780 1380 800 1380 {lab=icp4}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1240 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 840 1160 840 1210 {lab=vdd}
N 840 1240 920 1240 {lab=vdd}
C {lab_pin.sym} 920 1240 0 1 {name=l31 lab=vdd}
T {static code, minimum size} 980 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1380 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 1410 840 1460 {lab=vss}
N 840 1380 920 1380 {lab=vss}
C {lab_pin.sym} 920 1380 0 1 {name=l32 lab=vss}
T {static code, minimum size} 980 1374 0 0 0.2 0.2 {}
N 840 1270 840 1310 {lab=icpb4}
N 840 1310 840 1350 {lab=icpb4}
N 840 1310 920 1310 {lab=icpb4}
C {lab_pin.sym} 920 1310 0 1 {name=l33 lab=icpb4}
N 1120 1310 1200 1310 {lab=icp3}
N 1200 1240 1220 1240 {lab=icp3}
N 1200 1240 1200 1310 {lab=icp3}
N 1200 1310 1200 1380 {lab=icp3}
N 1200 1380 1220 1380 {lab=icp3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1240 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1260 1160 1260 1210 {lab=vdd}
N 1260 1240 1340 1240 {lab=vdd}
C {lab_pin.sym} 1340 1240 0 1 {name=l34 lab=vdd}
T {static code, minimum size} 1400 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1380 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 1410 1260 1460 {lab=vss}
N 1260 1380 1340 1380 {lab=vss}
C {lab_pin.sym} 1340 1380 0 1 {name=l35 lab=vss}
T {static code, minimum size} 1400 1374 0 0 0.2 0.2 {}
N 1260 1270 1260 1310 {lab=icpb3}
N 1260 1310 1260 1350 {lab=icpb3}
N 1260 1310 1340 1310 {lab=icpb3}
C {lab_pin.sym} 1340 1310 0 1 {name=l36 lab=icpb3}
N 1540 1310 1620 1310 {lab=icp2}
N 1620 1240 1640 1240 {lab=icp2}
N 1620 1240 1620 1310 {lab=icp2}
N 1620 1310 1620 1380 {lab=icp2}
N 1620 1380 1640 1380 {lab=icp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1240 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 1160 1680 1210 {lab=vdd}
N 1680 1240 1760 1240 {lab=vdd}
C {lab_pin.sym} 1760 1240 0 1 {name=l37 lab=vdd}
T {static code, minimum size} 1820 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1380 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 1410 1680 1460 {lab=vss}
N 1680 1380 1760 1380 {lab=vss}
C {lab_pin.sym} 1760 1380 0 1 {name=l38 lab=vss}
T {static code, minimum size} 1820 1374 0 0 0.2 0.2 {}
N 1680 1270 1680 1310 {lab=icpb2}
N 1680 1310 1680 1350 {lab=icpb2}
N 1680 1310 1760 1310 {lab=icpb2}
C {lab_pin.sym} 1760 1310 0 1 {name=l39 lab=icpb2}
N 1960 1310 2040 1310 {lab=icp1}
N 2040 1240 2060 1240 {lab=icp1}
N 2040 1240 2040 1310 {lab=icp1}
N 2040 1310 2040 1380 {lab=icp1}
N 2040 1380 2060 1380 {lab=icp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1240 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2100 1160 2100 1210 {lab=vdd}
N 2100 1240 2180 1240 {lab=vdd}
C {lab_pin.sym} 2180 1240 0 1 {name=l40 lab=vdd}
T {static code, minimum size} 2240 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1380 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2100 1410 2100 1460 {lab=vss}
N 2100 1380 2180 1380 {lab=vss}
C {lab_pin.sym} 2180 1380 0 1 {name=l41 lab=vss}
T {static code, minimum size} 2240 1374 0 0 0.2 0.2 {}
N 2100 1270 2100 1310 {lab=icpb1}
N 2100 1310 2100 1350 {lab=icpb1}
N 2100 1310 2180 1310 {lab=icpb1}
C {lab_pin.sym} 2180 1310 0 1 {name=l42 lab=icpb1}
N 2380 1310 2460 1310 {lab=icp0}
N 2460 1240 2480 1240 {lab=icp0}
N 2460 1240 2460 1310 {lab=icp0}
N 2460 1310 2460 1380 {lab=icp0}
N 2460 1380 2480 1380 {lab=icp0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1240 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 1160 2520 1210 {lab=vdd}
N 2520 1240 2600 1240 {lab=vdd}
C {lab_pin.sym} 2600 1240 0 1 {name=l43 lab=vdd}
T {static code, minimum size} 2660 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1380 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 1410 2520 1460 {lab=vss}
N 2520 1380 2600 1380 {lab=vss}
C {lab_pin.sym} 2600 1380 0 1 {name=l44 lab=vss}
T {static code, minimum size} 2660 1374 0 0 0.2 0.2 {}
N 2520 1270 2520 1310 {lab=icpb0}
N 2520 1310 2520 1350 {lab=icpb0}
N 2520 1310 2600 1310 {lab=icpb0}
C {lab_pin.sym} 2600 1310 0 1 {name=l45 lab=icpb0}
T {reference} 2900 -80 0 0 0.4 0.4 {}
N 2500 440 2920 440 {lab=ib}
N 2920 440 2920 470 {lab=ib}
N 2920 440 3100 440 {lab=ib}
N 3100 440 3200 440 {lab=ib}
N 3100 440 3100 580 {lab=ib}
N 2960 580 3100 580 {lab=ib}
N 3100 580 3200 580 {lab=ib}
N 3200 580 3480 580 {lab=ib}
C {sg13g2_pr/cap_cmim.sym} 3200 610 0 0 {name=C102 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 640 0 1 {name=l46 lab=vss}
T {1 pF on the nmos cascode gate} 3120 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 470 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 500 0 1 {name=l47 lab=vss}
T {wire estimate} 3160 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2920 500 0 1 {name=R1 w=1u l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {18 kohm, 0.18 V at 10 uA puts the current devices that far into saturation} 2640 494 0 1 0.2 0.2 {}
N 2920 530 2920 540 {lab=vbn}
N 2920 540 2920 550 {lab=vbn}
N 2920 540 3040 540 {lab=vbn}
N 3040 540 3040 700 {lab=vbn}
N 2960 700 3040 700 {lab=vbn}
N 3040 700 3200 700 {lab=vbn}
C {lab_wire.sym} 3160 700 0 0 {name=l208 lab=vbn}
N 3200 700 3280 700 {lab=vbn}
N 3280 700 3480 700 {lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 3200 730 0 0 {name=C100 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 760 0 1 {name=l48 lab=vss}
T {4 pF, holds vbn against the switching kicks} 3120 772 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3280 730 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 760 0 1 {name=l49 lab=vss}
T {wire estimate} 3300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 580 0 1 {name=M27 l=0.52u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 580 2840 580 {lab=vss}
C {lab_pin.sym} 2840 580 0 0 {name=l50 lab=vss}
T {five unit cascodes, the nmos reference} 2640 574 0 1 0.2 0.2 {}
N 2920 610 2920 640 {lab=rc}
N 2920 640 2920 670 {lab=rc}
N 2920 640 2700 640 {lab=rc}
C {lab_wire.sym} 2800 640 0 0 {name=l209 lab=rc}
C {sg13g2_pr/cap_cpara.sym} 2700 670 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 700 0 0 {name=l51 lab=vss}
T {wire estimate} 2680 712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 700 0 1 {name=M28 l=0.88u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 700 2840 700 {lab=vss}
C {lab_pin.sym} 2840 700 0 0 {name=l52 lab=vss}
T {five unit current devices, set vbn} 2640 694 0 1 0.2 0.2 {}
N 2920 730 2920 760 {lab=rs}
N 2920 760 2920 790 {lab=rs}
N 2920 760 2700 760 {lab=rs}
C {lab_wire.sym} 2800 760 0 0 {name=l210 lab=rs}
C {sg13g2_pr/cap_cpara.sym} 2700 790 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 820 0 0 {name=l53 lab=vss}
T {wire estimate} 2680 832 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 820 0 1 {name=M29 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 820 2840 820 {lab=vss}
C {lab_pin.sym} 2840 820 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2960 820 0 1 {name=l55 lab=vdd}
T {five unit switches, replica of the pulse switch drop} 2640 814 0 1 0.2 0.2 {}
N 2920 850 2920 910 {lab=rt}
C {lab_pin.sym} 2920 880 0 0 {name=l211 lab=rt}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 940 0 1 {name=M30 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 940 2840 940 {lab=vss}
C {lab_pin.sym} 2840 940 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 2960 940 0 1 {name=l57 lab=vdd}
T {five unit switches, replica of the code switch drop} 2640 934 0 1 0.2 0.2 {}
N 2920 970 2920 1020 {lab=vss}
C {lab_pin.sym} 2840 1020 0 0 {name=l58 lab=vss}
N 2840 1020 2920 1020 {lab=vss}
N 2920 1020 3520 1020 {lab=vss}
C {lab_pin.sym} 3440 0 0 0 {name=l59 lab=vdd}
N 3440 0 3520 0 {lab=vdd}
N 3520 0 5120 0 {lab=vdd}
N 3520 0 3520 30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 60 0 0 {name=M38 l=0.13u w=3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 60 0 0 {name=l60 lab=vss}
N 3520 60 3600 60 {lab=vdd}
C {lab_pin.sym} 3600 60 0 1 {name=l61 lab=vdd}
T {five unit switches, replica of the code switch drop} 3780 54 0 0 0.2 0.2 {}
N 3520 90 3520 150 {lab=pt}
C {lab_pin.sym} 3520 120 0 1 {name=l212 lab=pt}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 180 0 0 {name=M37 l=0.13u w=3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 180 0 0 {name=l62 lab=vss}
N 3520 180 3600 180 {lab=vdd}
C {lab_pin.sym} 3600 180 0 1 {name=l63 lab=vdd}
T {five unit switches, replica of the pulse switch drop} 3780 174 0 0 0.2 0.2 {}
N 3520 210 3520 240 {lab=ps}
N 3520 240 3520 270 {lab=ps}
N 3520 240 3680 240 {lab=ps}
C {lab_wire.sym} 3640 240 0 0 {name=l213 lab=ps}
C {sg13g2_pr/cap_cpara.sym} 3680 270 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3680 300 0 1 {name=l64 lab=vss}
T {wire estimate} 3780 264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=M36 l=0.3u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 300 3600 300 {lab=vdd}
C {lab_pin.sym} 3600 300 0 1 {name=l65 lab=vdd}
T {five unit current devices, set vbp} 3780 294 0 0 0.2 0.2 {}
N 3520 330 3520 360 {lab=pc}
N 3520 360 3520 390 {lab=pc}
N 3520 360 3680 360 {lab=pc}
C {lab_wire.sym} 3640 360 0 0 {name=l214 lab=pc}
C {sg13g2_pr/cap_cpara.sym} 3680 390 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3680 420 0 1 {name=l66 lab=vss}
T {wire estimate} 3780 384 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 420 0 0 {name=M35 l=0.18u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 420 3600 420 {lab=vdd}
C {lab_pin.sym} 3600 420 0 1 {name=l67 lab=vdd}
T {five unit cascodes, the pmos reference} 3780 414 0 0 0.2 0.2 {}
N 3520 450 3520 460 {lab=vbp}
N 3520 460 3520 470 {lab=vbp}
N 3520 460 3400 460 {lab=vbp}
N 3400 460 3400 300 {lab=vbp}
N 3400 300 3480 300 {lab=vbp}
N 3520 460 4020 460 {lab=vbp}
N 4020 460 4100 460 {lab=vbp}
C {sg13g2_pr/rppd.sym} 3520 500 0 0 {name=R2 w=1u l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same drop as R1, for the pmos side} 3780 486 0 0 0.2 0.2 {}
N 3520 530 3520 540 {lab=vbpc}
N 3520 540 3520 550 {lab=vbpc}
N 3520 540 3440 540 {lab=vbpc}
N 3440 540 3440 420 {lab=vbpc}
N 3440 420 3480 420 {lab=vbpc}
N 3520 540 4400 540 {lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 580 0 0 {name=M31 l=0.52u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 580 3600 580 {lab=vss}
C {lab_pin.sym} 3600 580 0 1 {name=l68 lab=vss}
T {copy of M27, pulls the same 10 uA through R2} 3780 574 0 0 0.2 0.2 {}
N 3520 610 3520 640 {lab=tc}
N 3520 640 3520 670 {lab=tc}
N 3520 640 3680 640 {lab=tc}
C {lab_wire.sym} 3640 640 0 0 {name=l215 lab=tc}
C {sg13g2_pr/cap_cpara.sym} 3680 670 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3680 700 0 1 {name=l69 lab=vss}
T {wire estimate} 3780 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 700 0 0 {name=M32 l=0.88u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 700 3600 700 {lab=vss}
C {lab_pin.sym} 3600 700 0 1 {name=l70 lab=vss}
T {copy of M28} 3780 694 0 0 0.2 0.2 {}
N 3520 730 3520 760 {lab=ts}
N 3520 760 3520 790 {lab=ts}
N 3520 760 3680 760 {lab=ts}
C {lab_wire.sym} 3640 760 0 0 {name=l216 lab=ts}
C {sg13g2_pr/cap_cpara.sym} 3680 790 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3680 820 0 1 {name=l71 lab=vss}
T {wire estimate} 3780 784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 820 0 0 {name=M33 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 820 0 0 {name=l72 lab=vdd}
N 3520 820 3600 820 {lab=vss}
C {lab_pin.sym} 3600 820 0 1 {name=l73 lab=vss}
T {copy of M29} 3780 814 0 0 0.2 0.2 {}
N 3520 850 3520 910 {lab=tt}
C {lab_pin.sym} 3520 880 0 1 {name=l217 lab=tt}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 940 0 0 {name=M34 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 940 0 0 {name=l74 lab=vdd}
N 3520 940 3600 940 {lab=vss}
C {lab_pin.sym} 3600 940 0 1 {name=l75 lab=vss}
T {copy of M30} 3780 934 0 0 0.2 0.2 {}
N 3520 970 3520 1020 {lab=vss}
N 3520 1020 5120 1020 {lab=vss}
T {bias decoupling} 4040 320 0 0 0.3 0.3 {}
N 4100 460 4260 460 {lab=vbp}
C {lab_pin.sym} 4260 460 0 1 {name=l76 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 4100 430 0 0 {name=C101 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4100 400 0 0 {name=l77 lab=vdd}
T {4 pF, holds vbp against the switching kicks} 4060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4020 490 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4020 520 0 1 {name=l78 lab=vss}
T {wire estimate} 4000 482 0 1 0.2 0.2 {}
N 4400 540 4480 540 {lab=vbpc}
N 4480 540 4560 540 {lab=vbpc}
C {lab_pin.sym} 4560 540 0 1 {name=l79 lab=vbpc}
C {sg13g2_pr/cap_cmim.sym} 4400 510 0 0 {name=C103 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 480 0 0 {name=l80 lab=vdd}
T {1 pF on the pmos cascode gate} 4440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4480 570 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4480 600 0 1 {name=l81 lab=vss}
T {wire estimate} 4420 612 0 0 0.2 0.2 {}
T {binary legs, bit k has 2^k unit legs in one device} 5100 -80 0 0 0.4 0.4 {}
T {code switch, pmos
unit 0.6 / 0.13 um, minimum length leaks least} 4960 48 0 1 0.2 0.2 {}
T {pulse switch, pmos
unit 0.6 / 0.13 um, its drop is copied in the reference} 4960 168 0 1 0.2 0.2 {}
T {current device, pmos
unit 1.8 / 0.3 um, kept small to store little charge} 4960 288 0 1 0.2 0.2 {}
T {cascode, pmos
unit 1.8 / 0.18 um, holds the match from 0.3 to 0.7 VDD} 4960 408 0 1 0.2 0.2 {}
T {cascode, nmos
unit 1.75 / 0.52 um, the nmos output resistance is poor without it} 4960 568 0 1 0.2 0.2 {}
T {current device, nmos
unit 1.75 / 0.88 um, its stored charge balances the pmos side} 4960 688 0 1 0.2 0.2 {}
T {pulse switch, nmos
unit 0.3 / 0.13 um, its drop is copied in the reference} 4960 808 0 1 0.2 0.2 {}
T {code switch, nmos
unit 0.3 / 0.13 um, minimum length leaks least} 4960 928 0 1 0.2 0.2 {}
N 5120 0 5620 0 {lab=vdd}
N 5120 1020 5620 1020 {lab=vss}
N 5120 0 5120 30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 60 0 0 {name=M43 l=0.13u w=19.2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 60 0 0 {name=l82 lab=icpb5}
N 5120 60 5200 60 {lab=vdd}
C {lab_pin.sym} 5200 60 0 1 {name=l83 lab=vdd}
T {32 units, bit 5} 5260 54 0 0 0.2 0.2 {}
N 5120 90 5120 150 {lab=pa5}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 180 0 0 {name=M44 l=0.13u w=19.2u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 180 0 0 {name=l84 lab=upg}
N 5120 180 5200 180 {lab=vdd}
C {lab_pin.sym} 5200 180 0 1 {name=l85 lab=vdd}
T {32 units, bit 5} 5260 174 0 0 0.2 0.2 {}
N 5120 210 5120 240 {lab=ps5}
N 5120 240 5120 270 {lab=ps5}
N 5120 240 5360 240 {lab=ps5}
C {sg13g2_pr/cap_cpara.sym} 5360 270 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5360 300 0 1 {name=l86 lab=vss}
T {leg wire estimate} 5450 264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 300 0 0 {name=M45 l=0.3u w=57.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 300 0 0 {name=l87 lab=vbp}
N 5120 300 5200 300 {lab=vdd}
C {lab_pin.sym} 5200 300 0 1 {name=l88 lab=vdd}
T {32 units, bit 5} 5260 294 0 0 0.2 0.2 {}
N 5120 330 5120 360 {lab=pc5}
N 5120 360 5120 390 {lab=pc5}
N 5120 360 5360 360 {lab=pc5}
C {sg13g2_pr/cap_cpara.sym} 5360 390 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5360 420 0 1 {name=l89 lab=vss}
T {leg wire estimate} 5450 384 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 420 0 0 {name=M46 l=0.18u w=57.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 420 0 0 {name=l90 lab=vbpc}
N 5120 420 5200 420 {lab=vdd}
C {lab_pin.sym} 5200 420 0 1 {name=l91 lab=vdd}
T {32 units, bit 5} 5260 414 0 0 0.2 0.2 {}
N 5120 450 5120 500 {lab=out}
N 5120 500 5120 550 {lab=out}
N 5120 500 5620 500 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 580 0 0 {name=M42 l=0.52u w=56u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 580 0 0 {name=l92 lab=ib}
N 5120 580 5200 580 {lab=vss}
C {lab_pin.sym} 5200 580 0 1 {name=l93 lab=vss}
T {32 units, bit 5} 5260 574 0 0 0.2 0.2 {}
N 5120 610 5120 640 {lab=nc5}
N 5120 640 5120 670 {lab=nc5}
N 5120 640 5360 640 {lab=nc5}
C {sg13g2_pr/cap_cpara.sym} 5360 670 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5360 700 0 1 {name=l94 lab=vss}
T {leg wire estimate} 5450 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 700 0 0 {name=M41 l=0.88u w=56u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 700 0 0 {name=l95 lab=vbn}
N 5120 700 5200 700 {lab=vss}
C {lab_pin.sym} 5200 700 0 1 {name=l96 lab=vss}
T {32 units, bit 5} 5260 694 0 0 0.2 0.2 {}
N 5120 730 5120 760 {lab=ns5}
N 5120 760 5120 790 {lab=ns5}
N 5120 760 5360 760 {lab=ns5}
C {sg13g2_pr/cap_cpara.sym} 5360 790 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5360 820 0 1 {name=l97 lab=vss}
T {leg wire estimate} 5450 784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 820 0 0 {name=M40 l=0.13u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 820 0 0 {name=l98 lab=dng}
N 5120 820 5200 820 {lab=vss}
C {lab_pin.sym} 5200 820 0 1 {name=l99 lab=vss}
T {32 units, bit 5} 5260 814 0 0 0.2 0.2 {}
N 5120 850 5120 910 {lab=na5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 940 0 0 {name=M39 l=0.13u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 940 0 0 {name=l100 lab=icp5}
N 5120 940 5200 940 {lab=vss}
C {lab_pin.sym} 5200 940 0 1 {name=l101 lab=vss}
T {32 units, bit 5} 5260 934 0 0 0.2 0.2 {}
N 5120 970 5120 1020 {lab=vss}
N 5620 0 6120 0 {lab=vdd}
N 5620 1020 6120 1020 {lab=vss}
N 5620 0 5620 30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 60 0 0 {name=M51 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 60 0 0 {name=l102 lab=icpb4}
N 5620 60 5700 60 {lab=vdd}
C {lab_pin.sym} 5700 60 0 1 {name=l103 lab=vdd}
T {16 units, bit 4} 5760 54 0 0 0.2 0.2 {}
N 5620 90 5620 150 {lab=pa4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 180 0 0 {name=M52 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 180 0 0 {name=l104 lab=upg}
N 5620 180 5700 180 {lab=vdd}
C {lab_pin.sym} 5700 180 0 1 {name=l105 lab=vdd}
T {16 units, bit 4} 5760 174 0 0 0.2 0.2 {}
N 5620 210 5620 240 {lab=ps4}
N 5620 240 5620 270 {lab=ps4}
N 5620 240 5860 240 {lab=ps4}
C {sg13g2_pr/cap_cpara.sym} 5860 270 0 0 {name=C25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5860 300 0 1 {name=l106 lab=vss}
T {leg wire estimate} 5950 264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 300 0 0 {name=M53 l=0.3u w=28.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 300 0 0 {name=l107 lab=vbp}
N 5620 300 5700 300 {lab=vdd}
C {lab_pin.sym} 5700 300 0 1 {name=l108 lab=vdd}
T {16 units, bit 4} 5760 294 0 0 0.2 0.2 {}
N 5620 330 5620 360 {lab=pc4}
N 5620 360 5620 390 {lab=pc4}
N 5620 360 5860 360 {lab=pc4}
C {sg13g2_pr/cap_cpara.sym} 5860 390 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5860 420 0 1 {name=l109 lab=vss}
T {leg wire estimate} 5950 384 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 420 0 0 {name=M54 l=0.18u w=28.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 420 0 0 {name=l110 lab=vbpc}
N 5620 420 5700 420 {lab=vdd}
C {lab_pin.sym} 5700 420 0 1 {name=l111 lab=vdd}
T {16 units, bit 4} 5760 414 0 0 0.2 0.2 {}
N 5620 450 5620 500 {lab=out}
N 5620 500 5620 550 {lab=out}
N 5620 500 6120 500 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 580 0 0 {name=M50 l=0.52u w=28u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 580 0 0 {name=l112 lab=ib}
N 5620 580 5700 580 {lab=vss}
C {lab_pin.sym} 5700 580 0 1 {name=l113 lab=vss}
T {16 units, bit 4} 5760 574 0 0 0.2 0.2 {}
N 5620 610 5620 640 {lab=nc4}
N 5620 640 5620 670 {lab=nc4}
N 5620 640 5860 640 {lab=nc4}
C {sg13g2_pr/cap_cpara.sym} 5860 670 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5860 700 0 1 {name=l114 lab=vss}
T {leg wire estimate} 5950 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 700 0 0 {name=M49 l=0.88u w=28u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 700 0 0 {name=l115 lab=vbn}
N 5620 700 5700 700 {lab=vss}
C {lab_pin.sym} 5700 700 0 1 {name=l116 lab=vss}
T {16 units, bit 4} 5760 694 0 0 0.2 0.2 {}
N 5620 730 5620 760 {lab=ns4}
N 5620 760 5620 790 {lab=ns4}
N 5620 760 5860 760 {lab=ns4}
C {sg13g2_pr/cap_cpara.sym} 5860 790 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5860 820 0 1 {name=l117 lab=vss}
T {leg wire estimate} 5950 784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 820 0 0 {name=M48 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 820 0 0 {name=l118 lab=dng}
N 5620 820 5700 820 {lab=vss}
C {lab_pin.sym} 5700 820 0 1 {name=l119 lab=vss}
T {16 units, bit 4} 5760 814 0 0 0.2 0.2 {}
N 5620 850 5620 910 {lab=na4}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 940 0 0 {name=M47 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 940 0 0 {name=l120 lab=icp4}
N 5620 940 5700 940 {lab=vss}
C {lab_pin.sym} 5700 940 0 1 {name=l121 lab=vss}
T {16 units, bit 4} 5760 934 0 0 0.2 0.2 {}
N 5620 970 5620 1020 {lab=vss}
N 6120 0 6620 0 {lab=vdd}
N 6120 1020 6620 1020 {lab=vss}
N 6120 0 6120 30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 60 0 0 {name=M59 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6080 60 0 0 {name=l122 lab=icpb3}
N 6120 60 6200 60 {lab=vdd}
C {lab_pin.sym} 6200 60 0 1 {name=l123 lab=vdd}
T {8 units, bit 3} 6260 54 0 0 0.2 0.2 {}
N 6120 90 6120 150 {lab=pa3}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 180 0 0 {name=M60 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6080 180 0 0 {name=l124 lab=upg}
N 6120 180 6200 180 {lab=vdd}
C {lab_pin.sym} 6200 180 0 1 {name=l125 lab=vdd}
T {8 units, bit 3} 6260 174 0 0 0.2 0.2 {}
N 6120 210 6120 240 {lab=ps3}
N 6120 240 6120 270 {lab=ps3}
N 6120 240 6360 240 {lab=ps3}
C {sg13g2_pr/cap_cpara.sym} 6360 270 0 0 {name=C29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6360 300 0 1 {name=l126 lab=vss}
T {leg wire estimate} 6450 264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 300 0 0 {name=M61 l=0.3u w=14.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6080 300 0 0 {name=l127 lab=vbp}
N 6120 300 6200 300 {lab=vdd}
C {lab_pin.sym} 6200 300 0 1 {name=l128 lab=vdd}
T {8 units, bit 3} 6260 294 0 0 0.2 0.2 {}
N 6120 330 6120 360 {lab=pc3}
N 6120 360 6120 390 {lab=pc3}
N 6120 360 6360 360 {lab=pc3}
C {sg13g2_pr/cap_cpara.sym} 6360 390 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6360 420 0 1 {name=l129 lab=vss}
T {leg wire estimate} 6450 384 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 420 0 0 {name=M62 l=0.18u w=14.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6080 420 0 0 {name=l130 lab=vbpc}
N 6120 420 6200 420 {lab=vdd}
C {lab_pin.sym} 6200 420 0 1 {name=l131 lab=vdd}
T {8 units, bit 3} 6260 414 0 0 0.2 0.2 {}
N 6120 450 6120 500 {lab=out}
N 6120 500 6120 550 {lab=out}
N 6120 500 6620 500 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 580 0 0 {name=M58 l=0.52u w=14u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6080 580 0 0 {name=l132 lab=ib}
N 6120 580 6200 580 {lab=vss}
C {lab_pin.sym} 6200 580 0 1 {name=l133 lab=vss}
T {8 units, bit 3} 6260 574 0 0 0.2 0.2 {}
N 6120 610 6120 640 {lab=nc3}
N 6120 640 6120 670 {lab=nc3}
N 6120 640 6360 640 {lab=nc3}
C {sg13g2_pr/cap_cpara.sym} 6360 670 0 0 {name=C28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6360 700 0 1 {name=l134 lab=vss}
T {leg wire estimate} 6450 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 700 0 0 {name=M57 l=0.88u w=14u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6080 700 0 0 {name=l135 lab=vbn}
N 6120 700 6200 700 {lab=vss}
C {lab_pin.sym} 6200 700 0 1 {name=l136 lab=vss}
T {8 units, bit 3} 6260 694 0 0 0.2 0.2 {}
N 6120 730 6120 760 {lab=ns3}
N 6120 760 6120 790 {lab=ns3}
N 6120 760 6360 760 {lab=ns3}
C {sg13g2_pr/cap_cpara.sym} 6360 790 0 0 {name=C27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6360 820 0 1 {name=l137 lab=vss}
T {leg wire estimate} 6450 784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 820 0 0 {name=M56 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6080 820 0 0 {name=l138 lab=dng}
N 6120 820 6200 820 {lab=vss}
C {lab_pin.sym} 6200 820 0 1 {name=l139 lab=vss}
T {8 units, bit 3} 6260 814 0 0 0.2 0.2 {}
N 6120 850 6120 910 {lab=na3}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 940 0 0 {name=M55 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6080 940 0 0 {name=l140 lab=icp3}
N 6120 940 6200 940 {lab=vss}
C {lab_pin.sym} 6200 940 0 1 {name=l141 lab=vss}
T {8 units, bit 3} 6260 934 0 0 0.2 0.2 {}
N 6120 970 6120 1020 {lab=vss}
N 6620 0 7120 0 {lab=vdd}
N 6620 1020 7120 1020 {lab=vss}
N 6620 0 6620 30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 60 0 0 {name=M67 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 60 0 0 {name=l142 lab=icpb2}
N 6620 60 6700 60 {lab=vdd}
C {lab_pin.sym} 6700 60 0 1 {name=l143 lab=vdd}
T {4 units, bit 2} 6760 54 0 0 0.2 0.2 {}
N 6620 90 6620 150 {lab=pa2}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 180 0 0 {name=M68 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 180 0 0 {name=l144 lab=upg}
N 6620 180 6700 180 {lab=vdd}
C {lab_pin.sym} 6700 180 0 1 {name=l145 lab=vdd}
T {4 units, bit 2} 6760 174 0 0 0.2 0.2 {}
N 6620 210 6620 240 {lab=ps2}
N 6620 240 6620 270 {lab=ps2}
N 6620 240 6860 240 {lab=ps2}
C {sg13g2_pr/cap_cpara.sym} 6860 270 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6860 300 0 1 {name=l146 lab=vss}
T {leg wire estimate} 6950 264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 300 0 0 {name=M69 l=0.3u w=7.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 300 0 0 {name=l147 lab=vbp}
N 6620 300 6700 300 {lab=vdd}
C {lab_pin.sym} 6700 300 0 1 {name=l148 lab=vdd}
T {4 units, bit 2} 6760 294 0 0 0.2 0.2 {}
N 6620 330 6620 360 {lab=pc2}
N 6620 360 6620 390 {lab=pc2}
N 6620 360 6860 360 {lab=pc2}
C {sg13g2_pr/cap_cpara.sym} 6860 390 0 0 {name=C34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6860 420 0 1 {name=l149 lab=vss}
T {leg wire estimate} 6950 384 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 420 0 0 {name=M70 l=0.18u w=7.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 420 0 0 {name=l150 lab=vbpc}
N 6620 420 6700 420 {lab=vdd}
C {lab_pin.sym} 6700 420 0 1 {name=l151 lab=vdd}
T {4 units, bit 2} 6760 414 0 0 0.2 0.2 {}
N 6620 450 6620 500 {lab=out}
N 6620 500 6620 550 {lab=out}
N 6620 500 7120 500 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 580 0 0 {name=M66 l=0.52u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 580 0 0 {name=l152 lab=ib}
N 6620 580 6700 580 {lab=vss}
C {lab_pin.sym} 6700 580 0 1 {name=l153 lab=vss}
T {4 units, bit 2} 6760 574 0 0 0.2 0.2 {}
N 6620 610 6620 640 {lab=nc2}
N 6620 640 6620 670 {lab=nc2}
N 6620 640 6860 640 {lab=nc2}
C {sg13g2_pr/cap_cpara.sym} 6860 670 0 0 {name=C32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6860 700 0 1 {name=l154 lab=vss}
T {leg wire estimate} 6950 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 700 0 0 {name=M65 l=0.88u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 700 0 0 {name=l155 lab=vbn}
N 6620 700 6700 700 {lab=vss}
C {lab_pin.sym} 6700 700 0 1 {name=l156 lab=vss}
T {4 units, bit 2} 6760 694 0 0 0.2 0.2 {}
N 6620 730 6620 760 {lab=ns2}
N 6620 760 6620 790 {lab=ns2}
N 6620 760 6860 760 {lab=ns2}
C {sg13g2_pr/cap_cpara.sym} 6860 790 0 0 {name=C31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6860 820 0 1 {name=l157 lab=vss}
T {leg wire estimate} 6950 784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 820 0 0 {name=M64 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 820 0 0 {name=l158 lab=dng}
N 6620 820 6700 820 {lab=vss}
C {lab_pin.sym} 6700 820 0 1 {name=l159 lab=vss}
T {4 units, bit 2} 6760 814 0 0 0.2 0.2 {}
N 6620 850 6620 910 {lab=na2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 940 0 0 {name=M63 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 940 0 0 {name=l160 lab=icp2}
N 6620 940 6700 940 {lab=vss}
C {lab_pin.sym} 6700 940 0 1 {name=l161 lab=vss}
T {4 units, bit 2} 6760 934 0 0 0.2 0.2 {}
N 6620 970 6620 1020 {lab=vss}
N 7120 0 7620 0 {lab=vdd}
N 7120 1020 7620 1020 {lab=vss}
N 7120 0 7120 30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 60 0 0 {name=M75 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7080 60 0 0 {name=l162 lab=icpb1}
N 7120 60 7200 60 {lab=vdd}
C {lab_pin.sym} 7200 60 0 1 {name=l163 lab=vdd}
T {2 units, bit 1} 7260 54 0 0 0.2 0.2 {}
N 7120 90 7120 150 {lab=pa1}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 180 0 0 {name=M76 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7080 180 0 0 {name=l164 lab=upg}
N 7120 180 7200 180 {lab=vdd}
C {lab_pin.sym} 7200 180 0 1 {name=l165 lab=vdd}
T {2 units, bit 1} 7260 174 0 0 0.2 0.2 {}
N 7120 210 7120 240 {lab=ps1}
N 7120 240 7120 270 {lab=ps1}
N 7120 240 7360 240 {lab=ps1}
C {sg13g2_pr/cap_cpara.sym} 7360 270 0 0 {name=C37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7360 300 0 1 {name=l166 lab=vss}
T {leg wire estimate} 7450 264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 300 0 0 {name=M77 l=0.3u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7080 300 0 0 {name=l167 lab=vbp}
N 7120 300 7200 300 {lab=vdd}
C {lab_pin.sym} 7200 300 0 1 {name=l168 lab=vdd}
T {2 units, bit 1} 7260 294 0 0 0.2 0.2 {}
N 7120 330 7120 360 {lab=pc1}
N 7120 360 7120 390 {lab=pc1}
N 7120 360 7360 360 {lab=pc1}
C {sg13g2_pr/cap_cpara.sym} 7360 390 0 0 {name=C38 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7360 420 0 1 {name=l169 lab=vss}
T {leg wire estimate} 7450 384 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 420 0 0 {name=M78 l=0.18u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7080 420 0 0 {name=l170 lab=vbpc}
N 7120 420 7200 420 {lab=vdd}
C {lab_pin.sym} 7200 420 0 1 {name=l171 lab=vdd}
T {2 units, bit 1} 7260 414 0 0 0.2 0.2 {}
N 7120 450 7120 500 {lab=out}
N 7120 500 7120 550 {lab=out}
N 7120 500 7620 500 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 580 0 0 {name=M74 l=0.52u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7080 580 0 0 {name=l172 lab=ib}
N 7120 580 7200 580 {lab=vss}
C {lab_pin.sym} 7200 580 0 1 {name=l173 lab=vss}
T {2 units, bit 1} 7260 574 0 0 0.2 0.2 {}
N 7120 610 7120 640 {lab=nc1}
N 7120 640 7120 670 {lab=nc1}
N 7120 640 7360 640 {lab=nc1}
C {sg13g2_pr/cap_cpara.sym} 7360 670 0 0 {name=C36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7360 700 0 1 {name=l174 lab=vss}
T {leg wire estimate} 7450 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 700 0 0 {name=M73 l=0.88u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7080 700 0 0 {name=l175 lab=vbn}
N 7120 700 7200 700 {lab=vss}
C {lab_pin.sym} 7200 700 0 1 {name=l176 lab=vss}
T {2 units, bit 1} 7260 694 0 0 0.2 0.2 {}
N 7120 730 7120 760 {lab=ns1}
N 7120 760 7120 790 {lab=ns1}
N 7120 760 7360 760 {lab=ns1}
C {sg13g2_pr/cap_cpara.sym} 7360 790 0 0 {name=C35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7360 820 0 1 {name=l177 lab=vss}
T {leg wire estimate} 7450 784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 820 0 0 {name=M72 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7080 820 0 0 {name=l178 lab=dng}
N 7120 820 7200 820 {lab=vss}
C {lab_pin.sym} 7200 820 0 1 {name=l179 lab=vss}
T {2 units, bit 1} 7260 814 0 0 0.2 0.2 {}
N 7120 850 7120 910 {lab=na1}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 940 0 0 {name=M71 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7080 940 0 0 {name=l180 lab=icp1}
N 7120 940 7200 940 {lab=vss}
C {lab_pin.sym} 7200 940 0 1 {name=l181 lab=vss}
T {2 units, bit 1} 7260 934 0 0 0.2 0.2 {}
N 7120 970 7120 1020 {lab=vss}
N 7620 0 7620 30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 60 0 0 {name=M83 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 60 0 0 {name=l182 lab=icpb0}
N 7620 60 7700 60 {lab=vdd}
C {lab_pin.sym} 7700 60 0 1 {name=l183 lab=vdd}
T {1 unit, bit 0} 7760 54 0 0 0.2 0.2 {}
N 7620 90 7620 150 {lab=pa0}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 180 0 0 {name=M84 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 180 0 0 {name=l184 lab=upg}
N 7620 180 7700 180 {lab=vdd}
C {lab_pin.sym} 7700 180 0 1 {name=l185 lab=vdd}
T {1 unit, bit 0} 7760 174 0 0 0.2 0.2 {}
N 7620 210 7620 240 {lab=ps0}
N 7620 240 7620 270 {lab=ps0}
N 7620 240 7860 240 {lab=ps0}
C {sg13g2_pr/cap_cpara.sym} 7860 270 0 0 {name=C41 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7860 300 0 1 {name=l186 lab=vss}
T {leg wire estimate} 7950 264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 300 0 0 {name=M85 l=0.3u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 300 0 0 {name=l187 lab=vbp}
N 7620 300 7700 300 {lab=vdd}
C {lab_pin.sym} 7700 300 0 1 {name=l188 lab=vdd}
T {1 unit, bit 0} 7760 294 0 0 0.2 0.2 {}
N 7620 330 7620 360 {lab=pc0}
N 7620 360 7620 390 {lab=pc0}
N 7620 360 7860 360 {lab=pc0}
C {sg13g2_pr/cap_cpara.sym} 7860 390 0 0 {name=C42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7860 420 0 1 {name=l189 lab=vss}
T {leg wire estimate} 7950 384 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 420 0 0 {name=M86 l=0.18u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 420 0 0 {name=l190 lab=vbpc}
N 7620 420 7700 420 {lab=vdd}
C {lab_pin.sym} 7700 420 0 1 {name=l191 lab=vdd}
T {1 unit, bit 0} 7760 414 0 0 0.2 0.2 {}
N 7620 450 7620 500 {lab=out}
N 7620 500 7620 550 {lab=out}
N 7620 500 7960 500 {lab=out}
N 7960 500 8100 500 {lab=out}
C {sg13g2_pr/cap_cpara.sym} 7960 530 0 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7960 560 0 1 {name=l202 lab=vss}
T {wire to the filter} 7920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 580 0 0 {name=M82 l=0.52u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 580 0 0 {name=l192 lab=ib}
N 7620 580 7700 580 {lab=vss}
C {lab_pin.sym} 7700 580 0 1 {name=l193 lab=vss}
T {1 unit, bit 0} 7760 574 0 0 0.2 0.2 {}
N 7620 610 7620 640 {lab=nc0}
N 7620 640 7620 670 {lab=nc0}
N 7620 640 7860 640 {lab=nc0}
C {sg13g2_pr/cap_cpara.sym} 7860 670 0 0 {name=C40 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7860 700 0 1 {name=l194 lab=vss}
T {leg wire estimate} 7950 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 700 0 0 {name=M81 l=0.88u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 700 0 0 {name=l195 lab=vbn}
N 7620 700 7700 700 {lab=vss}
C {lab_pin.sym} 7700 700 0 1 {name=l196 lab=vss}
T {1 unit, bit 0} 7760 694 0 0 0.2 0.2 {}
N 7620 730 7620 760 {lab=ns0}
N 7620 760 7620 790 {lab=ns0}
N 7620 760 7860 760 {lab=ns0}
C {sg13g2_pr/cap_cpara.sym} 7860 790 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7860 820 0 1 {name=l197 lab=vss}
T {leg wire estimate} 7950 784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 820 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 820 0 0 {name=l198 lab=dng}
N 7620 820 7700 820 {lab=vss}
C {lab_pin.sym} 7700 820 0 1 {name=l199 lab=vss}
T {1 unit, bit 0} 7760 814 0 0 0.2 0.2 {}
N 7620 850 7620 910 {lab=na0}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 940 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 940 0 0 {name=l200 lab=icp0}
N 7620 940 7700 940 {lab=vss}
C {lab_pin.sym} 7700 940 0 1 {name=l201 lab=vss}
T {1 unit, bit 0} 7760 934 0 0 0.2 0.2 {}
N 7620 970 7620 1020 {lab=vss}
C {lab_pin.sym} 5120 120 0 1 {name=l218 lab=pa5}
C {lab_wire.sym} 5320 240 0 0 {name=l219 lab=ps5}
C {lab_wire.sym} 5320 360 0 0 {name=l220 lab=pc5}
C {lab_wire.sym} 5320 640 0 0 {name=l221 lab=nc5}
C {lab_wire.sym} 5320 760 0 0 {name=l222 lab=ns5}
C {lab_pin.sym} 5120 880 0 1 {name=l223 lab=na5}
C {lab_pin.sym} 5620 120 0 1 {name=l224 lab=pa4}
C {lab_wire.sym} 5820 240 0 0 {name=l225 lab=ps4}
C {lab_wire.sym} 5820 360 0 0 {name=l226 lab=pc4}
C {lab_wire.sym} 5820 640 0 0 {name=l227 lab=nc4}
C {lab_wire.sym} 5820 760 0 0 {name=l228 lab=ns4}
C {lab_pin.sym} 5620 880 0 1 {name=l229 lab=na4}
C {lab_pin.sym} 6120 120 0 1 {name=l230 lab=pa3}
C {lab_wire.sym} 6320 240 0 0 {name=l231 lab=ps3}
C {lab_wire.sym} 6320 360 0 0 {name=l232 lab=pc3}
C {lab_wire.sym} 6320 640 0 0 {name=l233 lab=nc3}
C {lab_wire.sym} 6320 760 0 0 {name=l234 lab=ns3}
C {lab_pin.sym} 6120 880 0 1 {name=l235 lab=na3}
C {lab_pin.sym} 6620 120 0 1 {name=l236 lab=pa2}
C {lab_wire.sym} 6820 240 0 0 {name=l237 lab=ps2}
C {lab_wire.sym} 6820 360 0 0 {name=l238 lab=pc2}
C {lab_wire.sym} 6820 640 0 0 {name=l239 lab=nc2}
C {lab_wire.sym} 6820 760 0 0 {name=l240 lab=ns2}
C {lab_pin.sym} 6620 880 0 1 {name=l241 lab=na2}
C {lab_pin.sym} 7120 120 0 1 {name=l242 lab=pa1}
C {lab_wire.sym} 7320 240 0 0 {name=l243 lab=ps1}
C {lab_wire.sym} 7320 360 0 0 {name=l244 lab=pc1}
C {lab_wire.sym} 7320 640 0 0 {name=l245 lab=nc1}
C {lab_wire.sym} 7320 760 0 0 {name=l246 lab=ns1}
C {lab_pin.sym} 7120 880 0 1 {name=l247 lab=na1}
C {lab_pin.sym} 7620 120 0 1 {name=l248 lab=pa0}
C {lab_wire.sym} 7820 240 0 0 {name=l249 lab=ps0}
C {lab_wire.sym} 7820 360 0 0 {name=l250 lab=pc0}
C {lab_wire.sym} 7820 640 0 0 {name=l251 lab=nc0}
C {lab_wire.sym} 7820 760 0 0 {name=l252 lab=ns0}
C {lab_pin.sym} 7620 880 0 1 {name=l253 lab=na0}
