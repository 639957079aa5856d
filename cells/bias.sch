v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 400 0 0 {name=p2 lab=vss}
C {ipin.sym} -520 0 0 0 {name=p3 lab=en}
C {opin.sym} 3600 -100 0 0 {name=p4 lab=i_cp}
C {opin.sym} 1420 0 0 0 {name=p5 lab=i_ring}
C {opin.sym} 1600 0 0 0 {name=p6 lab=i_cs}
C {opin.sym} 1780 0 0 0 {name=p7 lab=i_pcp}
C {opin.sym} 1960 0 0 0 {name=p8 lab=i_amp}
C {ipin.sym} 3820 180 0 0 {name=p9 lab=reach3}
C {ipin.sym} 4120 180 0 0 {name=p10 lab=reach2}
C {ipin.sym} 4420 180 0 0 {name=p11 lab=reach1}
C {ipin.sym} 4720 180 0 0 {name=p12 lab=reach0}
N -600 -400 3600 -400 {lab=vdd}
N -600 400 3400 400 {lab=vss}
T {enable} -460 -480 0 0 0.3 0.3 {}
T {beta multiplier} 340 -480 0 0 0.3 0.3 {}
T {start-up} 960 -480 0 0 0.3 0.3 {}
T {mirror outputs} 1400 -480 0 0 0.3 0.3 {}
T {pump reference, vdd/2 across R_ref} 2440 -480 0 0 0.3 0.3 {}
T {reach code legs on i_cs} 3840 -480 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 -120 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -120 0 1 {name=l1 lab=vdd}
T {enable inverter,
static} -580 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l2 lab=vss}
T {enable inverter,
static} -580 170 0 0 0.2 0.2 {}
N -380 -400 -380 -150 {lab=vdd}
N -380 150 -380 400 {lab=vss}
N -380 -90 -380 0 {lab=enb}
N -380 0 -380 90 {lab=enb}
N -420 -120 -420 0 {lab=en}
N -420 0 -420 120 {lab=en}
N -520 0 -420 0 {lab=en}
N -380 0 -200 0 {lab=enb}
C {lab_pin.sym} -200 0 0 1 {name=l3 lab=enb}
C {sg13g2_pr/cap_cpara.sym} -280 100 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
N -280 0 -280 70 {lab=enb}
N -280 130 -280 400 {lab=vss}
T {wire estimate} -265 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 460 -240 0 1 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -240 0 0 {name=l4 lab=vdd}
T {unit pmos, 10 uA,
overdrive near 0.25 V
for headroom} 480 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -240 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -240 0 1 {name=l5 lab=vdd}
T {1:1 with the unit, long
for supply rejection} 720 -300 0 0 0.2 0.2 {}
N 440 -400 440 -270 {lab=vdd}
N 640 -400 640 -270 {lab=vdd}
N 480 -240 600 -240 {lab=pb}
N 540 -240 540 -180 {lab=pb}
N 440 -180 540 -180 {lab=pb}
N 440 -210 440 -180 {lab=pb}
N 440 -180 440 90 {lab=pb}
C {lab_wire.sym} 440 -180 0 0 {name=l6 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -240 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 180 -240 0 0 {name=l8 lab=en}
T {small, only holds
pb at vdd} 60 -320 0 0 0.2 0.2 {}
N 220 -400 220 -270 {lab=vdd}
N 220 -210 220 -180 {lab=pb}
N 220 -180 440 -180 {lab=pb}
C {sg13g2_pr/cap_cpara.sym} 360 -60 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
N 360 -90 440 -90 {lab=pb}
C {lab_pin.sym} 360 -30 0 0 {name=l9 lab=vss}
T {wire estimate} 250 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 460 120 0 1 {name=M6 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 120 0 0 {name=l10 lab=vss}
T {four units
for k = 4} 300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 120 0 1 {name=l11 lab=vss}
T {diode of the
multiplier} 660 170 0 0 0.2 0.2 {}
N 480 120 600 120 {lab=nb}
N 560 60 560 120 {lab=nb}
N 560 60 640 60 {lab=nb}
N 640 -210 640 60 {lab=nb}
N 640 60 640 90 {lab=nb}
N 640 150 640 400 {lab=vss}
C {lab_wire.sym} 640 60 0 0 {name=l12 lab=nb}
C {sg13g2_pr/cap_cpara.sym} 720 -100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N 640 -130 720 -130 {lab=nb}
C {lab_pin.sym} 720 -70 0 1 {name=l13 lab=vss}
T {wire estimate} 735 -50 0 0 0.2 0.2 {}
N 440 150 440 200 {lab=ns}
N 440 200 440 270 {lab=ns}
C {lab_wire.sym} 440 200 0 0 {name=l14 lab=ns}
C {sg13g2_pr/rppd.sym} 440 300 0 1 {name=R1 w=1u l=37.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets 10 uA
with k = 4} 470 280 0 0 0.2 0.2 {}
N 440 330 440 400 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 230 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
N 440 200 560 200 {lab=ns}
N 560 260 560 400 {lab=vss}
T {wire estimate} 575 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 120 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 760 120 0 0 {name=l16 lab=enb}
T {small, only holds
nb at vss} 700 330 0 0 0.2 0.2 {}
N 640 60 800 60 {lab=nb}
N 800 60 800 90 {lab=nb}
N 800 150 800 400 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -240 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -240 0 0 {name=l18 lab=vss}
T {weak pull-up,
0.3 uA once running} 1060 -320 0 0 0.2 0.2 {}
N 1020 -400 1020 -270 {lab=vdd}
N 1020 -210 1020 -130 {lab=st}
N 1020 -130 1020 40 {lab=st}
N 1020 40 1020 90 {lab=st}
C {lab_wire.sym} 1020 -130 0 0 {name=l19 lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 980 120 0 0 {name=l21 lab=nb}
T {sinks many times
the pull-up} 940 240 0 0 0.2 0.2 {}
N 1020 150 1020 400 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
N 1020 -130 1100 -130 {lab=st}
C {lab_pin.sym} 1100 -70 0 1 {name=l22 lab=vss}
T {wire estimate} 1115 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 40 0 0 {name=M9 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 40 0 1 {name=l23 lab=vss}
T {weak kick into pb,
limits the start-up
overshoot} 1300 0 0 0 0.2 0.2 {}
N 1020 40 1160 40 {lab=st}
N 1200 10 1200 -40 {lab=pb}
C {lab_pin.sym} 1200 -40 0 1 {name=l24 lab=pb}
N 1200 70 1200 120 {lab=sx}
N 1200 120 1200 170 {lab=sx}
C {lab_wire.sym} 1200 120 0 0 {name=l25 lab=sx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 200 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1160 200 0 0 {name=l27 lab=en}
T {no kick in
power-down} 1300 190 0 0 0.2 0.2 {}
N 1200 230 1200 400 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 300 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
N 1120 120 1200 120 {lab=sx}
N 1120 120 1120 270 {lab=sx}
N 1120 330 1120 400 {lab=vss}
T {wire estimate} 1135 340 0 0 0.2 0.2 {}

N 1320 -180 1920 -180 {lab=pb}
C {lab_pin.sym} 1320 -180 0 0 {name=l28 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=M13 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -240 0 1 {name=l29 lab=vdd}
N 1420 -400 1420 -270 {lab=vdd}
N 1380 -240 1380 -180 {lab=pb}
N 1420 -210 1420 0 {lab=i_ring}
T {two units,
20 uA} 1400 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -240 0 0 {name=M14 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -240 0 1 {name=l30 lab=vdd}
N 1600 -400 1600 -270 {lab=vdd}
N 1560 -240 1560 -180 {lab=pb}
N 1600 -210 1600 0 {lab=i_cs}
T {two units,
20 uA} 1580 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -240 0 0 {name=M15 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -240 0 1 {name=l31 lab=vdd}
N 1780 -400 1780 -270 {lab=vdd}
N 1740 -240 1740 -180 {lab=pb}
N 1780 -210 1780 0 {lab=i_pcp}
T {two units,
20 uA} 1760 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -240 0 0 {name=M16 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -240 0 1 {name=l32 lab=vdd}
N 1960 -400 1960 -270 {lab=vdd}
N 1920 -240 1920 -180 {lab=pb}
N 1960 -210 1960 0 {lab=i_amp}
T {one unit,
10 uA} 1940 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -240 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -240 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2460 -240 0 0 {name=l34 lab=enb}
T {wide, so its drop is
0.5 % of the divider} 2280 -340 0 0 0.2 0.2 {}
N 2500 -400 2500 -270 {lab=vdd}
N 2500 -210 2500 -170 {lab=dt}
N 2500 -170 2500 -130 {lab=dt}
C {lab_wire.sym} 2500 -170 0 0 {name=l35 lab=dt}
C {sg13g2_pr/cap_cpara.sym} 2580 -140 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
N 2500 -170 2580 -170 {lab=dt}
C {lab_pin.sym} 2580 -110 0 1 {name=l36 lab=vss}
T {wire estimate} 2595 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 -100 0 1 {name=R2 w=1u l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same unit as R_ref, 1:1} 2520 -40 0 0 0.2 0.2 {}
N 2500 -70 2500 120 {lab=vref}
C {sg13g2_pr/rppd.sym} 2500 150 0 1 {name=R3 w=1u l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same unit as R_ref, 1:1} 2520 200 0 0 0.2 0.2 {}
N 2500 180 2500 400 {lab=vss}
N 2500 120 2620 120 {lab=vref}
N 2620 120 2740 120 {lab=vref}
C {lab_wire.sym} 2500 120 0 0 {name=l37 lab=vref}
C {sg13g2_pr/cap_cpara.sym} 2620 150 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2620 180 0 1 {name=l38 lab=vss}
T {wire estimate} 2600 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -240 0 1 {name=M22 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -240 0 0 {name=l39 lab=vdd}
T {matched load} 2680 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -240 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -240 0 1 {name=l40 lab=vdd}
T {long load for
gain and match} 3040 -320 0 0 0.2 0.2 {}
N 2780 -400 2780 -270 {lab=vdd}
N 2980 -400 2980 -270 {lab=vdd}
N 2820 -240 2940 -240 {lab=o1}
N 2880 -240 2880 -180 {lab=o1}
N 2880 -180 2980 -180 {lab=o1}
N 2980 -210 2980 -180 {lab=o1}
N 2980 -180 2980 90 {lab=o1}
C {lab_wire.sym} 2980 -180 0 0 {name=l41 lab=o1}
N 2780 -210 2780 90 {lab=og}
N 2700 -120 2780 -120 {lab=og}
C {lab_pin.sym} 2700 -120 0 0 {name=l42 lab=og}
C {sg13g2_pr/cap_cpara.sym} 2700 10 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
N 2700 -20 2780 -20 {lab=og}
C {lab_pin.sym} 2700 40 0 0 {name=l43 lab=vss}
T {wire estimate} 2560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 -30 0 1 {name=C11 model=cparasitic C=2f spiceprefix=X}
N 2900 -60 2980 -60 {lab=o1}
C {lab_pin.sym} 2900 0 0 0 {name=l44 lab=vss}
T {wire estimate} 2800 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 120 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 120 0 1 {name=l45 lab=vss}
T {matched to M19} 2690 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 120 0 1 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 120 0 0 {name=l46 lab=vss}
T {weak inversion keeps
the tail in saturation} 3040 150 0 0 0.2 0.2 {}
N 3020 120 3080 120 {lab=x}
C {lab_pin.sym} 3080 120 0 1 {name=l47 lab=x}
N 2780 150 2780 190 {lab=tail}
N 2980 150 2980 190 {lab=tail}
N 2780 190 3040 190 {lab=tail}
C {lab_wire.sym} 2780 190 0 0 {name=l48 lab=tail}
N 2880 190 2880 250 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 280 0 0 {name=M18 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 280 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2840 280 0 0 {name=l50 lab=nb}
T {quarter unit,
2.5 uA tail} 2700 320 0 0 0.2 0.2 {}
N 2880 310 2880 400 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3040 220 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
N 3040 250 3040 400 {lab=vss}
T {wire estimate} 3055 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -240 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -240 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3180 -240 0 0 {name=l52 lab=en}
T {small, holds og
at vdd in power-down} 3140 -340 0 0 0.2 0.2 {}
N 3220 -400 3220 -270 {lab=vdd}
N 3220 -210 3220 -120 {lab=og}
N 3140 -120 3220 -120 {lab=og}
C {lab_pin.sym} 3140 -120 0 0 {name=l53 lab=og}
N 3220 -120 3300 -120 {lab=og}
N 3300 -120 3360 -120 {lab=og}
C {sg13g2_pr/cap_cmim.sym} 3300 -60 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 3300 -120 3300 -90 {lab=og}
N 3300 -30 3300 0 {lab=x}
N 3300 0 3400 0 {lab=x}
T {Miller, 0.5 pF puts
crossover near 8 MHz} 3160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -240 0 0 {name=M23 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 -240 0 1 {name=l54 lab=vdd}
T {unit pmos
drives R_ref} 3440 -170 0 0 0.2 0.2 {}
N 3400 -400 3400 -270 {lab=vdd}
N 3360 -240 3360 -120 {lab=og}
N 3400 -210 3400 0 {lab=x}
N 3400 0 3400 60 {lab=x}
N 3400 60 3400 120 {lab=x}
C {lab_wire.sym} 3400 60 0 0 {name=l55 lab=x}
C {sg13g2_pr/rppd.sym} 3400 150 0 0 {name=R4 w=1u l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_ref, 60 kohm for
10 uA at vdd/2} 3420 230 0 0 0.2 0.2 {}
N 3400 180 3400 400 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3480 90 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
N 3400 60 3480 60 {lab=x}
C {lab_pin.sym} 3480 120 0 1 {name=l56 lab=vss}
T {wire estimate} 3495 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -240 0 0 {name=M25 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 -240 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 3560 -240 0 0 {name=l58 lab=og}
T {unit pmos,
10 uA} 3640 -320 0 0 0.2 0.2 {}
N 3600 -400 3600 -270 {lab=vdd}
N 3600 -210 3600 -100 {lab=i_cp}

C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -240 0 0 {name=M26 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -240 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 3920 -240 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 3920 -270 0 1 {name=l61 lab=vdd}
T {two units, 20 uA,
eight steps} 3760 -340 0 0 0.2 0.2 {}
N 3920 -210 3920 -150 {lab=leg3}
C {lab_wire.sym} 3920 -180 0 1 {name=l62 lab=leg3}
C {sg13g2_pr/cap_cpara.sym} 4000 -150 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
N 3920 -180 4000 -180 {lab=leg3}
C {lab_pin.sym} 4000 -120 0 1 {name=l63 lab=vss}
T {wire estimate} 4015 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -120 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -120 0 0 {name=l64 lab=reach3_b}
C {lab_pin.sym} 3920 -120 0 1 {name=l65 lab=vdd}
T {switch, half the leg's
width, drops about 15 mV} 3740 -60 0 0 0.2 0.2 {}
N 3920 -90 3920 -40 {lab=i_cs}
C {lab_pin.sym} 3920 -40 0 1 {name=l66 lab=i_cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 120 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 90 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 3920 120 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 240 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3920 240 0 1 {name=l70 lab=vss}
T {bit inverter,
static} 3740 290 0 0 0.2 0.2 {}
N 3880 120 3880 240 {lab=reach3}
N 3820 180 3880 180 {lab=reach3}
N 3920 150 3920 210 {lab=reach3_b}
N 3920 180 4000 180 {lab=reach3_b}
C {lab_pin.sym} 4000 180 0 1 {name=l71 lab=reach3_b}
C {sg13g2_pr/cap_cpara.sym} 4000 210 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 240 0 1 {name=l72 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -240 0 0 {name=M30 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -240 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 4220 -240 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 4220 -270 0 1 {name=l75 lab=vdd}
T {one unit, 10 uA,
four steps} 4060 -340 0 0 0.2 0.2 {}
N 4220 -210 4220 -150 {lab=leg2}
C {lab_wire.sym} 4220 -180 0 1 {name=l76 lab=leg2}
C {sg13g2_pr/cap_cpara.sym} 4300 -150 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
N 4220 -180 4300 -180 {lab=leg2}
C {lab_pin.sym} 4300 -120 0 1 {name=l77 lab=vss}
T {wire estimate} 4315 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -120 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -120 0 0 {name=l78 lab=reach2_b}
C {lab_pin.sym} 4220 -120 0 1 {name=l79 lab=vdd}
T {switch, half the
leg's width} 4060 -60 0 0 0.2 0.2 {}
N 4220 -90 4220 -40 {lab=i_cs}
C {lab_pin.sym} 4220 -40 0 1 {name=l80 lab=i_cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 120 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 90 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 4220 120 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 240 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 4220 240 0 1 {name=l84 lab=vss}
T {bit inverter,
static} 4040 290 0 0 0.2 0.2 {}
N 4180 120 4180 240 {lab=reach2}
N 4120 180 4180 180 {lab=reach2}
N 4220 150 4220 210 {lab=reach2_b}
N 4220 180 4300 180 {lab=reach2_b}
C {lab_pin.sym} 4300 180 0 1 {name=l85 lab=reach2_b}
C {sg13g2_pr/cap_cpara.sym} 4300 210 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4300 240 0 1 {name=l86 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -240 0 0 {name=M34 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -240 0 0 {name=l87 lab=pb}
C {lab_pin.sym} 4520 -240 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 4520 -270 0 1 {name=l89 lab=vdd}
T {one unit finger,
5 uA, two steps} 4360 -340 0 0 0.2 0.2 {}
N 4520 -210 4520 -150 {lab=leg1}
C {lab_wire.sym} 4520 -180 0 1 {name=l90 lab=leg1}
C {sg13g2_pr/cap_cpara.sym} 4600 -150 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
N 4520 -180 4600 -180 {lab=leg1}
C {lab_pin.sym} 4600 -120 0 1 {name=l91 lab=vss}
T {wire estimate} 4615 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -120 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -120 0 0 {name=l92 lab=reach1_b}
C {lab_pin.sym} 4520 -120 0 1 {name=l93 lab=vdd}
T {switch, half the
leg's width} 4360 -60 0 0 0.2 0.2 {}
N 4520 -90 4520 -40 {lab=i_cs}
C {lab_pin.sym} 4520 -40 0 1 {name=l94 lab=i_cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 120 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 90 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 4520 120 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 240 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 4520 240 0 1 {name=l98 lab=vss}
T {bit inverter,
static} 4340 290 0 0 0.2 0.2 {}
N 4480 120 4480 240 {lab=reach1}
N 4420 180 4480 180 {lab=reach1}
N 4520 150 4520 210 {lab=reach1_b}
N 4520 180 4600 180 {lab=reach1_b}
C {lab_pin.sym} 4600 180 0 1 {name=l99 lab=reach1_b}
C {sg13g2_pr/cap_cpara.sym} 4600 210 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4600 240 0 1 {name=l100 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -240 0 0 {name=M38 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -240 0 0 {name=l101 lab=pb}
C {lab_pin.sym} 4820 -240 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 4820 -270 0 1 {name=l103 lab=vdd}
T {half a unit finger,
2.5 uA, one step} 4660 -340 0 0 0.2 0.2 {}
N 4820 -210 4820 -150 {lab=leg0}
C {lab_wire.sym} 4820 -180 0 1 {name=l104 lab=leg0}
C {sg13g2_pr/cap_cpara.sym} 4900 -150 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
N 4820 -180 4900 -180 {lab=leg0}
C {lab_pin.sym} 4900 -120 0 1 {name=l105 lab=vss}
T {wire estimate} 4915 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -120 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -120 0 0 {name=l106 lab=reach0_b}
C {lab_pin.sym} 4820 -120 0 1 {name=l107 lab=vdd}
T {switch, half the
leg's width} 4660 -60 0 0 0.2 0.2 {}
N 4820 -90 4820 -40 {lab=i_cs}
C {lab_pin.sym} 4820 -40 0 1 {name=l108 lab=i_cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 120 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 90 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 4820 120 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 240 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4820 240 0 1 {name=l112 lab=vss}
T {bit inverter,
static} 4640 290 0 0 0.2 0.2 {}
N 4780 120 4780 240 {lab=reach0}
N 4720 180 4780 180 {lab=reach0}
N 4820 150 4820 210 {lab=reach0_b}
N 4820 180 4900 180 {lab=reach0_b}
C {lab_pin.sym} 4900 180 0 1 {name=l113 lab=reach0_b}
C {sg13g2_pr/cap_cpara.sym} 4900 210 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 240 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5000 -10 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
N 3920 -40 5000 -40 {lab=i_cs}
C {lab_pin.sym} 5000 20 0 1 {name=l115 lab=vss}
T {i_cs route along
the legs, estimate} 5020 20 0 0 0.2 0.2 {}
