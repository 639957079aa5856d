v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -80 250 0 0 {name=p3 lab=in}
C {ipin.sym} 740 180 0 0 {name=p4 lab=p}
C {ipin.sym} 320 900 0 0 {name=p5 lab=mod_in}
C {opin.sym} 3800 250 0 0 {name=p6 lab=out}
C {opin.sym} 4150 950 0 0 {name=p7 lab=mod_out}
C {opin.sym} 3700 1020 0 0 {name=p8 lab=mod_outb}
T {next q is an aoi21 of out, and mod_out with p, stored in a master and a slave latch} -80 -100 0 0 0.3 0.3 {}
N -300 0 3750 0 {lab=vdd}
N -300 500 3750 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 0 20 50 {lab=vdd}
N 20 110 20 250 {lab=inb}
N 20 250 20 390 {lab=inb}
N 20 450 20 500 {lab=vss}
N -20 80 -20 250 {lab=in}
N -20 250 -20 420 {lab=in}
N -80 250 -20 250 {lab=in}
N 20 250 180 250 {lab=inb}
C {lab_pin.sym} 180 250 0 1 {name=l1 lab=inb}
N 20 80 50 80 {lab=vdd}
N 50 80 50 0 {lab=vdd}
N 20 420 50 420 {lab=vss}
N 50 420 50 500 {lab=vss}
T {1u / 0.5u, local
inverted clock} 120 55 0 0 0.2 0.2 {}
T {1u / 0.5u, local
inverted clock} 120 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 0 420 50 {lab=vdd}
N 380 80 340 80 {lab=out}
C {lab_pin.sym} 340 80 0 0 {name=l2 lab=out}
T {1u, aoi21 pull-up,
two high} 520 55 0 0 0.2 0.2 {}
N 420 110 420 150 {lab=aoi_up}
N 420 130 820 130 {lab=aoi_up}
C {lab_pin.sym} 640 130 0 0 {name=l3 lab=aoi_up}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 180 340 180 {lab=mod_out}
C {lab_pin.sym} 340 180 0 0 {name=l4 lab=mod_out}
T {1u, aoi21 pull-up,
two high} 520 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 180 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 150 820 130 {lab=aoi_up}
N 780 180 740 180 {lab=p}
T {1u, aoi21 pull-up,
two high} 920 155 0 0 0.2 0.2 {}
N 450 0 450 180 {lab=vdd}
N 420 80 450 80 {lab=vdd}
N 420 180 450 180 {lab=vdd}
N 820 180 850 180 {lab=vdd}
N 850 180 850 0 {lab=vdd}
N 420 210 420 250 {lab=q_next}
N 420 250 420 290 {lab=q_next}
N 820 210 820 250 {lab=q_next}
N 820 250 820 290 {lab=q_next}
N 420 250 820 250 {lab=q_next}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 320 340 320 {lab=mod_out}
C {lab_pin.sym} 340 320 0 0 {name=l5 lab=mod_out}
T {0.5u, aoi21 pull-down,
stacked} 520 295 0 0 0.2 0.2 {}
N 420 350 420 390 {lab=aoi_dn}
C {lab_pin.sym} 420 370 0 0 {name=l6 lab=aoi_dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 420 340 420 {lab=p}
C {lab_pin.sym} 340 420 0 0 {name=l7 lab=p}
N 420 450 420 500 {lab=vss}
T {0.5u, aoi21 pull-down,
stacked} 520 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 320 740 320 {lab=out}
C {lab_pin.sym} 740 320 0 0 {name=l8 lab=out}
N 820 350 820 500 {lab=vss}
T {0.5u, aoi21
pull-down} 920 295 0 0 0.2 0.2 {}
N 420 320 450 320 {lab=vss}
N 420 420 450 420 {lab=vss}
N 450 320 450 500 {lab=vss}
N 820 320 850 320 {lab=vss}
N 850 320 850 500 {lab=vss}
N 820 250 1160 250 {lab=q_next}
C {lab_pin.sym} 1060 250 0 0 {name=l9 lab=q_next}
N 1160 250 1160 150 {lab=q_next}
N 1160 150 1320 150 {lab=q_next}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=MP101 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 180 2 1 {name=MN101 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 150 1560 150 {lab=q_next}
N 1320 210 1320 250 {lab=q_mx}
N 1560 210 1560 250 {lab=q_mx}
N 1320 250 1560 250 {lab=q_mx}
N 1560 250 1800 250 {lab=q_mx}
C {lab_pin.sym} 1700 250 0 0 {name=l10 lab=q_mx}
N 1280 180 1260 180 {lab=in}
C {lab_pin.sym} 1260 180 0 0 {name=l11 lab=in}
N 1520 180 1480 180 {lab=inb}
C {lab_pin.sym} 1480 180 0 0 {name=l12 lab=inb}
N 1320 180 1350 180 {lab=vdd}
N 1350 180 1350 238 {lab=vdd}
C {lab_pin.sym} 1350 238 0 1 {name=l13 lab=vdd}
N 1560 180 1590 180 {lab=vss}
N 1590 180 1590 238 {lab=vss}
C {lab_pin.sym} 1590 238 0 1 {name=l14 lab=vss}
T {pass gate, minimum
size, runs at half
the input rate} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 80 0 0 {name=MP103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 0 1800 50 {lab=vdd}
N 1760 80 1720 80 {lab=q_my}
C {lab_pin.sym} 1720 80 0 0 {name=l15 lab=q_my}
N 1800 110 1800 150 {lab=q_mx_kp}
C {lab_pin.sym} 1800 130 0 0 {name=l16 lab=q_mx_kp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 180 0 0 {name=MP104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1760 180 1720 180 {lab=inb}
C {lab_pin.sym} 1720 180 0 0 {name=l17 lab=inb}
N 1800 210 1800 250 {lab=q_mx}
N 1800 250 1800 290 {lab=q_mx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 320 0 0 {name=MN104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 320 1720 320 {lab=in}
C {lab_pin.sym} 1720 320 0 0 {name=l18 lab=in}
N 1800 350 1800 390 {lab=q_mx_kn}
C {lab_pin.sym} 1800 370 0 0 {name=l19 lab=q_mx_kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 420 0 0 {name=MN103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 420 1720 420 {lab=q_my}
C {lab_pin.sym} 1720 420 0 0 {name=l20 lab=q_my}
N 1800 450 1800 500 {lab=vss}
N 1800 80 1830 80 {lab=vdd}
N 1800 180 1830 180 {lab=vdd}
N 1830 0 1830 180 {lab=vdd}
N 1800 320 1830 320 {lab=vss}
N 1800 420 1830 420 {lab=vss}
N 1830 320 1830 500 {lab=vss}
T {keeper, minimum size,
off while the pass
gate drives} 1900 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 80 0 0 {name=MP102 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 420 0 0 {name=MN102 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2200 0 2200 50 {lab=vdd}
N 2200 110 2200 250 {lab=q_my}
N 2200 250 2200 390 {lab=q_my}
N 2200 450 2200 500 {lab=vss}
N 1800 250 2160 250 {lab=q_mx}
N 2160 80 2160 250 {lab=q_mx}
N 2160 250 2160 420 {lab=q_mx}
N 2200 80 2230 80 {lab=vdd}
N 2230 80 2230 0 {lab=vdd}
N 2200 420 2230 420 {lab=vss}
N 2230 420 2230 500 {lab=vss}
T {master, drives one
pass gate} 2300 55 0 0 0.2 0.2 {}
T {master, drives one
pass gate} 2300 395 0 0 0.2 0.2 {}
N 2200 250 2500 250 {lab=q_my}
C {lab_pin.sym} 2440 250 0 0 {name=l21 lab=q_my}
N 2500 250 2500 150 {lab=q_my}
N 2500 150 2620 150 {lab=q_my}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 180 0 0 {name=MP201 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 180 2 1 {name=MN201 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 150 2860 150 {lab=q_my}
N 2620 210 2620 250 {lab=q_sx}
N 2860 210 2860 250 {lab=q_sx}
N 2620 250 2860 250 {lab=q_sx}
N 2860 250 3100 250 {lab=q_sx}
C {lab_pin.sym} 3000 250 0 0 {name=l22 lab=q_sx}
N 2580 180 2560 180 {lab=inb}
C {lab_pin.sym} 2560 180 0 0 {name=l23 lab=inb}
N 2820 180 2780 180 {lab=in}
C {lab_pin.sym} 2780 180 0 0 {name=l24 lab=in}
N 2620 180 2650 180 {lab=vdd}
N 2650 180 2650 238 {lab=vdd}
C {lab_pin.sym} 2650 238 0 1 {name=l25 lab=vdd}
N 2860 180 2890 180 {lab=vss}
N 2890 180 2890 238 {lab=vss}
C {lab_pin.sym} 2890 238 0 1 {name=l26 lab=vss}
T {pass gate, minimum
size, runs at half
the input rate} 2560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 80 0 0 {name=MP203 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3100 0 3100 50 {lab=vdd}
N 3060 80 3020 80 {lab=out}
C {lab_pin.sym} 3020 80 0 0 {name=l27 lab=out}
N 3100 110 3100 150 {lab=q_sx_kp}
C {lab_pin.sym} 3100 130 0 0 {name=l28 lab=q_sx_kp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 180 0 0 {name=MP204 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 180 3020 180 {lab=in}
C {lab_pin.sym} 3020 180 0 0 {name=l29 lab=in}
N 3100 210 3100 250 {lab=q_sx}
N 3100 250 3100 290 {lab=q_sx}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 320 0 0 {name=MN204 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 320 3020 320 {lab=inb}
C {lab_pin.sym} 3020 320 0 0 {name=l30 lab=inb}
N 3100 350 3100 390 {lab=q_sx_kn}
C {lab_pin.sym} 3100 370 0 0 {name=l31 lab=q_sx_kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 420 0 0 {name=MN203 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 420 3020 420 {lab=out}
C {lab_pin.sym} 3020 420 0 0 {name=l32 lab=out}
N 3100 450 3100 500 {lab=vss}
N 3100 80 3130 80 {lab=vdd}
N 3100 180 3130 180 {lab=vdd}
N 3130 0 3130 180 {lab=vdd}
N 3100 320 3130 320 {lab=vss}
N 3100 420 3130 420 {lab=vss}
N 3130 320 3130 500 {lab=vss}
T {keeper, minimum size,
off while the pass
gate drives} 3200 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 80 0 0 {name=MP202 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 420 0 0 {name=MN202 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3500 0 3500 50 {lab=vdd}
N 3500 110 3500 250 {lab=out}
N 3500 250 3500 390 {lab=out}
N 3500 450 3500 500 {lab=vss}
N 3100 250 3460 250 {lab=q_sx}
N 3460 80 3460 250 {lab=q_sx}
N 3460 250 3460 420 {lab=q_sx}
N 3500 80 3530 80 {lab=vdd}
N 3530 80 3530 0 {lab=vdd}
N 3500 420 3530 420 {lab=vss}
N 3530 420 3530 500 {lab=vss}
T {2u / 1u, clocks
the next cell} 3600 55 0 0 0.2 0.2 {}
T {2u / 1u, clocks
the next cell} 3600 395 0 0 0.2 0.2 {}
N 3500 250 3800 250 {lab=out}
T {next mod_outb is a nand of mod_in and out, stored in a master and a slave latch} -80 600 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 700 0 0 {name=l33 lab=vdd}
N -300 700 4000 700 {lab=vdd}
C {lab_pin.sym} -300 1200 0 0 {name=l34 lab=vss}
N -300 1200 4000 1200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 700 420 750 {lab=vdd}
N 820 700 820 750 {lab=vdd}
N 420 810 420 950 {lab=m_next}
N 420 950 420 990 {lab=m_next}
N 820 810 820 950 {lab=m_next}
N 420 950 820 950 {lab=m_next}
N 420 1050 420 1090 {lab=nand_dn}
C {lab_pin.sym} 420 1070 0 0 {name=l35 lab=nand_dn}
N 420 1150 420 1200 {lab=vss}
N 380 780 380 900 {lab=mod_in}
N 380 900 380 1020 {lab=mod_in}
N 320 900 380 900 {lab=mod_in}
N 780 780 740 780 {lab=out}
C {lab_pin.sym} 740 780 0 0 {name=l36 lab=out}
N 380 1120 340 1120 {lab=out}
C {lab_pin.sym} 340 1120 0 0 {name=l37 lab=out}
N 420 780 450 780 {lab=vdd}
N 450 780 450 700 {lab=vdd}
N 820 780 850 780 {lab=vdd}
N 850 780 850 700 {lab=vdd}
N 420 1020 450 1020 {lab=vss}
N 420 1120 450 1120 {lab=vss}
N 450 1020 450 1200 {lab=vss}
T {nand2, minimum size} 520 755 0 0 0.2 0.2 {}
T {nand2, minimum size} 920 755 0 0 0.2 0.2 {}
T {nand2, minimum size} 520 995 0 0 0.2 0.2 {}
T {nand2, minimum size} 520 1095 0 0 0.2 0.2 {}
N 820 950 1160 950 {lab=m_next}
C {lab_pin.sym} 1060 950 0 0 {name=l38 lab=m_next}
N 1160 950 1160 850 {lab=m_next}
N 1160 850 1320 850 {lab=m_next}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=MP301 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 880 2 1 {name=MN301 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 850 1560 850 {lab=m_next}
N 1320 910 1320 950 {lab=m_mx}
N 1560 910 1560 950 {lab=m_mx}
N 1320 950 1560 950 {lab=m_mx}
N 1560 950 1800 950 {lab=m_mx}
C {lab_pin.sym} 1700 950 0 0 {name=l39 lab=m_mx}
N 1280 880 1260 880 {lab=in}
C {lab_pin.sym} 1260 880 0 0 {name=l40 lab=in}
N 1520 880 1480 880 {lab=inb}
C {lab_pin.sym} 1480 880 0 0 {name=l41 lab=inb}
N 1320 880 1350 880 {lab=vdd}
N 1350 880 1350 938 {lab=vdd}
C {lab_pin.sym} 1350 938 0 1 {name=l42 lab=vdd}
N 1560 880 1590 880 {lab=vss}
N 1590 880 1590 938 {lab=vss}
C {lab_pin.sym} 1590 938 0 1 {name=l43 lab=vss}
T {pass gate, minimum
size, runs at half
the input rate} 1260 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 780 0 0 {name=MP303 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 700 1800 750 {lab=vdd}
N 1760 780 1720 780 {lab=m_my}
C {lab_pin.sym} 1720 780 0 0 {name=l44 lab=m_my}
N 1800 810 1800 850 {lab=m_mx_kp}
C {lab_pin.sym} 1800 830 0 0 {name=l45 lab=m_mx_kp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 880 0 0 {name=MP304 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1760 880 1720 880 {lab=inb}
C {lab_pin.sym} 1720 880 0 0 {name=l46 lab=inb}
N 1800 910 1800 950 {lab=m_mx}
N 1800 950 1800 990 {lab=m_mx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1020 0 0 {name=MN304 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 1020 1720 1020 {lab=in}
C {lab_pin.sym} 1720 1020 0 0 {name=l47 lab=in}
N 1800 1050 1800 1090 {lab=m_mx_kn}
C {lab_pin.sym} 1800 1070 0 0 {name=l48 lab=m_mx_kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1120 0 0 {name=MN303 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 1120 1720 1120 {lab=m_my}
C {lab_pin.sym} 1720 1120 0 0 {name=l49 lab=m_my}
N 1800 1150 1800 1200 {lab=vss}
N 1800 780 1830 780 {lab=vdd}
N 1800 880 1830 880 {lab=vdd}
N 1830 700 1830 880 {lab=vdd}
N 1800 1020 1830 1020 {lab=vss}
N 1800 1120 1830 1120 {lab=vss}
N 1830 1020 1830 1200 {lab=vss}
T {keeper, minimum size,
off while the pass
gate drives} 1900 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 780 0 0 {name=MP302 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1120 0 0 {name=MN302 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2200 700 2200 750 {lab=vdd}
N 2200 810 2200 950 {lab=m_my}
N 2200 950 2200 1090 {lab=m_my}
N 2200 1150 2200 1200 {lab=vss}
N 1800 950 2160 950 {lab=m_mx}
N 2160 780 2160 950 {lab=m_mx}
N 2160 950 2160 1120 {lab=m_mx}
N 2200 780 2230 780 {lab=vdd}
N 2230 780 2230 700 {lab=vdd}
N 2200 1120 2230 1120 {lab=vss}
N 2230 1120 2230 1200 {lab=vss}
T {master, drives one
pass gate} 2300 755 0 0 0.2 0.2 {}
T {master, drives one
pass gate} 2300 1095 0 0 0.2 0.2 {}
N 2200 950 2500 950 {lab=m_my}
C {lab_pin.sym} 2440 950 0 0 {name=l50 lab=m_my}
N 2500 950 2500 850 {lab=m_my}
N 2500 850 2620 850 {lab=m_my}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 880 0 0 {name=MP401 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 880 2 1 {name=MN401 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 850 2860 850 {lab=m_my}
N 2620 910 2620 950 {lab=m_sx}
N 2860 910 2860 950 {lab=m_sx}
N 2620 950 2860 950 {lab=m_sx}
N 2860 950 3100 950 {lab=m_sx}
C {lab_pin.sym} 3000 950 0 0 {name=l51 lab=m_sx}
N 2580 880 2560 880 {lab=inb}
C {lab_pin.sym} 2560 880 0 0 {name=l52 lab=inb}
N 2820 880 2780 880 {lab=in}
C {lab_pin.sym} 2780 880 0 0 {name=l53 lab=in}
N 2620 880 2650 880 {lab=vdd}
N 2650 880 2650 938 {lab=vdd}
C {lab_pin.sym} 2650 938 0 1 {name=l54 lab=vdd}
N 2860 880 2890 880 {lab=vss}
N 2890 880 2890 938 {lab=vss}
C {lab_pin.sym} 2890 938 0 1 {name=l55 lab=vss}
T {pass gate, minimum
size, runs at half
the input rate} 2560 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 780 0 0 {name=MP403 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3100 700 3100 750 {lab=vdd}
N 3060 780 3020 780 {lab=mod_outb}
C {lab_pin.sym} 3020 780 0 0 {name=l56 lab=mod_outb}
N 3100 810 3100 850 {lab=m_sx_kp}
C {lab_pin.sym} 3100 830 0 0 {name=l57 lab=m_sx_kp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 880 0 0 {name=MP404 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 880 3020 880 {lab=in}
C {lab_pin.sym} 3020 880 0 0 {name=l58 lab=in}
N 3100 910 3100 950 {lab=m_sx}
N 3100 950 3100 990 {lab=m_sx}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1020 0 0 {name=MN404 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 1020 3020 1020 {lab=inb}
C {lab_pin.sym} 3020 1020 0 0 {name=l59 lab=inb}
N 3100 1050 3100 1090 {lab=m_sx_kn}
C {lab_pin.sym} 3100 1070 0 0 {name=l60 lab=m_sx_kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1120 0 0 {name=MN403 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 1120 3020 1120 {lab=mod_outb}
C {lab_pin.sym} 3020 1120 0 0 {name=l61 lab=mod_outb}
N 3100 1150 3100 1200 {lab=vss}
N 3100 780 3130 780 {lab=vdd}
N 3100 880 3130 880 {lab=vdd}
N 3130 700 3130 880 {lab=vdd}
N 3100 1020 3130 1020 {lab=vss}
N 3100 1120 3130 1120 {lab=vss}
N 3130 1020 3130 1200 {lab=vss}
T {keeper, minimum size,
off while the pass
gate drives} 3200 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 780 0 0 {name=MP402 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 1120 0 0 {name=MN402 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3500 700 3500 750 {lab=vdd}
N 3500 810 3500 950 {lab=mod_outb}
N 3500 950 3500 1090 {lab=mod_outb}
N 3500 1150 3500 1200 {lab=vss}
N 3100 950 3460 950 {lab=m_sx}
N 3460 780 3460 950 {lab=m_sx}
N 3460 950 3460 1120 {lab=m_sx}
N 3500 780 3530 780 {lab=vdd}
N 3530 780 3530 700 {lab=vdd}
N 3500 1120 3530 1120 {lab=vss}
N 3530 1120 3530 1200 {lab=vss}
T {slave, fast path to
the tspc cell} 3600 755 0 0 0.2 0.2 {}
T {slave, fast path to
the tspc cell} 3600 1095 0 0 0.2 0.2 {}
N 3500 950 3700 950 {lab=mod_outb}
N 3700 950 3880 950 {lab=mod_outb}
N 3700 950 3700 1020 {lab=mod_outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 780 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1120 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 700 3920 750 {lab=vdd}
N 3920 810 3920 950 {lab=mod_out}
N 3920 950 3920 1090 {lab=mod_out}
N 3920 1150 3920 1200 {lab=vss}
N 3880 780 3880 950 {lab=mod_outb}
N 3880 950 3880 1120 {lab=mod_outb}
N 3920 780 3950 780 {lab=vdd}
N 3950 780 3950 700 {lab=vdd}
N 3920 1120 3950 1120 {lab=vss}
N 3950 1120 3950 1200 {lab=vss}
T {1u / 0.5u, drives the fdiv
buffer and the previous cell} 4020 755 0 0 0.2 0.2 {}
T {1u / 0.5u, drives the fdiv
buffer and the previous cell} 4020 1095 0 0 0.2 0.2 {}
N 3920 950 4150 950 {lab=mod_out}
C {lab_pin.sym} -100 1480 0 0 {name=l62 lab=vss}
N -100 1480 1900 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 20 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1370 0 0 {name=l63 lab=inb}
N 0 1430 0 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 220 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1370 0 0 {name=l64 lab=q_next}
N 200 1430 200 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 420 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1370 0 0 {name=l65 lab=q_mx}
N 400 1430 400 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 620 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1370 0 0 {name=l66 lab=q_my}
N 600 1430 600 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 820 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1370 0 0 {name=l67 lab=q_sx}
N 800 1430 800 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 1020 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1370 0 0 {name=l68 lab=m_next}
N 1000 1430 1000 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 1220 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1370 0 0 {name=l69 lab=m_mx}
N 1200 1430 1200 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 1420 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1370 0 0 {name=l70 lab=m_my}
N 1400 1430 1400 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1400 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
T {wire estimate} 1620 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1370 0 0 {name=l71 lab=m_sx}
N 1600 1430 1600 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 1820 1422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1370 0 0 {name=l72 lab=mod_outb}
N 1800 1430 1800 1480 {lab=vss}
