v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 420 0 1 {name=p2 lab=vss}
C {iopin.sym} 2250 880 0 1 {name=p3 lab=cp}
C {opin.sym} 4400 1100 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -80 160 0 0 {name=p5 lab=vc_sel1}
C {ipin.sym} 300 160 0 0 {name=p6 lab=vc_sel0}
N -300 0 4100 0 {lab=vdd}
N -300 420 4100 420 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 0 20 50 {lab=vdd}
N 20 110 20 210 {lab=s1b}
N 20 270 20 420 {lab=vss}
N -20 80 -20 240 {lab=vc_sel1}
N -80 160 -20 160 {lab=vc_sel1}
N 20 160 100 160 {lab=s1b}
C {lab_pin.sym} 100 160 0 1 {name=l1 lab=s1b}
N 20 80 50 80 {lab=vdd}
N 50 80 50 0 {lab=vdd}
N 20 240 50 240 {lab=vss}
N 50 240 50 420 {lab=vss}
T {minimum inverter,
static select level} 110 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 80 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 0 400 50 {lab=vdd}
N 400 110 400 210 {lab=s0b}
N 400 270 400 420 {lab=vss}
N 360 80 360 240 {lab=vc_sel0}
N 300 160 360 160 {lab=vc_sel0}
N 400 160 480 160 {lab=s0b}
C {lab_pin.sym} 480 160 0 1 {name=l2 lab=s0b}
N 400 80 430 80 {lab=vdd}
N 430 80 430 0 {lab=vdd}
N 400 240 430 240 {lab=vss}
N 430 240 430 420 {lab=vss}
T {minimum inverter,
static select level} 490 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 80 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 80 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 240 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 340 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 0 780 50 {lab=vdd}
N 1040 0 1040 50 {lab=vdd}
N 780 110 780 160 {lab=pre}
N 1040 110 1040 160 {lab=pre}
N 780 160 1040 160 {lab=pre}
N 780 160 780 210 {lab=pre}
N 780 270 780 310 {lab=xp}
C {lab_pin.sym} 780 290 0 0 {name=l3 lab=xp}
N 780 370 780 420 {lab=vss}
N 740 80 740 240 {lab=s1b}
N 680 160 740 160 {lab=s1b}
C {lab_pin.sym} 680 160 0 0 {name=l4 lab=s1b}
N 1000 80 960 80 {lab=s0b}
C {lab_pin.sym} 960 80 0 0 {name=l5 lab=s0b}
N 740 340 680 340 {lab=s0b}
C {lab_pin.sym} 680 340 0 0 {name=l6 lab=s0b}
N 780 80 810 80 {lab=vdd}
N 810 80 810 0 {lab=vdd}
N 1040 80 1070 80 {lab=vdd}
N 1070 80 1070 0 {lab=vdd}
N 780 240 810 240 {lab=vss}
N 780 340 810 340 {lab=vss}
N 810 240 810 340 {lab=vss}
N 810 340 810 420 {lab=vss}
T {minimum nand, pre is
any preset selected} 870 215 0 0 0.2 0.2 {}
N 1040 160 1260 160 {lab=pre}
C {lab_pin.sym} 1180 160 0 0 {name=l7 lab=pre}
C {sg13g2_pr/cap_cpara.sym} 1100 290 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
N 1100 260 1100 160 {lab=pre}
N 1100 320 1100 420 {lab=vss}
T {wire estimate} 1115 322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 80 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 0 1300 50 {lab=vdd}
N 1300 110 1300 210 {lab=preb}
N 1300 270 1300 420 {lab=vss}
N 1260 80 1260 240 {lab=pre}
N 1300 160 1480 160 {lab=preb}
C {lab_pin.sym} 1480 160 0 1 {name=l8 lab=preb}
N 1300 80 1330 80 {lab=vdd}
N 1330 80 1330 0 {lab=vdd}
N 1300 240 1330 240 {lab=vss}
N 1330 240 1330 420 {lab=vss}
T {1u / 0.5u, drives the
ladder gate and the bypass} 1390 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1420 290 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X}
N 1420 260 1420 160 {lab=preb}
N 1420 320 1420 420 {lab=vss}
T {wire estimate} 1435 322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 80 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 80 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 240 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 340 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 0 1720 50 {lab=vdd}
N 1980 0 1980 50 {lab=vdd}
N 1720 110 1720 160 {lab=g50b}
N 1980 110 1980 160 {lab=g50b}
N 1720 160 1980 160 {lab=g50b}
N 1720 160 1720 210 {lab=g50b}
N 1720 270 1720 310 {lab=x50}
C {lab_pin.sym} 1720 290 0 0 {name=l9 lab=x50}
N 1720 370 1720 420 {lab=vss}
N 1680 80 1680 240 {lab=s1b}
N 1620 160 1680 160 {lab=s1b}
C {lab_pin.sym} 1620 160 0 0 {name=l10 lab=s1b}
N 1940 80 1900 80 {lab=vc_sel0}
C {lab_pin.sym} 1900 80 0 0 {name=l11 lab=vc_sel0}
N 1680 340 1620 340 {lab=vc_sel0}
C {lab_pin.sym} 1620 340 0 0 {name=l12 lab=vc_sel0}
N 1720 80 1750 80 {lab=vdd}
N 1750 80 1750 0 {lab=vdd}
N 1980 80 2010 80 {lab=vdd}
N 2010 80 2010 0 {lab=vdd}
N 1720 240 1750 240 {lab=vss}
N 1720 340 1750 340 {lab=vss}
N 1750 240 1750 340 {lab=vss}
N 1750 340 1750 420 {lab=vss}
T {minimum nand,
0.5 vdd tap select} 1810 215 0 0 0.2 0.2 {}
N 1980 160 2200 160 {lab=g50b}
C {lab_pin.sym} 2100 160 0 0 {name=l13 lab=g50b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 80 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 240 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2240 0 2240 50 {lab=vdd}
N 2240 110 2240 210 {lab=g50}
N 2240 270 2240 420 {lab=vss}
N 2200 80 2200 240 {lab=g50b}
N 2240 160 2400 160 {lab=g50}
C {lab_pin.sym} 2400 160 0 1 {name=l14 lab=g50}
N 2240 80 2270 80 {lab=vdd}
N 2270 80 2270 0 {lab=vdd}
N 2240 240 2270 240 {lab=vss}
N 2270 240 2270 420 {lab=vss}
T {minimum inverter, true
level for the nmos gate} 2310 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2360 290 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X}
N 2360 260 2360 160 {lab=g50}
N 2360 320 2360 420 {lab=vss}
T {wire estimate} 2375 322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 80 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 80 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 240 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 340 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 0 2660 50 {lab=vdd}
N 2920 0 2920 50 {lab=vdd}
N 2660 110 2660 160 {lab=g35b}
N 2920 110 2920 160 {lab=g35b}
N 2660 160 2920 160 {lab=g35b}
N 2660 160 2660 210 {lab=g35b}
N 2660 270 2660 310 {lab=x35}
C {lab_pin.sym} 2660 290 0 0 {name=l15 lab=x35}
N 2660 370 2660 420 {lab=vss}
N 2620 80 2620 240 {lab=vc_sel1}
N 2560 160 2620 160 {lab=vc_sel1}
C {lab_pin.sym} 2560 160 0 0 {name=l16 lab=vc_sel1}
N 2880 80 2840 80 {lab=s0b}
C {lab_pin.sym} 2840 80 0 0 {name=l17 lab=s0b}
N 2620 340 2560 340 {lab=s0b}
C {lab_pin.sym} 2560 340 0 0 {name=l18 lab=s0b}
N 2660 80 2690 80 {lab=vdd}
N 2690 80 2690 0 {lab=vdd}
N 2920 80 2950 80 {lab=vdd}
N 2950 80 2950 0 {lab=vdd}
N 2660 240 2690 240 {lab=vss}
N 2660 340 2690 340 {lab=vss}
N 2690 240 2690 340 {lab=vss}
N 2690 340 2690 420 {lab=vss}
T {minimum nand,
0.35 vdd tap select} 2750 215 0 0 0.2 0.2 {}
N 2920 160 3160 160 {lab=g35b}
C {lab_pin.sym} 3060 160 0 0 {name=l19 lab=g35b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 80 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 240 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3200 0 3200 50 {lab=vdd}
N 3200 110 3200 210 {lab=g35}
N 3200 270 3200 420 {lab=vss}
N 3160 80 3160 240 {lab=g35b}
N 3200 160 3360 160 {lab=g35}
C {lab_pin.sym} 3360 160 0 1 {name=l20 lab=g35}
N 3200 80 3230 80 {lab=vdd}
N 3230 80 3230 0 {lab=vdd}
N 3200 240 3230 240 {lab=vss}
N 3230 240 3230 420 {lab=vss}
T {minimum inverter, true
level for the nmos gate} 3270 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3320 290 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X}
N 3320 260 3320 160 {lab=g35}
N 3320 320 3320 420 {lab=vss}
T {wire estimate} 3335 322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 80 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 80 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 240 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 340 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 0 3620 50 {lab=vdd}
N 3880 0 3880 50 {lab=vdd}
N 3620 110 3620 160 {lab=g65b}
N 3880 110 3880 160 {lab=g65b}
N 3620 160 3880 160 {lab=g65b}
N 3620 160 3620 210 {lab=g65b}
N 3620 270 3620 310 {lab=x65}
C {lab_pin.sym} 3620 290 0 0 {name=l21 lab=x65}
N 3620 370 3620 420 {lab=vss}
N 3580 80 3580 240 {lab=vc_sel1}
N 3520 160 3580 160 {lab=vc_sel1}
C {lab_pin.sym} 3520 160 0 0 {name=l22 lab=vc_sel1}
N 3840 80 3800 80 {lab=vc_sel0}
C {lab_pin.sym} 3800 80 0 0 {name=l23 lab=vc_sel0}
N 3580 340 3520 340 {lab=vc_sel0}
C {lab_pin.sym} 3520 340 0 0 {name=l24 lab=vc_sel0}
N 3620 80 3650 80 {lab=vdd}
N 3650 80 3650 0 {lab=vdd}
N 3880 80 3910 80 {lab=vdd}
N 3910 80 3910 0 {lab=vdd}
N 3620 240 3650 240 {lab=vss}
N 3620 340 3650 340 {lab=vss}
N 3650 240 3650 340 {lab=vss}
N 3650 340 3650 420 {lab=vss}
T {minimum nand,
0.65 vdd tap select} 3710 215 0 0 0.2 0.2 {}
N 3880 160 4060 160 {lab=g65b}
C {lab_pin.sym} 4060 160 0 1 {name=l25 lab=g65b}
C {sg13g2_pr/cap_cpara.sym} 3980 290 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X}
N 3980 260 3980 160 {lab=g65b}
N 3980 320 3980 420 {lab=vss}
T {wire estimate} 3995 322 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 800 0 0 {name=l26 lab=vdd}
N 40 800 200 800 {lab=vdd}
C {lab_pin.sym} 0 1600 0 0 {name=l27 lab=vss}
N 0 1600 6000 1600 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 880 0 0 {name=M27 l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 800 120 850 {lab=vdd}
N 120 880 150 880 {lab=vdd}
N 150 880 150 800 {lab=vdd}
N 80 880 20 880 {lab=preb}
C {lab_pin.sym} 20 880 0 0 {name=l28 lab=preb}
T {80u in 40 fingers, about
25 ohm, taken off R3} 240 855 0 0 0.2 0.2 {}
N 120 910 120 990 {lab=lt}
N 120 950 440 950 {lab=lt}
C {lab_pin.sym} 120 950 0 0 {name=l29 lab=lt}
C {sg13g2_pr/rppd.sym} 120 1020 0 1 {name=R3 w=4u l=20.92u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7 units less the
gate resistance} 170 995 0 0 0.2 0.2 {}
N 120 1050 120 1110 {lab=t65}
N 120 1080 720 1080 {lab=t65}
C {lab_pin.sym} 120 1080 0 0 {name=l30 lab=t65}
C {sg13g2_pr/rppd.sym} 120 1140 0 1 {name=R4 w=4u l=8.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 units, 4u wide keeps
the head resistance small} 170 1115 0 0 0.2 0.2 {}
N 120 1170 120 1230 {lab=t50}
N 120 1200 1580 1200 {lab=t50}
C {lab_pin.sym} 120 1200 0 0 {name=l31 lab=t50}
C {sg13g2_pr/rppd.sym} 120 1260 0 1 {name=R5 w=4u l=8.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 units} 170 1245 0 0 0.2 0.2 {}
N 120 1290 120 1350 {lab=t35}
N 120 1320 1980 1320 {lab=t35}
C {lab_pin.sym} 120 1320 0 0 {name=l32 lab=t35}
C {sg13g2_pr/rppd.sym} 120 1380 0 1 {name=R6 w=4u l=21.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7 units, 4 k in all so
each tap sees near 1 k} 170 1355 0 0 0.2 0.2 {}
N 120 1410 120 1600 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 980 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l33 lab=vss}
T {wire estimate} 455 998 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1110 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 1140 0 0 {name=l34 lab=vss}
T {wire estimate} 455 1128 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1230 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 1260 0 0 {name=l35 lab=vss}
T {wire estimate} 455 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1350 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
N 440 1380 440 1600 {lab=vss}
T {wire estimate} 455 1368 0 0 0.2 0.2 {}
N 720 940 4100 940 {lab=cp}
N 2250 880 2250 940 {lab=cp}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 2 1 {name=M31 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1010 720 940 {lab=cp}
N 720 1070 720 1080 {lab=t65}
N 680 1040 640 1040 {lab=g65b}
C {lab_pin.sym} 640 1040 0 0 {name=l36 lab=g65b}
N 720 1040 750 1040 {lab=vdd}
N 750 1040 750 990 {lab=vdd}
C {lab_pin.sym} 750 990 0 1 {name=l37 lab=vdd}
T {pmos alone passes 0.65 vdd,
reverse biased when released} 830 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1120 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 1090 1120 940 {lab=cp}
N 1120 1150 1120 1200 {lab=t50}
N 1080 1120 1040 1120 {lab=g50}
C {lab_pin.sym} 1040 1120 0 0 {name=l38 lab=g50}
N 1120 1120 1150 1120 {lab=vss}
N 1150 1120 1150 1170 {lab=vss}
C {lab_pin.sym} 1150 1170 0 1 {name=l39 lab=vss}
T {2u, small for leakage,
the pmos carries the rest} 1230 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1120 2 1 {name=M30 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 1090 1580 940 {lab=cp}
N 1580 1150 1580 1200 {lab=t50}
N 1540 1120 1500 1120 {lab=g50b}
C {lab_pin.sym} 1500 1120 0 0 {name=l40 lab=g50b}
N 1580 1120 1610 1120 {lab=vdd}
N 1610 1120 1610 1070 {lab=vdd}
C {lab_pin.sym} 1610 1070 0 1 {name=l41 lab=vdd}
T {32u in 16 fingers, does
not leak when released} 1690 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1240 0 0 {name=M28 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 1210 1980 940 {lab=cp}
N 1980 1270 1980 1320 {lab=t35}
N 1940 1240 1900 1240 {lab=g35}
C {lab_pin.sym} 1900 1240 0 0 {name=l42 lab=g35}
N 1980 1240 2010 1240 {lab=vss}
N 2010 1240 2010 1290 {lab=vss}
C {lab_pin.sym} 2010 1290 0 1 {name=l43 lab=vss}
T {nmos alone passes 0.35 vdd,
4u, small for leakage} 2090 1215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1000 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
N 2400 970 2400 940 {lab=cp}
C {lab_pin.sym} 2400 1030 0 0 {name=l44 lab=vss}
T {wire from the pump} 2415 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2640 1000 0 1 {name=C12 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
N 2640 970 2640 940 {lab=cp}
N 2640 1030 2640 1080 {lab=vss}
C {lab_pin.sym} 2640 1080 0 0 {name=l45 lab=vss}
T {3 pF, smooths the
pump steps} 2660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1300 0 1 {name=R1 w=1u l=30.86u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3000 1270 3000 940 {lab=cp}
N 3000 1330 3000 1400 {lab=c1}
T {8 kohm, same width as
r_ref in the bias cell} 3035 1275 0 0 0.2 0.2 {}
N 3000 1400 6100 1400 {lab=c1}
C {lab_pin.sym} 3000 1400 0 0 {name=l46 lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1170 0 0 {name=M33 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3320 1140 3320 940 {lab=cp}
N 3320 1200 3320 1400 {lab=c1}
N 3280 1170 3240 1170 {lab=preb}
C {lab_pin.sym} 3240 1170 0 0 {name=l47 lab=preb}
N 3320 1170 3350 1170 {lab=vdd}
N 3350 1170 3350 1120 {lab=vdd}
C {lab_pin.sym} 3350 1120 0 1 {name=l48 lab=vdd}
T {32u in 16 fingers, shorts R1
while presetting and sees no
voltage in lock} 3420 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1170 2 1 {name=M32 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3720 1140 3720 940 {lab=cp}
N 3720 1200 3720 1400 {lab=c1}
N 3680 1170 3640 1170 {lab=pre}
C {lab_pin.sym} 3640 1170 0 0 {name=l49 lab=pre}
N 3720 1170 3750 1170 {lab=vss}
N 3750 1170 3750 1220 {lab=vss}
C {lab_pin.sym} 3750 1220 0 1 {name=l50 lab=vss}
T {8u in 4 fingers, sees no
voltage in lock, leaks little} 3820 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4100 1000 0 0 {name=R2 w=1u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4100 970 4100 940 {lab=cp}
N 4100 1030 4100 1100 {lab=vctrl}
N 4100 1100 4400 1100 {lab=vctrl}
T {500 ohm, keeps ring
kickback off the pump} 3880 975 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4260 1160 0 0 {name=C31 model=cparasitic C=10f spiceprefix=X}
N 4260 1130 4260 1100 {lab=vctrl}
C {lab_pin.sym} 4260 1190 0 0 {name=l51 lab=vss}
T {wire to the ring} 4275 1180 0 0 0.2 0.2 {}
T {eleven units of 73.8 um
square, 8.18 pF each,
90 pF in all} 3030 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 1500 0 1 {name=C1 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 3400 1470 3400 1400 {lab=c1}
N 3400 1530 3400 1600 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3850 1500 0 1 {name=C2 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 3850 1470 3850 1400 {lab=c1}
N 3850 1530 3850 1600 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4300 1500 0 1 {name=C3 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 4300 1470 4300 1400 {lab=c1}
N 4300 1530 4300 1600 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4750 1500 0 1 {name=C4 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 4750 1470 4750 1400 {lab=c1}
N 4750 1530 4750 1600 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5200 1500 0 1 {name=C5 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 5200 1470 5200 1400 {lab=c1}
N 5200 1530 5200 1600 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5650 1500 0 1 {name=C6 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 5650 1470 5650 1400 {lab=c1}
N 5650 1530 5650 1600 {lab=vss}
N 6100 1400 6100 1700 {lab=c1}
N 3400 1700 6100 1700 {lab=c1}
N 3300 1600 3300 1900 {lab=vss}
N 3300 1900 6000 1900 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 1800 0 1 {name=C7 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 3400 1770 3400 1700 {lab=c1}
N 3400 1830 3400 1900 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3850 1800 0 1 {name=C8 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 3850 1770 3850 1700 {lab=c1}
N 3850 1830 3850 1900 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4300 1800 0 1 {name=C9 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 4300 1770 4300 1700 {lab=c1}
N 4300 1830 4300 1900 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4750 1800 0 1 {name=C10 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 4750 1770 4750 1700 {lab=c1}
N 4750 1830 4750 1900 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5200 1800 0 1 {name=C11 model=cap_cmim w=73.8u l=73.8u m=1 spiceprefix=X}
N 5200 1770 5200 1700 {lab=c1}
N 5200 1830 5200 1900 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5650 1800 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
N 5650 1770 5650 1700 {lab=c1}
N 5650 1830 5650 1900 {lab=vss}
T {wire estimate} 5665 1818 0 0 0.2 0.2 {}
