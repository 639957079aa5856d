v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p3 lab=en}
C {ipin.sym} 280 0 0 0 {name=p4 lab=pre}
C {ipin.sym} 620 120 0 0 {name=p5 lab=ib_cp}
C {iopin.sym} 3000 0 0 0 {name=p6 lab=tap}
C {iopin.sym} 1840 -140 0 0 {name=p7 lab=v1}
C {iopin.sym} 2300 -140 0 0 {name=p8 lab=v2}
C {opin.sym} 1400 0 0 0 {name=p9 lab=vbp}
C {opin.sym} 140 0 0 0 {name=p10 lab=enb}
C {opin.sym} 540 0 0 0 {name=p11 lab=preb}
N -200 -360 2900 -360 {lab=vdd}
N -200 360 2900 360 {lab=vss}
T {enable and precharge} -60 -440 0 0 0.3 0.3 {}
T {pump source reference} 760 -440 0 0 0.3 0.3 {}
T {precharge of v1 and v2} 1660 -440 0 0 0.3 0.3 {}
T {tap divider} 2700 -440 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=vdd}
T {enable inverter,
1.4 times the nmos} -200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l2 lab=vss}
T {enable inverter,
static, minimum size} -200 170 0 0 0.2 0.2 {}
N 20 -360 20 -150 {lab=vdd}
N 20 150 20 360 {lab=vss}
N 20 -90 20 0 {lab=enb}
N 20 0 20 90 {lab=enb}
N -20 -120 -20 0 {lab=en}
N -20 0 -20 120 {lab=en}
N -120 0 -20 0 {lab=en}
N 20 0 140 0 {lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l3 lab=vdd}
T {precharge inverter,
1.4 times the nmos} 220 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l4 lab=vss}
T {precharge inverter,
minimum size} 220 170 0 0 0.2 0.2 {}
N 420 -360 420 -150 {lab=vdd}
N 420 150 420 360 {lab=vss}
N 420 -90 420 0 {lab=preb}
N 420 0 420 90 {lab=preb}
N 380 -120 380 0 {lab=pre}
N 380 0 380 120 {lab=pre}
N 280 0 380 0 {lab=pre}
N 420 0 540 0 {lab=preb}

N 620 120 920 120 {lab=ib_cp}
N 920 120 920 180 {lab=ib_cp}
N 920 180 920 210 {lab=ib_cp}
N 920 180 1000 180 {lab=ib_cp}
N 1000 180 1000 240 {lab=ib_cp}
N 960 240 1080 240 {lab=ib_cp}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 240 0 1 {name=M5 l=4u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 0 {name=l5 lab=vss}
T {diode for ib_cp,
same as the pump sink} 860 290 0 0 0.2 0.2 {}
N 920 270 920 360 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 680 240 0 0 {name=l7 lab=enb}
T {shorts the diode
while disabled} 540 290 0 0 0.2 0.2 {}
N 720 120 720 210 {lab=ib_cp}
N 720 270 720 360 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=M7 l=4u w=5.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 240 0 1 {name=l8 lab=vss}
T {20 uA into the pmos reference,
3 % narrower than the sink
because the sources see the
drop of their switches} 1240 200 0 0 0.2 0.2 {}
N 1120 270 1120 360 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=M8 l=4u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -240 0 1 {name=l9 lab=vdd}
T {diode, same as the
pump source, wide so
that M7 stays saturated
at slow} 880 -330 0 0 0.2 0.2 {}
N 1120 -360 1120 -270 {lab=vdd}
N 1080 -240 1080 -180 {lab=vbp}
N 1080 -180 1120 -180 {lab=vbp}
N 1120 -210 1120 -180 {lab=vbp}
N 1120 -180 1120 0 {lab=vbp}
N 1120 0 1120 210 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -240 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -240 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1260 -240 0 0 {name=l11 lab=en}
T {turns the pump
sources off while
disabled} 1380 -300 0 0 0.2 0.2 {}
N 1300 -360 1300 -270 {lab=vdd}
N 1300 -210 1300 0 {lab=vbp}
N 1120 0 1300 0 {lab=vbp}
N 1300 0 1400 0 {lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 1200 60 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
N 1200 0 1200 30 {lab=vbp}
C {lab_pin.sym} 1200 90 0 1 {name=l12 lab=vss}
T {wire to both pumps} 1220 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l14 lab=pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 2 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 0 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2000 0 0 1 {name=l16 lab=preb}
T {gate pair ties v1
to tap during pre} 1760 140 0 0 0.2 0.2 {}
N 1720 -30 1720 -80 {lab=v1}
N 1960 -30 1960 -80 {lab=v1}
N 1720 -80 1960 -80 {lab=v1}
N 1840 -140 1840 -80 {lab=v1}
N 1720 30 1720 80 {lab=tap}
N 1960 30 1960 80 {lab=tap}

C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2140 0 0 0 {name=l18 lab=pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 2 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2460 0 0 1 {name=l20 lab=preb}
T {same for v2} 2240 140 0 0 0.2 0.2 {}
N 2180 -30 2180 -80 {lab=v2}
N 2420 -30 2420 -80 {lab=v2}
N 2180 -80 2420 -80 {lab=v2}
N 2300 -140 2300 -80 {lab=v2}
N 2180 30 2180 80 {lab=tap}
N 2420 30 2420 80 {lab=tap}
N 1720 80 2900 80 {lab=tap}

C {sg13g2_pr/cap_cmim.sym} 2700 140 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 2700 80 2700 110 {lab=tap}
N 2700 170 2700 360 {lab=vss}
T {1.35 pF takes the
dump current of
both pumps} 2600 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 140 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
N 2800 80 2800 110 {lab=tap}
N 2800 170 2800 360 {lab=vss}
T {wire to both
pumps} 2740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -240 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -240 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2860 -240 0 0 {name=l22 lab=enb}
T {opens the divider
while disabled} 2980 -300 0 0 0.2 0.2 {}
N 2900 -360 2900 -270 {lab=vdd}
N 2900 -210 2900 -180 {lab=top}
N 2900 -180 2900 -150 {lab=top}
C {lab_wire.sym} 2900 -180 0 0 {name=l23 lab=top}
C {sg13g2_pr/rppd.sym} 2900 -120 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kohm, 20 uA
through the divider} 2980 -160 0 0 0.2 0.2 {}
N 2900 -90 2900 0 {lab=tap}
N 2900 0 2900 80 {lab=tap}
N 2900 80 2900 120 {lab=tap}
N 2900 0 3000 0 {lab=tap}
C {sg13g2_pr/rppd.sym} 2900 150 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kohm, tap
at vdd/2} 2980 100 0 0 0.2 0.2 {}
N 2900 180 2900 360 {lab=vss}
