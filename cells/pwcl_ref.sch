v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=pre}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ib_cp}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=tap}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=v1}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=v2}
C {opin.sym} -400 -440 0 0 {name=p9 lab=vbp}
C {opin.sym} -400 -420 0 0 {name=p10 lab=enb}
C {opin.sym} -400 -400 0 0 {name=p11 lab=preb}
T {drawn by tools/schematics/text_sheet.py from sheets/pwcl_ref.txt; edit the sheet, not this file} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {enable inverter} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {enable inverter} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=preb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pre}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {precharge inverter} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=preb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pre}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {precharge inverter} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=ib_cp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ib_cp}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {ib_cp diode, same as the pump sink} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=ib_cp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {shorts the diode when disabled} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ib_cp}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {20 ua into the pmos reference} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vdd}
T {pmos reference, same as the pump source} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=en}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {turns the pump sources off when disabled} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=top}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vdd}
T {opens the divider when disabled} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l41 lab=top}
C {lab_pin.sym} 1600 330 0 1 {name=l42 lab=tap}
T {30 kohm, 20 ua divider} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l43 lab=tap}
C {lab_pin.sym} 2000 330 0 1 {name=l44 lab=vss}
T {30 kohm} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l45 lab=tap}
C {lab_pin.sym} 0 630 0 1 {name=l46 lab=vss}
T {1.35 pf, absorbs the dump current of both pumps} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l47 lab=v1}
C {lab_pin.sym} 380 600 0 0 {name=l48 lab=pre}
C {lab_pin.sym} 420 630 0 1 {name=l49 lab=tap}
C {lab_pin.sym} 420 600 0 1 {name=l50 lab=vss}
T {precharge of v1} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l51 lab=v1}
C {lab_pin.sym} 780 600 0 0 {name=l52 lab=preb}
C {lab_pin.sym} 820 570 0 1 {name=l53 lab=tap}
C {lab_pin.sym} 820 600 0 1 {name=l54 lab=vdd}
T {precharge of v1} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l55 lab=v2}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=pre}
C {lab_pin.sym} 1220 630 0 1 {name=l57 lab=tap}
C {lab_pin.sym} 1220 600 0 1 {name=l58 lab=vss}
T {precharge of v2} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l59 lab=v2}
C {lab_pin.sym} 1580 600 0 0 {name=l60 lab=preb}
C {lab_pin.sym} 1620 570 0 1 {name=l61 lab=tap}
C {lab_pin.sym} 1620 600 0 1 {name=l62 lab=vdd}
T {precharge of v2} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l63 lab=tap}
C {lab_pin.sym} 2000 630 0 1 {name=l64 lab=vss}
T {wire to both pumps} 2040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 0 930 0 1 {name=l66 lab=vss}
T {wire to both pumps} 40 830 0 0 0.2 0.2 {}
