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
C {ipin.sym} -300 -120 0 0 {name=p5 lab=mod_in}
C {opin.sym} -300 -100 0 0 {name=p6 lab=out}
C {opin.sym} -300 -80 0 0 {name=p7 lab=mod_out}
C {opin.sym} -300 -60 0 0 {name=p8 lab=mod_outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {local inverted clock} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {local inverted clock} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=out}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=aoi_up}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {1u, aoi21 pull-up, two high} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=aoi_up}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=mod_out}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=q_next}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {1u, aoi21 pull-up, two high} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=aoi_up}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=p}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=q_next}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
T {1u, aoi21 pull-up, two high} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=q_next}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {0.5u, aoi21 pull-down} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=q_next}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=mod_out}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=aoi_dn}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {0.5u, aoi21 pull-down, stacked} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=aoi_dn}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=p}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=vss}
T {0.5u, aoi21 pull-down, stacked} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MN101 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=q_mx}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=inb}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=q_next}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=vss}
T {min size, runs at half the input rate} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MP101 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=q_next}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=in}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=q_mx}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=vdd}
T {min size, runs at half the input rate} 1200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MP102 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=q_mx}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=q_my}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=vdd}
T {master, drives one pass gate} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MN102 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=q_my}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=q_mx}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=vss}
T {master, drives one pass gate} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=q_my}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=q_mx_kp}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {keeper, min size} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MP104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l53 lab=q_mx_kp}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=inb}
C {lab_pin.sym} 440 550 0 0 {name=l55 lab=q_mx}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=vdd}
T {keeper, min size} 360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MN104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l57 lab=q_mx}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=in}
C {lab_pin.sym} 860 550 0 0 {name=l59 lab=q_mx_kn}
C {lab_pin.sym} 860 520 0 0 {name=l60 lab=vss}
T {keeper, min size} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MN103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l61 lab=q_mx_kn}
C {lab_pin.sym} 1240 520 0 0 {name=l62 lab=q_my}
C {lab_pin.sym} 1280 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=vss}
T {keeper, min size} 1200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MN201 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l65 lab=q_sx}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=in}
C {lab_pin.sym} 1700 550 0 0 {name=l67 lab=q_my}
C {lab_pin.sym} 1700 520 0 0 {name=l68 lab=vss}
T {min size, runs at half the input rate} 1620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MP201 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l69 lab=q_my}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=inb}
C {lab_pin.sym} 2120 550 0 0 {name=l71 lab=q_sx}
C {lab_pin.sym} 2120 520 0 0 {name=l72 lab=vdd}
T {min size, runs at half the input rate} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP202 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=q_sx}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=out}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {clocks the next cell} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MN202 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l77 lab=out}
C {lab_pin.sym} 400 780 0 0 {name=l78 lab=q_sx}
C {lab_pin.sym} 440 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l80 lab=vss}
T {clocks the next cell} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MP203 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l82 lab=out}
C {lab_pin.sym} 860 810 0 0 {name=l83 lab=q_sx_kp}
C {lab_pin.sym} 860 780 0 0 {name=l84 lab=vdd}
T {keeper, min size} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MP204 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l85 lab=q_sx_kp}
C {lab_pin.sym} 1240 780 0 0 {name=l86 lab=in}
C {lab_pin.sym} 1280 810 0 0 {name=l87 lab=q_sx}
C {lab_pin.sym} 1280 780 0 0 {name=l88 lab=vdd}
T {keeper, min size} 1200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MN204 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l89 lab=q_sx}
C {lab_pin.sym} 1660 780 0 0 {name=l90 lab=inb}
C {lab_pin.sym} 1700 810 0 0 {name=l91 lab=q_sx_kn}
C {lab_pin.sym} 1700 780 0 0 {name=l92 lab=vss}
T {keeper, min size} 1620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MN203 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l93 lab=q_sx_kn}
C {lab_pin.sym} 2080 780 0 0 {name=l94 lab=out}
C {lab_pin.sym} 2120 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l96 lab=vss}
T {keeper, min size} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=mod_in}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=m_next}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
T {nand2, min size} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 400 1040 0 0 {name=l102 lab=out}
C {lab_pin.sym} 440 1070 0 0 {name=l103 lab=m_next}
C {lab_pin.sym} 440 1040 0 0 {name=l104 lab=vdd}
T {nand2, min size} 360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l105 lab=m_next}
C {lab_pin.sym} 820 1040 0 0 {name=l106 lab=mod_in}
C {lab_pin.sym} 860 1070 0 0 {name=l107 lab=nand_dn}
C {lab_pin.sym} 860 1040 0 0 {name=l108 lab=vss}
T {nand2, min size} 780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l109 lab=nand_dn}
C {lab_pin.sym} 1240 1040 0 0 {name=l110 lab=out}
C {lab_pin.sym} 1280 1070 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l112 lab=vss}
T {nand2, min size} 1200 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MN301 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l113 lab=m_mx}
C {lab_pin.sym} 1660 1040 0 0 {name=l114 lab=inb}
C {lab_pin.sym} 1700 1070 0 0 {name=l115 lab=m_next}
C {lab_pin.sym} 1700 1040 0 0 {name=l116 lab=vss}
T {min size, runs at half the input rate} 1620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MP301 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l117 lab=m_next}
C {lab_pin.sym} 2080 1040 0 0 {name=l118 lab=in}
C {lab_pin.sym} 2120 1070 0 0 {name=l119 lab=m_mx}
C {lab_pin.sym} 2120 1040 0 0 {name=l120 lab=vdd}
T {min size, runs at half the input rate} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP302 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=m_mx}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=m_my}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
T {master, drives one pass gate} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=MN302 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l125 lab=m_my}
C {lab_pin.sym} 400 1300 0 0 {name=l126 lab=m_mx}
C {lab_pin.sym} 440 1330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 440 1300 0 0 {name=l128 lab=vss}
T {master, drives one pass gate} 360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=MP303 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 820 1300 0 0 {name=l130 lab=m_my}
C {lab_pin.sym} 860 1330 0 0 {name=l131 lab=m_mx_kp}
C {lab_pin.sym} 860 1300 0 0 {name=l132 lab=vdd}
T {keeper, min size} 780 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MP304 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l133 lab=m_mx_kp}
C {lab_pin.sym} 1240 1300 0 0 {name=l134 lab=inb}
C {lab_pin.sym} 1280 1330 0 0 {name=l135 lab=m_mx}
C {lab_pin.sym} 1280 1300 0 0 {name=l136 lab=vdd}
T {keeper, min size} 1200 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MN304 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l137 lab=m_mx}
C {lab_pin.sym} 1660 1300 0 0 {name=l138 lab=in}
C {lab_pin.sym} 1700 1330 0 0 {name=l139 lab=m_mx_kn}
C {lab_pin.sym} 1700 1300 0 0 {name=l140 lab=vss}
T {keeper, min size} 1620 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MN303 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l141 lab=m_mx_kn}
C {lab_pin.sym} 2080 1300 0 0 {name=l142 lab=m_my}
C {lab_pin.sym} 2120 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l144 lab=vss}
T {keeper, min size} 2040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MN401 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l145 lab=m_sx}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=in}
C {lab_pin.sym} 20 1590 0 0 {name=l147 lab=m_my}
C {lab_pin.sym} 20 1560 0 0 {name=l148 lab=vss}
T {min size, runs at half the input rate} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MP401 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l149 lab=m_my}
C {lab_pin.sym} 400 1560 0 0 {name=l150 lab=inb}
C {lab_pin.sym} 440 1590 0 0 {name=l151 lab=m_sx}
C {lab_pin.sym} 440 1560 0 0 {name=l152 lab=vdd}
T {min size, runs at half the input rate} 360 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=MP402 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 820 1560 0 0 {name=l154 lab=m_sx}
C {lab_pin.sym} 860 1590 0 0 {name=l155 lab=mod_outb}
C {lab_pin.sym} 860 1560 0 0 {name=l156 lab=vdd}
T {slave, fast path to the tspc cell} 780 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=MN402 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l157 lab=mod_outb}
C {lab_pin.sym} 1240 1560 0 0 {name=l158 lab=m_sx}
C {lab_pin.sym} 1280 1590 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1280 1560 0 0 {name=l160 lab=vss}
T {slave, fast path to the tspc cell} 1200 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MP403 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1660 1560 0 0 {name=l162 lab=mod_outb}
C {lab_pin.sym} 1700 1590 0 0 {name=l163 lab=m_sx_kp}
C {lab_pin.sym} 1700 1560 0 0 {name=l164 lab=vdd}
T {keeper, min size} 1620 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MP404 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l165 lab=m_sx_kp}
C {lab_pin.sym} 2080 1560 0 0 {name=l166 lab=in}
C {lab_pin.sym} 2120 1590 0 0 {name=l167 lab=m_sx}
C {lab_pin.sym} 2120 1560 0 0 {name=l168 lab=vdd}
T {keeper, min size} 2040 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MN404 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l169 lab=m_sx}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=inb}
C {lab_pin.sym} 20 1850 0 0 {name=l171 lab=m_sx_kn}
C {lab_pin.sym} 20 1820 0 0 {name=l172 lab=vss}
T {keeper, min size} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MN403 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l173 lab=m_sx_kn}
C {lab_pin.sym} 400 1820 0 0 {name=l174 lab=mod_outb}
C {lab_pin.sym} 440 1850 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 440 1820 0 0 {name=l176 lab=vss}
T {keeper, min size} 360 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 820 1820 0 0 {name=l178 lab=mod_outb}
C {lab_pin.sym} 860 1850 0 0 {name=l179 lab=mod_out}
C {lab_pin.sym} 860 1820 0 0 {name=l180 lab=vdd}
T {drives fdiv buffer and neighbour} 780 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l181 lab=mod_out}
C {lab_pin.sym} 1240 1820 0 0 {name=l182 lab=mod_outb}
C {lab_pin.sym} 1280 1850 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1280 1820 0 0 {name=l184 lab=vss}
T {drives fdiv buffer and neighbour} 1200 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1820 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 1790 0 0 {name=l185 lab=inb}
C {lab_pin.sym} 1680 1850 0 0 {name=l186 lab=vss}
T {wire estimate} 1620 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1820 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 0 {name=l187 lab=q_next}
C {lab_pin.sym} 2100 1850 0 0 {name=l188 lab=vss}
T {wire estimate} 2040 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l189 lab=q_mx}
C {lab_pin.sym} 0 2110 0 0 {name=l190 lab=vss}
T {wire estimate} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2080 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l191 lab=q_my}
C {lab_pin.sym} 420 2110 0 0 {name=l192 lab=vss}
T {wire estimate} 360 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2080 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 840 2050 0 0 {name=l193 lab=q_sx}
C {lab_pin.sym} 840 2110 0 0 {name=l194 lab=vss}
T {wire estimate} 780 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2080 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l195 lab=m_next}
C {lab_pin.sym} 1260 2110 0 0 {name=l196 lab=vss}
T {wire estimate} 1200 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2080 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1680 2050 0 0 {name=l197 lab=m_mx}
C {lab_pin.sym} 1680 2110 0 0 {name=l198 lab=vss}
T {wire estimate} 1620 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2080 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 0 {name=l199 lab=m_my}
C {lab_pin.sym} 2100 2110 0 0 {name=l200 lab=vss}
T {wire estimate} 2040 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l201 lab=m_sx}
C {lab_pin.sym} 0 2370 0 0 {name=l202 lab=vss}
T {wire estimate} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2340 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l203 lab=mod_outb}
C {lab_pin.sym} 420 2370 0 0 {name=l204 lab=vss}
T {wire estimate} 360 2390 0 0 0.2 0.2 {}
