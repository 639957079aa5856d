v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=in}
C {opin.sym} -400 -540 0 0 {name=p4 lab=out}
T {drawn by tools/schematics/text_sheet.py from sheets/chain.txt; edit the sheet, not this file} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {small first gate keeps the starved node light} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {p/n 1.4 puts the threshold at vdd/2} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {taper 4} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {taper 4} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=n3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {taper 4} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=11.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {taper 4} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=n4}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {taper 4, 2 um fingers} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.13u w=44.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=n4}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vdd}
T {taper 4, 2.8 um fingers} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.13u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=n4}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vss}
T {taper 4 then about 4 into 2 pf} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=179.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=n4}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vdd}
T {equal rise and fall at the load} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 1600 330 0 1 {name=l42 lab=vss}
T {short local wire} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 2000 330 0 1 {name=l44 lab=vss}
T {local wire} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l45 lab=n3}
C {lab_pin.sym} 0 630 0 1 {name=l46 lab=vss}
T {wire to the next group} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l47 lab=n4}
C {lab_pin.sym} 400 630 0 1 {name=l48 lab=vss}
T {gate rail of the last stage} 440 530 0 0 0.2 0.2 {}
