v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p3 lab=clk}
C {iopin.sym} 2620 160 0 0 {name=p4 lab=tap}
C {ipin.sym} 900 -240 0 0 {name=p5 lab=vbp}
C {ipin.sym} 900 240 0 0 {name=p6 lab=vbn}
C {iopin.sym} 2700 0 0 0 {name=p7 lab=out}
N -200 -360 1820 -360 {lab=vdd}
N -200 360 2500 360 {lab=vss}
T {clock sense} -60 -440 0 0 0.3 0.3 {}
T {steering pump} 860 -440 0 0 0.3 0.3 {}
T {dump follower} 1560 -440 0 0 0.3 0.3 {}
T {output filter} 2400 -440 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=vdd}
T {1.4 times the nmos
for a mid-rail trip} -200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l2 lab=vss}
T {sense inverter,
trips near vdd/2} -200 170 0 0 0.2 0.2 {}
N 20 -360 20 -150 {lab=vdd}
N 20 150 20 360 {lab=vss}
N 20 -90 20 0 {lab=ckb}
N 20 0 20 90 {lab=ckb}
N -20 -120 -20 0 {lab=clk}
N -20 0 -20 120 {lab=clk}
N -120 0 -20 0 {lab=clk}
N 20 0 300 0 {lab=ckb}
N 300 0 380 0 {lab=ckb}
C {lab_wire.sym} 300 0 0 0 {name=l3 lab=ckb}
C {sg13g2_pr/cap_cpara.sym} 200 100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
N 200 0 200 70 {lab=ckb}
N 200 130 200 360 {lab=vss}
T {wire estimate} 215 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l4 lab=vdd}
T {same 1.4 ratio} 250 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l5 lab=vss}
T {second inverter
gives ck} 420 170 0 0 0.2 0.2 {}
N 420 -360 420 -150 {lab=vdd}
N 420 150 420 360 {lab=vss}
N 420 -90 420 0 {lab=ck}
N 420 0 420 90 {lab=ck}
N 380 -120 380 0 {lab=ckb}
N 380 0 380 120 {lab=ckb}
N 420 0 560 0 {lab=ck}
C {lab_pin.sym} 560 0 0 1 {name=l6 lab=ck}
C {sg13g2_pr/cap_cpara.sym} 500 100 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
N 500 0 500 70 {lab=ck}
N 500 130 500 360 {lab=vss}
T {wire estimate} 515 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -240 0 0 {name=M5 l=4u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -240 0 1 {name=l7 lab=vdd}
T {20 uA source, 4 um long
for output resistance,
16 fingers keep it
saturated at slow} 1160 -330 0 0 0.2 0.2 {}
N 1060 -360 1060 -270 {lab=vdd}
N 900 -240 1020 -240 {lab=vbp}
N 1060 -210 1060 -170 {lab=pc}
N 880 -170 1240 -170 {lab=pc}
N 880 -170 880 -130 {lab=pc}
N 1240 -170 1240 -130 {lab=pc}
C {lab_wire.sym} 880 -170 0 0 {name=l8 lab=pc}
C {sg13g2_pr/cap_cpara.sym} 990 -100 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
N 990 -170 990 -130 {lab=pc}
C {lab_pin.sym} 990 -70 0 1 {name=l9 lab=vss}
T {wire estimate} 1000 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 840 -100 0 0 {name=l11 lab=ckb}
T {source to dump
while clk is high} 700 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1200 -100 0 0 {name=l13 lab=ck}
T {source to out
while clk is low. pc steps by
the vth difference of M6 and
M7 on every edge; four times
the area costs a quarter of
the pump gain at slow} 1340 -130 0 0 0.2 0.2 {}
N 880 -70 880 0 {lab=dump}
N 880 0 880 70 {lab=dump}
N 800 0 880 0 {lab=dump}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=dump}
N 1240 -70 1240 0 {lab=out}
N 1240 0 1240 70 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 840 100 0 0 {name=l16 lab=ckb}
T {sink to dump
while clk is low} 700 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1200 100 0 0 {name=l18 lab=ck}
T {sink to out
while clk is high. nc steps
by the vth difference of M9
and M10, as pc does} 1340 90 0 0 0.2 0.2 {}
N 880 130 880 170 {lab=nc}
N 1240 130 1240 170 {lab=nc}
N 880 170 1240 170 {lab=nc}
C {lab_wire.sym} 880 170 0 0 {name=l19 lab=nc}
N 1060 170 1060 210 {lab=nc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=M8 l=4u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 240 0 1 {name=l20 lab=vss}
T {20 uA sink, 4 um long,
3 fingers for headroom
at slow} 1200 270 0 0 0.2 0.2 {}
N 1060 270 1060 360 {lab=vss}
N 900 240 1020 240 {lab=vbn}
C {sg13g2_pr/cap_cpara.sym} 1160 220 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
N 1160 170 1160 190 {lab=nc}
N 1160 250 1160 360 {lab=vss}
T {wire estimate} 1200 320 0 0 0.2 0.2 {}

N 1240 0 1400 0 {lab=out}
N 1400 0 1540 0 {lab=out}
C {lab_wire.sym} 1400 0 0 0 {name=l32 lab=out}
N 1540 0 1540 120 {lab=out}
N 1540 120 1600 120 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -240 0 1 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -240 0 0 {name=l21 lab=vdd}
T {mirror load,
1 um long} 1480 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -240 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -240 0 1 {name=l22 lab=vdd}
T {matched to M14} 1900 -320 0 0 0.2 0.2 {}
N 1640 -360 1640 -270 {lab=vdd}
N 1820 -360 1820 -270 {lab=vdd}
N 1680 -240 1780 -240 {lab=fa}
N 1720 -240 1720 -180 {lab=fa}
N 1640 -180 1720 -180 {lab=fa}
N 1640 -210 1640 -180 {lab=fa}
N 1640 -180 1640 90 {lab=fa}
C {lab_wire.sym} 1640 -180 0 0 {name=l23 lab=fa}
C {sg13g2_pr/cap_cpara.sym} 1540 -100 0 1 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
N 1540 -130 1640 -130 {lab=fa}
C {lab_pin.sym} 1540 -70 0 0 {name=l24 lab=vss}
T {wire estimate} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 120 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 120 0 1 {name=l25 lab=vss}
T {input, senses out} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 120 0 1 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l26 lab=vss}
T {closes unity gain,
dump follows out} 1920 150 0 0 0.2 0.2 {}
N 1820 -210 1820 0 {lab=dump}
N 1820 0 1820 90 {lab=dump}
N 1860 120 1900 120 {lab=dump}
N 1900 0 1900 120 {lab=dump}
N 1820 0 1900 0 {lab=dump}
N 1900 0 2100 0 {lab=dump}
C {lab_pin.sym} 2100 0 0 1 {name=l27 lab=dump}
C {sg13g2_pr/cap_cmim.sym} 2040 60 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 2040 0 2040 30 {lab=dump}
N 2040 90 2040 360 {lab=vss}
T {1 pF holds dump
between follower
updates} 2060 120 0 0 0.2 0.2 {}
N 1640 150 1640 190 {lab=ft}
N 1820 150 1820 190 {lab=ft}
N 1640 190 1860 190 {lab=ft}
C {lab_wire.sym} 1640 190 0 0 {name=l28 lab=ft}
N 1720 190 1720 250 {lab=ft}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 280 0 0 {name=M11 l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1680 280 0 0 {name=l30 lab=vbn}
T {5 uA tail, a quarter
of the sink} 1470 290 0 0 0.2 0.2 {}
N 1720 310 1720 360 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 220 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
N 1860 250 1860 360 {lab=vss}
T {wire estimate} 1880 280 0 0 0.2 0.2 {}

N 2400 0 2620 0 {lab=out}
C {lab_pin.sym} 2400 0 0 0 {name=l31 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2500 60 0 0 {name=C1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
N 2500 0 2500 30 {lab=out}
N 2500 90 2500 360 {lab=vss}
T {2.5 pF, about 0.3 us
with the source
resistance} 2320 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 60 0 0 {name=R1 w=0.5e-6 l=330.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2620 0 2620 30 {lab=out}
N 2620 90 2620 160 {lab=tap}
N 2620 0 2700 0 {lab=out}
T {170 kohm, with the 390 kohm
of the sources gives 4 V
per unit of duty} 2540 -120 0 0 0.2 0.2 {}
