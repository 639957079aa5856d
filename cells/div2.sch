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
T {drawn by tools/schematics/text_sheet.py from sheets/div2.txt; edit the sheet, not this file} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {stage one stack, sized to charge x1 in half a period at slow} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {stage one stack} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=q}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {stage one pull-down} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {precharge of x2} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=x2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {evaluate stack, sets the rise delay of q} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {evaluate stack} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=q}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {q pull-up, balances the two edge delays} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=q}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=in}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=n3}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {q pull-down kept weak to match the two-stage rise} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=n3}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=x2}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vss}
T {q pull-down} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {output buffer isolates q from the pump} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=q}
C {lab_pin.sym} 1620 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vdd}
T {output buffer, p/n 1.4} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 2000 330 0 1 {name=l46 lab=vss}
T {local wire} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l47 lab=x2}
C {lab_pin.sym} 0 630 0 1 {name=l48 lab=vss}
T {local wire} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l49 lab=q}
C {lab_pin.sym} 400 630 0 1 {name=l50 lab=vss}
T {feedback wire to stage one} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l51 lab=out}
C {lab_pin.sym} 800 630 0 1 {name=l52 lab=vss}
T {wire to cp2} 840 530 0 0 0.2 0.2 {}
