v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 580 0 1 {name=p2 lab=vss}
C {ipin.sym} -80 280 0 0 {name=p3 lab=in}
C {ipin.sym} -80 1260 0 0 {name=p4 lab=p}
C {ipin.sym} -80 80 0 0 {name=p5 lab=mod_inb}
C {opin.sym} 2300 1000 0 0 {name=p6 lab=out}
T {next m, a nor of mod_inb and qb in the first stage} -80 -80 0 0 0.3 0.3 {}
N -400 0 1700 0 {lab=vdd}
N -400 580 1700 580 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 0 20 50 {lab=vdd}
N -20 80 -80 80 {lab=mod_inb}
T {1u, top of the three
high pull-up} 120 55 0 0 0.2 0.2 {}
N 20 110 20 150 {lab=m_up1}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=m_up1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 180 -80 180 {lab=qb}
C {lab_pin.sym} -80 180 0 0 {name=l3 lab=qb}
T {three high stack rises
in half an input period} 120 155 0 0 0.2 0.2 {}
N 20 210 20 250 {lab=m_up2}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=m_up2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 280 -80 280 {lab=in}
T {1u, clock next to m_x, so no inner
node reaches m_x while in is high} 120 255 0 0 0.2 0.2 {}
N 50 0 50 280 {lab=vdd}
N 20 80 50 80 {lab=vdd}
N 20 180 50 180 {lab=vdd}
N 20 280 50 280 {lab=vdd}
N 20 310 20 370 {lab=m_x}
N 20 340 420 340 {lab=m_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 430 20 580 {lab=vss}
N -20 400 -80 400 {lab=mod_inb}
C {lab_pin.sym} -80 400 0 0 {name=l4 lab=mod_inb}
N 20 400 50 400 {lab=vss}
N 50 400 50 580 {lab=vss}
T {0.5u, no clock device
in the pull-down} 120 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 370 420 340 {lab=m_x}
N 420 430 420 580 {lab=vss}
N 380 400 340 400 {lab=qb}
C {lab_pin.sym} 340 400 0 0 {name=l5 lab=qb}
N 420 400 450 400 {lab=vss}
N 450 400 450 580 {lab=vss}
T {0.5u, no clock device
in the pull-down} 520 375 0 0 0.2 0.2 {}
N 420 340 780 340 {lab=m_x}
C {lab_pin.sym} 640 340 0 0 {name=l6 lab=m_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 0 820 50 {lab=vdd}
N 780 80 740 80 {lab=in}
C {lab_pin.sym} 740 80 0 0 {name=l7 lab=in}
N 820 80 850 80 {lab=vdd}
N 850 80 850 0 {lab=vdd}
T {1u, precharges in half
an input period} 920 55 0 0 0.2 0.2 {}
N 820 110 820 370 {lab=m_y}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 340 780 400 {lab=m_x}
T {1u, as strong as
the precharge} 920 375 0 0 0.2 0.2 {}
N 820 430 820 470 {lab=m_ev}
C {lab_pin.sym} 820 450 0 0 {name=l8 lab=m_ev}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 530 820 580 {lab=vss}
N 780 500 740 500 {lab=in}
C {lab_pin.sym} 740 500 0 0 {name=l9 lab=in}
T {1u, as strong as
the precharge} 920 475 0 0 0.2 0.2 {}
N 820 400 850 400 {lab=vss}
N 820 500 850 500 {lab=vss}
N 850 400 850 580 {lab=vss}
N 820 240 1180 240 {lab=m_y}
C {lab_pin.sym} 1080 240 0 0 {name=l10 lab=m_y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 0 1220 50 {lab=vdd}
N 1180 80 1180 240 {lab=m_y}
N 1220 80 1250 80 {lab=vdd}
N 1250 80 1250 0 {lab=vdd}
T {1u, drives two
gates only} 1320 55 0 0 0.2 0.2 {}
N 1220 110 1220 370 {lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 400 1140 400 {lab=in}
C {lab_pin.sym} 1140 400 0 0 {name=l11 lab=in}
T {1u, pulls m low
on the edge} 1320 375 0 0 0.2 0.2 {}
N 1220 430 1220 470 {lab=m_hold}
C {lab_pin.sym} 1220 450 0 0 {name=l12 lab=m_hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 530 1220 580 {lab=vss}
N 1180 500 1140 500 {lab=m_y}
C {lab_pin.sym} 1140 500 0 0 {name=l13 lab=m_y}
T {1u, pulls m low
on the edge} 1320 475 0 0 0.2 0.2 {}
N 1220 400 1250 400 {lab=vss}
N 1220 500 1250 500 {lab=vss}
N 1250 400 1250 580 {lab=vss}
N 1220 240 1540 240 {lab=m}
C {lab_pin.sym} 1540 240 0 1 {name=l14 lab=m}
T {next q, an aoi21 of q, and m with p, in the first stage} -80 680 0 0 0.3 0.3 {}
C {lab_pin.sym} -400 760 0 0 {name=l15 lab=vdd}
N -400 760 2100 760 {lab=vdd}
C {lab_pin.sym} -400 1340 0 0 {name=l16 lab=vss}
N -400 1340 2100 1340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 760 20 810 {lab=vdd}
N -20 840 -80 840 {lab=q}
C {lab_pin.sym} -80 840 0 0 {name=l17 lab=q}
T {1u, top of the three
high pull-up} 120 815 0 0 0.2 0.2 {}
N 20 870 20 910 {lab=q_up1}
N 20 890 420 890 {lab=q_up1}
C {lab_pin.sym} 20 890 0 0 {name=l18 lab=q_up1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 940 -80 940 {lab=m}
C {lab_pin.sym} -80 940 0 0 {name=l19 lab=m}
T {three high stack rises
in half an input period} 120 915 0 0 0.2 0.2 {}
N 20 970 20 1010 {lab=q_up2}
N 20 990 420 990 {lab=q_up2}
C {lab_pin.sym} 20 990 0 0 {name=l20 lab=q_up2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 1040 -80 1040 {lab=in}
C {lab_pin.sym} -80 1040 0 0 {name=l21 lab=in}
T {1u, clock next to q_x, so no inner
node reaches q_x while in is high} 120 1015 0 0 0.2 0.2 {}
N 50 760 50 1040 {lab=vdd}
N 20 840 50 840 {lab=vdd}
N 20 940 50 940 {lab=vdd}
N 20 1040 50 1040 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 940 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 910 420 890 {lab=q_up1}
N 420 970 420 990 {lab=q_up2}
N 380 940 340 940 {lab=p}
C {lab_pin.sym} 340 940 0 0 {name=l22 lab=p}
N 420 940 450 940 {lab=vdd}
N 450 940 450 760 {lab=vdd}
T {same stack, m or p} 520 915 0 0 0.2 0.2 {}
N 20 1070 20 1130 {lab=q_x}
N 420 1100 420 1130 {lab=q_x}
N 20 1100 780 1100 {lab=q_x}
C {lab_pin.sym} 640 1100 0 0 {name=l23 lab=q_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1160 -80 1160 {lab=m}
C {lab_pin.sym} -80 1160 0 0 {name=l24 lab=m}
T {0.5u, no clock device
in the pull-down} 120 1135 0 0 0.2 0.2 {}
N 20 1190 20 1230 {lab=q_dn}
C {lab_pin.sym} 20 1210 0 0 {name=l25 lab=q_dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1260 -80 1260 {lab=p}
N 20 1290 20 1340 {lab=vss}
T {0.5u, no clock device
in the pull-down} 120 1235 0 0 0.2 0.2 {}
N 20 1160 50 1160 {lab=vss}
N 20 1260 50 1260 {lab=vss}
N 50 1160 50 1340 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1160 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1190 420 1340 {lab=vss}
N 380 1160 340 1160 {lab=q}
C {lab_pin.sym} 340 1160 0 0 {name=l26 lab=q}
N 420 1160 450 1160 {lab=vss}
N 450 1160 450 1340 {lab=vss}
T {0.5u, no clock device
in the pull-down} 520 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 840 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 760 820 810 {lab=vdd}
N 780 840 740 840 {lab=in}
C {lab_pin.sym} 740 840 0 0 {name=l27 lab=in}
N 820 840 850 840 {lab=vdd}
N 850 840 850 760 {lab=vdd}
T {1u, precharges in half
an input period} 920 815 0 0 0.2 0.2 {}
N 820 870 820 1130 {lab=q_y}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1160 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1100 780 1160 {lab=q_x}
T {1u, as strong as
the precharge} 920 1135 0 0 0.2 0.2 {}
N 820 1190 820 1230 {lab=q_ev}
C {lab_pin.sym} 820 1210 0 0 {name=l28 lab=q_ev}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1260 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1290 820 1340 {lab=vss}
N 780 1260 740 1260 {lab=in}
C {lab_pin.sym} 740 1260 0 0 {name=l29 lab=in}
T {1u, as strong as
the precharge} 920 1235 0 0 0.2 0.2 {}
N 820 1160 850 1160 {lab=vss}
N 820 1260 850 1260 {lab=vss}
N 850 1160 850 1340 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1260 0 0 {name=MN8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 1210 620 1230 {lab=q_x}
C {lab_pin.sym} 620 1210 0 0 {name=l47 lab=q_x}
N 580 1260 560 1260 {lab=q_y}
C {lab_pin.sym} 560 1260 0 0 {name=l48 lab=q_y}
N 620 1290 620 1310 {lab=q_ev}
C {lab_pin.sym} 620 1310 0 0 {name=l49 lab=q_ev}
N 620 1260 650 1260 {lab=vss}
N 650 1260 650 1340 {lab=vss}
T {0.15u / 0.5u keeper, holds q_x low while q_y stays
high, W/L a twenty-fifth of MN4 so q_y wins the edge} 440 1355 0 0 0.2 0.2 {}
N 820 1000 1180 1000 {lab=q_y}
C {lab_pin.sym} 1080 1000 0 0 {name=l30 lab=q_y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 840 0 0 {name=MP6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 760 1220 810 {lab=vdd}
N 1180 840 1180 1000 {lab=q_y}
N 1220 840 1250 840 {lab=vdd}
N 1250 840 1250 760 {lab=vdd}
T {1.5u, drives the buffer
and two stage one gates} 1320 815 0 0 0.2 0.2 {}
N 1220 870 1220 1130 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1160 1140 1160 {lab=in}
C {lab_pin.sym} 1140 1160 0 0 {name=l31 lab=in}
T {1u, pulls q low
on the edge} 1320 1135 0 0 0.2 0.2 {}
N 1220 1190 1220 1230 {lab=q_hold}
C {lab_pin.sym} 1220 1210 0 0 {name=l32 lab=q_hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1260 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1290 1220 1340 {lab=vss}
N 1180 1260 1140 1260 {lab=q_y}
C {lab_pin.sym} 1140 1260 0 0 {name=l33 lab=q_y}
T {1u, pulls q low
on the edge} 1320 1235 0 0 0.2 0.2 {}
N 1220 1160 1250 1160 {lab=vss}
N 1220 1260 1250 1260 {lab=vss}
N 1250 1160 1250 1340 {lab=vss}
N 1220 1000 1580 1000 {lab=q}
C {lab_pin.sym} 1500 1000 0 0 {name=l34 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1160 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 760 1620 810 {lab=vdd}
N 1620 870 1620 1130 {lab=qb}
N 1620 1190 1620 1340 {lab=vss}
N 1580 840 1580 1160 {lab=q}
N 1620 840 1650 840 {lab=vdd}
N 1650 840 1650 760 {lab=vdd}
N 1620 1160 1650 1160 {lab=vss}
N 1650 1160 1650 1340 {lab=vss}
T {first buffer,
light load on q} 1720 815 0 0 0.2 0.2 {}
T {first buffer,
light load on q} 1720 1135 0 0 0.2 0.2 {}
N 1620 1000 1980 1000 {lab=qb}
C {lab_pin.sym} 1900 1000 0 0 {name=l35 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 840 0 0 {name=MP22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1160 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 760 2020 810 {lab=vdd}
N 2020 870 2020 1130 {lab=out}
N 2020 1190 2020 1340 {lab=vss}
N 1980 840 1980 1160 {lab=qb}
N 2020 840 2050 840 {lab=vdd}
N 2050 840 2050 760 {lab=vdd}
N 2020 1160 2050 1160 {lab=vss}
N 2050 1160 2050 1340 {lab=vss}
T {2u / 1u, clocks
the second cell} 2120 815 0 0 0.2 0.2 {}
T {2u / 1u, clocks
the second cell} 2120 1135 0 0 0.2 0.2 {}
N 2020 1000 2300 1000 {lab=out}
C {lab_pin.sym} -100 1700 0 0 {name=l36 lab=vss}
N -100 1700 1900 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1620 0 0 {name=C8 model=cparasitic C=0.3f spiceprefix=X}
T {wire estimate} 20 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1590 0 0 {name=l37 lab=q_up2}
N 0 1650 0 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1620 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 220 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1590 0 0 {name=l38 lab=q_x}
N 200 1650 200 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1620 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 420 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1590 0 0 {name=l39 lab=q_y}
N 400 1650 400 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1620 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 620 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1590 0 0 {name=l40 lab=q}
N 600 1650 600 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1620 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 820 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1590 0 0 {name=l41 lab=qb}
N 800 1650 800 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1620 0 0 {name=C9 model=cparasitic C=0.3f spiceprefix=X}
T {wire estimate} 1020 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1590 0 0 {name=l42 lab=m_up2}
N 1000 1650 1000 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1620 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 1220 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1590 0 0 {name=l43 lab=m_x}
N 1200 1650 1200 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1620 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 1420 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1590 0 0 {name=l44 lab=m_y}
N 1400 1650 1400 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1620 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 1620 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1590 0 0 {name=l45 lab=m}
N 1600 1650 1600 1700 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1620 0 0 {name=C10 model=cparasitic C=0.3f spiceprefix=X}
T {wire estimate} 1820 1642 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1590 0 0 {name=l46 lab=q_up1}
N 1800 1650 1800 1700 {lab=vss}
