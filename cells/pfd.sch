v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up flip-flop} -100 -240 0 0 0.4 0.4 {}
T {dn flip-flop} -100 260 0 0 0.4 0.4 {}
T {reset nor} 1300 40 0 0 0.4 0.4 {}
T {wire loads} -100 820 0 0 0.4 0.4 {}
T {estimated wire loads, 1 fF on the arm and set nodes
and en, 0.5 fF on the stack nodes and rel, 2 fF on rst} -100 1000 0 0 0.2 0.2 {}
T {min size, precharges
within half a ref cycle} 155 -125 0 0 0.2 0.2 {}
T {min size, blocks the
precharge during reset} 155 -25 0 0 0.2 0.2 {}
T {disarm, wide to keep
the reset loop short} 155 75 0 0 0.2 0.2 {}
T {clears set, wide to keep
the reset loop short} 555 -125 0 0 0.2 0.2 {}
T {clock side of the stack,
ref to up in 130 ps} 555 -25 0 0 0.2 0.2 {}
T {arm side of the stack,
same size as MN12} 555 75 0 0 0.2 0.2 {}
T {drives the pump switch
and 10 fF} 940 -75 0 0 0.2 0.2 {}
T {drives the pump switch
and 10 fF} 940 25 0 0 0.2 0.2 {}
T {min size, precharges
within half a ref cycle} 155 375 0 0 0.2 0.2 {}
T {min size, blocks the
precharge during reset} 155 475 0 0 0.2 0.2 {}
T {disarm, wide to keep
the reset loop short} 155 575 0 0 0.2 0.2 {}
T {clears set, wide to keep
the reset loop short} 555 375 0 0 0.2 0.2 {}
T {clock side of the stack,
fb to dn in 130 ps} 555 475 0 0 0.2 0.2 {}
T {arm side of the stack,
same size as MN22} 555 575 0 0 0.2 0.2 {}
T {drives the pump switch
and 10 fF} 940 425 0 0 0.2 0.2 {}
T {drives the pump switch
and 10 fF} 940 525 0 0 0.2 0.2 {}
T {2.2 kohm, the part of the
reset delay that holds
over corners, 4.05 um for
the clear's load on rst} 1290 145 0 0 0.2 0.2 {}
T {wide, low resistance
next to R1} 1555 255 0 0 0.2 0.2 {}
T {wide, low resistance
next to R1} 1555 355 0 0 0.2 0.2 {}
T {releases rst, min size} 1555 485 0 0 0.2 0.2 {}
T {mirror of MP51 and MP52,
equal load on both sets} 1955 255 0 0 0.2 0.2 {}
T {mirror of MP51 and MP52,
equal load on both sets} 1955 355 0 0 0.2 0.2 {}
T {releases rst, min size} 1955 485 0 0 0.2 0.2 {}
T {clear} 1100 200 0 0 0.4 0.4 {}
T {holds rst high while en
is low, kit minimum width,
the least load on rst} 1080 290 0 0 0.2 0.2 {}
T {foot of the release, off
while en is low, wide so
the reset grows by 0.4 ps} 1655 575 0 0 0.2 0.2 {}
N -200 -100 -20 -100 {lab=ref}
N -100 -160 20 -160 {lab=vdd}
N 20 -160 420 -160 {lab=vdd}
N 420 -160 820 -160 {lab=vdd}
N -100 160 20 160 {lab=vss}
N 20 160 420 160 {lab=vss}
N 420 160 820 160 {lab=vss}
N 20 -160 20 -130 {lab=vdd}
N 20 -100 20 -130 {lab=vdd}
N 20 -70 20 -50 {lab=pu_up}
N 20 -50 20 -30 {lab=pu_up}
N 20 0 100 0 {lab=vdd}
N 20 30 20 50 {lab=arm_up}
N 20 50 20 70 {lab=arm_up}
N 20 100 20 130 {lab=vss}
N 20 130 20 160 {lab=vss}
N -100 50 -60 50 {lab=rst}
N -60 0 -60 50 {lab=rst}
N -60 50 -60 100 {lab=rst}
N -60 0 -20 0 {lab=rst}
N -60 100 -20 100 {lab=rst}
N 20 50 320 50 {lab=arm_up}
N 320 -100 320 50 {lab=arm_up}
N 320 50 320 100 {lab=arm_up}
N 320 -100 380 -100 {lab=arm_up}
N 320 100 380 100 {lab=arm_up}
N 420 -160 420 -130 {lab=vdd}
N 420 -100 420 -130 {lab=vdd}
N 420 -70 420 -50 {lab=set_up}
N 420 -50 420 -30 {lab=set_up}
N 420 0 500 0 {lab=vss}
N 420 30 420 50 {lab=pd_up}
N 420 50 420 70 {lab=pd_up}
N 420 100 420 130 {lab=vss}
N 420 130 420 160 {lab=vss}
N 420 -50 700 -50 {lab=set_up}
N 700 -50 740 -50 {lab=set_up}
N 740 -50 740 50 {lab=set_up}
N 740 -50 780 -50 {lab=set_up}
N 740 50 780 50 {lab=set_up}
N 820 -160 820 -80 {lab=vdd}
N 820 -50 820 -80 {lab=vdd}
N 820 -20 820 0 {lab=up}
N 820 0 820 20 {lab=up}
N 820 0 1000 0 {lab=up}
N 820 50 820 80 {lab=vss}
N 820 80 820 160 {lab=vss}
N -200 400 -20 400 {lab=fb}
N -100 340 20 340 {lab=vdd}
N 20 340 420 340 {lab=vdd}
N 420 340 820 340 {lab=vdd}
N -100 660 20 660 {lab=vss}
N 20 660 420 660 {lab=vss}
N 420 660 820 660 {lab=vss}
N 20 340 20 370 {lab=vdd}
N 20 400 20 370 {lab=vdd}
N 20 430 20 450 {lab=pu_dn}
N 20 450 20 470 {lab=pu_dn}
N 20 500 100 500 {lab=vdd}
N 20 530 20 550 {lab=arm_dn}
N 20 550 20 570 {lab=arm_dn}
N 20 600 20 630 {lab=vss}
N 20 630 20 660 {lab=vss}
N -100 550 -60 550 {lab=rst}
N -60 500 -60 550 {lab=rst}
N -60 550 -60 600 {lab=rst}
N -60 500 -20 500 {lab=rst}
N -60 600 -20 600 {lab=rst}
N 20 550 320 550 {lab=arm_dn}
N 320 400 320 550 {lab=arm_dn}
N 320 550 320 600 {lab=arm_dn}
N 320 400 380 400 {lab=arm_dn}
N 320 600 380 600 {lab=arm_dn}
N 420 340 420 370 {lab=vdd}
N 420 400 420 370 {lab=vdd}
N 420 430 420 450 {lab=set_dn}
N 420 450 420 470 {lab=set_dn}
N 420 500 500 500 {lab=vss}
N 420 530 420 550 {lab=pd_dn}
N 420 550 420 570 {lab=pd_dn}
N 420 600 420 630 {lab=vss}
N 420 630 420 660 {lab=vss}
N 420 450 700 450 {lab=set_dn}
N 700 450 740 450 {lab=set_dn}
N 740 450 740 550 {lab=set_dn}
N 740 450 780 450 {lab=set_dn}
N 740 550 780 550 {lab=set_dn}
N 820 340 820 420 {lab=vdd}
N 820 450 820 420 {lab=vdd}
N 820 480 820 500 {lab=dn}
N 820 500 820 520 {lab=dn}
N 820 500 1000 500 {lab=dn}
N 820 550 820 580 {lab=vss}
N 820 580 820 660 {lab=vss}
N 1440 110 1500 110 {lab=vdd}
N 1500 110 1500 140 {lab=vdd}
N 1500 200 1500 220 {lab=rtop}
N 1420 220 1500 220 {lab=rtop}
N 1500 220 1820 220 {lab=rtop}
N 1420 220 1420 250 {lab=rtop}
N 1420 280 1500 280 {lab=vdd}
N 1420 310 1420 330 {lab=mid_a}
N 1420 330 1420 350 {lab=mid_a}
N 1420 380 1500 380 {lab=vdd}
N 1420 410 1420 440 {lab=rst}
N 1300 440 1420 440 {lab=rst}
N 1420 440 1820 440 {lab=rst}
N 1420 440 1420 480 {lab=rst}
N 1420 510 1480 510 {lab=vss}
N 1420 540 1420 570 {lab=rel}
N 1420 570 1620 570 {lab=rel}
N 1620 570 1820 570 {lab=rel}
N 1820 220 1820 250 {lab=rtop}
N 1820 280 1900 280 {lab=vdd}
N 1820 310 1820 330 {lab=mid_b}
N 1820 330 1820 350 {lab=mid_b}
N 1820 380 1900 380 {lab=vdd}
N 1820 410 1820 440 {lab=rst}
N 1820 440 1820 480 {lab=rst}
N 1820 510 1880 510 {lab=vss}
N 1820 540 1820 570 {lab=rel}
N -100 930 0 930 {lab=vss}
N 0 930 160 930 {lab=vss}
N 160 930 320 930 {lab=vss}
N 320 930 480 930 {lab=vss}
N 480 930 640 930 {lab=vss}
N 640 930 800 930 {lab=vss}
N 800 930 960 930 {lab=vss}
N 960 930 1120 930 {lab=vss}
N 1120 930 1280 930 {lab=vss}
N 1280 930 1440 930 {lab=vss}
N 1440 930 1600 930 {lab=vss}
N 1600 930 1760 930 {lab=vss}
N 1620 600 1620 630 {lab=vss}
N 1620 630 1620 660 {lab=vss}
N 1540 660 1620 660 {lab=vss}
N 1300 410 1300 440 {lab=rst}
N 1200 380 1260 380 {lab=en}
N 1300 350 1300 380 {lab=vdd}
N 1300 320 1300 350 {lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 400 0 0 {name=p4 lab=fb}
C {opin.sym} 1000 0 0 0 {name=p5 lab=up}
C {opin.sym} 1000 500 0 0 {name=p6 lab=dn}
C {ipin.sym} 1200 380 0 0 {name=p7 lab=en}
C {lab_pin.sym} -100 -160 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 160 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 50 0 0 {name=l3 lab=rst}
C {lab_wire.sym} 20 -50 0 0 {name=l4 lab=pu_up}
C {lab_wire.sym} 20 50 0 0 {name=l5 lab=arm_up}
C {lab_wire.sym} 700 -50 0 0 {name=l6 lab=set_up}
C {lab_wire.sym} 420 50 0 0 {name=l7 lab=pd_up}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 100 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -100 340 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -100 660 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -100 550 0 0 {name=l13 lab=rst}
C {lab_wire.sym} 20 450 0 0 {name=l14 lab=pu_dn}
C {lab_wire.sym} 20 550 0 0 {name=l15 lab=arm_dn}
C {lab_wire.sym} 700 450 0 0 {name=l16 lab=set_dn}
C {lab_wire.sym} 420 550 0 0 {name=l17 lab=pd_dn}
C {lab_pin.sym} 380 500 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 100 500 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 500 500 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1440 110 0 0 {name=l21 lab=vdd}
C {lab_wire.sym} 1500 220 0 0 {name=l22 lab=rtop}
C {lab_wire.sym} 1420 330 0 0 {name=l23 lab=mid_a}
C {lab_wire.sym} 1820 330 0 0 {name=l24 lab=mid_b}
C {lab_pin.sym} 1300 440 0 0 {name=l25 lab=rst}
C {lab_wire.sym} 1620 570 0 0 {name=l26 lab=rel}
C {lab_pin.sym} 1380 280 0 0 {name=l27 lab=set_up}
C {lab_pin.sym} 1380 380 0 0 {name=l28 lab=set_dn}
C {lab_pin.sym} 1380 510 0 0 {name=l29 lab=set_up}
C {lab_pin.sym} 1780 280 0 0 {name=l30 lab=set_dn}
C {lab_pin.sym} 1780 380 0 0 {name=l31 lab=set_up}
C {lab_pin.sym} 1780 510 0 0 {name=l32 lab=set_dn}
C {lab_pin.sym} 1500 280 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1500 380 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1900 280 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1900 380 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -100 930 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 0 870 0 0 {name=l38 lab=arm_up}
C {lab_pin.sym} 160 870 0 0 {name=l39 lab=set_up}
C {lab_pin.sym} 320 870 0 0 {name=l40 lab=pd_up}
C {lab_pin.sym} 480 870 0 0 {name=l41 lab=arm_dn}
C {lab_pin.sym} 640 870 0 0 {name=l42 lab=set_dn}
C {lab_pin.sym} 800 870 0 0 {name=l43 lab=pd_dn}
C {lab_pin.sym} 960 870 0 0 {name=l44 lab=rtop}
C {lab_pin.sym} 1120 870 0 0 {name=l45 lab=mid_a}
C {lab_pin.sym} 1280 870 0 0 {name=l46 lab=mid_b}
C {lab_pin.sym} 1440 870 0 0 {name=l47 lab=rst}
C {lab_pin.sym} 1600 870 0 0 {name=l48 lab=rel}
C {lab_pin.sym} 1760 870 0 0 {name=l49 lab=en}
C {lab_pin.sym} 1480 510 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1880 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1540 660 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1300 320 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -50 0 0 {name=MP14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MN14 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MP24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MN24 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1500 170 0 0 {name=R1 w=0.5u l=4.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 280 0 0 {name=MP51 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 380 0 0 {name=MP52 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 510 0 0 {name=MN51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 280 0 0 {name=MP53 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 380 0 0 {name=MP54 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 510 0 0 {name=MN52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 380 0 0 {name=MP55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 160 900 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 900 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 900 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 900 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 900 0 0 {name=C51 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1120 900 0 0 {name=C56 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1280 900 0 0 {name=C57 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 900 0 0 {name=C54 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=C58 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 900 0 0 {name=C59 model=cparasitic C=1f spiceprefix=X}
