v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/schematics/pfd.py; edit the script, not this file} -300 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=fb}
C {opin.sym} -300 -120 0 0 {name=p5 lab=up}
C {opin.sym} -300 -100 0 0 {name=p6 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pu_up}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {min size, re-arms within half a cycle} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=pu_up}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=arm_up}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {min size, holds off re-arm in reset} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=arm_up}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {disarm, wide for a short reset loop} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=arm_up}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=set_up}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {clears set, wide for a short reset loop} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=set_up}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=pd_up}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
T {stack, ref to up in 130 ps} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=pd_up}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=arm_up}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {stack, ref to up in 130 ps} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=set_up}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=up}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {drives the pump switch and 10 fF} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MN14 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=up}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=set_up}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=vss}
T {drives the pump switch and 10 fF} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 260 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 230 0 0 {name=l33 lab=arm_up}
C {lab_pin.sym} 840 290 0 0 {name=l34 lab=vss}
T {wire estimate} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 260 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l35 lab=set_up}
C {lab_pin.sym} 1260 290 0 0 {name=l36 lab=vss}
T {wire estimate} 1200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 260 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l37 lab=pd_up}
C {lab_pin.sym} 1680 290 0 0 {name=l38 lab=vss}
T {wire estimate} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2080 260 0 0 {name=l40 lab=fb}
C {lab_pin.sym} 2120 290 0 0 {name=l41 lab=pu_dn}
C {lab_pin.sym} 2120 260 0 0 {name=l42 lab=vdd}
T {min size, re-arms within half a cycle} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=pu_dn}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=rst}
C {lab_pin.sym} 20 550 0 0 {name=l45 lab=arm_dn}
C {lab_pin.sym} 20 520 0 0 {name=l46 lab=vdd}
T {min size, holds off re-arm in reset} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MN21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l47 lab=arm_dn}
C {lab_pin.sym} 400 520 0 0 {name=l48 lab=rst}
C {lab_pin.sym} 440 550 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l50 lab=vss}
T {disarm, wide for a short reset loop} 360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MP23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 520 0 0 {name=l52 lab=arm_dn}
C {lab_pin.sym} 860 550 0 0 {name=l53 lab=set_dn}
C {lab_pin.sym} 860 520 0 0 {name=l54 lab=vdd}
T {clears set, wide for a short reset loop} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l55 lab=set_dn}
C {lab_pin.sym} 1240 520 0 0 {name=l56 lab=fb}
C {lab_pin.sym} 1280 550 0 0 {name=l57 lab=pd_dn}
C {lab_pin.sym} 1280 520 0 0 {name=l58 lab=vss}
T {stack, ref to up in 130 ps} 1200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MN23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l59 lab=pd_dn}
C {lab_pin.sym} 1660 520 0 0 {name=l60 lab=arm_dn}
C {lab_pin.sym} 1700 550 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1700 520 0 0 {name=l62 lab=vss}
T {stack, ref to up in 130 ps} 1620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MP24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2080 520 0 0 {name=l64 lab=set_dn}
C {lab_pin.sym} 2120 550 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 2120 520 0 0 {name=l66 lab=vdd}
T {drives the pump switch and 10 fF} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN24 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l67 lab=dn}
C {lab_pin.sym} -20 780 0 0 {name=l68 lab=set_dn}
C {lab_pin.sym} 20 810 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l70 lab=vss}
T {drives the pump switch and 10 fF} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 780 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l71 lab=arm_dn}
C {lab_pin.sym} 420 810 0 0 {name=l72 lab=vss}
T {wire estimate} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 780 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 750 0 0 {name=l73 lab=set_dn}
C {lab_pin.sym} 840 810 0 0 {name=l74 lab=vss}
T {wire estimate} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 780 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l75 lab=pd_dn}
C {lab_pin.sym} 1260 810 0 0 {name=l76 lab=vss}
T {wire estimate} 1200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=R1 w=0.5u l=4.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1680 810 0 0 {name=l78 lab=rtop}
T {2.2 k, reset delay set by rppd} 1620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MP51 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l79 lab=rtop}
C {lab_pin.sym} 2080 780 0 0 {name=l80 lab=set_up}
C {lab_pin.sym} 2120 810 0 0 {name=l81 lab=mid_a}
C {lab_pin.sym} 2120 780 0 0 {name=l82 lab=vdd}
T {low resistance next to the 2.2 k} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP52 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l83 lab=mid_a}
C {lab_pin.sym} -20 1040 0 0 {name=l84 lab=set_dn}
C {lab_pin.sym} 20 1070 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 20 1040 0 0 {name=l86 lab=vdd}
T {low resistance next to the 2.2 k} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MP53 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l87 lab=rtop}
C {lab_pin.sym} 400 1040 0 0 {name=l88 lab=set_dn}
C {lab_pin.sym} 440 1070 0 0 {name=l89 lab=mid_b}
C {lab_pin.sym} 440 1040 0 0 {name=l90 lab=vdd}
T {mirrors MP51 and MP52, equal load on both sets} 360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MP54 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l91 lab=mid_b}
C {lab_pin.sym} 820 1040 0 0 {name=l92 lab=set_up}
C {lab_pin.sym} 860 1070 0 0 {name=l93 lab=rst}
C {lab_pin.sym} 860 1040 0 0 {name=l94 lab=vdd}
T {mirrors MP51 and MP52, equal load on both sets} 780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1040 0 0 {name=C56 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l95 lab=mid_a}
C {lab_pin.sym} 1260 1070 0 0 {name=l96 lab=vss}
T {wire estimate} 1200 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1040 0 0 {name=C57 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 0 {name=l97 lab=mid_b}
C {lab_pin.sym} 1680 1070 0 0 {name=l98 lab=vss}
T {wire estimate} 1620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MN51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l99 lab=rst}
C {lab_pin.sym} 2080 1040 0 0 {name=l100 lab=set_up}
C {lab_pin.sym} 2120 1070 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l102 lab=vss}
T {release, min size} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l103 lab=rst}
C {lab_pin.sym} -20 1300 0 0 {name=l104 lab=set_dn}
C {lab_pin.sym} 20 1330 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l106 lab=vss}
T {release, min size} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=C51 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l107 lab=rtop}
C {lab_pin.sym} 420 1330 0 0 {name=l108 lab=vss}
T {wire estimate} 360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=C54 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 1270 0 0 {name=l109 lab=rst}
C {lab_pin.sym} 840 1330 0 0 {name=l110 lab=vss}
T {wire estimate} 780 1350 0 0 0.2 0.2 {}
