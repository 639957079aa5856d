v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 360 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 180 0 0 {name=p3 lab=in}
C {opin.sym} 1960 180 0 0 {name=p4 lab=out}
N -100 0 1900 0 {lab=vdd}
N -100 360 1900 360 {lab=vss}
T {tspc flip-flop with q fed back to its data input
the rise and fall delays of out are balanced by sizing, because every 10 ps of skew
moves the duty of ref50 by 0.5 % at 1 GHz} -100 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 60 0 0 {name=l1 lab=q}
N 200 0 200 60 {lab=vdd}
T {with M2, charges x1 within
half a period at slow} 290 50 0 0 0.2 0.2 {}
N 200 90 200 150 {lab=n1}
C {lab_pin.sym} 200 120 0 1 {name=l2 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 180 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 1 {name=l3 lab=vdd}
N 60 180 160 180 {lab=in}
T {stage one stack} 290 170 0 0 0.2 0.2 {}
N 200 210 200 270 {lab=x1}
N 200 240 620 240 {lab=x1}
C {lab_wire.sym} 300 240 0 0 {name=l4 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 300 0 0 {name=l5 lab=q}
N 200 300 200 360 {lab=vss}
T {stage one pull-down} 290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 270 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
N 500 300 500 360 {lab=vss}
T {local wire} 515 300 0 0 0.2 0.2 {}

N 620 240 620 180 {lab=x1}
N 620 180 660 180 {lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 60 0 0 {name=l6 lab=in}
N 700 0 700 60 {lab=vdd}
T {precharge of x2} 790 50 0 0 0.2 0.2 {}
N 700 90 700 150 {lab=x2}
N 700 120 1100 120 {lab=x2}
C {lab_wire.sym} 800 120 0 0 {name=l7 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 180 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 180 0 1 {name=l8 lab=vss}
T {evaluate stack, sets the
rise delay of q} 790 170 0 0 0.2 0.2 {}
N 700 210 700 270 {lab=n2}
C {lab_pin.sym} 700 240 0 1 {name=l9 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 300 0 0 {name=l10 lab=in}
N 700 300 700 360 {lab=vss}
T {evaluate stack} 790 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 150 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
N 1000 180 1000 360 {lab=vss}
T {local wire} 1015 185 0 0 0.2 0.2 {}

N 1100 60 1100 300 {lab=x2}
N 1100 60 1160 60 {lab=x2}
N 1100 300 1160 300 {lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 0 1200 60 {lab=vdd}
T {q pull-up, balances the
two edge delays} 1290 50 0 0 0.2 0.2 {}
N 1200 90 1200 150 {lab=q}
N 1200 120 1660 120 {lab=q}
C {lab_wire.sym} 1300 120 0 0 {name=l11 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 180 0 0 {name=M8 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 180 0 0 {name=l12 lab=in}
C {lab_pin.sym} 1200 180 0 1 {name=l13 lab=vss}
T {q pull-down, kept weak to
match the two-stage rise} 1290 170 0 0 0.2 0.2 {}
N 1200 210 1200 270 {lab=n3}
C {lab_pin.sym} 1200 240 0 1 {name=l14 lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=M9 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 300 1200 360 {lab=vss}
T {q pull-down} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 150 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
N 1500 180 1500 360 {lab=vss}
T {feedback wire
to stage one} 1515 185 0 0 0.2 0.2 {}

N 1660 90 1660 270 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 90 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 0 1700 90 {lab=vdd}
T {output inverter at p/n 2, rise and fall matched with the 10 fF wire to the pumps} 1790 80 0 0 0.2 0.2 {}
N 1700 120 1700 240 {lab=out}
N 1700 180 1960 180 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 270 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 270 1700 360 {lab=vss}
T {isolates q from the
wire to cp2} 1720 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 210 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
N 1880 240 1880 360 {lab=vss}
T {wire to cp2} 1895 245 0 0 0.2 0.2 {}
