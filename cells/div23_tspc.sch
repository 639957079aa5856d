v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/schematics/divider.py; edit the script, not this file} -300 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=p}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=mod_inb}
C {opin.sym} -300 -100 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=q_up1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1u, top of the three high pull-up} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=q_up1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=q}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=q_up2}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {three high stack, rises in half a cycle} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=q_up2}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=q_x}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {three high stack, rises in half a cycle} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=q_up2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=p}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=q_x}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {three high stack, rises in half a cycle} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=q_x}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=q}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
T {0.5u, pull-down has no clock device} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=q_x}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=m}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=q_dn}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {0.5u, pull-down has no clock device} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=q_dn}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=p}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {0.5u, pull-down has no clock device} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=in}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=q_y}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=vdd}
T {1u, precharges in half a cycle} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=q_y}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=q_x}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=q_ev}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=vss}
T {1u, as strong as the precharge} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=q_ev}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=in}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=vss}
T {1u, as strong as the precharge} 1200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MP6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=q_y}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=q}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=vdd}
T {1.5u, drives the buffer and stage one gates} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=q}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=in}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=q_hold}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=vss}
T {1u, pulls the output low on the edge} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=q_hold}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=q_y}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {1u, pulls the output low on the edge} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=in}
C {lab_pin.sym} 440 550 0 0 {name=l55 lab=m_up1}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=vdd}
T {1u, top of the three high pull-up} 360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l57 lab=m_up1}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=mod_inb}
C {lab_pin.sym} 860 550 0 0 {name=l59 lab=m_up2}
C {lab_pin.sym} 860 520 0 0 {name=l60 lab=vdd}
T {three high stack, rises in half a cycle} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l61 lab=m_up2}
C {lab_pin.sym} 1240 520 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1280 550 0 0 {name=l63 lab=m_x}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=vdd}
T {three high stack, rises in half a cycle} 1200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l65 lab=m_x}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=mod_inb}
C {lab_pin.sym} 1700 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1700 520 0 0 {name=l68 lab=vss}
T {0.5u, pull-down has no clock device} 1620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l69 lab=m_x}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 2120 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l72 lab=vss}
T {0.5u, pull-down has no clock device} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=in}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=m_y}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {1u, precharges in half a cycle} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l77 lab=m_y}
C {lab_pin.sym} 400 780 0 0 {name=l78 lab=m_x}
C {lab_pin.sym} 440 810 0 0 {name=l79 lab=m_ev}
C {lab_pin.sym} 440 780 0 0 {name=l80 lab=vss}
T {1u, as strong as the precharge} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l81 lab=m_ev}
C {lab_pin.sym} 820 780 0 0 {name=l82 lab=in}
C {lab_pin.sym} 860 810 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 860 780 0 0 {name=l84 lab=vss}
T {1u, as strong as the precharge} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1240 780 0 0 {name=l86 lab=m_y}
C {lab_pin.sym} 1280 810 0 0 {name=l87 lab=m}
C {lab_pin.sym} 1280 780 0 0 {name=l88 lab=vdd}
T {1u, drives two gates only} 1200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l89 lab=m}
C {lab_pin.sym} 1660 780 0 0 {name=l90 lab=in}
C {lab_pin.sym} 1700 810 0 0 {name=l91 lab=m_hold}
C {lab_pin.sym} 1700 780 0 0 {name=l92 lab=vss}
T {1u, pulls the output low on the edge} 1620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l93 lab=m_hold}
C {lab_pin.sym} 2080 780 0 0 {name=l94 lab=m_y}
C {lab_pin.sym} 2120 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l96 lab=vss}
T {1u, pulls the output low on the edge} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=qb}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
T {first buffer, light load on q} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 400 1040 0 0 {name=l102 lab=q}
C {lab_pin.sym} 440 1070 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 440 1040 0 0 {name=l104 lab=vss}
T {first buffer, light load on q} 360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MP22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 820 1040 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 860 1070 0 0 {name=l107 lab=out}
C {lab_pin.sym} 860 1040 0 0 {name=l108 lab=vdd}
T {clocks the next cell} 780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l109 lab=out}
C {lab_pin.sym} 1240 1040 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 1280 1070 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l112 lab=vss}
T {clocks the next cell} 1200 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1040 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 0 {name=l113 lab=q_x}
C {lab_pin.sym} 1680 1070 0 0 {name=l114 lab=vss}
T {wire estimate} 1620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1040 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 0 {name=l115 lab=q_y}
C {lab_pin.sym} 2100 1070 0 0 {name=l116 lab=vss}
T {wire estimate} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l117 lab=q}
C {lab_pin.sym} 0 1330 0 0 {name=l118 lab=vss}
T {wire estimate} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l119 lab=m_x}
C {lab_pin.sym} 420 1330 0 0 {name=l120 lab=vss}
T {wire estimate} 360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 840 1270 0 0 {name=l121 lab=m_y}
C {lab_pin.sym} 840 1330 0 0 {name=l122 lab=vss}
T {wire estimate} 780 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l123 lab=m}
C {lab_pin.sym} 1260 1330 0 0 {name=l124 lab=vss}
T {wire estimate} 1200 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 1680 1330 0 0 {name=l126 lab=vss}
T {wire estimate} 1620 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=C8 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l127 lab=q_up2}
C {lab_pin.sym} 2100 1330 0 0 {name=l128 lab=vss}
T {wire estimate} 2040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=C9 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l129 lab=m_up2}
C {lab_pin.sym} 0 1590 0 0 {name=l130 lab=vss}
T {wire estimate} -60 1610 0 0 0.2 0.2 {}
