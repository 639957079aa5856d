v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference} -2700 -100 0 0 0.4 0.4 {}
T {ring} 140 -100 0 0 0.4 0.4 {}
T {output buffer} 1460 -100 0 0 0.4 0.4 {}
T {band bit inverters} -2700 600 0 0 0.4 0.4 {}
T {band capacitors} 0 620 0 0 0.4 0.4 {}
C {iopin.sym} -2700 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2700 480 0 1 {name=p2 lab=vss}
C {ipin.sym} -2540 200 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -710 840 0 0 {name=p4 lab=band4}
C {ipin.sym} -1160 840 0 0 {name=p5 lab=band3}
C {ipin.sym} -1610 840 0 0 {name=p6 lab=band2}
C {ipin.sym} -2060 840 0 0 {name=p7 lab=band1}
C {ipin.sym} -2510 840 0 0 {name=p8 lab=band0}
C {ipin.sym} -1960 360 0 0 {name=p9 lab=ib}
C {opin.sym} 1960 240 0 0 {name=p10 lab=out}
N -2700 0 1860 0 {lab=vdd}
N -2700 480 1860 480 {lab=vss}

C {sg13g2_pr/rppd.sym} -2400 60 0 0 {name=RCP w=0.5u l=28.846u model=rppd body=vss spiceprefix=X b=0 m=1}
N -2400 0 -2400 30 {lab=vdd}
N -2400 90 -2400 150 {lab=sp}
T {15 kohm, matches the
pmos half to the nmos half} -2150 40 0 0 0.2 0.2 {}
N -2400 120 -2240 120 {lab=sp}
C {lab_wire.sym} -2320 120 0 0 {name=l1 lab=sp}
C {sg13g2_pr/cap_cpara.sym} -2240 150 0 0 {name=CW33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -2240 180 0 0 {name=l2 lab=vss}
T {local strap} -2150 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2420 180 0 0 {name=MCP l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2400 180 0 1 {name=l3 lab=vdd}
T {with RCP, sets the gain
below mid window} -2150 170 0 0 0.2 0.2 {}
N -2440 180 -2440 300 {lab=vctrl}
N -2540 200 -2440 200 {lab=vctrl}
N -2400 210 -2400 270 {lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} -2420 300 0 0 {name=MCN l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2400 300 0 1 {name=l4 lab=vss}
T {with RCN, sets the gain
above mid window} -2150 290 0 0 0.2 0.2 {}
N -2400 330 -2400 390 {lab=sn}
N -2400 360 -2240 360 {lab=sn}
C {lab_wire.sym} -2320 360 0 0 {name=l5 lab=sn}
C {sg13g2_pr/cap_cpara.sym} -2240 390 0 0 {name=CW32 model=cparasitic C=2f spiceprefix=X}
N -2240 420 -2240 480 {lab=vss}
T {local strap} -2150 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2400 420 0 0 {name=RCN w=0.5u l=15.385u model=rppd body=vss spiceprefix=X b=0 m=1}
N -2400 450 -2400 480 {lab=vss}
T {8 kohm, keeps the gain
up when hot} -2150 410 0 0 0.2 0.2 {}

N -1960 360 -1540 360 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 420 0 0 {name=MIB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1900 360 -1900 390 {lab=ib}
N -1940 360 -1940 420 {lab=ib}
N -1900 420 -1900 480 {lab=vss}
T {diode for ib, long
for mirror accuracy} -1720 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1800 390 0 0 {name=CW34 model=cparasitic C=2f spiceprefix=X}
N -1800 420 -1800 480 {lab=vss}
T {local strap} -1720 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 420 0 0 {name=MFIX l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1540 360 -1540 420 {lab=ib}
N -1500 240 -1500 390 {lab=vp}
N -1500 420 -1500 480 {lab=vss}
T {three times ib, the
part that rises
when hot} -1410 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 420 0 0 {name=MX l=2u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1200 420 0 0 {name=l6 lab=vdd}
N -1160 240 -1160 390 {lab=vp}
N -1160 420 -1160 480 {lab=vss}
T {gate at vdd, the part
that falls when hot
and at low supply} -1070 390 0 0 0.2 0.2 {}

N -2400 240 -820 240 {lab=vp}
C {lab_wire.sym} -1300 240 0 0 {name=l7 lab=vp}
C {sg13g2_pr/cap_cpara.sym} -920 270 0 0 {name=CW30 model=cparasitic C=10f spiceprefix=X}
N -920 300 -920 480 {lab=vss}
T {bias line to
three stages} -905 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -980 120 0 0 {name=CVP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N -980 0 -980 90 {lab=vdd}
N -980 150 -980 240 {lab=vp}
T {150 fF, holds vp
against gate kick} -965 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 120 0 0 {name=MPD l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -820 0 -820 120 {lab=vdd}
N -820 150 -820 240 {lab=vp}
N -860 120 -860 200 {lab=vp}
N -860 200 -820 200 {lab=vp}
N -820 200 -520 200 {lab=vp}
T {one finger of MPS,
mirror ratio 28} -730 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 120 0 0 {name=MPM l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -520 200 -520 120 {lab=vp}
N -480 0 -480 120 {lab=vdd}
N -480 150 -480 390 {lab=vn}
T {same as MPD, feeds
the nmos side} -390 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 420 0 0 {name=MND l=0.26u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 420 -520 360 {lab=vn}
N -520 360 -480 360 {lab=vn}
N -480 420 -480 480 {lab=vss}
T {one finger of MNS,
mirror ratio 28} -390 410 0 0 0.2 0.2 {}
N -480 300 -100 300 {lab=vn}
C {lab_wire.sym} -400 300 0 0 {name=l8 lab=vn}
C {sg13g2_pr/cap_cmim.sym} -280 330 0 0 {name=CVN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N -280 360 -280 480 {lab=vss}
T {150 fF, holds vn
against gate kick} -265 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 330 0 0 {name=CW31 model=cparasitic C=10f spiceprefix=X}
N -100 360 -100 480 {lab=vss}
T {bias line to
three stages} -85 365 0 0 0.2 0.2 {}

N 100 240 160 240 {lab=x1}
C {lab_pin.sym} 100 240 0 0 {name=l9 lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 0 {name=MPS1 l=0.26u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 60 0 0 {name=l10 lab=vp}
N 200 0 200 60 {lab=vdd}
T {28 fingers, wide so
the ring keeps its
speed when hot} 400 30 0 0 0.2 0.2 {}
N 200 90 200 150 {lab=a1}
N 200 120 310 120 {lab=a1}
C {lab_wire.sym} 270 120 0 0 {name=l11 lab=a1}
C {sg13g2_pr/cap_cpara.sym} 310 150 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 310 180 0 0 {name=l12 lab=vss}
T {strap to the
starving drain} 400 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 180 0 0 {name=MP1 l=0.26u w=84u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 1 {name=l13 lab=vdd}
T {2 lmin, light gate load
for the top band, power
for the jitter budget} 400 170 0 0 0.2 0.2 {}
N 160 180 160 300 {lab=x1}
N 200 210 200 270 {lab=x2}
N 200 240 600 240 {lab=x2}
C {lab_wire.sym} 350 240 0 0 {name=l14 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 300 0 0 {name=MN1 l=0.26u w=34u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 300 0 1 {name=l15 lab=vss}
T {2 lmin, light gate load
for the top band, power
for the jitter budget} 400 280 0 0 0.2 0.2 {}
N 200 330 200 390 {lab=b1}
N 200 360 310 360 {lab=b1}
C {lab_wire.sym} 270 360 0 0 {name=l16 lab=b1}
C {sg13g2_pr/cap_cpara.sym} 310 390 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 310 420 0 0 {name=l17 lab=vss}
T {strap to the
starving drain} 400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 420 0 0 {name=MNS1 l=0.26u w=109.2u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 420 0 0 {name=l18 lab=vn}
N 200 420 200 480 {lab=vss}
T {28 fingers, wide so
the ring keeps its
speed when hot} 400 400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MPS2 l=0.26u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 60 0 0 {name=l19 lab=vp}
N 640 0 640 60 {lab=vdd}
T {28 fingers, wide so
the ring keeps its
speed when hot} 840 30 0 0 0.2 0.2 {}
N 640 90 640 150 {lab=a2}
N 640 120 750 120 {lab=a2}
C {lab_wire.sym} 710 120 0 0 {name=l20 lab=a2}
C {sg13g2_pr/cap_cpara.sym} 750 150 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 180 0 0 {name=l21 lab=vss}
T {strap to the
starving drain} 840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 180 0 0 {name=MP2 l=0.26u w=84u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 180 0 1 {name=l22 lab=vdd}
T {2 lmin, light gate load
for the top band, power
for the jitter budget} 840 170 0 0 0.2 0.2 {}
N 600 180 600 300 {lab=x2}
N 640 210 640 270 {lab=x3}
N 640 240 1040 240 {lab=x3}
C {lab_wire.sym} 790 240 0 0 {name=l23 lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=MN2 l=0.26u w=34u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 300 0 1 {name=l24 lab=vss}
T {2 lmin, light gate load
for the top band, power
for the jitter budget} 840 280 0 0 0.2 0.2 {}
N 640 330 640 390 {lab=b2}
N 640 360 750 360 {lab=b2}
C {lab_wire.sym} 710 360 0 0 {name=l25 lab=b2}
C {sg13g2_pr/cap_cpara.sym} 750 390 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 420 0 0 {name=l26 lab=vss}
T {strap to the
starving drain} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=MNS2 l=0.26u w=109.2u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l27 lab=vn}
N 640 420 640 480 {lab=vss}
T {28 fingers, wide so
the ring keeps its
speed when hot} 840 400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1060 60 0 0 {name=MPS3 l=0.26u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 60 0 0 {name=l28 lab=vp}
N 1080 0 1080 60 {lab=vdd}
T {28 fingers, wide so
the ring keeps its
speed when hot} 1280 30 0 0 0.2 0.2 {}
N 1080 90 1080 150 {lab=a3}
N 1080 120 1190 120 {lab=a3}
C {lab_wire.sym} 1150 120 0 0 {name=l29 lab=a3}
C {sg13g2_pr/cap_cpara.sym} 1190 150 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1190 180 0 0 {name=l30 lab=vss}
T {strap to the
starving drain} 1280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 180 0 0 {name=MP3 l=0.26u w=84u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 180 0 1 {name=l31 lab=vdd}
T {2 lmin, light gate load
for the top band, power
for the jitter budget} 1280 170 0 0 0.2 0.2 {}
N 1040 180 1040 300 {lab=x3}
N 1080 210 1080 270 {lab=x1}
N 1080 240 1480 240 {lab=x1}
C {lab_wire.sym} 1230 240 0 0 {name=l32 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 300 0 0 {name=MN3 l=0.26u w=34u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 1 {name=l33 lab=vss}
T {2 lmin, light gate load
for the top band, power
for the jitter budget} 1280 280 0 0 0.2 0.2 {}
N 1080 330 1080 390 {lab=b3}
N 1080 360 1190 360 {lab=b3}
C {lab_wire.sym} 1150 360 0 0 {name=l34 lab=b3}
C {sg13g2_pr/cap_cpara.sym} 1190 390 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1190 420 0 0 {name=l35 lab=vss}
T {strap to the
starving drain} 1280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 420 0 0 {name=MNS3 l=0.26u w=109.2u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 420 0 0 {name=l36 lab=vn}
N 1080 420 1080 480 {lab=vss}
T {28 fingers, wide so
the ring keeps its
speed when hot} 1280 400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=MO1P l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 0 1520 180 {lab=vdd}
T {small, light load
on x1} 1540 100 0 0 0.2 0.2 {}
N 1480 180 1480 300 {lab=x1}
N 1520 210 1520 270 {lab=y}
N 1520 240 1760 240 {lab=y}
C {lab_wire.sym} 1600 240 0 0 {name=l37 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MO1N l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 300 1520 480 {lab=vss}
T {small, light load
on x1} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 270 0 0 {name=CW35 model=cparasitic C=2f spiceprefix=X}
N 1640 300 1640 480 {lab=vss}
T {local strap} 1655 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 180 0 0 {name=MO2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 0 1800 180 {lab=vdd}
T {drives the PWCL stage
and the divider input} 1820 100 0 0 0.2 0.2 {}
N 1760 180 1760 300 {lab=y}
N 1800 210 1800 270 {lab=out}
N 1800 240 1960 240 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 300 0 0 {name=MO2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 300 1800 480 {lab=vss}
T {drives the PWCL stage
and the divider input} 1820 350 0 0 0.2 0.2 {}

N -2700 700 -560 700 {lab=vdd}
C {lab_pin.sym} -2700 700 0 0 {name=l38 lab=vdd}
N -2700 1000 -480 1000 {lab=vss}
C {lab_pin.sym} -2700 1000 0 0 {name=l39 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -2420 780 0 0 {name=MBP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2400 700 -2400 780 {lab=vdd}
T {minimum inverter} -2340 730 0 0 0.2 0.2 {}
N -2440 780 -2440 900 {lab=band0}
N -2510 840 -2440 840 {lab=band0}
N -2400 810 -2400 870 {lab=bn0}
N -2400 840 -2280 840 {lab=bn0}
C {lab_wire.sym} -2320 840 0 0 {name=l40 lab=bn0}
C {sg13g2_pr/cap_cpara.sym} -2280 870 0 0 {name=CW25 model=cparasitic C=3f spiceprefix=X}
N -2280 900 -2280 1000 {lab=vss}
T {bit line to
three switches} -2200 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2420 900 0 0 {name=MBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2400 900 -2400 1000 {lab=vss}
T {minimum inverter} -2370 945 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1970 780 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1950 700 -1950 780 {lab=vdd}
T {minimum inverter} -1890 730 0 0 0.2 0.2 {}
N -1990 780 -1990 900 {lab=band1}
N -2060 840 -1990 840 {lab=band1}
N -1950 810 -1950 870 {lab=bn1}
N -1950 840 -1830 840 {lab=bn1}
C {lab_wire.sym} -1870 840 0 0 {name=l41 lab=bn1}
C {sg13g2_pr/cap_cpara.sym} -1830 870 0 0 {name=CW26 model=cparasitic C=3f spiceprefix=X}
N -1830 900 -1830 1000 {lab=vss}
T {bit line to
three switches} -1750 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1970 900 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1950 900 -1950 1000 {lab=vss}
T {minimum inverter} -1920 945 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1520 780 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1500 700 -1500 780 {lab=vdd}
T {minimum inverter} -1440 730 0 0 0.2 0.2 {}
N -1540 780 -1540 900 {lab=band2}
N -1610 840 -1540 840 {lab=band2}
N -1500 810 -1500 870 {lab=bn2}
N -1500 840 -1380 840 {lab=bn2}
C {lab_wire.sym} -1420 840 0 0 {name=l42 lab=bn2}
C {sg13g2_pr/cap_cpara.sym} -1380 870 0 0 {name=CW27 model=cparasitic C=3f spiceprefix=X}
N -1380 900 -1380 1000 {lab=vss}
T {bit line to
three switches} -1300 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 900 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1500 900 -1500 1000 {lab=vss}
T {minimum inverter} -1470 945 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1070 780 0 0 {name=MBP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1050 700 -1050 780 {lab=vdd}
T {minimum inverter} -990 730 0 0 0.2 0.2 {}
N -1090 780 -1090 900 {lab=band3}
N -1160 840 -1090 840 {lab=band3}
N -1050 810 -1050 870 {lab=bn3}
N -1050 840 -930 840 {lab=bn3}
C {lab_wire.sym} -970 840 0 0 {name=l43 lab=bn3}
C {sg13g2_pr/cap_cpara.sym} -930 870 0 0 {name=CW28 model=cparasitic C=3f spiceprefix=X}
N -930 900 -930 1000 {lab=vss}
T {bit line to
three switches} -850 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1070 900 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1050 900 -1050 1000 {lab=vss}
T {minimum inverter} -1020 945 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -620 780 0 0 {name=MBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -600 700 -600 780 {lab=vdd}
T {minimum inverter} -540 730 0 0 0.2 0.2 {}
N -640 780 -640 900 {lab=band4}
N -710 840 -640 840 {lab=band4}
N -600 810 -600 870 {lab=bn4}
N -600 840 -480 840 {lab=bn4}
C {lab_wire.sym} -520 840 0 0 {name=l44 lab=bn4}
C {sg13g2_pr/cap_cpara.sym} -480 870 0 0 {name=CW29 model=cparasitic C=3f spiceprefix=X}
N -480 900 -480 1000 {lab=vss}
T {bit line to
three switches} -400 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 900 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -600 900 -600 1000 {lab=vss}
T {minimum inverter} -570 945 0 0 0.2 0.2 {}

N 0 740 1560 740 {lab=x1}
C {lab_pin.sym} 0 740 0 0 {name=l45 lab=x1}
C {sg13g2_pr/cap_cpara.sym} 80 770 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
N 80 800 80 1010 {lab=vss}
T {runs past the
band caps} 100 840 0 0 0.2 0.2 {}
N 0 1010 1700 1010 {lab=vss}
C {lab_pin.sym} 0 1010 0 0 {name=l46 lab=vss}
N 200 740 200 770 {lab=x1}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CB10 model=cap_cmim w=4.9u l=4.9u m=1 spiceprefix=X}
T {one band unit, 36 fF,
sets the step and
the lowest band} 330 780 0 0 0.2 0.2 {}
N 200 830 200 890 {lab=s10}
N 200 860 320 860 {lab=s10}
C {lab_wire.sym} 290 860 0 0 {name=l47 lab=s10}
C {sg13g2_pr/cap_cpara.sym} 320 890 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
N 320 920 320 1010 {lab=vss}
T {cap to switch
strap} 395 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 920 0 0 {name=MS10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 920 0 0 {name=l48 lab=bn0}
N 200 920 200 1010 {lab=vss}
T {ron c near 50 ps, small
junction when open} 215 965 0 0 0.2 0.2 {}
N 540 740 540 770 {lab=x1}
C {sg13g2_pr/cap_cmim.sym} 540 800 0 0 {name=CB11 model=cap_cmim w=6.93u l=6.93u m=1 spiceprefix=X}
T {2 band units} 670 780 0 0 0.2 0.2 {}
N 540 830 540 890 {lab=s11}
N 540 860 660 860 {lab=s11}
C {lab_wire.sym} 630 860 0 0 {name=l49 lab=s11}
C {sg13g2_pr/cap_cpara.sym} 660 890 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
N 660 920 660 1010 {lab=vss}
T {cap to switch
strap} 735 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 920 0 0 {name=MS11 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 920 0 0 {name=l50 lab=bn1}
N 540 920 540 1010 {lab=vss}
T {ron c near 50 ps, small
junction when open} 555 965 0 0 0.2 0.2 {}
N 880 740 880 770 {lab=x1}
C {sg13g2_pr/cap_cmim.sym} 880 800 0 0 {name=CB12 model=cap_cmim w=9.8u l=9.8u m=1 spiceprefix=X}
T {4 band units} 1010 780 0 0 0.2 0.2 {}
N 880 830 880 890 {lab=s12}
N 880 860 1000 860 {lab=s12}
C {lab_wire.sym} 970 860 0 0 {name=l51 lab=s12}
C {sg13g2_pr/cap_cpara.sym} 1000 890 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
N 1000 920 1000 1010 {lab=vss}
T {cap to switch
strap} 1075 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 920 0 0 {name=MS12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 920 0 0 {name=l52 lab=bn2}
N 880 920 880 1010 {lab=vss}
T {ron c near 50 ps, small
junction when open} 895 965 0 0 0.2 0.2 {}
N 1220 740 1220 770 {lab=x1}
C {sg13g2_pr/cap_cmim.sym} 1220 800 0 0 {name=CB13 model=cap_cmim w=13.859u l=13.859u m=1 spiceprefix=X}
T {8 band units} 1350 780 0 0 0.2 0.2 {}
N 1220 830 1220 890 {lab=s13}
N 1220 860 1340 860 {lab=s13}
C {lab_wire.sym} 1310 860 0 0 {name=l53 lab=s13}
C {sg13g2_pr/cap_cpara.sym} 1340 890 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
N 1340 920 1340 1010 {lab=vss}
T {cap to switch
strap} 1415 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MS13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 920 0 0 {name=l54 lab=bn3}
N 1220 920 1220 1010 {lab=vss}
T {ron c near 50 ps, small
junction when open} 1235 965 0 0 0.2 0.2 {}
N 1560 740 1560 770 {lab=x1}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=CB14 model=cap_cmim w=19.6u l=19.6u m=1 spiceprefix=X}
T {16 band units} 1690 780 0 0 0.2 0.2 {}
N 1560 830 1560 890 {lab=s14}
N 1560 860 1680 860 {lab=s14}
C {lab_wire.sym} 1650 860 0 0 {name=l55 lab=s14}
C {sg13g2_pr/cap_cpara.sym} 1680 890 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
N 1680 920 1680 1010 {lab=vss}
T {cap to switch
strap} 1755 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 920 0 0 {name=MS14 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 920 0 0 {name=l56 lab=bn4}
N 1560 920 1560 1010 {lab=vss}
T {ron c near 50 ps, small
junction when open} 1575 965 0 0 0.2 0.2 {}

N 0 1080 1560 1080 {lab=x2}
C {lab_pin.sym} 0 1080 0 0 {name=l57 lab=x2}
C {sg13g2_pr/cap_cpara.sym} 80 1110 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
N 80 1140 80 1350 {lab=vss}
T {runs past the
band caps} 100 1180 0 0 0.2 0.2 {}
N 0 1350 1700 1350 {lab=vss}
C {lab_pin.sym} 0 1350 0 0 {name=l58 lab=vss}
N 200 1080 200 1110 {lab=x2}
C {sg13g2_pr/cap_cmim.sym} 200 1140 0 0 {name=CB20 model=cap_cmim w=4.9u l=4.9u m=1 spiceprefix=X}
T {one band unit, 36 fF,
sets the step and
the lowest band} 330 1120 0 0 0.2 0.2 {}
N 200 1170 200 1230 {lab=s20}
N 200 1200 320 1200 {lab=s20}
C {lab_wire.sym} 290 1200 0 0 {name=l59 lab=s20}
C {sg13g2_pr/cap_cpara.sym} 320 1230 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
N 320 1260 320 1350 {lab=vss}
T {cap to switch
strap} 395 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1260 0 0 {name=MS20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1260 0 0 {name=l60 lab=bn0}
N 200 1260 200 1350 {lab=vss}
T {ron c near 50 ps, small
junction when open} 215 1305 0 0 0.2 0.2 {}
N 540 1080 540 1110 {lab=x2}
C {sg13g2_pr/cap_cmim.sym} 540 1140 0 0 {name=CB21 model=cap_cmim w=6.93u l=6.93u m=1 spiceprefix=X}
T {2 band units} 670 1120 0 0 0.2 0.2 {}
N 540 1170 540 1230 {lab=s21}
N 540 1200 660 1200 {lab=s21}
C {lab_wire.sym} 630 1200 0 0 {name=l61 lab=s21}
C {sg13g2_pr/cap_cpara.sym} 660 1230 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
N 660 1260 660 1350 {lab=vss}
T {cap to switch
strap} 735 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MS21 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1260 0 0 {name=l62 lab=bn1}
N 540 1260 540 1350 {lab=vss}
T {ron c near 50 ps, small
junction when open} 555 1305 0 0 0.2 0.2 {}
N 880 1080 880 1110 {lab=x2}
C {sg13g2_pr/cap_cmim.sym} 880 1140 0 0 {name=CB22 model=cap_cmim w=9.8u l=9.8u m=1 spiceprefix=X}
T {4 band units} 1010 1120 0 0 0.2 0.2 {}
N 880 1170 880 1230 {lab=s22}
N 880 1200 1000 1200 {lab=s22}
C {lab_wire.sym} 970 1200 0 0 {name=l63 lab=s22}
C {sg13g2_pr/cap_cpara.sym} 1000 1230 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
N 1000 1260 1000 1350 {lab=vss}
T {cap to switch
strap} 1075 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1260 0 0 {name=MS22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1260 0 0 {name=l64 lab=bn2}
N 880 1260 880 1350 {lab=vss}
T {ron c near 50 ps, small
junction when open} 895 1305 0 0 0.2 0.2 {}
N 1220 1080 1220 1110 {lab=x2}
C {sg13g2_pr/cap_cmim.sym} 1220 1140 0 0 {name=CB23 model=cap_cmim w=13.859u l=13.859u m=1 spiceprefix=X}
T {8 band units} 1350 1120 0 0 0.2 0.2 {}
N 1220 1170 1220 1230 {lab=s23}
N 1220 1200 1340 1200 {lab=s23}
C {lab_wire.sym} 1310 1200 0 0 {name=l65 lab=s23}
C {sg13g2_pr/cap_cpara.sym} 1340 1230 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
N 1340 1260 1340 1350 {lab=vss}
T {cap to switch
strap} 1415 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1260 0 0 {name=MS23 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1260 0 0 {name=l66 lab=bn3}
N 1220 1260 1220 1350 {lab=vss}
T {ron c near 50 ps, small
junction when open} 1235 1305 0 0 0.2 0.2 {}
N 1560 1080 1560 1110 {lab=x2}
C {sg13g2_pr/cap_cmim.sym} 1560 1140 0 0 {name=CB24 model=cap_cmim w=19.6u l=19.6u m=1 spiceprefix=X}
T {16 band units} 1690 1120 0 0 0.2 0.2 {}
N 1560 1170 1560 1230 {lab=s24}
N 1560 1200 1680 1200 {lab=s24}
C {lab_wire.sym} 1650 1200 0 0 {name=l67 lab=s24}
C {sg13g2_pr/cap_cpara.sym} 1680 1230 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
N 1680 1260 1680 1350 {lab=vss}
T {cap to switch
strap} 1755 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1260 0 0 {name=MS24 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1260 0 0 {name=l68 lab=bn4}
N 1560 1260 1560 1350 {lab=vss}
T {ron c near 50 ps, small
junction when open} 1575 1305 0 0 0.2 0.2 {}

N 0 1420 1560 1420 {lab=x3}
C {lab_pin.sym} 0 1420 0 0 {name=l69 lab=x3}
C {sg13g2_pr/cap_cpara.sym} 80 1450 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
N 80 1480 80 1690 {lab=vss}
T {runs past the
band caps} 100 1520 0 0 0.2 0.2 {}
N 0 1690 1700 1690 {lab=vss}
C {lab_pin.sym} 0 1690 0 0 {name=l70 lab=vss}
N 200 1420 200 1450 {lab=x3}
C {sg13g2_pr/cap_cmim.sym} 200 1480 0 0 {name=CB30 model=cap_cmim w=4.9u l=4.9u m=1 spiceprefix=X}
T {one band unit, 36 fF,
sets the step and
the lowest band} 330 1460 0 0 0.2 0.2 {}
N 200 1510 200 1570 {lab=s30}
N 200 1540 320 1540 {lab=s30}
C {lab_wire.sym} 290 1540 0 0 {name=l71 lab=s30}
C {sg13g2_pr/cap_cpara.sym} 320 1570 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
N 320 1600 320 1690 {lab=vss}
T {cap to switch
strap} 395 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1600 0 0 {name=MS30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1600 0 0 {name=l72 lab=bn0}
N 200 1600 200 1690 {lab=vss}
T {ron c near 50 ps, small
junction when open} 215 1645 0 0 0.2 0.2 {}
N 540 1420 540 1450 {lab=x3}
C {sg13g2_pr/cap_cmim.sym} 540 1480 0 0 {name=CB31 model=cap_cmim w=6.93u l=6.93u m=1 spiceprefix=X}
T {2 band units} 670 1460 0 0 0.2 0.2 {}
N 540 1510 540 1570 {lab=s31}
N 540 1540 660 1540 {lab=s31}
C {lab_wire.sym} 630 1540 0 0 {name=l73 lab=s31}
C {sg13g2_pr/cap_cpara.sym} 660 1570 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
N 660 1600 660 1690 {lab=vss}
T {cap to switch
strap} 735 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MS31 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1600 0 0 {name=l74 lab=bn1}
N 540 1600 540 1690 {lab=vss}
T {ron c near 50 ps, small
junction when open} 555 1645 0 0 0.2 0.2 {}
N 880 1420 880 1450 {lab=x3}
C {sg13g2_pr/cap_cmim.sym} 880 1480 0 0 {name=CB32 model=cap_cmim w=9.8u l=9.8u m=1 spiceprefix=X}
T {4 band units} 1010 1460 0 0 0.2 0.2 {}
N 880 1510 880 1570 {lab=s32}
N 880 1540 1000 1540 {lab=s32}
C {lab_wire.sym} 970 1540 0 0 {name=l75 lab=s32}
C {sg13g2_pr/cap_cpara.sym} 1000 1570 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
N 1000 1600 1000 1690 {lab=vss}
T {cap to switch
strap} 1075 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1600 0 0 {name=MS32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1600 0 0 {name=l76 lab=bn2}
N 880 1600 880 1690 {lab=vss}
T {ron c near 50 ps, small
junction when open} 895 1645 0 0 0.2 0.2 {}
N 1220 1420 1220 1450 {lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1220 1480 0 0 {name=CB33 model=cap_cmim w=13.859u l=13.859u m=1 spiceprefix=X}
T {8 band units} 1350 1460 0 0 0.2 0.2 {}
N 1220 1510 1220 1570 {lab=s33}
N 1220 1540 1340 1540 {lab=s33}
C {lab_wire.sym} 1310 1540 0 0 {name=l77 lab=s33}
C {sg13g2_pr/cap_cpara.sym} 1340 1570 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
N 1340 1600 1340 1690 {lab=vss}
T {cap to switch
strap} 1415 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MS33 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l78 lab=bn3}
N 1220 1600 1220 1690 {lab=vss}
T {ron c near 50 ps, small
junction when open} 1235 1645 0 0 0.2 0.2 {}
N 1560 1420 1560 1450 {lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1560 1480 0 0 {name=CB34 model=cap_cmim w=19.6u l=19.6u m=1 spiceprefix=X}
T {16 band units} 1690 1460 0 0 0.2 0.2 {}
N 1560 1510 1560 1570 {lab=s34}
N 1560 1540 1680 1540 {lab=s34}
C {lab_wire.sym} 1650 1540 0 0 {name=l79 lab=s34}
C {sg13g2_pr/cap_cpara.sym} 1680 1570 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
N 1680 1600 1680 1690 {lab=vss}
T {cap to switch
strap} 1755 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1600 0 0 {name=MS34 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1600 0 0 {name=l80 lab=bn4}
N 1560 1600 1560 1690 {lab=vss}
T {ron c near 50 ps, small
junction when open} 1575 1645 0 0 0.2 0.2 {}
