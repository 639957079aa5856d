v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=tap}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=out}
T {drawn by tools/schematics/text_sheet.py from sheets/pwcl_pump.txt; edit the sheet, not this file} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sense inverter, threshold at vdd/2} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {p/n 1.4} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {second sense inverter} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {p/n 1.4} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=pc}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {20 ua source, 4 um for output resistance and matching} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=pc}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {steers the source to out while clk is low} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=dump}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=pc}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {steers the source to the dump node while clk is high} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {20 ua sink, 4 um for output resistance and matching} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=nc}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vss}
T {steers the sink to out while clk is high} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=dump}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=nc}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {steers the sink to the dump node while clk is low} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=ft}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {5 ua tail of the dump follower} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=fa}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=out}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=ft}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {follower input, senses out} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=dump}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=dump}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=ft}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {follower feedback, closes unity gain on the dump node} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=fa}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=fa}
C {lab_pin.sym} 420 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {follower mirror} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=dump}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=fa}
C {lab_pin.sym} 820 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {follower mirror} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R1 w=0.5e-6 l=330.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1200 630 0 1 {name=l62 lab=tap}
T {170 kohm, with the 390 kohm of the sources gives 4 v per unit of duty} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l63 lab=out}
C {lab_pin.sym} 1600 630 0 1 {name=l64 lab=vss}
T {2.5 pf, r c about 0.3 us with the source resistance} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l65 lab=dump}
C {lab_pin.sym} 2000 630 0 1 {name=l66 lab=vss}
T {1 pf takes the steered current between follower updates} 2040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l67 lab=ckb}
C {lab_pin.sym} 0 930 0 1 {name=l68 lab=vss}
T {local} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l69 lab=ck}
C {lab_pin.sym} 400 930 0 1 {name=l70 lab=vss}
T {local} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l71 lab=pc}
C {lab_pin.sym} 800 930 0 1 {name=l72 lab=vss}
T {local} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l73 lab=nc}
C {lab_pin.sym} 1200 930 0 1 {name=l74 lab=vss}
T {local} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l75 lab=fa}
C {lab_pin.sym} 1600 930 0 1 {name=l76 lab=vss}
T {local} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l77 lab=ft}
C {lab_pin.sym} 2000 930 0 1 {name=l78 lab=vss}
T {local} 2040 830 0 0 0.2 0.2 {}
